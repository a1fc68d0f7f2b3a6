# Flow report cases

These files are read by tests/flow_report.test. They are typed in, in the layouts that the flow's final stage writes (`6_hardix.rpt`, from `flow/final_report.tcl`), that the detailed router writes (`5_route_drc.rpt` and its log) and that OpenSTA's `write_sdc` gives a derate.

The table lists each file and what reading it must give.

| File | Content | Reading gives |
|---|---|---|
| final_known.rpt | slow 0.412/0.118, fast 1.237/0.052 ns setup/hold, 2 antenna violations | worst setup 0.412 (slow), worst hold 0.052 (fast) |
| final_fast_first.rpt | fast corner first, fast −0.083/0.231, slow 0.615/−0.017, 3 unrouted nets | worst setup −0.083 (fast), worst hold −0.017 (slow) |
| final_no_hold.rpt | the fast corner's hold line left out | failure |
| final_garbled.rpt | `1.23.70` as the fast setup slack | failure |
| final_infinite.rpt | `1e+30`, OpenSTA's slack with no constrained path | failure |
| final_no_unrouted.rpt | the unrouted-net count left out | failure |
| final_fraction.rpt | `2.5` antenna violations | failure |
| final_repeated.rpt | the slow corner twice | failure |
| final_unknown_line.rpt | a `wns` line | failure |
| final_empty.rpt | no bytes | failure |
| route_drc.rpt, route_three.log | three markers, and a last pass that logged 3 | 3 markers |
| route_drc_clean.rpt, route_clean.log | no markers, and a last pass that logged 0 | 0 markers |
| route_no_count.log | no count of violations | failure |
| derate.sdc | `-early 0.9500` and `-late 1.0500` | accepted |
| derate_no_early.sdc | no early derate | failure |
| derate_swapped.sdc | early 1.05 and late 0.95 | failure |
| step_cts.log, step_synth.log | time lines of 878.89 + 397.88 s and 4.08 + 0.29 s | 1281.14 CPU seconds |
| step_unfinished.log | a step log with no time line | failure |
| step_garbled.log | `--` as the system time | failure |

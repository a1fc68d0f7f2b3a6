# Waveform table cases

These files are read by tests/measure.test. They follow the layout that ngspice writes with `wrdata` under `set wr_singlescale` and `set wr_vecnames`: one header line of vector names, then one row of numbers per time point.

## 1 Reference waveform

The file rc_step.txt was written by ngspice-45 for a 1 kΩ resistor driving 100 fF from `V1 in 0 PULSE(0 1.2 100p 50p 50p 400p 1n)`, with `tran 10p 1n` and `wrdata rc_step.txt v(in) v(out) i(V1)`. It holds 120 rows. The edges of v(in) run from 100 ps to 150 ps and from 550 ps to 600 ps, and all four corners are sample points.

## 2 Defective files

Each of the hand-made files below carries one defect, and reading it must fail.

| File               | Defect                                   |
|--------------------|------------------------------------------|
| empty.txt          | no bytes                                 |
| header_only.txt    | a header line and no rows                |
| no_header.txt      | rows of numbers only                     |
| bad_number.txt     | `nan` in v(pad) on line 4                |
| garbled_number.txt | `1.17000.00e+00` in v(out) on line 5     |
| short_row.txt      | three fields on line 4                   |
| time_repeated.txt  | line 5 repeats the time of line 4        |
| time_backwards.txt | line 4 goes back in time                 |
| repeated_name.txt  | v(pad) appears twice in the header       |

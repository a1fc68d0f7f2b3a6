* ------------------------------------------------------------------
* divider.spice  RC stand-ins for the divider and its loads
* ------------------------------------------------------------------
* mid_p is div_gain times the pad through two RC branches, a fast one
* whose time constant is div_tau_rise or div_tau_fall by the sign of
* its charging current, and a slow one of div_tau_slow that carries
* div_share of the step. tail sits div_tail_drop below vdd.

.subckt input_amp inp inn cal outp outn vdd vss
.param cbranch = 100f
.param rrise   = {div_tau_rise/cbranch}
.param rfall   = {div_tau_fall/cbranch}
bdiv  divided vss v = div_gain*v(inp,vss)

* fast branch
bfast divided fast i = v(divided,fast) / (v(divided,fast) > 0 ? rrise : rfall)
cfast fast vss {cbranch}

* slow branch
rslow divided slow {div_tau_slow/cbranch}
cslow slow vss {cbranch}

bmid  mid_p vss v = (1 - div_share)*v(fast,vss) + div_share*v(slow,vss)
btail tail  vss v = v(vdd,vss) - div_tail_drop
boutp outp  vss v = v(mid_p,vss)
boutn outn  vss v = v(inn,vss)
.ends input_amp

.subckt follower inp inn outp outn vdd vss
bp outp vss v = v(inp,vss)
bn outn vss v = v(inn,vss)
.ends follower

* mid-scale reference from a plain divider
.subckt vref_ladder code4 code3 code2 code1 code0 vref vdd vss
rtop    vdd  vref 10k
rbottom vref vss  10k
.ends vref_ladder

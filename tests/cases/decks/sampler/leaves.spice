* ------------------------------------------------------------------
* leaves.spice  Behavioural leaf cells and kit devices for deck tests
* ------------------------------------------------------------------
* The test sets every sa_, amp_ and fol_ parameter. Thresholds and
* offsets are in volts at the cell's own input.

.func hi(x)    {0.5 * (1 + tanh(x / 10m))}
.func sharp(x) {0.5 * (1 + tanh(x / 10u))}

* ==================================================================
* Kit devices
* ==================================================================
* resistors at their sheet resistance alone
.subckt rsil 1 2 bn w=1u l=1u m=1 b=0
r1 1 2 {7 * l / (w * m)}
.ends rsil

.subckt rppd 1 2 bn w=1u l=1u m=1 b=0
r1 1 2 {260 * l / (w * m)}
.ends rppd

* switches of 60 ohm at m * w / l = 92 (NMOS) or 184 (PMOS), 1 fF of
* gate per um of width
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
bds  d s I = {1.8e-4 * m * w / l} * hi(v(g, s) - 0.4) * v(d, s)
rds  d s 1G
cgs  g s {m * w * 1n}
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
bds  d s I = {0.9e-4 * m * w / l} * hi(v(s, g) - 0.4) * v(d, s)
rds  d s 1G
cgs  g s {m * w * 1n}
.ends sg13_lv_pmos

* ==================================================================
* Pad, reference and clock leaves
* ==================================================================
.subckt pad_plate pad
c0 pad 0 150f
.ends pad_plate

.subckt pad_esd pad vdd vss
cup   pad vdd 40f
cdown pad vss 40f
.ends pad_esd

* vref = vdd * (16 + code) / 64 behind 1 kohm
.subckt vref_ladder c4 c3 c2 c1 c0 vref vdd vss
bset  set vss v = v(vdd, vss) * (16 + 16 * hi(v(c4, vss) - v(vdd, vss) / 2)
+                 + 8 * hi(v(c3, vss) - v(vdd, vss) / 2) + 4 * hi(v(c2, vss) - v(vdd, vss) / 2)
+                 + 2 * hi(v(c1, vss) - v(vdd, vss) / 2) + hi(v(c0, vss) - v(vdd, vss) / 2)) / 64
rout  set vref 1k
cout  vref vss 100f
.ends vref_ladder

.subckt clock_buffer inp inn outp outn vdd vss
bp  p vss v = v(vdd, vss) * hi(v(inp, vss) - v(vdd, vss) / 2)
bn  n vss v = v(vdd, vss) * hi(v(inn, vss) - v(vdd, vss) / 2)
rp  p outp 100
rn  n outn 100
cp  outp vss 2f
cn  outn vss 2f
.ends clock_buffer

* ==================================================================
* Front end
* ==================================================================
* Output pair about amp_level, difference amp_gain times the input's
* less amp_offset, clipped at amp_swing. Calibration shorts the input.
* amp_load sets the supply current.
.subckt input_amp inp inn cal outp outn vdd vss
bdiff diff vss v = (1 - hi(v(cal, vss) - v(vdd, vss) / 2))
+                  * min(max({amp_gain} * (v(inp, inn) - {amp_offset}), -{amp_swing}), {amp_swing})
bp    outp vss v = {amp_level} + v(diff, vss) / 2
bn    outn vss v = {amp_level} - v(diff, vss) / 2
rload vdd vss {amp_load}
.ends input_amp

* difference times fol_gain about a common mode of fol_level
.subckt follower inp inn outp outn vdd vss
bp  outp vss v = {fol_level} + {fol_gain} * v(inp, inn) / 2
bn  outn vss v = {fol_level} - {fol_gain} * v(inp, inn) / 2
.ends follower

* ==================================================================
* StrongARM and SR latch
* ==================================================================
* Decides 1 when v(inp, inn) exceeds its threshold at the rising clock
* edge, and holds that decision until the next edge. For sign bit s and
* magnitude m the threshold is
*   offset + s * sign_zero + (2s - 1) * m * step
* plus raise_jump on the s = 1 codes from m = raise_jump_at on, less
* lower_jump on the s = 0 codes from m = lower_jump_at on. It lies
* hysteresis / 2 lower after a 1 than after a 0. Decisions taken between
* flip_from and flip_to are inverted. The comparison reaches the
* decision through a lag of lag_rise (input rising through the
* threshold) or lag_fall (falling) times ln 2, so the data may cross up
* to the window's end less that lag and still be taken.
.subckt strongarm inp inn clk outp outn t5 t4 t3 t2 t1 t0 vdd vss
+ offset={sa_offset} step={sa_step} sign_zero={sa_sign_zero}
+ raise_jump={sa_raise_jump} raise_jump_at={sa_raise_jump_at}
+ lower_jump={sa_lower_jump} lower_jump_at={sa_lower_jump_at}
+ hysteresis={sa_hysteresis} flip_from={sa_flip_from} flip_to={sa_flip_to}
+ stuck_high={sa_stuck_high} lag_rise=0.1p lag_fall=0.1p

* trim code
bsign sign vss v = hi(v(t5, vss) - v(vdd, vss) / 2)
bmag  mag  vss v = 16 * hi(v(t4, vss) - v(vdd, vss) / 2) + 8 * hi(v(t3, vss) - v(vdd, vss) / 2)
+                + 4 * hi(v(t2, vss) - v(vdd, vss) / 2) + 2 * hi(v(t1, vss) - v(vdd, vss) / 2)
+                + hi(v(t0, vss) - v(vdd, vss) / 2)
bth   th vss v = {offset} + {sign_zero} * v(sign, vss)
+              + (2 * v(sign, vss) - 1) * {step} * v(mag, vss)
+              + {raise_jump} * v(sign, vss) * hi(0.1 * (v(mag, vss) - {raise_jump_at} + 0.5))
+              - {lower_jump} * (1 - v(sign, vss)) * hi(0.1 * (v(mag, vss) - {lower_jump_at} + 0.5))
+              + {hysteresis} * (0.5 - v(last, vss))

* sampling window, the first 35 ps after the rising edge
bck    ckc vss v = v(clk, vss)
rdelay ckc ckd 10k
cdelay ckd vss 5f
bwin   window vss v = hi(v(clk, vss) - v(vdd, vss) / 2) * hi(v(vdd, vss) / 2 - v(ckd, vss))

* decision, 1 V for a 1
* Outside the window the held decision regenerates to 0 or 1, so an
* input exactly at the threshold still gives a whole decision.
bflip  flip vss v = hi(1e9 * (time - {flip_from})) * hi(1e9 * ({flip_to} - time))
bcmp   cmp  vss v = sharp(v(inp, inn) - v(th, vss))
blag   vss lag I = 1f * (v(cmp, vss) - v(lag, vss))
+                / (v(cmp, vss) > v(lag, vss) ? {lag_rise} : {lag_fall})
clag   lag vss 1f
rlag   lag vss 1T
braw   raw  vss v = sharp(v(lag, vss) - 0.5)
bdec   dec  vss v = (1 - {stuck_high})
+               * (v(raw, vss) * (1 - v(flip, vss)) + (1 - v(raw, vss)) * v(flip, vss))
+               + {stuck_high}
bhold  vss hold I = 1m * v(window, vss) * (v(dec, vss) - v(hold, vss))
+                 + 1m * (1 - v(window, vss)) * (hi(v(hold, vss) - 0.5) - v(hold, vss))
chold  hold vss 1f
rhold  hold vss 1T

* last decision, followed while the clock is low
blast  vss last I = 1m * hi(0.3 * v(vdd, vss) - v(clk, vss)) * (v(hold, vss) - v(last, vss))
clast  last vss 1f
rlast  last vss 1T

* outputs precharged high, one side falls at the end of the window
bp  outp vss v = v(vdd, vss) * (1 - hi(v(ckd, vss) - v(vdd, vss) / 2) * v(hold, vss))
bn  outn vss v = v(vdd, vss) * (1 - hi(v(ckd, vss) - v(vdd, vss) / 2) * (1 - v(hold, vss)))
.ends strongarm

* set and reset active low, with a keeper
.subckt sr_latch s r q qb vdd vss
bq  vss q I = 1m * hi(v(vdd, vss) / 2 - v(s, vss)) * (v(vdd, vss) - v(q, vss))
+           - 1m * hi(v(vdd, vss) / 2 - v(r, vss)) * v(q, vss)
+           + 0.1m * (v(vdd, vss) * hi(v(q, vss) - v(vdd, vss) / 2) - v(q, vss))
cq  q vss 1f
bqb qb vss v = v(vdd, vss) - v(q, vss)
.ends sr_latch

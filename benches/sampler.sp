sampler offset before and after trim, pad-referred
* ------------------------------------------------------------------
* sampler.sp  Sampler offset calibration and residual at the pad
* ------------------------------------------------------------------
.include spice/ff_ms.spice
.include spice/ff_msm.spice
.include spice/splitter.spice
.include spice/capture.spice
.include channel/interposer.spice
.include benches/sources.spice

.param period = 1.6667n
.param level  = 0.6
.csparam supply_level = {vdd}

* ==================================================================
* Supplies, reference and static controls
* ==================================================================
vdd   vdd 0 {vdd}
vlo   lo  0 0
vhi   hi  0 {vdd}

* ladder at its middle code (16)
xref  hi lo lo lo lo vref vdd 0 vref_ladder

* calibration and trim lines, each through a register-sized inverter
* Each source holds the complement of its line.
vcal  cal_src  0 0
xcal  cal_src  cal  vdd 0 source_inverter
vtr5  tr5_src  0 {vdd}
vtr4  tr4_src  0 {vdd}
vtr3  tr3_src  0 {vdd}
vtr2  tr2_src  0 {vdd}
vtr1  tr1_src  0 {vdd}
vtr0  tr0_src  0 {vdd}
vtf5  tf5_src  0 {vdd}
vtf4  tf4_src  0 {vdd}
vtf3  tf3_src  0 {vdd}
vtf2  tf2_src  0 {vdd}
vtf1  tf1_src  0 {vdd}
vtf0  tf0_src  0 {vdd}
xtr5  tr5_src  tr5  vdd 0 source_inverter
xtr4  tr4_src  tr4  vdd 0 source_inverter
xtr3  tr3_src  tr3  vdd 0 source_inverter
xtr2  tr2_src  tr2  vdd 0 source_inverter
xtr1  tr1_src  tr1  vdd 0 source_inverter
xtr0  tr0_src  tr0  vdd 0 source_inverter
xtf5  tf5_src  tf5  vdd 0 source_inverter
xtf4  tf4_src  tf4  vdd 0 source_inverter
xtf3  tf3_src  tf3  vdd 0 source_inverter
xtf2  tf2_src  tf2  vdd 0 source_inverter
xtf1  tf1_src  tf1  vdd 0 source_inverter
xtf0  tf0_src  tf0  vdd 0 source_inverter

* ==================================================================
* Pad: far-end driver impedance, microbump plate and kit ESD
* ==================================================================
* The driver's 50 ohm output as a kit silicide resistor (7 squares).
vpad    pad_src 0 {level}
xrdrv   pad_src pad 0 rsil w=2u l=14u m=1 b=0
xplate  pad pad_plate
xesd    pad vdd 0 pad_esd

* ==================================================================
* Strobe trunk: clock pair through local buffers and the trunk root
* ==================================================================
* The strobe sources are B sources, the same trapezoid as pulse(0 vdd
* 0.1n 50p 50p period/2-50p period). A V source's pulse sets a
* breakpoint at each corner, where the step restarts at a tenth of its
* limit.
.func strobe_phase(t) {t - 0.1n - period * floor((t - 0.1n) / period)}
.func strobe_level(x) {max(0, min(1, min(x / 50p, 1 - (x - period / 2) / 50p)))}
bck    ck_src  0 v = {vdd} * strobe_level(strobe_phase(time))
bckb   ckb_src 0 v = {vdd} * (1 - strobe_level(strobe_phase(time)))
xsck   ck_src  ck_in  vdd 0 source_clock
xsckb  ckb_src ckb_in vdd 0 source_clock
xroot  ck_in ckb_in clk clkb vdd 0 clock_buffer
cw_trunk_p clk  0 30f
cw_trunk_n clkb 0 30f

* ==================================================================
* Capture cell under test
* ==================================================================
vrst  rst 0 0
xdut pad vref cal clk clkb rst
+ tr5 tr4 tr3 tr2 tr1 tr0
+ tf5 tf4 tf3 tf2 tf1 tf0
+ r f vdd 0 capture
cw_r r 0 4f
cw_f f 0 4f

* The SR latches are bistable at the operating point, where both
* samplers have not yet evaluated; start them reset.
.ic v(xdut.hold_r)=0 v(xdut.hold_f)=0

* Truncation tolerance raised from 7: the thresholds move by 0.01 mV
* against the default at typ and the run is a third faster.
.option trtol=15

.control
set num_threads=1
set supply_text = "$&supply_level"

* ==================================================================
* Run 1: trim search in calibration mode
* ==================================================================
* Both halves are searched at once, sign first and then the magnitude
* bits from the top, one step a cycle. A vote of 1 means the
* threshold lies below the reference, and a sign bit of 1 moves it up;
* a bit stays while the vote keeps its first value. One vote a step is
* enough here, where the logic takes 16, because a transient carries no
* noise.
alter vcal dc = 0
let first_threshold = supply_level / 2
save time v(xdut.ck_r) v(xdut.ckb_f) v(xdut.hold_r) v(xdut.hold_f) v(vref) v(pad) v(pad_src)
stop when v(xdut.ck_r) > $&first_threshold
tran 10p 40n 0 50p
delete all
let supply = $supply_text
let period = 1.6667e-9
let threshold = supply / 2
let aperture = 0.9e-9
let t_r0 = -1
meas tran t_r0 when v(xdut.ck_r)=$&threshold rise=1
if t_r0 lt 0
  echo "sampler clock edge not found"
  quit 1
end
* F's edges are checked against this at the end of each run
let t_f0 = t_r0 + period / 2

* R at index 0, F at index 1
let vote0 = 0 * vector(2)
let code  = 0 * vector(2)

* Stop A follows R's edge and serves R, stop B follows F's edge and
* serves F. Each half's decision is read just after its clock falls,
* from the SR latch that holds it, and its next trim code is set there,
* 0.77 ns ahead of its next edge.
let cycle = 0
let stop_b = 0
let running = 1
while running eq 1
  let t_next = t_r0 + cycle * period + aperture
  let half = 0
  if stop_b eq 1
    let t_next = t_f0 + cycle * period + aperture
    let half = 1
  end
  let decided = cycle
  delete all
  stop when time = $&t_next
  resume

  let last = length(time) - 1
  let q = v(xdut.hold_r)[last] gt threshold
  if half eq 1
    let q = v(xdut.hold_f)[last] gt threshold
  end

  * The first decision follows the operating point and is not used.
  let counted = decided ge 1
  let sar_step = decided - 1
  if counted
    let voted = code[half]
    echo "calibration vote, half $&half, code $&voted: $&q"
  end
  if counted and sar_step eq 0
    let vote0[half] = q
    let code[half] = 32 * q + 16
  end
  if counted and sar_step gt 0
    let bit = 2 ^ (5 - sar_step)
    if q ne vote0[half]
      let code[half] = code[half] - bit
    end
    if sar_step lt 5
      let code[half] = code[half] + bit / 2
    end
  end

  * trim lines, each source holding the complement of its line
  let c = code[half]
  let b5 = supply * (1 - floor(c / 32))
  let b4 = supply * (1 - (floor(c / 16) - 2 * floor(c / 32)))
  let b3 = supply * (1 - (floor(c / 8) - 2 * floor(c / 16)))
  let b2 = supply * (1 - (floor(c / 4) - 2 * floor(c / 8)))
  let b1 = supply * (1 - (floor(c / 2) - 2 * floor(c / 4)))
  let b0 = supply * (1 - (c - 2 * floor(c / 2)))
  if half eq 0
    alter vtr5 dc = $&b5
    alter vtr4 dc = $&b4
    alter vtr3 dc = $&b3
    alter vtr2 dc = $&b2
    alter vtr1 dc = $&b1
    alter vtr0 dc = $&b0
  else
    alter vtf5 dc = $&b5
    alter vtf4 dc = $&b4
    alter vtf3 dc = $&b3
    alter vtf2 dc = $&b2
    alter vtf1 dc = $&b1
    alter vtf0 dc = $&b0
  end

  if half eq 1
    let cycle = cycle + 1
  end
  let stop_b = 1 - stop_b
  if half eq 1 and decided eq 6
    let running = 0
  end
end
let t_f0_found = -1
meas tran t_f0_found when v(xdut.ckb_f)=$&threshold rise=1 td=$&t_r0
if abs(t_f0_found - t_f0) gt 50e-12
  echo "F clock edge at $&t_f0_found, not near $&t_f0"
  quit 1
end
let code_r = code[0]
let code_f = code[1]
set code_r_text = "$&code_r"
set code_f_text = "$&code_f"
let vref_last = v(vref)[length(time) - 1]
set vref_text = "$&vref_last"

* ==================================================================
* Run 2: pad searches in data mode
* ==================================================================
* Leaving calibration lifts the reference by about 11 mV for some
* 20 ns at typ, as the ladder buffer takes back the pad-side divider's
* current, and the thresholds read 2 mV off during that time. The data
* mode therefore starts from its own operating point.
alter vcal dc = $supply_text
alter vpad dc = $vref_text
* the stops of run 1 would also halt run 2
delete all
stop when v(xdut.ck_r) > $&first_threshold
tran 10p 60n 0 50p
delete all
let supply = $supply_text
let period = 1.6667e-9
let threshold = supply / 2
let aperture = 0.2e-9
let t_r0 = -1
meas tran t_r0 when v(xdut.ck_r)=$&threshold rise=1
if t_r0 lt 0
  echo "sampler clock edge not found"
  quit 1
end
let t_f0 = t_r0 + period / 2

* search settings
* The first step is four resolutions, so a bracket found at once closes
* in two halvings.
let resolution = 0.4e-3
let first_step = 1.6e-3
let give_up    = 150e-3
let max_steps  = 14
let max_cycles = 40
* The offset search at code 0 starts from the residual less the
* found code at a nominal pad-referred step; it only sets the start.
let nominal_step = 2.9e-3

* phase 1 residual with the found codes, 2 offset at code 0, 3 done
let found     = 0 * vector(2)
let code      = 0 * vector(2)
let found[0]  = $code_r_text
let found[1]  = $code_f_text
let code[0]   = found[0]
let code[1]   = found[1]
let phase     = 0 * vector(2)
let low       = 0 * vector(2)
let high      = 0 * vector(2)
let has_low   = 0 * vector(2)
let has_high  = 0 * vector(2)
let probe     = 0 * vector(2)
let probe_pad = 0 * vector(2)
let widen     = 0 * vector(2)
let steps     = 0 * vector(2)
let trimmed   = 0 * vector(2)
let untrimmed = 0 * vector(2)
let clipped   = 0 * vector(2)
let settling  = 0 * vector(2)

let vref_prev = v(vref)[length(time) - 1]
let t_prev = time[length(time) - 1]
let correction = 0
let cycle = 0
let stop_b = 0
let running = 1
while running eq 1
  let t_next = t_r0 + cycle * period + aperture
  let half = 1
  if stop_b eq 1
    let t_next = t_f0 + cycle * period + aperture
    let half = 0
  end
  delete all
  stop when time = $&t_next
  resume

  * pad level, against the reference, that the other half just sampled
  let last = length(time) - 1
  let just = 1 - half
  let probe_pad[just] = v(pad)[last] - v(vref)[last]
  if phase[just] ge 1 and phase[just] le 2
    let correction = correction + probe[just] - probe_pad[just]
  end

  * this half's decision on its last probe, held by its SR latch
  let q = v(xdut.hold_r)[last] gt threshold
  if half eq 1
    let q = v(xdut.hold_f)[last] gt threshold
  end

  * ---------------- bracket, then bisection ------------------------
  * The first decision after the code changes to 0 is not used, as in
  * the trim search.
  let searching = phase[half] ge 1 and phase[half] le 2
  if searching and settling[half] eq 1
    let searching = 0
    let settling[half] = 0
  end
  if searching
    if q eq 1
      let high[half] = probe_pad[half]
      let has_high[half] = 1
    else
      let low[half] = probe_pad[half]
      let has_low[half] = 1
    end
    let steps[half] = steps[half] + 1
    let done = 0
    if has_low[half] and has_high[half]
      if high[half] - low[half] le resolution or steps[half] ge max_steps
        let done = 1
      else
        let probe[half] = (low[half] + high[half]) / 2
      end
    else
      if has_high[half]
        let probe[half] = high[half] - widen[half]
      else
        let probe[half] = low[half] + widen[half]
      end
      let widen[half] = 2 * widen[half]
      if abs(probe[half]) gt give_up
        let clipped[half] = 1
        let done = 1
      end
    end
    if done
      let result = (low[half] + high[half]) / 2
      if high[half] - low[half] gt resolution
        let clipped[half] = 1
      end
      if phase[half] eq 1
        let trimmed[half] = result
        let phase[half] = 1.5
      else
        let untrimmed[half] = result
        let phase[half] = 3
      end
    end
  end

  * ---------------- start of each search --------------------------
  let start = 0
  if phase[half] eq 0
    let phase[half] = 1
    let start = 1
    let guess = 0
  end
  if phase[half] eq 1.5
    let phase[half] = 2
    let start = 1
    let magnitude = found[half] - 32 * floor(found[half] / 32)
    let direction = 2 * floor(found[half] / 32) - 1
    let guess = trimmed[half] - direction * magnitude * nominal_step
    let code[half] = 0
    let settling[half] = 1
  end
  if start
    let probe[half] = guess
    let widen[half] = first_step
    let has_low[half] = 0
    let has_high[half] = 0
    let steps[half] = 0
  end

  * ---------------- trim lines of this half -----------------------
  let c = code[half]
  let b5 = supply * (1 - floor(c / 32))
  let b4 = supply * (1 - (floor(c / 16) - 2 * floor(c / 32)))
  let b3 = supply * (1 - (floor(c / 8) - 2 * floor(c / 16)))
  let b2 = supply * (1 - (floor(c / 4) - 2 * floor(c / 8)))
  let b1 = supply * (1 - (floor(c / 2) - 2 * floor(c / 4)))
  let b0 = supply * (1 - (c - 2 * floor(c / 2)))
  if half eq 0
    alter vtr5 dc = $&b5
    alter vtr4 dc = $&b4
    alter vtr3 dc = $&b3
    alter vtr2 dc = $&b2
    alter vtr1 dc = $&b1
    alter vtr0 dc = $&b0
  else
    alter vtf5 dc = $&b5
    alter vtf4 dc = $&b4
    alter vtf3 dc = $&b3
    alter vtf2 dc = $&b2
    alter vtf1 dc = $&b1
    alter vtf0 dc = $&b0
  end

  * ---------------- pad for this half's next edge -----------------
  * The pad is set from the reference's present level and slope, and
  * the search keeps the levels actually sampled.
  let vref_now = v(vref)[last]
  let t_now = time[last]
  let slope = (vref_now - vref_prev) / (t_now - t_prev)
  let vref_prev = vref_now
  let t_prev = t_now
  if phase[half] ge 1 and phase[half] le 2
    let t_edge = t_now + period / 2 - aperture
    let drop = v(pad_src)[last] - v(pad)[last]
    let level = vref_now + slope * (t_edge - t_now) + drop + correction + probe[half]
    alter vpad dc = $&level
  end

  if half eq 0
    let cycle = cycle + 1
  end
  let stop_b = 1 - stop_b
  if phase[0] eq 3 and phase[1] eq 3
    let running = 0
  end
  if cycle ge max_cycles
    echo "pad searches not finished in $&max_cycles cycles"
    quit 1
  end
end
let t_f0_found = -1
meas tran t_f0_found when v(xdut.ckb_f)=$&threshold rise=1 td=$&t_r0
if abs(t_f0_found - t_f0) gt 50e-12
  echo "F clock edge at $&t_f0_found, not near $&t_f0"
  quit 1
end

* ==================================================================
* Figures
* ==================================================================
let code_r = found[0]
let code_f = found[1]
let trimmed_r = 1000 * trimmed[0]
let trimmed_f = 1000 * trimmed[1]
let untrimmed_r = 1000 * untrimmed[0]
let untrimmed_f = 1000 * untrimmed[1]
echo "half R: code $&code_r, threshold $&untrimmed_r mV at code 0, $&trimmed_r mV trimmed"
echo "half F: code $&code_f, threshold $&untrimmed_f mV at code 0, $&trimmed_f mV trimmed"
echo "data-mode cycles: $&cycle"
let worst_trimmed = 1000 * vecmax(abs(trimmed))
let worst_untrimmed = 1000 * vecmax(abs(untrimmed))
if clipped[0] + clipped[1] gt 0
  echo "a pad search ended without a bracket of $&resolution V"
  echo "offset_trimmed_mv = failed"
  echo "offset_untrimmed_mv = failed"
else
  echo "offset_trimmed_mv = $&worst_trimmed"
  echo "offset_untrimmed_mv = $&worst_untrimmed"
end
.endc
.end

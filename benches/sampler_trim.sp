sampler trim transfer, pad-referred, every code
* ------------------------------------------------------------------
* sampler_trim.sp  Trim transfer of the StrongARM, referred to the pad
* ------------------------------------------------------------------
.include spice/splitter.spice
.include channel/interposer.spice
.include benches/sources.spice

.param period = 1.6667n
.param level  = 0.6
.param common = 0.3
.csparam supply_level = {vdd}

* ==================================================================
* Supplies
* ==================================================================
vdd   vdd 0 {vdd}
vlo   lo  0 0

* ==================================================================
* Pad to amplifier output, for the pad-referred scale
* ==================================================================
* Only the DC transfer of the amplifier is taken here, so its reference
* input sits on a plain kit-resistor divider at mid-supply.
xrefu   vdd ref 0 rppd w=0.5u l=19.2u m=1 b=0
xrefd   ref 0   0 rppd w=0.5u l=19.2u m=1 b=0
vpad    pad_src 0 {level}
xrdrv   pad_src pad 0 rsil w=2u l=14u m=1 b=0
xplate  pad pad_plate
xesd    pad vdd 0 pad_esd
xsplit  pad ref lo sp_r sn_r sp_f sn_f vdd 0 splitter

* ==================================================================
* Strobe trunk and one stub for each pair of samplers
* ==================================================================
vck    ck_src  0 pulse(0 {vdd} 0.1n 50p 50p {period/2-50p} {period})
vckb   ckb_src 0 pulse({vdd} 0 0.1n 50p 50p {period/2-50p} {period})
xsck   ck_src  ck_in  vdd 0 source_clock
xsckb  ckb_src ckb_in vdd 0 source_clock
xroot  ck_in ckb_in clk clkb vdd 0 clock_buffer
cw_trunk_p clk  0 30f
cw_trunk_n clkb 0 30f
xstub0 clk clkb ck0 ckb0 vdd 0 clock_buffer
xstub1 clk clkb ck1 ckb1 vdd 0 clock_buffer
cw_ck0  ck0  0 4f
cw_ckb0 ckb0 0 4f
cw_ck1  ck1  0 4f
cw_ckb1 ckb1 0 4f

* ==================================================================
* Four samplers, each with its own follower
* ==================================================================
* The followers are fed at the amplifier's output level through
* resistors of the amplifier's load value (rppd, 4.4 kOhm), so each
* sampler sees the source impedance and kickback path of the capture
* cell. Samplers 0 and 1 take the sign 0 codes on clk, 2 and 3 the
* sign 1 codes on clkb; 0 and 2 take magnitudes 0 to 15, 1 and 3
* magnitudes 15 to 31.
.subckt trim_fixture vp cm ck code5 code4 code3 code2 code1 code0 q vdd vss
xrp  vp  inp vss rppd w=0.5u l=8.5u m=1 b=0
xrn  cm  inn vss rppd w=0.5u l=8.5u m=1 b=0
xfol inp inn fp fn vdd vss follower
cw_fp fp vss 6f
cw_fn fn vss 6f
xsa  fp fn ck dp dn code5 code4 code3 code2 code1 code0 vdd vss strongarm
cw_dp dp vss 1f
cw_dn dn vss 1f
xsr  dp dn q qb vdd vss sr_latch
.ends trim_fixture

vcommon cm 0 {common}
v0     in0 0 {common}
v1     in1 0 {common}
v2     in2 0 {common}
v3     in3 0 {common}
x0     in0 cm ck0  t05 t04 t03 t02 t01 t00 q0 vdd 0 trim_fixture
x1     in1 cm ck1  t15 t14 t13 t12 t11 t10 q1 vdd 0 trim_fixture
x2     in2 cm ckb0 t25 t24 t23 t22 t21 t20 q2 vdd 0 trim_fixture
x3     in3 cm ckb1 t35 t34 t33 t32 t31 t30 q3 vdd 0 trim_fixture

* trim lines through register-sized inverters, sources at the complement
vtrim105 t05_src 0 {vdd}
vtrim104 t04_src 0 {vdd}
vtrim103 t03_src 0 {vdd}
vtrim102 t02_src 0 {vdd}
vtrim101 t01_src 0 {vdd}
vtrim100 t00_src 0 {vdd}
vtrim115 t15_src 0 {vdd}
vtrim114 t14_src 0 {vdd}
vtrim113 t13_src 0 0
vtrim112 t12_src 0 0
vtrim111 t11_src 0 0
vtrim110 t10_src 0 0
vtrim125 t25_src 0 0
vtrim124 t24_src 0 {vdd}
vtrim123 t23_src 0 {vdd}
vtrim122 t22_src 0 {vdd}
vtrim121 t21_src 0 {vdd}
vtrim120 t20_src 0 {vdd}
vtrim135 t35_src 0 0
vtrim134 t34_src 0 {vdd}
vtrim133 t33_src 0 0
vtrim132 t32_src 0 0
vtrim131 t31_src 0 0
vtrim130 t30_src 0 0
xt05 t05_src t05 vdd 0 source_inverter
xt04 t04_src t04 vdd 0 source_inverter
xt03 t03_src t03 vdd 0 source_inverter
xt02 t02_src t02 vdd 0 source_inverter
xt01 t01_src t01 vdd 0 source_inverter
xt00 t00_src t00 vdd 0 source_inverter
xt15 t15_src t15 vdd 0 source_inverter
xt14 t14_src t14 vdd 0 source_inverter
xt13 t13_src t13 vdd 0 source_inverter
xt12 t12_src t12 vdd 0 source_inverter
xt11 t11_src t11 vdd 0 source_inverter
xt10 t10_src t10 vdd 0 source_inverter
xt25 t25_src t25 vdd 0 source_inverter
xt24 t24_src t24 vdd 0 source_inverter
xt23 t23_src t23 vdd 0 source_inverter
xt22 t22_src t22 vdd 0 source_inverter
xt21 t21_src t21 vdd 0 source_inverter
xt20 t20_src t20 vdd 0 source_inverter
xt35 t35_src t35 vdd 0 source_inverter
xt34 t34_src t34 vdd 0 source_inverter
xt33 t33_src t33 vdd 0 source_inverter
xt32 t32_src t32 vdd 0 source_inverter
xt31 t31_src t31 vdd 0 source_inverter
xt30 t30_src t30 vdd 0 source_inverter

* SR latches start reset, as their samplers have not evaluated yet
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0

* Truncation tolerance raised from 7, as in the sampler bench
.option trtol=15

.control
set num_threads=1
set supply_text = "$&supply_level"

* ==================================================================
* Pad to amplifier output, DC
* ==================================================================
op
let ref_op = v(ref)
let sweep_low = ref_op - 0.16
let sweep_high = ref_op + 0.16
dc vpad $&sweep_low $&sweep_high 2m
let amp_diff = v(xsplit.amp_p) - v(xsplit.amp_n)
let amp_common = (v(xsplit.amp_p) + v(xsplit.amp_n)) / 2
let pad_rel = v(pad) - v(ref)
let points = length(amp_diff)
let centre = floor(points / 2)
let gain = (amp_diff[centre + 1] - amp_diff[centre - 1]) / (pad_rel[centre + 1] - pad_rel[centre - 1])
let level_common = amp_common[centre]
set gain_text = "$&gain"
set common_text = "$&level_common"
echo "pad_to_amp_gain = $gain_text"
if gain le 0.5
  echo "pad to amplifier gain $gain_text too low for a trim search"
  quit 1
end
let rising = 1
let index = 1
while index lt points
  if amp_diff[index] le amp_diff[index - 1]
    let rising = 0
  end
  let index = index + 1
end
if rising eq 0
  echo "amplifier output not monotonic over the pad sweep"
  quit 1
end
set sweep_plot = $curplot

* each sampler starts at its first code's nominal threshold, 3.5 mV a
* code at the pad, which only sets where the search begins
let start_low  = level_common - 15 * 3.5e-3 * gain
let start_high = level_common + 15 * 3.5e-3 * gain
alter vcommon dc = $common_text
alter v0 dc = $common_text
alter v1 dc = $&start_low
alter v2 dc = $common_text
alter v3 dc = $&start_high

* ==================================================================
* Threshold search, one code after another on each sampler
* ==================================================================
let first_threshold = supply_level / 2
stop when v(ck0) > $&first_threshold
tran 10p 400n 0 50p
delete all
let supply = $supply_text
let gain = $gain_text
let common = $common_text
let period = 1.6667e-9
let threshold = supply / 2
let aperture = 0.2e-9
let t_r0 = -1
meas tran t_r0 when v(ck0)=$&threshold rise=1
if t_r0 lt 0
  echo "sampler clock edge not found"
  quit 1
end
let t_f0 = t_r0 + period / 2

let resolution = 0.25e-3 * gain
let first_step = 1e-3 * gain
let max_steps  = 14
let nominal    = 3.5e-3 * gain

* thresholds at the amplifier output, by code (0 to 63), and for the
* overlap at magnitude 15 of samplers 1 and 3
let found     = 0 * vector(64)
let bracketed = 0 * vector(64)
let overlap   = 0 * vector(2)
let magnitude = 0 * vector(4)
let magnitude[1] = 15
let magnitude[3] = 15
let low       = 0 * vector(4)
let high      = 0 * vector(4)
let has_low   = 0 * vector(4)
let has_high  = 0 * vector(4)
let widen     = 0 * vector(4) + first_step
let steps     = 0 * vector(4)
let probe     = 0 * vector(4)
let finished  = 0 * vector(4)
let previous  = 0 * vector(4)
let settling  = 0 * vector(4)
let last_step = 0 * vector(4)
let probe[1] = -15 * nominal
let probe[3] = 15 * nominal

let cycle = 0
let stop_b = 0
let running = 1
while running eq 1
  * stop A follows the clk edge and serves samplers 2 and 3 (clkb),
  * stop B follows the clkb edge and serves samplers 0 and 1 (clk)
  let t_next = t_r0 + cycle * period + aperture
  let side = 1
  if stop_b eq 1
    let t_next = t_f0 + cycle * period + aperture
    let side = 0
  end
  stop when time = $&t_next
  resume
  let last = length(time) - 1

  let pair = 0
  while pair lt 2
    let j = 2 * side + pair
    let q = v(q0)[last] gt threshold
    if j eq 1
      let q = v(q1)[last] gt threshold
    end
    if j eq 2
      let q = v(q2)[last] gt threshold
    end
    if j eq 3
      let q = v(q3)[last] gt threshold
    end
    * Decisions count from the fourth cycle on: the first ones follow
    * the operating point, where the samplers have not yet settled to
    * their running state.
    let counted = 1
    if cycle lt 3
      let counted = 0
    end
    if finished[j] eq 1
      let counted = 0
    end
    * the decision after a code change still shows the previous code at
    * slow_cold, as in the sampler bench
    if counted and settling[j] eq 1
      let counted = 0
      let settling[j] = 0
    end

    if counted
      if q eq 1
        let high[j] = probe[j]
        let has_high[j] = 1
      else
        let low[j] = probe[j]
        let has_low[j] = 1
      end
      let steps[j] = steps[j] + 1
      let next_code = 0
      if has_low[j] and has_high[j]
        if high[j] - low[j] le resolution
          let next_code = 1
        else
          let probe[j] = (low[j] + high[j]) / 2
        end
      else
        if has_high[j]
          let probe[j] = high[j] - widen[j]
        else
          let probe[j] = low[j] + widen[j]
        end
        let widen[j] = 2 * widen[j]
      end
      if steps[j] ge max_steps
        let next_code = 1
      end

      * on to the next magnitude, starting one step on from this one
      if next_code
        let m = magnitude[j]
        let code = 32 * side + m
        let value = (low[j] + high[j]) / 2
        let good = has_low[j] and has_high[j] and high[j] - low[j] le 1.01 * resolution
        if pair eq 1 and m eq 15
          let overlap[side] = value
          let bracketed[code] = bracketed[code] and good
        else
          let found[code] = value
          let bracketed[code] = good
        end
        let direction = 2 * side - 1
        let this_step = direction * nominal
        if steps[j] gt 0 and previous[j] ne 0
          let this_step = value - previous[j]
        end
        if pair eq 1 and m eq 15
          let this_step = direction * nominal
        end
        let previous[j] = value
        let magnitude[j] = m + 1
        if (pair eq 0 and m eq 15) or m eq 31
          let finished[j] = 1
        else
          let probe[j] = value + this_step
          let has_low[j] = 0
          let has_high[j] = 0
          let widen[j] = first_step
          let steps[j] = 0
          let settling[j] = 1
          * trim lines, each source holding the complement of its line
          let c = code + 1
          let b5 = supply * (1 - floor(c / 32))
          let b4 = supply * (1 - (floor(c / 16) - 2 * floor(c / 32)))
          let b3 = supply * (1 - (floor(c / 8) - 2 * floor(c / 16)))
          let b2 = supply * (1 - (floor(c / 4) - 2 * floor(c / 8)))
          let b1 = supply * (1 - (floor(c / 2) - 2 * floor(c / 4)))
          let b0 = supply * (1 - (c - 2 * floor(c / 2)))
          let line = 100 + 10 * j
          alter vtrim$&line dc = $&b0
          let line = line + 1
          alter vtrim$&line dc = $&b1
          let line = line + 1
          alter vtrim$&line dc = $&b2
          let line = line + 1
          alter vtrim$&line dc = $&b3
          let line = line + 1
          alter vtrim$&line dc = $&b4
          let line = line + 1
          alter vtrim$&line dc = $&b5
        end
      end
    end

    * this sampler's input for its next edge
    let value = common + probe[j]
    alter v$&j dc = $&value
    let pair = pair + 1
  end

  if side eq 0
    let cycle = cycle + 1
  end
  let stop_b = 1 - stop_b
  if mean(finished) eq 1
    let running = 0
  end
  if cycle gt 260
    echo "trim threshold search not finished"
    quit 1
  end
end
echo "trim search cycles: $&cycle"

* ==================================================================
* Pad-referred thresholds
* ==================================================================
* Each threshold found at the amplifier output is taken back to the pad
* through the DC sweep of the amplifier. Samplers 1 and 3 are aligned
* to 0 and 2 at magnitude 15, which both take.
let dc_diff = {$sweep_plot}.amp_diff
let dc_pad = {$sweep_plot}.pad_rel
let points = length(dc_diff)
let align = 0 * vector(2)
let align[0] = found[15] - overlap[0]
let align[1] = found[47] - overlap[1]
let code = 16
while code lt 64
  if code lt 32 or code ge 48
    let found[code] = found[code] + align[floor(code / 32)]
  end
  let code = code + 1
  if code eq 32
    let code = 48
  end
end
let pad_threshold = 0 * vector(64)
let invalid = 0
let code = 0
while code lt 64
  if bracketed[code] eq 0
    let invalid = invalid + 1
  end
  let target = found[code]
  if target le dc_diff[0] or target ge dc_diff[points - 1]
    let invalid = invalid + 1
  else
    let index = 1
    while dc_diff[index] lt target
      let index = index + 1
    end
    let share = (target - dc_diff[index - 1]) / (dc_diff[index] - dc_diff[index - 1])
    let pad_threshold[code] = dc_pad[index - 1] + share * (dc_pad[index] - dc_pad[index - 1])
  end
  let code = code + 1
end
if invalid gt 0
  echo "$&invalid trim thresholds not bracketed or outside the pad sweep"
  echo "trim_step_max_mv = failed"
  echo "trim_range_pos_mv = failed"
  echo "trim_range_neg_mv = failed"
  echo "trim_reversals = failed"
  quit 0
end

* ==================================================================
* Steps, range and direction
* ==================================================================
* Shifts are taken from code 0 of each sign. A sign bit of 1 must move
* the threshold up as the magnitude grows, and 0 down.
let shift = 0 * vector(64)
let code = 0
while code lt 64
  let shift[code] = 1000 * (pad_threshold[code] - pad_threshold[32 * floor(code / 32)])
  let code = code + 1
end
let sign_zero_mv = 1000 * (pad_threshold[32] - pad_threshold[0])
echo "sign_zero_mv = $&sign_zero_mv"
let largest = 0
let reversals = 0
let code = 0
while code lt 64
  let m = code % 32
  let this = shift[code]
  if m lt 31
    let step = shift[code + 1] - this
    let direction = 2 * floor(code / 32) - 1
    if abs(step) gt largest
      let largest = abs(step)
    end
    if direction * step le 0
      let reversals = reversals + 1
    end
    echo "code $&code: $&this mV, step $&step mV"
  else
    echo "code $&code: $&this mV"
  end
  let code = code + 1
end
let range_pos = vecmax(shift)
let range_neg = -vecmin(shift)
echo "trim_step_max_mv = $&largest"
echo "trim_range_pos_mv = $&range_pos"
echo "trim_range_neg_mv = $&range_neg"
echo "trim_reversals = $&reversals"
.endc
.end

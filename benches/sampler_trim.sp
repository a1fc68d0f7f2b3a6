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
* Strobe trunk and one stub for each sampler
* ==================================================================
* All four samplers take the rising edge of clk from their own stub, as
* sampler R does in the capture cell, so that every decision of a cycle
* falls in one stretch of fine time steps.
vck    ck_src  0 pulse(0 {vdd} 0.1n 50p 50p {period/2-50p} {period})
vckb   ckb_src 0 pulse({vdd} 0 0.1n 50p 50p {period/2-50p} {period})
xsck   ck_src  ck_in  vdd 0 source_clock
xsckb  ckb_src ckb_in vdd 0 source_clock
xroot  ck_in ckb_in clk clkb vdd 0 clock_buffer
cw_trunk_p clk  0 30f
cw_trunk_n clkb 0 30f
xstub0 clk clkb ck0 ckb0 vdd 0 clock_buffer
xstub1 clk clkb ck1 ckb1 vdd 0 clock_buffer
xstub2 clk clkb ck2 ckb2 vdd 0 clock_buffer
xstub3 clk clkb ck3 ckb3 vdd 0 clock_buffer
cw_ck0  ck0  0 4f
cw_ckb0 ckb0 0 4f
cw_ck1  ck1  0 4f
cw_ckb1 ckb1 0 4f
cw_ck2  ck2  0 4f
cw_ckb2 ckb2 0 4f
cw_ck3  ck3  0 4f
cw_ckb3 ckb3 0 4f

* ==================================================================
* Four samplers, each with its own follower
* ==================================================================
* Both follower inputs are fed, through resistors of the amplifier's
* load value (rppd, 4.4 kOhm), with the amplifier's own output pair for
* the pad level under test, taken from the DC sweep. The common mode
* then moves with the pad as it does in the splitter; holding one input
* at the common mode would lift the StrongARM's input common mode by
* half the differential, some 70 mV at the top codes, and bend the trim
* transfer. Samplers 0 and 1 take the sign 0 codes, 2 and 3 the sign 1
* codes; 0 and 2 take magnitudes 0 to 15, 1 and 3 magnitudes 15 to 31.
.subckt trim_fixture vp vn ck code5 code4 code3 code2 code1 code0 q vdd vss
xrp  vp  inp vss rppd w=0.5u l=8.5u m=1 b=0
xrn  vn  inn vss rppd w=0.5u l=8.5u m=1 b=0
xfol inp inn fp fn vdd vss follower
cw_fp fp vss 6f
cw_fn fn vss 6f
xsa  fp fn ck dp dn code5 code4 code3 code2 code1 code0 vdd vss strongarm
cw_dp dp vss 1f
cw_dn dn vss 1f
xsr  dp dn q qb vdd vss sr_latch
.ends trim_fixture

vp0    inp0 0 {common}
vn0    inn0 0 {common}
vp1    inp1 0 {common}
vn1    inn1 0 {common}
vp2    inp2 0 {common}
vn2    inn2 0 {common}
vp3    inp3 0 {common}
vn3    inn3 0 {common}
x0     inp0 inn0 ck0  t05 t04 t03 t02 t01 t00 q0 vdd 0 trim_fixture
x1     inp1 inn1 ck1  t15 t14 t13 t12 t11 t10 q1 vdd 0 trim_fixture
x2     inp2 inn2 ck2  t25 t24 t23 t22 t21 t20 q2 vdd 0 trim_fixture
x3     inp3 inn3 ck3  t35 t34 t33 t32 t31 t30 q3 vdd 0 trim_fixture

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
* Amplifier outputs against the pad, DC
* ==================================================================
op
let ref_op = v(ref)
let sweep_low = ref_op - 0.16
let sweep_high = ref_op + 0.16
dc vpad $&sweep_low $&sweep_high 4m
let sweep_p = v(xsplit.amp_p)
let sweep_n = v(xsplit.amp_n)
let sweep_pad = v(pad) - v(ref)
let amp_diff = sweep_p - sweep_n
let points = length(amp_diff)
let centre = floor(points / 2)
let gain = (amp_diff[centre + 1] - amp_diff[centre - 1]) / (sweep_pad[centre + 1] - sweep_pad[centre - 1])
set gain_text = "$&gain"
echo "pad_to_amp_gain = $gain_text"
if gain le 0.5
  echo "pad to amplifier gain $gain_text too low for a trim search"
  quit 1
end
let rising = 1
let index = 1
while index lt points
  if amp_diff[index] le amp_diff[index - 1] or sweep_pad[index] le sweep_pad[index - 1]
    let rising = 0
  end
  let index = index + 1
end
if rising eq 0
  echo "amplifier output not monotonic over the pad sweep"
  quit 1
end
set sweep_plot = $curplot

* every sampler starts at the amplifier's output pair for the reference
let start_p = sweep_p[centre]
let start_n = sweep_n[centre]
alter vp0 dc = $&start_p
alter vn0 dc = $&start_n
alter vp1 dc = $&start_p
alter vn1 dc = $&start_n
alter vp2 dc = $&start_p
alter vn2 dc = $&start_n
alter vp3 dc = $&start_p
alter vn3 dc = $&start_n

* ==================================================================
* Threshold search, one code after another on each sampler
* ==================================================================
let first_threshold = supply_level / 2
save time v(ck0) v(q0) v(q1) v(q2) v(q3)
stop when v(ck0) > $&first_threshold
tran 10p 600n 0 50p
delete all
let supply = $supply_text
let period = 1.6667e-9
let threshold = supply / 2
let aperture = 0.9e-9
let t_r0 = -1
meas tran t_r0 when v(ck0)=$&threshold rise=1
if t_r0 lt 0
  echo "sampler clock edge not found"
  quit 1
end

let dc_pad = {$sweep_plot}.sweep_pad
let dc_p = {$sweep_plot}.sweep_p
let dc_n = {$sweep_plot}.sweep_n
let points = length(dc_pad)
let dc_span = dc_pad[points - 1] - dc_pad[0]
let dc_centre = floor(points / 2)

* pad-referred search settings
let resolution     = 0.25e-3
let first_widen    = 1e-3
let nominal        = 2.9e-3
let first_band     = 2e-3
let max_decisions  = 64
let band_tolerance = 0.6e-3

* The sampler's threshold depends on its last decision: after a 1 it
* lies 2 mV to 3 mV lower at the pad than after a 0, mostly through
* kickback that the followers have not recovered by the next edge. A
* decision therefore only tells on which side of the upper threshold
* (after a 0) or the lower one (after a 1) the probe lies. Both are
* bracketed, each probe aimed at the one that the last decision selects,
* and the code's threshold is the middle of the band.

* results by code (0 to 63), and for the overlap at magnitude 15 of
* samplers 1 and 3
let found      = 0 * vector(64)
let bracketed  = 0 * vector(64)
let band       = 0 * vector(64)
let overlap    = 0 * vector(2)
let overlap_ok = 0 * vector(2)

* bit weights by sign, refined from each measured step
let weight = 0 * vector(10)
let known  = 0 * vector(10)
let k = 0
while k lt 5
  let weight[k] = -nominal * 2 ^ k
  let weight[5 + k] = nominal * 2 ^ k
  let k = k + 1
end

* search state by sampler
let magnitude  = 0 * vector(4)
let magnitude[1] = 15
let magnitude[3] = 15
let predicted  = 0 * vector(4)
let predicted[1] = -15 * nominal
let predicted[3] = 15 * nominal
let hysteresis = 0 * vector(4) + first_band
let previous   = 0 * vector(4)
let has_previous = 0 * vector(4)
let upper_low  = 0 * vector(4)
let upper_high = 0 * vector(4)
let has_upper_low  = 0 * vector(4)
let has_upper_high = 0 * vector(4)
let upper_widen = 0 * vector(4) + first_widen
let lower_low  = 0 * vector(4)
let lower_high = 0 * vector(4)
let has_lower_low  = 0 * vector(4)
let has_lower_high = 0 * vector(4)
let lower_widen = 0 * vector(4) + first_widen
let probe      = 0 * vector(4)
let tested     = 0 * vector(4)
let decisions  = 0 * vector(4)
let finished   = 0 * vector(4)
let unsure     = 0 * vector(4)
let retried    = 0 * vector(4)
let out_of_sweep = 0
let unresolved = 0

* One stop a cycle, just after clk falls, where the SR latches hold the
* decisions as the retiming flops would take them. A new probe or code
* then has 0.77 ns to settle before the next edge. At slow_cold, leaving
* out the first decision after each code change moved the thresholds by
* 0.125 mV typically and 0.5 mV at most, so every decision is used.
let cycle = 0
let running = 1
while running eq 1
  let t_next = t_r0 + cycle * period + aperture
  delete all
  stop when time = $&t_next
  resume
  let last = length(time) - 1

  let j = 0
  while j lt 4
    let level = v(q0)[last]
    if j eq 1
      let level = v(q1)[last]
    end
    if j eq 2
      let level = v(q2)[last]
    end
    if j eq 3
      let level = v(q3)[last]
    end
    let q = level gt threshold

    * Decisions count from the fourth cycle on: the first ones follow
    * the operating point, where the samplers have not yet settled to
    * their running state.
    let counted = 1
    if cycle lt 3 or finished[j] eq 1
      let counted = 0
    end

    * A latch still between logic levels (a few a run at slow_cold)
    * leaves both this decision and the history of the next one
    * unknown, so neither is used.
    if counted and unsure[j] eq 1
      let counted = 0
    end
    let unsure[j] = 0
    if abs(level - threshold) lt 0.4 * supply
      let unsure[j] = 1
      if counted
        let unresolved = unresolved + 1
        let counted = 0
      end
    end

    * ---------------- bracket the threshold just tested --------------
    if counted
      let p = probe[j]
      if tested[j] eq 0
        if q eq 1 and (has_upper_high[j] eq 0 or p lt upper_high[j])
          let upper_high[j] = p
          let has_upper_high[j] = 1
        end
        if q eq 0 and (has_upper_low[j] eq 0 or p gt upper_low[j])
          let upper_low[j] = p
          let has_upper_low[j] = 1
        end
      else
        if q eq 1 and (has_lower_high[j] eq 0 or p lt lower_high[j])
          let lower_high[j] = p
          let has_lower_high[j] = 1
        end
        if q eq 0 and (has_lower_low[j] eq 0 or p gt lower_low[j])
          let lower_low[j] = p
          let has_lower_low[j] = 1
        end
      end
      * a bracket turned inside out keeps only its newest end
      if has_upper_low[j] and has_upper_high[j] and upper_low[j] ge upper_high[j]
        if q eq 1
          let has_upper_low[j] = 0
        else
          let has_upper_high[j] = 0
        end
      end
      if has_lower_low[j] and has_lower_high[j] and lower_low[j] ge lower_high[j]
        if q eq 1
          let has_lower_low[j] = 0
        else
          let has_lower_high[j] = 0
        end
      end
      let decisions[j] = decisions[j] + 1
      let upper_done = has_upper_low[j] and has_upper_high[j] and upper_high[j] - upper_low[j] le 1.01 * resolution
      let lower_done = has_lower_low[j] and has_lower_high[j] and lower_high[j] - lower_low[j] le 1.01 * resolution

      * ---------------- code finished, on to the next -----------------
      * A band far from the last code's, as a stray decision leaves it,
      * is searched once more from the middle just found.
      let retry = 0
      if upper_done and lower_done and has_previous[j] and retried[j] eq 0
        let upper = (upper_low[j] + upper_high[j]) / 2
        let lower = (lower_low[j] + lower_high[j]) / 2
        if abs(upper - lower - hysteresis[j]) gt band_tolerance
          let retry = 1
          let retried[j] = 1
          let predicted[j] = (upper + lower) / 2
          let has_upper_low[j] = 0
          let has_upper_high[j] = 0
          let has_lower_low[j] = 0
          let has_lower_high[j] = 0
          let upper_widen[j] = resolution
          let lower_widen[j] = resolution
          let shown_band = 1000 * (upper - lower)
          let shown_last = 1000 * hysteresis[j]
          let code = 32 * floor(j / 2) + magnitude[j]
          echo "sampler $&j, code $&code: band $&shown_band mV after $&shown_last mV, searched again"
        end
      end
      if retry eq 0 and ((upper_done and lower_done) or decisions[j] ge max_decisions)
        let good = upper_done and lower_done
        let m = magnitude[j]
        let sign = floor(j / 2)
        let code = 32 * sign + m
        let upper = (upper_low[j] + upper_high[j]) / 2
        let lower = (lower_low[j] + lower_high[j]) / 2
        let value = (upper + lower) / 2
        let shown = 1000 * value
        let shown_band = 1000 * (upper - lower)
        let shown_count = decisions[j]
        echo "sampler $&j, code $&code: $&shown mV, band $&shown_band mV, $&shown_count decisions"
        if j % 2 eq 1 and m eq 15
          let overlap[sign] = value
          let overlap_ok[sign] = good
        else
          let found[code] = value
          let bracketed[code] = good
          let band[code] = upper - lower
        end
        if good
          let hysteresis[j] = upper - lower
        end

        * The step into magnitude m sets bit k, the lowest zero bit of
        * m - 1, and clears the bits below it.
        if has_previous[j] and good
          let k = 0
          let below = 0
          while floor((m - 1) / 2 ^ k) % 2 eq 1
            let below = below + weight[5 * sign + k]
            let k = k + 1
          end
          let weight[5 * sign + k] = value - previous[j] + below
          let known[5 * sign + k] = 1

          * bits not yet seen are taken at twice the bit below
          let k = k + 1
          while k lt 5
            if known[5 * sign + k] eq 0
              let weight[5 * sign + k] = 2 * weight[5 * sign + k - 1]
            end
            let k = k + 1
          end
        end
        let previous[j] = value
        let has_previous[j] = good
        let magnitude[j] = m + 1

        if (j % 2 eq 0 and m eq 15) or m eq 31
          let finished[j] = 1
        else
          let k = 0
          let below = 0
          while floor(m / 2 ^ k) % 2 eq 1
            let below = below + weight[5 * sign + k]
            let k = k + 1
          end
          let predicted[j] = value + weight[5 * sign + k] - below
          let has_upper_low[j] = 0
          let has_upper_high[j] = 0
          let has_lower_low[j] = 0
          let has_lower_high[j] = 0
          let upper_widen[j] = resolution
          let lower_widen[j] = resolution
          let decisions[j] = 0
          let retried[j] = 0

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

    * ---------------- next probe of this sampler ---------------------
    * After a 0 the next decision tests the upper threshold, after a 1
    * the lower. Each is first probed at its prediction, then searched
    * outward from there in doubling steps and bisected once bracketed.
    * Once the one selected is bracketed, a probe just beyond it turns
    * the decision over so that the other one can be tested.
    if finished[j] eq 0
      if q eq 0
        let low = upper_low[j]
        let high = upper_high[j]
        let has_low = has_upper_low[j]
        let has_high = has_upper_high[j]
        let p = predicted[j] + hysteresis[j] / 2
        let widen = upper_widen[j]
      else
        let low = lower_low[j]
        let high = lower_high[j]
        let has_low = has_lower_low[j]
        let has_high = has_lower_high[j]
        let p = predicted[j] - hysteresis[j] / 2
        let widen = lower_widen[j]
      end
      if has_low and has_high eq 0
        let p = low + widen
        let widen = 2 * widen
      end
      if has_low eq 0 and has_high
        let p = high - widen
        let widen = 2 * widen
      end
      if has_low and has_high
        let p = (low + high) / 2
        if high - low le 1.01 * resolution
          let p = high + resolution
          if q eq 1
            let p = low - resolution
          end
        end
      end
      if q eq 0
        let upper_widen[j] = widen
      else
        let lower_widen[j] = widen
      end
      let probe[j] = p
      let tested[j] = q

      * amplifier output pair for this pad level, from the DC sweep
      if p le dc_pad[0] or p ge dc_pad[points - 1]
        let out_of_sweep = out_of_sweep + 1
        let p = dc_pad[dc_centre]
      end
      let index = floor((p - dc_pad[0]) / dc_span * (points - 1))
      if index gt points - 2
        let index = points - 2
      end
      while index lt points - 2 and dc_pad[index + 1] lt p
        let index = index + 1
      end
      while index gt 0 and dc_pad[index] gt p
        let index = index - 1
      end
      let share = (p - dc_pad[index]) / (dc_pad[index + 1] - dc_pad[index])
      let level_p = dc_p[index] + share * (dc_p[index + 1] - dc_p[index])
      let level_n = dc_n[index] + share * (dc_n[index + 1] - dc_n[index])
      alter vp$&j dc = $&level_p
      alter vn$&j dc = $&level_n
    end
    let j = j + 1
  end

  let cycle = cycle + 1
  if mean(finished) eq 1
    let running = 0
  end
  if cycle gt 350
    echo "trim threshold search not finished"
    quit 1
  end
end
echo "trim search cycles: $&cycle"
echo "decisions read between logic levels and skipped: $&unresolved"
if out_of_sweep gt 0
  echo "$&out_of_sweep probes outside the pad sweep"
end

* ==================================================================
* Pad-referred thresholds
* ==================================================================
* Samplers 1 and 3 are aligned to 0 and 2 at magnitude 15, which both
* take.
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
let invalid = out_of_sweep + (2 - overlap_ok[0] - overlap_ok[1])
let code = 0
while code lt 64
  if bracketed[code] eq 0
    let invalid = invalid + 1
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
  let shift[code] = 1000 * (found[code] - found[32 * floor(code / 32)])
  let code = code + 1
end
let sign_zero_mv = 1000 * (found[32] - found[0])
echo "sign_zero_mv = $&sign_zero_mv"
let largest = 0
let reversals = 0
let code = 0
while code lt 64
  let m = code % 32
  let this = shift[code]
  let this_band = 1000 * band[code]
  if m lt 31
    let step = shift[code + 1] - this
    let direction = 2 * floor(code / 32) - 1
    if abs(step) gt largest
      let largest = abs(step)
    end
    if direction * step le 0
      let reversals = reversals + 1
    end
    echo "code $&code: $&this mV, step $&step mV, band $&this_band mV"
  else
    echo "code $&code: $&this mV, band $&this_band mV"
  end
  let code = code + 1
end
let range_pos = vecmax(shift)
let range_neg = -vecmin(shift)
let band_most = 1000 * vecmax(band)
let band_least = 1000 * vecmin(band)
echo "hysteresis band $&band_least to $&band_most mV"
echo "trim_step_max_mv = $&largest"
echo "trim_range_pos_mv = $&range_pos"
echo "trim_range_neg_mv = $&range_neg"
echo "trim_reversals = $&reversals"
.endc
.end

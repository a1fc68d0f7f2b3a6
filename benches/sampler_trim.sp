sampler trim transfer through the capture cell, pad-referred, every code
* ------------------------------------------------------------------
* sampler_trim.sp  Trim transfer of both samplers, referred to the pad
* ------------------------------------------------------------------
.include spice/ff_ms.spice
.include spice/ff_msm.spice
.include spice/splitter.spice
.include spice/capture.spice
.include channel/interposer.spice
.include benches/sources.spice
.include benches/ref_codes.spice

.param period = 1.6667n
.param level  = 0.6
.csparam supply_level = {vdd}
.csparam pad_source_level = {level}

* ==================================================================
* Supplies, reference and static controls
* ==================================================================
vdd   vdd 0 {vdd}
vlo   lo  0 0
vhi   hi  0 {vdd}
vrst  rst 0 0

* reference ladder at the trained code
* Register outputs drive the five code lines, each source holding the
* complement of its line. The control section sets the code that the
* logic trains at this corner (benches/ref_codes.spice) before the
* operating point, as the skew bench does.
vbit4 bit4_src 0 0
vbit3 bit3_src 0 0
vbit2 bit2_src 0 0
vbit1 bit1_src 0 0
vbit0 bit0_src 0 0
xbit4 bit4_src code4 vdd 0 source_inverter
xbit3 bit3_src code3 vdd 0 source_inverter
xbit2 bit2_src code2 vdd 0 source_inverter
xbit1 bit1_src code1 vdd 0 source_inverter
xbit0 bit0_src code0 vdd 0 source_inverter
xref  code4 code3 code2 code1 code0 vref vdd 0 vref_ladder

* reference side of the byte's other seven receivers
* Their pads are held low, so only the reference-side divider loads
* vref, as in byte_load.
xother1 lo vref lo other1_p other1_n vdd 0 input_amp
xother2 lo vref lo other2_p other2_n vdd 0 input_amp
xother3 lo vref lo other3_p other3_n vdd 0 input_amp
xother4 lo vref lo other4_p other4_n vdd 0 input_amp
xother5 lo vref lo other5_p other5_n vdd 0 input_amp
xother6 lo vref lo other6_p other6_n vdd 0 input_amp
xother7 lo vref lo other7_p other7_n vdd 0 input_amp

* calibration lines low (data mode), each through a register-sized
* inverter whose source holds the complement
vcal   cal_src 0 {vdd}
xcal0  cal_src cal0 vdd 0 source_inverter
xcal1  cal_src cal1 vdd 0 source_inverter

* ==================================================================
* Pads: far-end driver impedance, microbump plate and kit ESD
* ==================================================================
* The driver's 50 ohm output as a kit silicide resistor (7 squares).
* Each pad source is a level and one move: a raised cosine of step_N
* volts over pad_move that starts at at_N (in ns). The control section
* folds each finished move into the level before it starts the next,
* so the source never jumps. A level set by alter jumps, and each jump
* cost the transient a run of short steps.
.param pad_move = 100p
.func raised_cosine(x) {0.5 - 0.5 * cos(3.14159265 * min(max(x, 0), 1))}
vpad0   lvl0 0 {level}
vstep0  step0 0 0
vat0    at0 0 0
bpad0   pad_src0 0 v = v(lvl0) + v(step0) * raised_cosine((time - 1n * v(at0)) / {pad_move})
xrdrv0  pad_src0 pad0 0 rsil w=2u l=14u m=1 b=0
xplate0 pad0 pad_plate
xesd0   pad0 vdd 0 pad_esd
vpad1   lvl1 0 {level}
vstep1  step1 0 0
vat1    at1 0 0
bpad1   pad_src1 0 v = v(lvl1) + v(step1) * raised_cosine((time - 1n * v(at1)) / {pad_move})
xrdrv1  pad_src1 pad1 0 rsil w=2u l=14u m=1 b=0
xplate1 pad1 pad_plate
xesd1   pad1 vdd 0 pad_esd

* ==================================================================
* Strobe trunk, with the stubs of the byte's other seven lanes
* ==================================================================
* The clock pair as raised-cosine edges of 68 ps (40 ps from 10 to 90 %,
* as the 50 ps ramps of a pulse source), from 0.1 ns on. A pulse
* source's four corners a period are breakpoints, and each cut the
* step to about a picosecond.
.param clock_edge = 68p
.func clock_phase(t) {t - 0.1n - {period} * floor((t - 0.1n) / {period})}
bck    ck_src  0 v = {vdd} * (raised_cosine(clock_phase(time) / {clock_edge})
+                  - raised_cosine((clock_phase(time) - {period} / 2) / {clock_edge}))
bckb   ckb_src 0 v = {vdd} - v(ck_src)

* time in ns as a node, for the control section's stops: a stop on a
* node's level sets no breakpoint, where one on time does
bns    time_ns 0 v = 1e9 * time
xsck   ck_src  ck_in  vdd 0 source_clock
xsckb  ckb_src ckb_in vdd 0 source_clock
xroot  ck_in ckb_in clk clkb vdd 0 clock_buffer
cw_trunk_p clk  0 30f
cw_trunk_n clkb 0 30f
cw_trunk_byte_p clk  0 60f
cw_trunk_byte_n clkb 0 60f

* fourteen more stub buffers, each with a sampler, its retiming
* latches and 20 um of stub (about 22 fF a side, as in byte_load)
xstub_other clk clkb stub_p stub_n vdd 0 clock_buffer m=14
cw_stub_p stub_p 0 22f m=14
cw_stub_n stub_n 0 22f m=14

* ==================================================================
* Two capture cells
* ==================================================================
* Cell 0 takes the codes of sign 0 and cell 1 those of sign 1. Both
* samplers of a cell hold the same code.
xdut0 pad0 vref cal0 clk clkb rst
+ t0r5 t0r4 t0r3 t0r2 t0r1 t0r0
+ t0f5 t0f4 t0f3 t0f2 t0f1 t0f0
+ r0 f0 vdd 0 capture
xdut1 pad1 vref cal1 clk clkb rst
+ t1r5 t1r4 t1r3 t1r2 t1r1 t1r0
+ t1f5 t1f4 t1f3 t1f2 t1f1 t1f0
+ r1 f1 vdd 0 capture
cw_r0 r0 0 4f
cw_f0 f0 0 4f
cw_r1 r1 0 4f
cw_f1 f1 0 4f

* trim lines through register-sized inverters, sources at the complement
vtrim105 t0r5_src 0 {vdd}
vtrim104 t0r4_src 0 {vdd}
vtrim103 t0r3_src 0 {vdd}
vtrim102 t0r2_src 0 {vdd}
vtrim101 t0r1_src 0 {vdd}
vtrim100 t0r0_src 0 {vdd}
vtrim115 t0f5_src 0 {vdd}
vtrim114 t0f4_src 0 {vdd}
vtrim113 t0f3_src 0 {vdd}
vtrim112 t0f2_src 0 {vdd}
vtrim111 t0f1_src 0 {vdd}
vtrim110 t0f0_src 0 {vdd}
vtrim125 t1r5_src 0 0
vtrim124 t1r4_src 0 {vdd}
vtrim123 t1r3_src 0 {vdd}
vtrim122 t1r2_src 0 {vdd}
vtrim121 t1r1_src 0 {vdd}
vtrim120 t1r0_src 0 {vdd}
vtrim135 t1f5_src 0 0
vtrim134 t1f4_src 0 {vdd}
vtrim133 t1f3_src 0 {vdd}
vtrim132 t1f2_src 0 {vdd}
vtrim131 t1f1_src 0 {vdd}
vtrim130 t1f0_src 0 {vdd}
xt0r5 t0r5_src t0r5 vdd 0 source_inverter
xt0r4 t0r4_src t0r4 vdd 0 source_inverter
xt0r3 t0r3_src t0r3 vdd 0 source_inverter
xt0r2 t0r2_src t0r2 vdd 0 source_inverter
xt0r1 t0r1_src t0r1 vdd 0 source_inverter
xt0r0 t0r0_src t0r0 vdd 0 source_inverter
xt0f5 t0f5_src t0f5 vdd 0 source_inverter
xt0f4 t0f4_src t0f4 vdd 0 source_inverter
xt0f3 t0f3_src t0f3 vdd 0 source_inverter
xt0f2 t0f2_src t0f2 vdd 0 source_inverter
xt0f1 t0f1_src t0f1 vdd 0 source_inverter
xt0f0 t0f0_src t0f0 vdd 0 source_inverter
xt1r5 t1r5_src t1r5 vdd 0 source_inverter
xt1r4 t1r4_src t1r4 vdd 0 source_inverter
xt1r3 t1r3_src t1r3 vdd 0 source_inverter
xt1r2 t1r2_src t1r2 vdd 0 source_inverter
xt1r1 t1r1_src t1r1 vdd 0 source_inverter
xt1r0 t1r0_src t1r0 vdd 0 source_inverter
xt1f5 t1f5_src t1f5 vdd 0 source_inverter
xt1f4 t1f4_src t1f4 vdd 0 source_inverter
xt1f3 t1f3_src t1f3 vdd 0 source_inverter
xt1f2 t1f2_src t1f2 vdd 0 source_inverter
xt1f1 t1f1_src t1f1 vdd 0 source_inverter
xt1f0 t1f0_src t1f0 vdd 0 source_inverter

* Truncation tolerance raised from 7, as in the sampler bench
.option trtol=15

* KLU in place of Sparse 1.3 solves the same Newton steps (the same
* iteration count to the last time point) in about two thirds of the
* CPU time on two extracted cells, and device bypass skips a device
* whose terminal voltages have not moved beyond the convergence
* tolerance, about a seventh of the CPU time at the same iteration count
.option klu
.option bypass=1

.control
set num_threads=1
set supply_text = "$&supply_level"
let supply = supply_level

* ==================================================================
* Reference code of this corner
* ==================================================================
* The corner is known by its supply and temperature, and its code is
* the one the logic trains on that corner's lane table. The crossed
* corners have no tables and take the code of the corner with their
* supply and temperature (slow_hot's or fast_cold's).
if $?temp
  let deck_temp = $temp
else
  echo "no circuit temperature"
  quit 1
end
let ref_code = -1
let corner = 1
while corner le ref_corners
  let corner_supply = ref_supply_$&corner
  let corner_temp = ref_temp_$&corner
  if abs(corner_supply - supply) lt 1e-3 and abs(corner_temp - deck_temp) lt 0.5
    let ref_code = ref_code_$&corner
  end
  let corner = corner + 1
end
if ref_code lt 0 or ref_code gt 31
  echo "no trained reference code for $supply_text V and $temp C"
  quit 1
end
let bit = 0
let bit_weight = 1
while bit lt 5
  if floor(ref_code / bit_weight) % 2 eq 1
    alter vbit$&bit dc = 0
  else
    alter vbit$&bit dc = $&supply
  end
  let bit = bit + 1
  let bit_weight = 2 * bit_weight
end
echo "ref_code = $&ref_code"

* ==================================================================
* Pad against its source, DC
* ==================================================================
* The search sets each pad through its driver resistor, which carries
* the pad-side divider's current, so the source level for a pad level
* is taken from this sweep, a straight line through its ends, with the
* points between no more than 20 uV off that line. Each analysis starts
* from an operating point of its own, about 250 Newton iterations by
* gmin stepping on two extracted cells, so the sweep takes five points
* and no separate operating point.
let sweep_low = pad_source_level - 0.32
let sweep_high = pad_source_level + 0.32
dc vpad0 $&sweep_low $&sweep_high 0.16
let sweep_src = v(pad_src0)
let sweep_pad = v(pad0) - v(vref)
let points = length(sweep_pad)
let slope = (sweep_pad[points - 1] - sweep_pad[0]) / (sweep_src[points - 1] - sweep_src[0])
let intercept = sweep_pad[0] - slope * sweep_src[0]
let worst = 0
let index = 0
while index lt points
  let error = abs(sweep_pad[index] - slope * sweep_src[index] - intercept)
  if error gt worst
    let worst = error
  end
  let index = index + 1
end
if slope lt 0.95 or slope gt 1.001 or worst gt 20e-6
  echo "pad does not follow its source: slope $&slope, $&worst V off a straight line"
  quit 1
end
set slope_text = "$&slope"
set intercept_text = "$&intercept"
let start_src = -intercept / slope
set start_text = "$&start_src"
alter vpad0 dc = $&start_src
alter vpad1 dc = $&start_src

* ==================================================================
* Threshold search, every sampler on its own codes
* ==================================================================
* Decisions are read from the SR latches, the four nets named here.
set hold_r0 = xdut0.hold_r
set hold_f0 = xdut0.hold_f
set hold_r1 = xdut1.hold_r
set hold_f1 = xdut1.hold_f

* The byte's other stubs, built and loaded like the cell's own, time
* the samplers' clocks.
let first_threshold = supply_level / 2
save time v(time_ns) v(stub_p) v(stub_n) v($hold_r0) v($hold_f0) v($hold_r1) v($hold_f1)
stop when v(stub_p) > $&first_threshold
tran 10p 3000n 0 50p
delete all
let supply = $supply_text
let slope = $slope_text
let intercept = $intercept_text
let start_src = $start_text
let period = 1.6667e-9
let threshold = supply / 2
let t_r0 = -1
meas tran t_r0 when v(stub_p)=$&threshold rise=1
if t_r0 lt 0
  echo "sampler clock edge not found"
  quit 1
end

* F's clock edge, once, before the first stop of the search
let t_next = 1e9 * (t_r0 + 0.6 * period)
stop when v(time_ns) > $&t_next
resume
delete all
let t_f0 = -1
meas tran t_f0 when v(stub_n)=$&threshold rise=1 td=$&t_r0
if t_f0 lt t_r0 + 0.3 * period or t_f0 gt t_r0 + 0.6 * period
  echo "F clock edge at $&t_f0, not near half a period after $&t_r0"
  quit 1
end

* Each pad serves its cell's two samplers in turn, as data does: the
* pad moves to F's next probe once R has taken its decision, and to R's
* once F has taken its. Each move starts settle_after past the edge of
* the sampler that has just sampled, later than its latest data
* crossing still taken (decision bench: 126 to 213 ps on the extracted
* cell), and leaves the next sampler about 0.48 ns from the middle of
* the move to its edge, as the single pad level of each cycle left R
* before. Each decision read was taken about 1.1 ns earlier, so it
* sits in its SR latch, and the threshold that the next probe tests
* (below) is known when that probe is chosen.
let settle_after = 0.3e-9

* pad-referred search settings
let resolution     = 0.25e-3
let first_widen    = 1e-3
let nominal        = 2.9e-3
let first_band     = 2e-3
let max_decisions  = 64
let band_tolerance = 0.6e-3
let probe_limit    = 0.3
let max_cycles     = 1500
let warm           = 3

* The sampler's threshold depends on its last decision: after a 1 it
* lies lower at the pad than after a 0, mostly through kickback that the
* followers have not recovered by the next edge. A decision therefore
* only tells on which side of the upper threshold (after a 0) or the
* lower one (after a 1) the probe lies. Both are bracketed, each probe
* aimed at the one that the last decision selects, and the code's
* threshold is the middle of the band.

* results by half (R 0, F 1) and code, at 64 * half + code
let found     = 0 * vector(128)
let bracketed = 0 * vector(128)
let band      = 0 * vector(128)

* sampler s is half s % 2 of cell floor(s / 2), and cell c holds sign c

* search state by sampler
let predicted  = 0 * vector(4)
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
let last_q     = 0 * vector(4)
let last_sure  = 0 * vector(4)
let decisions  = 0 * vector(4)
let done       = 0 * vector(4)
let good       = 0 * vector(4)
let value      = 0 * vector(4)
let width      = 0 * vector(4)
let retried    = 0 * vector(4)
let magnitude  = 0 * vector(4)
let finished   = 0 * vector(4)
let epoch      = 0 * vector(4)
let reads      = 0 * vector(4)
let probe      = 0 * vector(4)
let probe_epoch = 0 * vector(4) - 1

* source level of each pad once its move is over
let pad_level = 0 * vector(2) + start_src

let out_of_range = 0
let unresolved = 0
let abandoned = 0
let cycle = 0
let turn = 1
let running = 1
while running eq 1
  * turn 2n + 1 follows F's edge n and serves R, turn 2n + 2 follows
  * R's edge n + 1 and serves F
  let h = 1 - turn % 2
  let cycle = floor((turn + 1) / 2)
  if h eq 0
    let t_next = t_f0 + (cycle - 1) * period + settle_after
  else
    let t_next = t_r0 + cycle * period + settle_after
  end
  let t_next_ns = 1e9 * t_next
  delete all
  stop when v(time_ns) > $&t_next_ns
  resume
  let last = length(time) - 1
  let now_ns = 1e9 * time[last]

  let c = 0
  while c lt 2
    let s = 2 * c + h
    if finished[s] eq 0
      * decision on the probe set for this sampler a turn pair ago
      if s eq 0
        let level = v($hold_r0)[last]
      end
      if s eq 1
        let level = v($hold_f0)[last]
      end
      if s eq 2
        let level = v($hold_r1)[last]
      end
      if s eq 3
        let level = v($hold_f1)[last]
      end
      let q = level gt threshold
      let p = probe[s]

      * Decisions count from each sampler's fourth on: the first ones
      * follow the operating point, where the samplers have not yet
      * settled to their running state. Only a probe set on this code
      * counts; the last decision on the code before is the history of
      * the first on this one.
      let counted = 1
      if reads[s] lt warm or probe_epoch[s] ne epoch[s]
        let counted = 0
      end
      let reads[s] = reads[s] + 1

      * A latch still between logic levels leaves both this decision and
      * the history of the next one unknown, so neither is used.
      if last_sure[s] eq 0
        let counted = 0
      end
      let last_sure[s] = 1
      if abs(level - threshold) lt 0.4 * supply
        let last_sure[s] = 0
        if counted
          let unresolved = unresolved + 1
          let counted = 0
        end
      end

      * ---------------- bracket the threshold just tested --------------
      if counted
        if last_q[s] eq 0
          if q eq 1 and (has_upper_high[s] eq 0 or p lt upper_high[s])
            let upper_high[s] = p
            let has_upper_high[s] = 1
          end
          if q eq 0 and (has_upper_low[s] eq 0 or p gt upper_low[s])
            let upper_low[s] = p
            let has_upper_low[s] = 1
          end
        else
          if q eq 1 and (has_lower_high[s] eq 0 or p lt lower_high[s])
            let lower_high[s] = p
            let has_lower_high[s] = 1
          end
          if q eq 0 and (has_lower_low[s] eq 0 or p gt lower_low[s])
            let lower_low[s] = p
            let has_lower_low[s] = 1
          end
        end
        * a bracket turned inside out keeps only its newest end
        if has_upper_low[s] and has_upper_high[s] and upper_low[s] ge upper_high[s]
          if q eq 1
            let has_upper_low[s] = 0
          else
            let has_upper_high[s] = 0
          end
        end
        if has_lower_low[s] and has_lower_high[s] and lower_low[s] ge lower_high[s]
          if q eq 1
            let has_lower_low[s] = 0
          else
            let has_lower_high[s] = 0
          end
        end
        let decisions[s] = decisions[s] + 1
        let upper_done = has_upper_low[s] and has_upper_high[s] and upper_high[s] - upper_low[s] le 1.01 * resolution
        let lower_done = has_lower_low[s] and has_lower_high[s] and lower_high[s] - lower_low[s] le 1.01 * resolution

        * A band far from the last code's, as a stray decision leaves it,
        * is searched once more from the middle just found.
        let retry = 0
        if upper_done and lower_done and has_previous[s] and retried[s] eq 0
          let upper = (upper_low[s] + upper_high[s]) / 2
          let lower = (lower_low[s] + lower_high[s]) / 2
          if abs(upper - lower - hysteresis[s]) gt band_tolerance
            let retry = 1
            let retried[s] = 1
            let predicted[s] = (upper + lower) / 2
            let has_upper_low[s] = 0
            let has_upper_high[s] = 0
            let has_lower_low[s] = 0
            let has_lower_high[s] = 0
            let upper_widen[s] = resolution
            let lower_widen[s] = resolution
            let shown_band = 1000 * (upper - lower)
            let shown_last = 1000 * hysteresis[s]
            let code = 32 * c + magnitude[s]
            echo "cell $&c half $&h, code $&code: band $&shown_band mV after $&shown_last mV, searched again"
          end
        end
        if retry eq 0 and ((upper_done and lower_done) or decisions[s] ge max_decisions)
          let upper = (upper_low[s] + upper_high[s]) / 2
          let lower = (lower_low[s] + lower_high[s]) / 2
          let done[s] = 1
          let good[s] = upper_done and lower_done
          let value[s] = (upper + lower) / 2
          let width[s] = upper - lower
        end
      end
      let last_q[s] = q

      * ---------------- code finished --------------------------------
      if done[s] eq 1
        let m = magnitude[s]
        let code = 32 * c + m
        let shown = 1000 * value[s]
        let shown_band = 1000 * width[s]
        let shown_count = decisions[s]
        echo "cell $&c half $&h, code $&code: $&shown mV, band $&shown_band mV, $&shown_count decisions"
        let found[64 * h + code] = value[s]
        let bracketed[64 * h + code] = good[s]
        let band[64 * h + code] = width[s]
        * The band of the next code is predicted from the last ones: each
        * is bracketed to a resolution at both ends, so one band alone can
        * be half a resolution off.
        if good[s] and has_previous[s]
          let hysteresis[s] = (hysteresis[s] + width[s]) / 2
        end
        if good[s] and has_previous[s] eq 0
          let hysteresis[s] = width[s]
        end

        * The next code is predicted a step on from this one, the step
        * being the mean over up to the last eight codes of this sampler.
        * Each threshold found lies up to an eighth of a millivolt off,
        * and a step learnt from one pair of codes, or bit weights learnt
        * from single steps, carried that into every prediction and took
        * about a fifth more decisions on the extracted cell.
        let previous[s] = value[s]
        let has_previous[s] = good[s]
        let predicted[s] = value[s] + (2 * c - 1) * nominal
        if m gt 0
          let back = m
          if back gt 8
            let back = 8
          end
          let earlier = found[64 * h + code - back]
          let predicted[s] = value[s] + (value[s] - earlier) / back
        end
        let has_upper_low[s] = 0
        let has_upper_high[s] = 0
        let has_lower_low[s] = 0
        let has_lower_high[s] = 0
        let upper_widen[s] = resolution
        let lower_widen[s] = resolution
        let decisions[s] = 0
        let retried[s] = 0
        let done[s] = 0
        let magnitude[s] = m + 1
        let epoch[s] = epoch[s] + 1

        * a code left unbracketed voids the run, so the search stops
        if good[s] eq 0
          let abandoned = 1
        end

        if m eq 31
          let finished[s] = 1
        else
          * trim lines of this sampler, each source holding the complement
          let n = code + 1
          let b5 = supply * (1 - floor(n / 32))
          let b4 = supply * (1 - (floor(n / 16) - 2 * floor(n / 32)))
          let b3 = supply * (1 - (floor(n / 8) - 2 * floor(n / 16)))
          let b2 = supply * (1 - (floor(n / 4) - 2 * floor(n / 8)))
          let b1 = supply * (1 - (floor(n / 2) - 2 * floor(n / 4)))
          let b0 = supply * (1 - (n - 2 * floor(n / 2)))
          let line = 100 + 20 * c + 10 * h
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
    * the lower. Each is first probed a quarter resolution inside its
    * prediction, on the side that keeps the decision (below the upper,
    * above the lower), then searched outward from there in doubling steps and
    * bisected once bracketed. A threshold with no end yet is predicted
    * from the other one where that has one, a band away. Once the one
    * selected is bracketed, a probe just beyond it turns the decision
    * over so that the other one can be tested.
    if finished[s] eq 0
      let q = last_q[s]
      let band_now = hysteresis[s]
      let other = predicted[s] - band_now / 2
      let has_other = 0
      if q eq 0
        let low = upper_low[s]
        let high = upper_high[s]
        let has_low = has_upper_low[s]
        let has_high = has_upper_high[s]
        let widen = upper_widen[s]
        if has_lower_low[s] and has_lower_high[s]
          let other = (lower_low[s] + lower_high[s]) / 2
          let has_other = 1
        end
        if has_lower_low[s] and has_lower_high[s] eq 0
          let other = lower_low[s] + resolution / 2
          let has_other = 1
        end
        if has_lower_low[s] eq 0 and has_lower_high[s]
          let other = lower_high[s] - resolution / 2
          let has_other = 1
        end
        let p = predicted[s] + band_now / 2
        if has_other
          let p = other + band_now
        end
        let p = p - resolution / 4
      else
        let low = lower_low[s]
        let high = lower_high[s]
        let has_low = has_lower_low[s]
        let has_high = has_lower_high[s]
        let widen = lower_widen[s]
        if has_upper_low[s] and has_upper_high[s]
          let other = (upper_low[s] + upper_high[s]) / 2
          let has_other = 1
        end
        if has_upper_low[s] and has_upper_high[s] eq 0
          let other = upper_low[s] + resolution / 2
          let has_other = 1
        end
        if has_upper_low[s] eq 0 and has_upper_high[s]
          let other = upper_high[s] - resolution / 2
          let has_other = 1
        end
        let p = predicted[s] - band_now / 2
        if has_other
          let p = other - band_now
        end
        let p = p + resolution / 4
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
        let upper_widen[s] = widen
      else
        let lower_widen[s] = widen
      end
      if abs(p) gt probe_limit
        let out_of_range = out_of_range + 1
        if p gt 0
          let p = probe_limit
        else
          let p = -probe_limit
        end
      end

      * the pad's last move is long over, so its end becomes the level
      let source = (p - intercept) / slope
      let move_from = pad_level[c]
      let move_by = source - move_from
      alter vpad$&c dc = $&move_from
      alter vstep$&c dc = $&move_by
      alter vat$&c dc = $&now_ns
      let pad_level[c] = source
      let probe[s] = p
      let probe_epoch[s] = epoch[s]
    end
    let c = c + 1
  end

  let turn = turn + 1
  if mean(finished) eq 1 or abandoned eq 1
    let running = 0
  end
  if cycle gt max_cycles
    echo "trim threshold search not finished"
    quit 1
  end
end
echo "trim search cycles: $&cycle"
echo "decisions read between logic levels and skipped: $&unresolved"
if out_of_range gt 0
  echo "$&out_of_range probes beyond the pad's search range"
end

* ==================================================================
* Pad-referred thresholds
* ==================================================================
let invalid = out_of_range
let index = 0
while index lt 128
  if bracketed[index] eq 0
    let invalid = invalid + 1
  end
  let index = index + 1
end
if invalid gt 0
  echo "$&invalid trim thresholds not bracketed or beyond the search range"
  echo "trim_step_max_mv = failed"
  echo "trim_range_pos_mv = failed"
  echo "trim_range_neg_mv = failed"
  echo "trim_reversals = failed"
  quit 0
end

* ==================================================================
* Steps, range and direction of each half
* ==================================================================
* Shifts are taken from code 0 of each sign. A sign bit of 1 must move
* the threshold up as the magnitude grows, and 0 down. The figures are
* the worse half's: the larger step, the smaller range, and the
* reversals of both.
let step_most  = 0 * vector(2)
let range_up   = 0 * vector(2)
let range_down = 0 * vector(2)
let reversed   = 0 * vector(2)
let h = 0
while h lt 2
  let shift = 0 * vector(64)
  let code = 0
  while code lt 64
    let shift[code] = 1000 * (found[64 * h + code] - found[64 * h + 32 * floor(code / 32)])
    let code = code + 1
  end
  let sign_zero = 1000 * (found[64 * h + 32] - found[64 * h])
  echo "half $&h: sign_zero_mv = $&sign_zero"
  let code = 0
  while code lt 64
    let m = code % 32
    let this = shift[code]
    let this_band = 1000 * band[64 * h + code]
    if m lt 31
      let step = shift[code + 1] - this
      let direction = 2 * floor(code / 32) - 1
      if abs(step) gt step_most[h]
        let step_most[h] = abs(step)
      end
      if direction * step le 0
        let reversed[h] = reversed[h] + 1
      end
      echo "half $&h code $&code: $&this mV, step $&step mV, band $&this_band mV"
    else
      echo "half $&h code $&code: $&this mV, band $&this_band mV"
    end
    let code = code + 1
  end
  let range_up[h] = vecmax(shift)
  let range_down[h] = -vecmin(shift)
  let h = h + 1
end
let band_most = 1000 * vecmax(band)
let band_least = 1000 * vecmin(band)
echo "hysteresis band $&band_least to $&band_most mV"

let shown = step_most[0]
echo "trim_step_r_mv = $&shown"
let shown = step_most[1]
echo "trim_step_f_mv = $&shown"
let shown = range_up[0]
echo "trim_range_pos_r_mv = $&shown"
let shown = range_up[1]
echo "trim_range_pos_f_mv = $&shown"
let shown = range_down[0]
echo "trim_range_neg_r_mv = $&shown"
let shown = range_down[1]
echo "trim_range_neg_f_mv = $&shown"
let shown = reversed[0]
echo "trim_reversals_r = $&shown"
let shown = reversed[1]
echo "trim_reversals_f = $&shown"

let largest = vecmax(step_most)
let range_pos = vecmin(range_up)
let range_neg = vecmin(range_down)
let reversals = reversed[0] + reversed[1]
echo "trim_step_max_mv = $&largest"
echo "trim_range_pos_mv = $&range_pos"
echo "trim_range_neg_mv = $&range_neg"
echo "trim_reversals = $&reversals"
.endc
.end

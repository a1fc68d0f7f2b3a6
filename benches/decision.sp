sampler decision delay against the clock
* ------------------------------------------------------------------
* decision.sp  Sampler decision delay against its clock
* ------------------------------------------------------------------
.include spice/ff_ms.spice
.include spice/ff_msm.spice
.include spice/splitter.spice
.include spice/capture.spice
.include channel/interposer.spice
.include benches/sources.spice
.include benches/ref_codes.spice

.param period = 1.6667n
.csparam supply_level = {vdd}

* ==================================================================
* Supplies, reference and static controls
* ==================================================================
vdd   vdd 0 {vdd}
vlo   lo  0 0
vhi   hi  0 {vdd}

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

* calibration and trim lines, each through a register-sized inverter
* Each source holds the complement of its line. The samplers stay in
* data mode at trim code 0: without mismatch their offset is a fraction
* of a millivolt, which moves a crossing by well under 1 ps.
vcal  cal_src  0 {vdd}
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
* The pad source is a level and one edge term for each sampler's
* trials: a raised cosine of swing_h volts that starts at edge_h (in
* ns). Its 0.95 ns gives 2.0 mV/ps at mid-swing, the far pad's slope at
* the reference crossing when the driver steps into the interposer
* (1.9 to 2.0 mV/ps at typ and slow_cold).
.param pad_rise = 0.95n
.csparam edge_time = {pad_rise}
.func edge_shape(x) {0.5 - 0.5 * cos(3.14159265 * min(max(x, 0), 1))}
vpad     pad_lvl 0 0
vswing_r swing_r 0 0
vedge_r  edge_r  0 0
vswing_f swing_f 0 0
vedge_f  edge_f  0 0
bedge    pad_src pad_lvl v = v(swing_r) * edge_shape((time - 1n * v(edge_r)) / {pad_rise})
+                          + v(swing_f) * edge_shape((time - 1n * v(edge_f)) / {pad_rise})
xrdrv    pad_src pad 0 rsil w=2u l=14u m=1 b=0
xplate   pad pad_plate
xesd     pad vdd 0 pad_esd

* ==================================================================
* Strobe trunk: clock pair through local buffers and the trunk root
* ==================================================================
vck    ck_src  0 pulse(0 {vdd} 0.1n 50p 50p {period/2-50p} {period})
vckb   ckb_src 0 pulse({vdd} 0 0.1n 50p 50p {period/2-50p} {period})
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

.control
set num_threads=1
set supply_text = "$&supply_level"
let first_threshold = supply_level / 2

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
let ref_supply = supply_level
let ref_code = -1
let corner = 1
while corner le ref_corners
  let corner_supply = ref_supply_$&corner
  let corner_temp = ref_temp_$&corner
  if abs(corner_supply - ref_supply) lt 1e-3 and abs(corner_temp - deck_temp) lt 0.5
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
    alter vbit$&bit dc = $&ref_supply
  end
  let bit = bit + 1
  let bit_weight = 2 * bit_weight
end
echo "ref_code = $&ref_code"

* Each sampler's data edge is stepped against its own clock, by a
* count of bisection steps, until its decision flips. Both samplers
* run at once, on alternate edges of one pad stream: R on rising
* edges and F on falling ones, then, after one pad edge is left out,
* R on falling edges and F on rising ones, each direction after two
* warm-up edges. A trial's offset is the
* time of its pad edge's middle from the nominal clock edge. Each
* trial edge is set 0.8 ns before its clock, and read 0.87 ns after
* it from the SR latch, so a slow resolution near the flip still
* counts. The delay is the data crossing at the sampler input less the
* clock's mid-supply crossing, taken at the last trial on each side of
* the flip.
set rise_text = "$&edge_time"

save time v(xdut.ck_r) v(xdut.ckb_f) v(xdut.hold_r) v(xdut.hold_f) v(xdut.sp_r) v(xdut.sn_r) v(xdut.sp_f) v(xdut.sn_f)
stop when v(xdut.ck_r) > $&first_threshold
* The step is held to 20 ps, so that no crossing is interpolated over
* a long step.
tran 10p 50n 0 20p
delete all
let supply = $supply_text
let period = 1.6667e-9
let threshold = supply / 2
let rise_time = $rise_text
let t_r0 = -1
meas tran t_r0 when v(xdut.ck_r)=$&threshold rise=1
if t_r0 lt 0
  echo "sampler clock edge not found"
  quit 1
end

* bisection 0 R rising, 1 F falling, 2 F rising, 3 R falling
* Each sampler's first two edges in each direction only set the pad's
* history: at slow_cold a first edge from a long-settled level was
* still taken 10 ps later than the edges that follow a UI after another.
let trials    = 9
let warm      = 2
let lead      = 0.8e-9
let early     = 0 * vector(4) - 0.25e-9
let late      = 0 * vector(4) + 0.25e-9
let early_at  = 0 * vector(4) - 1
let late_at   = 0 * vector(4) - 1
let pending   = 0 * vector(2) - 1
let tried     = 0 * vector(2)
let tried_at  = 0 * vector(2)
let swing     = 0 * vector(2)
let started   = 0 * vector(2) - 1
let base      = 0
let cycle = 1
let slot = 0
let running = 1
while running eq 1
  let t_clock = t_r0 + cycle * period + slot * period / 2
  let t_next = t_clock - lead
  delete all
  stop when time = $&t_next
  resume
  let last = length(time) - 1

  * this sampler's last trial
  let q = v(xdut.hold_r)[last] gt threshold
  if slot eq 1
    let q = v(xdut.hold_f)[last] gt threshold
  end
  let b = pending[slot]
  if b ge 0
    let taken = q
    if b eq 1 or b eq 3
      let taken = 1 - q
    end
    if taken eq 1
      let early[b] = tried[slot]
      let early_at[b] = tried_at[slot]
    else
      let late[b] = tried[slot]
      let late_at[b] = tried_at[slot]
    end
    let pending[slot] = -1
  end

  * this sampler's next trial, or a warm-up edge that is not read
  let b = -1
  let counted = 1
  let r_start = trials + warm + 2
  let f_start = trials + warm + 1
  if slot eq 0 and cycle le trials + warm
    let b = 0
    let counted = cycle gt warm
  end
  if slot eq 0 and cycle ge r_start and cycle lt r_start + trials + warm
    let b = 3
    let counted = cycle ge r_start + warm
  end
  if slot eq 1 and cycle le trials + warm
    let b = 1
    let counted = cycle gt warm
  end
  if slot eq 1 and cycle ge f_start and cycle lt f_start + trials + warm
    let b = 2
    let counted = cycle ge f_start + warm
  end
  if b ge 0
    * The term's last edge must be over before it is folded into the
    * base level, or the pad would jump.
    let now = time[last]
    if started[slot] ge 0 and now lt started[slot] + rise_time
      echo "decision-delay trial edges overlap at $&now s"
      quit 1
    end
    let offset = (early[b] + late[b]) / 2
    let direction = 1
    if b eq 1 or b eq 3
      let direction = -1
    end
    let base = base + swing[slot]
    let swing[slot] = direction * supply
    let started[slot] = t_clock + offset - rise_time / 2
    let start_ns = 1e9 * started[slot]
    let swing_now = swing[slot]
    alter vpad dc = $&base
    if slot eq 0
      alter vswing_r dc = $&swing_now
      alter vedge_r dc = $&start_ns
    else
      alter vswing_f dc = $&swing_now
      alter vedge_f dc = $&start_ns
    end
    if counted
      let pending[slot] = b
    end
    let tried[slot] = offset
    let tried_at[slot] = cycle
  end

  if slot eq 0 and cycle eq r_start + trials + warm
    let running = 0
  end
  if slot eq 1
    let cycle = cycle + 1
  end
  let slot = 1 - slot
end

* delay at both ends of each bracket
let delay = 0 * vector(4)
let flipped = 1
let b = 0
while b lt 4
  if early_at[b] lt 0 or late_at[b] lt 0
    let flipped = 0
  else
    let slot = 0
    if b eq 1 or b eq 2
      let slot = 1
    end
    let side = 0
    let ends = 0 * vector(2)
    while side lt 2
      let at = early_at[b]
      if side eq 1
        let at = late_at[b]
      end
      let t_nominal = t_r0 + at * period + slot * period / 2
      let t_from = t_nominal - 0.3e-9
      let t_data_from = t_nominal - 0.5e-9
      let t_clock = -1
      let t_data = -1
      if slot eq 0
        meas tran t_clock when v(xdut.ck_r)=$&threshold rise=1 td=$&t_from
      else
        meas tran t_clock when v(xdut.ckb_f)=$&threshold rise=1 td=$&t_from
      end
      if b eq 0
        meas tran t_data when v(xdut.sp_r)=v(xdut.sn_r) rise=1 td=$&t_data_from
      end
      if b eq 1
        meas tran t_data when v(xdut.sp_f)=v(xdut.sn_f) fall=1 td=$&t_data_from
      end
      if b eq 2
        meas tran t_data when v(xdut.sp_f)=v(xdut.sn_f) rise=1 td=$&t_data_from
      end
      if b eq 3
        meas tran t_data when v(xdut.sp_r)=v(xdut.sn_r) fall=1 td=$&t_data_from
      end
      if t_clock lt 0 or abs(t_clock - t_nominal) gt 50e-12
        echo "clock edge of trial $&b at $&t_clock, not near $&t_nominal"
        quit 1
      end
      if t_data lt t_data_from or t_data gt t_nominal + 0.75e-9
        echo "no data crossing for trial $&b near $&t_nominal"
        quit 1
      end
      let ends[side] = t_data - t_clock
      let side = side + 1
    end
    * An earlier crossing must be the one taken. The two ends' pad edges
    * follow different bit histories, which move the crossing at the
    * sampler by a few ps (3.4 ps at slow_cold on the extracted cell), so
    * ends inverted by up to 5 ps are taken as one bracket.
    if ends[0] gt ends[1] + 5e-12
      echo "decision of trial $&b does not follow the data crossing"
      quit 1
    end
    let delay[b] = (ends[0] + ends[1]) / 2
  end
  let b = b + 1
end
if flipped eq 0
  echo "a decision did not flip between offsets of -250 ps and +250 ps"
  echo "decision_delay_ps = failed"
else
  let delay_r_rise = 1e12 * delay[0]
  let delay_f_fall = 1e12 * delay[1]
  let delay_f_rise = 1e12 * delay[2]
  let delay_r_fall = 1e12 * delay[3]
  let worst_delay = 1e12 * vecmax(delay)
  echo "decision_delay_r_rise_ps = $&delay_r_rise"
  echo "decision_delay_r_fall_ps = $&delay_r_fall"
  echo "decision_delay_f_rise_ps = $&delay_f_rise"
  echo "decision_delay_f_fall_ps = $&delay_f_fall"
  echo "decision_delay_ps = $&worst_delay"
end
.endc
.end

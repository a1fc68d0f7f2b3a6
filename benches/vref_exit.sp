reference after nine lanes leave calibration together
* ------------------------------------------------------------------
* vref_exit.sp  Byte reference when nine lanes leave calibration
* ------------------------------------------------------------------
.include spice/splitter.spice
.include channel/interposer.spice
.include benches/sources.spice

.param exit_at = 5n
.csparam supply_level = {vdd}
.csparam exit_time    = {exit_at}

* ==================================================================
* Supplies and reference
* ==================================================================
vdd   vdd 0 {vdd}
vlo   lo  0 0
vhi   hi  0 {vdd}

* ladder at its middle code (16)
xref  hi lo lo lo lo vref vdd 0 vref_ladder

* ==================================================================
* Far end and pads
* ==================================================================
* The far end holds every wire static in calibration. All nine pads
* sit at one level, so the dividers' switching kicks add up on vref.
vfar far 0 0
xd1 far pad1 vdd 0 driver
xd2 far pad2 vdd 0 driver
xd3 far pad3 vdd 0 driver
xd4 far pad4 vdd 0 driver
xd5 far pad5 vdd 0 driver
xd6 far pad6 vdd 0 driver
xd7 far pad7 vdd 0 driver
xd8 far pad8 vdd 0 driver
xd9 far pad9 vdd 0 driver
xe1 pad1 vdd 0 pad_esd
xe2 pad2 vdd 0 pad_esd
xe3 pad3 vdd 0 pad_esd
xe4 pad4 vdd 0 pad_esd
xe5 pad5 vdd 0 pad_esd
xe6 pad6 vdd 0 pad_esd
xe7 pad7 vdd 0 pad_esd
xe8 pad8 vdd 0 pad_esd
xe9 pad9 vdd 0 pad_esd

* pad and microbump capacitance, kept in the channel model
xp1 pad1 pad_plate
xp2 pad2 pad_plate
xp3 pad3 pad_plate
xp4 pad4 pad_plate
xp5 pad5 pad_plate
xp6 pad6 pad_plate
xp7 pad7 pad_plate
xp8 pad8 pad_plate
xp9 pad9 pad_plate

* ==================================================================
* Calibration lines
* ==================================================================
* One register output per lane, all switching on one word edge. The
* source holds the complement of the line.
vcal cal_src 0 pwl(0 0 {exit_at} 0 {exit_at + 30p} {vdd})
xc1 cal_src cal1 vdd 0 source_inverter
xc2 cal_src cal2 vdd 0 source_inverter
xc3 cal_src cal3 vdd 0 source_inverter
xc4 cal_src cal4 vdd 0 source_inverter
xc5 cal_src cal5 vdd 0 source_inverter
xc6 cal_src cal6 vdd 0 source_inverter
xc7 cal_src cal7 vdd 0 source_inverter
xc8 cal_src cal8 vdd 0 source_inverter
xc9 cal_src cal9 vdd 0 source_inverter

* ==================================================================
* Nine front ends
* ==================================================================
xs1 pad1 vref cal1 r1p r1n f1p f1n vdd 0 splitter
xs2 pad2 vref cal2 r2p r2n f2p f2n vdd 0 splitter
xs3 pad3 vref cal3 r3p r3n f3p f3n vdd 0 splitter
xs4 pad4 vref cal4 r4p r4n f4p f4n vdd 0 splitter
xs5 pad5 vref cal5 r5p r5n f5p f5n vdd 0 splitter
xs6 pad6 vref cal6 r6p r6n f6p f6n vdd 0 splitter
xs7 pad7 vref cal7 r7p r7n f7p f7n vdd 0 splitter
xs8 pad8 vref cal8 r8p r8n f8p f8n vdd 0 splitter
xs9 pad9 vref cal9 r9p r9n f9p f9n vdd 0 splitter

* sampler inputs
* A StrongARM input device (4 um by 0.13 um) gives about 6 fF of gate
* and 2 fF of overlap, so 8 fF a side stands for each sampler.
cw_r1p r1p 0 8f
cw_r1n r1n 0 8f
cw_f1p f1p 0 8f
cw_f1n f1n 0 8f
cw_r2p r2p 0 8f
cw_r2n r2n 0 8f
cw_f2p f2p 0 8f
cw_f2n f2n 0 8f
cw_r3p r3p 0 8f
cw_r3n r3n 0 8f
cw_f3p f3p 0 8f
cw_f3n f3n 0 8f
cw_r4p r4p 0 8f
cw_r4n r4n 0 8f
cw_f4p f4p 0 8f
cw_f4n f4n 0 8f
cw_r5p r5p 0 8f
cw_r5n r5n 0 8f
cw_f5p f5p 0 8f
cw_f5n f5n 0 8f
cw_r6p r6p 0 8f
cw_r6n r6n 0 8f
cw_f6p f6p 0 8f
cw_f6n f6n 0 8f
cw_r7p r7p 0 8f
cw_r7n r7n 0 8f
cw_f7p f7p 0 8f
cw_f7n f7n 0 8f
cw_r8p r8p 0 8f
cw_r8n r8n 0 8f
cw_f8p f8p 0 8f
cw_f8n f8n 0 8f
cw_r9p r9p 0 8f
cw_r9n r9n 0 8f
cw_f9p f9p 0 8f
cw_f9n f9n 0 8f

.control
set num_threads=1
set supply_text = "$&supply_level"
set exit_text = "$&exit_time"
save v(vref) v(cal1) v(cal9)

* ==================================================================
* Both pad levels, one exit each
* ==================================================================
* Settling is the last crossing of a 1 mV band about vref's value at
* the end. The end counts as settled only if vref moved less than
* 0.1 mV over the last 50 ns. Each level's figures leave its plot as
* shell variables. The 100 ps step limit resolves the 30 ps exit edge
* through its inverters and the ladder buffer's nanosecond response.
set failed = 0
set levels = ( 0 1 )
foreach level $levels
  let supply = $supply_text
  let t_exit = $exit_text
  if $level eq 0
    alter vfar dc = 0
  else
    alter vfar dc = $&supply
  end
  tran 100p 205n 0 100p
  let t_end = time[length(time) - 1]
  let t_early = t_end - 50n
  let v_before = -1
  let v_end = -1
  let v_early = -1
  let t_cal = -1
  meas tran v_before avg v(vref) from=1n to=$&t_exit
  meas tran v_end find v(vref) at=$&t_end
  meas tran v_early find v(vref) at=$&t_early
  meas tran t_cal when v(cal1)=$&supply/2 fall=1
  if v_before lt 0 or v_end lt 0 or v_early lt 0 or t_cal lt 0
    echo "vref or the calibration line not found at level $level"
    set failed = 1
  end
  if abs(v_end - v_early) gt 0.1e-3
    echo "vref still moving at the end at level $level"
    set failed = 1
  end

  let upper = v_end + 1e-3
  let lower = v_end - 1e-3
  let t_up = 0
  let t_down = 0
  meas tran t_up when v(vref)=$&upper cross=LAST
  meas tran t_down when v(vref)=$&lower cross=LAST
  let settle = 0
  if t_up gt settle
    let settle = t_up
  end
  if t_down gt settle
    let settle = t_down
  end
  if settle gt 0
    let settle = settle - t_cal
  end

  * a last crossing before the exit means vref stayed inside the band
  if settle lt 0
    let settle = 0
  end
  let v_high = -1
  let v_low = -1
  meas tran v_high max v(vref) from=$&t_cal to=$&t_end
  meas tran v_low min v(vref) from=$&t_cal to=$&t_end
  if v_high lt 0 or v_low lt 0
    echo "vref extremes not found at level $level"
    set failed = 1
  end
  let peak = v_high - v_end
  if v_end - v_low gt peak
    let peak = v_end - v_low
  end
  let shift = abs(v_end - v_before)
  echo "level $level: vref $&v_before V in calibration, $&v_end V after, peak $&peak V, settled $&settle s after the exit"
  set settle_$level = "$&settle"
  set peak_$level = "$&peak"
  set shift_$level = "$&shift"
  destroy all
end

if $failed eq 0
  compose settles values $settle_0 $settle_1
  compose peaks values $peak_0 $peak_1
  compose shifts values $shift_0 $shift_1
  let settle_ns = 1e9 * vecmax(settles)
  let peak_mv = 1e3 * vecmax(peaks)
  let shift_mv = 1e3 * vecmax(shifts)
  echo "settle_ns = $&settle_ns"
  echo "peak_mv = $&peak_mv"
  echo "shift_mv = $&shift_mv"
else
  echo "settle_ns = failed"
  echo "peak_mv = failed"
  echo "shift_mv = failed"
end
.endc
.end

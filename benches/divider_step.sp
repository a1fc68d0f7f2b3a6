Hardix divider_step: input_amp divider response to a full-swing pad step
* ------------------------------------------------------------------
* divider_step.sp  Pad-side divider step response, settling from 1 UI
* ------------------------------------------------------------------

* ==================================================================
* Supplies and sources
* ==================================================================
vdd  vdd  0 {vdd}
vlo  lo   0 0

* step source
* Rising pad step at 2 ns and falling step at 27 ns. Each is given 25 ns,
* about six time constants of the divider, before its final value is read.
vstep drive 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 27n 0 27.03n {vdd})
xdrv  drive pad vdd 0 step_inverter
cpad  pad 0 150f

.subckt step_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends step_inverter

* reference from the ladder at mid code
xref vdd lo lo lo lo vref vdd 0 vref_ladder

* ==================================================================
* Input amplifier and its followers
* ==================================================================
x1   pad vref lo amp_p amp_n vdd 0 input_amp
xfa  amp_p amp_n fa_p fa_n vdd 0 follower
xfb  amp_p amp_n fb_p fb_n vdd 0 follower
cw_fa_p fa_p 0 6f
cw_fa_n fa_n 0 6f
cw_fb_p fb_p 0 6f
cw_fb_n fb_n 0 6f

.tran 2p 52n

.control
run

* ==================================================================
* Rising and falling steps
* ==================================================================
let worst = -1
let fast_ratio = 0
let dc_ratio = 0
let failed = 0
let edge = 0
while edge lt 2
  let tcross = -1
  if edge eq 0
    let tbefore = 1.9n
    let tend = 26.9n
    meas tran tcross when v(pad)=0.6 rise=1
  else
    let tbefore = 26.9n
    let tend = 51.9n
    meas tran tcross when v(pad)=0.6 fall=1
  end
  if tcross lt 0
    echo "pad step $&edge not found"
    quit 1
  end
  let tsettle = tcross + 833.3p
  let tfast = tcross + 100p
  let mid0 = -10
  let midend = -10
  let pad0 = -10
  let padend = -10
  let midfast = -10
  let padfast = -10
  let midhigh = -10
  let midlow = -10
  meas tran mid0 find v(x1.mid_p) at=$&tbefore
  meas tran midend find v(x1.mid_p) at=$&tend
  meas tran pad0 find v(pad) at=$&tbefore
  meas tran padend find v(pad) at=$&tend
  meas tran midfast find v(x1.mid_p) at=$&tfast
  meas tran padfast find v(pad) at=$&tfast
  meas tran midhigh max v(x1.mid_p) from=$&tsettle to=$&tend
  meas tran midlow min v(x1.mid_p) from=$&tsettle to=$&tend
  if mid0 lt -5 or midend lt -5 or pad0 lt -5 or padend lt -5
    let failed = 1
  end
  if midfast lt -5 or padfast lt -5 or midhigh lt -5 or midlow lt -5
    let failed = 1
  end
  if failed gt 0
    echo "a measurement of pad step $&edge failed"
    quit 1
  end
  let height = abs(midend - mid0)

  * a divider whose middle node moves less than a tenth of the pad step
  * is broken, not settled
  if height lt 0.1 * abs(padend - pad0)
    echo "divider middle node moved $&height V for pad step $&edge"
    quit 1
  end
  let above = abs(midhigh - midend)
  let below = abs(midlow - midend)
  let deviation = 100 * max(above, below) / height
  if deviation gt worst
    let worst = deviation
  end
  let fast_ratio = fast_ratio + 0.5 * (midfast - mid0) / (padfast - pad0)
  let dc_ratio = dc_ratio + 0.5 * (midend - mid0) / (padend - pad0)
  let edge = edge + 1
end

* tail headroom with the pad high, where one pair device takes the whole tail
let tail_node = -10
meas tran tail_node find v(x1.tail) at=26.9n
if tail_node lt -5
  let failed = 1
end
let tail_vds = 1000 * (v(vdd)[0] - tail_node)

if failed gt 0 or worst lt 0
  echo "a measurement failed"
  quit 1
end

echo "settle_error_pct = $&worst"
echo "ratio_fast = $&fast_ratio"
echo "ratio_dc = $&dc_ratio"
echo "tail_vds_mv = $&tail_vds"
.endc
.end

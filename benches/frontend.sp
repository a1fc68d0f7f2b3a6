Hardix frontend: PRBS7 at 1.2 Gb/s through an RC channel into the front end
* ------------------------------------------------------------------
* frontend.sp  PRBS7 capture, eye, gain, trim and power of the front end
* ------------------------------------------------------------------
.include spice/splitter.spice

.param vd_dc=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0

* ==================================================================
* Bench cells
* ==================================================================

* pad driver, about 60 ohm each way
.subckt bench_driver a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=3
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=3
.ends bench_driver

* clock buffer, small stage then a stub-sized stage
.subckt bench_clock a y vdd vss
xp1 mid a   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn1 mid a   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp2 y   mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn2 y   mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends bench_clock

* next-stage load, one latch input
.subckt bench_load a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends bench_load

* ==================================================================
* Supplies and static controls
* ==================================================================
vdd    vdd    0 {vdd}
vdd_fe vdd_fe 0 {vdd}
vlo    lo     0 0
vt5 trim5 0 {t5*vdd}
vt4 trim4 0 {t4*vdd}
vt3 trim3 0 {t3*vdd}
vt2 trim2 0 {t2*vdd}
vt1 trim1 0 {t1*vdd}
vt0 trim0 0 {t0*vdd}

* reference ladder at mid code
xref vdd lo lo lo lo vref vdd 0 vref_ladder

* ==================================================================
* Data: PRBS7 source, driver, channel and far pad
* ==================================================================
vdata data_src 0 pwl(
+ 0 0 2000.00p 0 2030.00p {vdd} 7000.00p {vdd} 7030.00p 0 7833.33p 0
+ 7863.33p {vdd} 12000.00p {vdd} 12030.00p 0 13666.67p 0 13696.67p {vdd} 17000.00p {vdd}
+ 17030.00p 0 17833.33p 0 17863.33p {vdd} 18666.67p {vdd} 18696.67p 0 19500.00p 0
+ 19530.00p {vdd} 22000.00p {vdd} 22030.00p 0 25333.33p 0 25363.33p {vdd} 27000.00p {vdd}
+ 27030.00p 0 27833.33p 0 27863.33p {vdd} 30333.33p {vdd} 30363.33p 0 31166.67p 0
+ 31196.67p {vdd} 32000.00p {vdd} 32030.00p 0 33666.67p 0 33696.67p {vdd} 35333.33p {vdd}
+ 35363.33p 0 37833.33p 0 37863.33p {vdd} 38666.67p {vdd} 38696.67p 0 39500.00p 0
+ 39530.00p {vdd} 40333.33p {vdd} 40363.33p 0 41166.67p 0 41196.67p {vdd} 42833.33p {vdd}
+ 42863.33p 0 47000.00p 0 47030.00p {vdd} 47833.33p {vdd} 47863.33p 0 48666.66p 0
+ 48696.66p {vdd} 52000.00p {vdd} 52030.00p 0 54500.00p 0 54530.00p {vdd} 57000.00p {vdd}
+ 57030.00p 0 57833.33p 0 57863.33p {vdd} 59500.00p {vdd} 59530.00p 0 60333.33p 0
+ 60363.33p {vdd} 62000.00p {vdd} 62030.00p 0 63666.66p 0 63696.66p {vdd} 64500.00p {vdd}
+ 64530.00p 0 66166.66p 0 66196.66p {vdd} 67000.00p {vdd} 67030.00p 0 67833.33p 0
+ 67863.33p {vdd})
xdrv data_src pad_tx vdd 0 bench_driver
cpad_tx pad_tx 0 150f

* 3 mm interposer wire as ten RC sections
* 181 ohm/mm, with the capacitance set to 0.133 pF/mm so that the far
* pad sees an edge near 600 ps, as the channel model gives.
rch1  pad_tx ch1    54.3
cch1  ch1    0      40f
rch2  ch1    ch2    54.3
cch2  ch2    0      40f
rch3  ch2    ch3    54.3
cch3  ch3    0      40f
rch4  ch3    ch4    54.3
cch4  ch4    0      40f
rch5  ch4    ch5    54.3
cch5  ch5    0      40f
rch6  ch5    ch6    54.3
cch6  ch6    0      40f
rch7  ch6    ch7    54.3
cch7  ch7    0      40f
rch8  ch7    ch8    54.3
cch8  ch8    0      40f
rch9  ch8    ch9    54.3
cch9  ch9    0      40f
rch10 ch9    pad    54.3
cch10 pad    0      40f
cpad  pad    0      150f

* ==================================================================
* Clocks: 600 MHz, sampler R on clk, sampler F on clkb
* ==================================================================
vclk  clk_src  0 pulse(0 {vdd} 2733.00p  30p 30p 803.33p 1666.67p)
vclkb clkb_src 0 pulse(0 {vdd} 3566.33p 30p 30p 803.33p 1666.67p)
xck   clk_src  clk  vdd 0 bench_clock
xckb  clkb_src clkb vdd 0 bench_clock

* ==================================================================
* Front end under test
* ==================================================================
xfe pad vref lo sp_r sn_r sp_f sn_f vdd_fe 0 splitter

xsa_r sp_r sn_r clk  dp_r dn_r lo lo lo lo lo lo vdd 0 strongarm
xsa_f sp_f sn_f clkb dp_f dn_f lo lo lo lo lo lo vdd 0 strongarm
cw_dp_r dp_r 0 1f
cw_dn_r dn_r 0 1f
cw_dp_f dp_f 0 1f
cw_dn_f dn_f 0 1f

xsr_r dp_r dn_r q_r qb_r vdd 0 sr_latch
xsr_f dp_f dn_f q_f qb_f vdd 0 sr_latch
xld_r q_r vdd 0 bench_load
xld_f q_f vdd 0 bench_load

* ==================================================================
* Offset chain: DC pad level, one sampler with the trim under test
* ==================================================================
* The pad sits vd_dc above the reference, so the threshold found by
* bisection is the pad-referred offset of this splitter and sampler.
vpad_dc pad_dc vref {vd_dc}
xfe_dc pad_dc vref lo sp_dc sn_dc spf_dc snf_dc vdd 0 splitter
vclk_dc clk_dc_src 0 pulse(0 {vdd} 0.4n 30p 30p 803.33p 1666.67p)
xck_dc  clk_dc_src clk_dc vdd 0 bench_clock
xsa_dc sp_dc sn_dc clk_dc dp_dc dn_dc trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 strongarm
xsa_dcf spf_dc snf_dc lo dpf_dc dnf_dc lo lo lo lo lo lo vdd 0 strongarm
xsr_dc dp_dc dn_dc q_dc qb_dc vdd 0 sr_latch

* The SR latch is bistable with both inputs high, so its operating point,
* and the load it puts on the sampler, would follow the trim code. Starting
* it reset keeps that load the same at every code.
.ic v(q_dc)=0

.control

* ==================================================================
* PRBS7 run
* ==================================================================
tran 10p 69.50n
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
let ui = 833.3333p
let t0 = 2n
let diff_r = v(sp_r) - v(sn_r)
let diff_f = v(sp_f) - v(sn_f)

* path delay from the source edge at t0 to the sampler inputs
let tpath = -10
meas tran tpath when diff_r=0 cross=1 from=2n
let dpath = tpath - t0
let tclk = -10
let tclkb = -10
meas tran tclk when v(clk)=0.6 rise=1
meas tran tclkb when v(clkb)=0.6 rise=1
if tpath lt -5
  echo "no data edge reached the sampler"
  quit 1
end
if min(tclk, tclkb) lt -5
  echo "no clock edge found"
  quit 1
end

let errors = 0
let compared = 0
let lowest_one = 10
let highest_zero = -10
let cm_sum = 0
let n = 0
while n lt 80
  let tsample = tclk + n * ui
  if n % 2 eq 1
    let tsample = tclkb + (n - 1) * ui
  end
  let k = floor((tsample - t0 - dpath) / ui)
  let tread = tsample + 0.6 * ui
  if k ge 12
    if tread lt 69.50n
      let qv = -10
      let vdiff = -10
      let vcm = -10
      let vcm2 = -10
      if n % 2 eq 0
        meas tran qv find v(q_r) at=$&tread
        meas tran vdiff find diff_r at=$&tsample
        meas tran vcm find v(sp_r) at=$&tsample
        meas tran vcm2 find v(sn_r) at=$&tsample
      else
        meas tran qv find v(q_f) at=$&tread
        meas tran vdiff find diff_f at=$&tsample
        meas tran vcm find v(sp_f) at=$&tsample
        meas tran vcm2 find v(sn_f) at=$&tsample
      end
      let decided = qv gt 0.6
      if qv lt -5
        let errors = errors + 1
      else
        if decided ne sent[k]
          let errors = errors + 1
        end
      end
      if sent[k] eq 1
        if vdiff lt lowest_one
          let lowest_one = vdiff
        end
      else
        if vdiff gt highest_zero
          let highest_zero = vdiff
        end
      end
      let cm_sum = cm_sum + (vcm + vcm2) / 2
      let compared = compared + 1
    end
  end
  let n = n + 1
end

let window_start = t0 + 12 * ui
meas tran supply_avg avg i(vdd_fe) from=$&window_start to=69.50n
let opening = 1000 * (lowest_one - highest_zero)
let common = cm_sum / compared
let front_power = -1e6 * supply_avg * v(vdd)[0]

* Each analysis opens a new plot, so the figures are kept as variables.
set errors_found = "$&errors"
set bits_compared = "$&compared"
set eye_opening = "$&opening"
set common_mode = "$&common"
set power_found = "$&front_power"

* ==================================================================
* Gain: pad step of 20 mV around the reference
* ==================================================================
alterparam vd_dc = 0.01
reset
op
let above = v(sp_dc) - v(sn_dc)
set above_found = "$&above"
alterparam vd_dc = -0.01
reset
op
let below = v(sp_dc) - v(sn_dc)
let small_gain = ($above_found - below) / 0.02
set gain_found = "$&small_gain"

* ==================================================================
* Trim: pad-referred offset by bisection
* ==================================================================
* Codes are sign and magnitude, and trim5 high moves the threshold up.
setplot const
compose magnitudes values 0 1 15 16 30 31
let count = length(magnitudes)
let offsets = vector(2 * count)
let index = 0
while index lt 2 * count
  let half = floor(index / count)
  let position = index - half * count
  let code = magnitudes[position] + 32 * half
  let bit5 = floor(code / 32)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam t5 = $&bit5
  alterparam t4 = $&bit4
  alterparam t3 = $&bit3
  alterparam t2 = $&bit2
  alterparam t1 = $&bit1
  alterparam t0 = $&bit0
  let low = -0.15
  let high = 0.15
  let step = 0
  while step lt 10
    let middle = (low + high) / 2
    alterparam vd_dc = $&middle
    reset
    tran 5p 1.3n
    let qdc = -10
    meas tran qdc find v(q_dc) at=1.25n
    set decision = "$&qdc"
    setplot const
    if $decision lt -5
      echo "offset decision not read"
      quit 1
    end
    if $decision gt 0.6
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offsets[index] = 1000 * (low + high) / 2
  let index = index + 1
end
print offsets

* step size and direction on each sign
* A bracket end means the threshold lies outside the bisection range.
let largest_step = 0
let reversals = 0
let clipped = 0
let half = 0
while half lt 2
  let direction = 2 * half - 1
  let position = 1
  while position lt count
    let here = half * count + position
    let change = direction * (offsets[here] - offsets[here - 1])
    if change le 0
      let reversals = reversals + 1
    end
    if magnitudes[position] - magnitudes[position - 1] eq 1
      if abs(change) gt largest_step
        let largest_step = abs(change)
      end
    end
    if abs(offsets[here]) gt 149
      let clipped = clipped + 1
    end
    let position = position + 1
  end
  let half = half + 1
end
if reversals gt 0
  echo "trim not monotonic: $&reversals reversed steps"
end
if clipped gt 0
  echo "trim offset outside the bisection range at $&clipped codes"
end
let range_down = abs(offsets[count - 1] - offsets[0])
let range_up = abs(offsets[2 * count - 1] - offsets[count])
let range_small = range_up
if range_down lt range_up
  let range_small = range_down
end

* ==================================================================
* Figures
* ==================================================================
echo "errors = $errors_found"
echo "bits = $bits_compared"
echo "swing_mv = $eye_opening"
echo "cm_v = $common_mode"
echo "gain = $gain_found"
echo "trim_step_mv = $&largest_step"
echo "trim_range_mv = $&range_small"
echo "power_uw = $power_found"
.endc
.end

deser_start bench: byte toggle and 1:4 tree from both toggle start states
* ------------------------------------------------------------------
* deser_start.sp  Word boundary of the 1:4 tree after reset
* ------------------------------------------------------------------
.include spice/ff_ms.spice
.include spice/ff_msm.spice
.include spice/toggle.spice
.include spice/deserializer.spice

.param period = 1.666667n
.param t0     = 1n
.param start  = 0
.csparam tperiod = {period}
.csparam tfirst  = {t0}
.csparam supply  = {vdd}

* ------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------
.subckt bench_inverter in out vdd vss wn=1u
xp out in vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w={wn}   l=0.13u ng=1 m=1
.ends bench_inverter

vsrc  vdd 0 {vdd}

* strobe clock pair, clk rises at t0 + k*period
vck   ck_src  0 pulse({vdd} 0 {t0} 50p 50p {period/2-50p} {period})
vckb  ckb_src 0 pulse(0 {vdd} {t0} 50p 50p {period/2-50p} {period})
xck   ck_src  clk  vdd 0 bench_inverter wn=4u
xckb  ckb_src clkb vdd 0 bench_inverter wn=4u

* reset
* The toggle runs free from its forced state for three periods, is held
* from 3.25 to 6.25 periods, and clk300 first rises at t0 + 7*period.
vrst  rst_src 0 pwl(0 {vdd} {t0+3.25*period} {vdd} {t0+3.25*period+50p} 0
+ {t0+6.25*period} 0 {t0+6.25*period+50p} {vdd})
xrst  rst_src rst vdd 0 bench_inverter

* retimed capture streams
* Pair k is launched 100 ps after the falling clk edge at
* t0 + (k+0.5)*period, f with serial bit 2k and r with bit 2k+1 of a
* PRBS7. Tables hold the complement because of the source inverters.
vf f_src 0 pwl(
+ 0n {vdd}  1.93333n {vdd}  1.98333n 0  8.6n 0  8.65n {vdd}  18.6n {vdd}
+ 18.65n 0  20.2667n 0  20.3167n {vdd}  28.6n {vdd}  28.65n 0  31.9333n 0
+ 31.9833n {vdd}  38.6n {vdd}  38.65n 0  40.2667n 0  40.3167n {vdd}  41.9333n {vdd}
+ 41.9833n 0  43.6n 0  43.65n {vdd}  48.6n {vdd}  48.65n 0  55.2667n 0
+ 55.3167n {vdd}  58.6n {vdd}  58.65n 0  60.2667n 0  60.3167n {vdd}  65.2667n {vdd}
+ 65.3167n 0  66.9333n 0  66.9833n {vdd}  68.6n {vdd}  68.65n 0  71.9333n 0
+ 71.9833n {vdd}
+ )
vr r_src 0 pwl(
+ 0n {vdd}  1.93333n {vdd}  1.98333n 0  6.93333n 0  6.98333n {vdd}  11.9333n {vdd}
+ 11.9833n 0  13.6n 0  13.65n {vdd}  16.9333n {vdd}  16.9833n 0  18.6n 0
+ 18.65n {vdd}  21.9333n {vdd}  21.9833n 0  25.2667n 0  25.3167n {vdd}  26.9333n {vdd}
+ 26.9833n 0  30.2667n 0  30.3167n {vdd}  31.9333n {vdd}  31.9833n 0  33.6n 0
+ 33.65n {vdd}  35.2667n {vdd}  35.3167n 0  38.6n 0  38.65n {vdd}  40.2667n {vdd}
+ 40.3167n 0  46.9333n 0  46.9833n {vdd}  48.6n {vdd}  48.65n 0  51.9333n 0
+ 51.9833n {vdd}  56.9333n {vdd}  56.9833n 0  60.2667n 0  60.3167n {vdd}  61.9333n {vdd}
+ 61.9833n 0  63.6n 0  63.65n {vdd}  66.9333n {vdd}  66.9833n 0  68.6n 0
+ 68.65n {vdd}  70.2667n {vdd}  70.3167n 0
+ )
xf f_src f vdd 0 bench_inverter
xr r_src r vdd 0 bench_inverter

* ------------------------------------------------------------------
* Byte toggle, 1:4 tree and loads
* ------------------------------------------------------------------
xbyte clk clkb rst clk300 clk300b vdd 0 toggle
xdes  r f clk300 clk300b rst q0 q1 q2 q3 vdd 0 deserializer

* gearbox flip-flop inputs
xload0 q0 gear0 vdd 0 bench_inverter wn=0.5u
xload1 q1 gear1 vdd 0 bench_inverter wn=0.5u
xload2 q2 gear2 vdd 0 bench_inverter wn=0.5u
xload3 q3 gear3 vdd 0 bench_inverter wn=0.5u

* forced toggle state
* start = 0 leaves q low and start = 1 leaves it high. The master and
* the inverted copy follow qb, as they do while clk is low.
.ic v(xbyte.qi)={vdd*start} v(xbyte.qbi)={vdd*(1-start)}
+ v(xbyte.m)={vdd*(1-start)} v(xbyte.mb)={vdd*start} v(xbyte.rst)=0

.control
set num_threads=1

let run = 0
while run < 2
  if run > 0
    alterparam start=1
    reset
  end
  tran 5p 70n

  * level of clk300 during the free-running part
  let tfree = tfirst + 2.5*tperiod
  let freelevel = -1
  meas tran freelevel find v(clk300) at=$&tfree
  set freetext = "$&freelevel"

  * one sample a word, half a clk300 period after the outputs change
  set halftext = "$&supply"
  set firsttext = "$&tfirst"
  set periodtext = "$&tperiod"
  linearize v(q0) v(q1) v(q2) v(q3)
  let words = 16
  let samples = vector(4*words)
  let tstep = time[1] - time[0]
  let word = 0
  while word < words
    let tsample = $firsttext + (9 + 2*word)*$periodtext
    let position = floor((tsample - time[0])/tstep)
    let bit0 = v(q0)[position] gt $halftext/2
    let bit1 = v(q1)[position] gt $halftext/2
    let bit2 = v(q2)[position] gt $halftext/2
    let bit3 = v(q3)[position] gt $halftext/2
    let samples[4*word] = bit0
    let samples[4*word + 1] = bit1
    let samples[4*word + 2] = bit2
    let samples[4*word + 3] = bit3
    echo "word $&word: $&bit0 $&bit1 $&bit2 $&bit3"
    let word = word + 1
  end
  if run = 0
    set firstplot = $curplot
    set firstfree = $freetext
  else
    set secondplot = $curplot
    set secondfree = $freetext
  end
  let run = run + 1
end

* ------------------------------------------------------------------
* Comparison of the two runs
* ------------------------------------------------------------------
let difference = abs({$firstplot}.samples - {$secondplot}.samples)
let mismatches = 0
let index = 0
while index < length(difference)
  if difference[index] > 0.5
    let mismatches = mismatches + 1
  end
  let index = index + 1
end
let wordcount = length(difference)/4

echo "clk300 while free-running, start 0 and start 1: $firstfree $secondfree"
echo "start_mismatch_bits = $&mismatches"
echo "words = $&wordcount"
.endc
.end

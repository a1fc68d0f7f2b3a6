tx bench: transmitter and strobe pair at 1.2 Gb/s with PRBS7
* ------------------------------------------------------------------
* tx.sp  Transmitter and strobe pair at 1.2 Gb/s
* ------------------------------------------------------------------
.include spice/ff_ms.spice
.include spice/ff_mss.spice
.include spice/toggle.spice
.include spice/serializer.spice
.include spice/transmitter.spice
.include spice/strobe_transmitter.spice

.param period = 1.666667n
.param t0     = 1n
.csparam supply   = {vdd}
.csparam tperiod  = {period}
.csparam tfirst   = {t0}

* ------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------
.subckt bench_inverter in out vdd vss wn=1u
xp out in vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w={wn}   l=0.13u ng=1 m=1
.ends bench_inverter

vsrc   vdd       0 {vdd}
vtx    vdd_tx    0 {vdd}
vstb   vdd_stb   0 {vdd}
vprobe vdd_probe 0 {vdd}

* clk600 pair
* clk600 rises at t0 + k*period. The clock buffers are sized like a
* local clock driver that also feeds the strobe selectors.
vck   ck_src  0 pulse({vdd} 0 {t0} 50p 50p {period/2-50p} {period})
vckb  ckb_src 0 pulse(0 {vdd} {t0} 50p 50p {period/2-50p} {period})
xck   ck_src  clk600  vdd 0 bench_inverter wn=4u
xckb  ckb_src clk600b vdd 0 bench_inverter wn=4u

* reset
* Released between the rising edge 3 and the falling edge 3.5. The
* toggle takes it on the rising edge 4 and clk300 first rises with the
* falling edge 4.5.
vrst  rst_src 0 pwl(0 0 {t0+3.25*period} 0 {t0+3.25*period+50p} {vdd})
xrst  rst_src rst vdd 0 bench_inverter

* data, one PRBS7 word a clk300 period
* Word j is launched 300 ps after the clk300 rising edge at
* t0 + (4.5+2j)*period, as from a gearbox flip-flop, and captured on
* the clk300 falling edge one clk600 period later. Bit 4j+i leaves the
* pad from t0 + (8+2j)*period + i*ui. Tables hold the complement because of
* the source inverters.
vd0 d0_src 0 pwl(
+ 0n {vdd}  8.8n {vdd}  8.85n 0  15.4667n 0  15.5167n {vdd}  25.4667n {vdd}
+ 25.5167n 0  28.8n 0  28.85n {vdd}  35.4667n {vdd}  35.5167n 0  38.8n 0
+ 38.85n {vdd}  45.4667n {vdd}  45.5167n 0  52.1333n 0  52.1833n {vdd}  55.4667n {vdd}
+ 55.5167n 0  62.1333n 0  62.1833n {vdd}  65.4667n {vdd}  65.5167n 0  68.8n 0
+ 68.85n {vdd}  72.1333n {vdd}  72.1833n 0  78.8n 0  78.85n {vdd}  82.1333n {vdd}
+ 82.1833n 0  95.4667n 0  95.5167n {vdd}  98.8n {vdd}  98.85n 0  105.467n 0
+ 105.517n {vdd}  115.467n {vdd}  115.517n 0  122.133n 0  122.183n {vdd}  125.467n {vdd}
+ 125.517n 0  128.8n 0  128.85n {vdd}  135.467n {vdd}  135.517n 0  138.8n 0
+ 138.85n {vdd}
+ )
vd1 d1_src 0 pwl(
+ 0n {vdd}  8.8n {vdd}  8.85n 0  15.4667n 0  15.5167n {vdd}  18.8n {vdd}
+ 18.85n 0  22.1333n 0  22.1833n {vdd}  28.8n {vdd}  28.85n 0  32.1333n 0
+ 32.1833n {vdd}  35.4667n {vdd}  35.5167n 0  45.4667n 0  45.5167n {vdd}  48.8n {vdd}
+ 48.85n 0  58.8n 0  58.85n {vdd}  65.4667n {vdd}  65.5167n 0  72.1333n 0
+ 72.1833n {vdd}  78.8n {vdd}  78.85n 0  82.1333n 0  82.1833n {vdd}  85.4667n {vdd}
+ 85.5167n 0  88.8n 0  88.85n {vdd}  92.1334n {vdd}  92.1834n 0  95.4667n 0
+ 95.5167n {vdd}  98.8n {vdd}  98.85n 0  122.133n 0  122.183n {vdd}
+ )
vd2 d2_src 0 pwl(
+ 0n {vdd}  8.8n {vdd}  8.85n 0  15.4667n 0  15.5167n {vdd}  35.4667n {vdd}
+ 35.5167n 0  38.8n 0  38.85n {vdd}  55.4667n {vdd}  55.5167n 0  62.1333n 0
+ 62.1833n {vdd}  75.4667n {vdd}  75.5167n 0  78.8n 0  78.85n {vdd}  82.1333n {vdd}
+ 82.1833n 0  85.4667n 0  85.5167n {vdd}  95.4667n {vdd}  95.5167n 0  108.8n 0
+ 108.85n {vdd}  115.467n {vdd}  115.517n 0  118.8n 0  118.85n {vdd}  128.8n {vdd}
+ 128.85n 0  132.133n 0  132.183n {vdd}  135.467n {vdd}  135.517n 0
+ )
vd3 d3_src 0 pwl(
+ 0n {vdd}  8.8n {vdd}  8.85n 0  12.1333n 0  12.1833n {vdd}  22.1333n {vdd}
+ 22.1833n 0  25.4667n 0  25.5167n {vdd}  28.8n {vdd}  28.85n 0  35.4667n 0
+ 35.5167n {vdd}  42.1333n {vdd}  42.1833n 0  52.1333n 0  52.1833n {vdd}  55.4667n {vdd}
+ 55.5167n 0  58.8n 0  58.85n {vdd}  62.1333n {vdd}  62.1833n 0  65.4667n 0
+ 65.5167n {vdd}  72.1333n {vdd}  72.1833n 0  88.8n 0  88.85n {vdd}  92.1334n {vdd}
+ 92.1834n 0  95.4667n 0  95.5167n {vdd}  108.8n {vdd}  108.85n 0  118.8n 0
+ 118.85n {vdd}  128.8n {vdd}  128.85n 0  132.133n 0  132.183n {vdd}  138.8n {vdd}
+ 138.85n 0
+ )
xd0 d0_src d0 vdd 0 bench_inverter
xd1 d1_src d1 vdd 0 bench_inverter
xd2 d2_src d2 vdd 0 bench_inverter
xd3 d3_src d3 vdd 0 bench_inverter

* ------------------------------------------------------------------
* Transmitters and loads
* ------------------------------------------------------------------
xtx   d0 d1 d2 d3 clk600 clk600b rst pad clk300 clk300b vdd_tx 0 transmitter
xstb  clk600 clk600b stbp stbn vdd_stb 0 strobe_transmitter

* pad loads
* A plain 1 pF stands for pad, microbump, 3 mm wire and far pad. The
* pad_esd diodes are not yet in this load.
cpad   pad  0 1p
cstbp  stbp 0 1p
cstbn  stbn 0 1p

* gearbox clock pins
xload300  clk300  gear_clk  vdd 0 bench_inverter wn=0.5u
xload300b clk300b gear_clkb vdd 0 bench_inverter wn=0.5u

* output resistance probes
* Each pad is held 50 mV from the rail it is pulled to, so the driver's
* output device sits in its linear region.
xprobeup vdd_probe pad_up   vdd_probe 0 driver
xprobedn 0         pad_down vdd_probe 0 driver
vpadup   pad_up   0 {vdd-0.05}
vpaddown pad_down 0 0.05

.control
set num_threads=1

* ------------------------------------------------------------------
* Output resistance
* ------------------------------------------------------------------
op
let pullup   = 0.05/abs(i(vpadup))
let pulldown = 0.05/abs(i(vpaddown))
let routworst = pullup
if pulldown > pullup
  let routworst = pulldown
end
set routtext = "$&routworst"

* ------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------
tran 5p 137n

let ui   = tperiod/2
let half = supply/2
let nskip  = 16
let ncheck = 128

* clk600 to pad delay, from the first compared strobe edge
let tlatency = tfirst + 8*tperiod
let tlook = tlatency - tperiod/2
let tstrobe = -1
meas tran tstrobe when v(stbp)=$&half rise=1 td=$&tlook
let delay = tstrobe - tlatency
let tstart = tlatency + nskip*ui + delay
let tstop  = tstart + ncheck*ui

* pad edge
let t20 = -1
let t80 = -1
let low20  = 0.2*supply
let high80 = 0.8*supply
meas tran t20 when v(pad)=$&low20  rise=1 td=$&tstart
meas tran t80 when v(pad)=$&high80 rise=1 td=$&tstart
let edgetime = (t80 - t20)*1e12

* supply charge over the compared bits
let charge = 0
meas tran charge integ i(vtx) from=$&tstart to=$&tstop
let energy = -charge*supply/ncheck*1e12

* strobe skew, four rising and four falling data edges
let worst = -1
let count = 1
while count <= 4
  let tdata = -1
  let tp = -1
  let tn = -1
  meas tran tdata when v(pad)=$&half rise=$&count td=$&tstart
  let tlook = tdata - ui/2
  meas tran tp when v(stbp)=$&half rise=1 td=$&tlook
  meas tran tn when v(stbn)=$&half rise=1 td=$&tlook
  let skew = abs(tdata - tp)
  if abs(tdata - tn) < skew
    let skew = abs(tdata - tn)
  end
  if tdata < 0 | tp < 0 | tn < 0
    let skew = 1
  end
  if skew > worst
    let worst = skew
  end
  let tdata = -1
  let tp = -1
  let tn = -1
  meas tran tdata when v(pad)=$&half fall=$&count td=$&tstart
  let tlook = tdata - ui/2
  meas tran tp when v(stbp)=$&half fall=1 td=$&tlook
  meas tran tn when v(stbn)=$&half fall=1 td=$&tlook
  let skew = abs(tdata - tp)
  if abs(tdata - tn) < skew
    let skew = abs(tdata - tn)
  end
  if tdata < 0 | tp < 0 | tn < 0
    let skew = 1
  end
  if skew > worst
    let worst = skew
  end
  let count = count + 1
end
let skewps = worst*1e12
set edgetext   = "$&edgetime"
set energytext = "$&energy"
set skewtext   = "$&skewps"
set starttext  = "$&tstart"
set strobetext = "$&tstrobe"
set uitext     = "$&ui"
set halftext   = "$&half"

* ------------------------------------------------------------------
* Bit comparison at mid-UI
* ------------------------------------------------------------------
linearize v(pad)
compose expected values 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0
let ui     = $uitext
let half   = $halftext
let ncheck = 128
let tstep  = time[1] - time[0]
let mismatches = 0
let index = 0
while index < ncheck
  let position = floor(($starttext + (index + 0.5)*ui - time[0])/tstep)
  let level = v(pad)[position]
  let bit = 0
  if level > half
    let bit = 1
  end
  if bit <> expected[index]
    let mismatches = mismatches + 1
  end
  let index = index + 1
end
if $strobetext < 0
  let mismatches = ncheck
end

echo "errors = $&mismatches"
echo "bits = $&ncheck"
echo "edge_ps = $edgetext"
echo "rout_ohm = $routtext"
echo "energy_pj_per_bit = $energytext"
echo "stb_skew_ps = $skewtext"
.endc
.end

driver_rout bench: output resistance of the pad driver in both states
* ------------------------------------------------------------------
* driver_rout.sp  Pad driver output resistance, pull-up and pull-down
* ------------------------------------------------------------------
.param hold = 0.05
.csparam supply = {vdd}
.csparam holdv  = {hold}

* ------------------------------------------------------------------
* Supplies and static clock
* ------------------------------------------------------------------
vtx  vdd_tx 0 {vdd}
vclk clk    0 {vdd}
vclkb clkb  0 0

* ------------------------------------------------------------------
* Selectors and drivers
* ------------------------------------------------------------------
* Each driver is fed by the serializer's output selector with both
* inputs at the held bit, so the clock level does not set the state.
xselup vdd_tx vdd_tx in_up clk clkb vdd_tx 0 selector
xseldn 0      0      in_dn clk clkb vdd_tx 0 selector
xdrvup in_up  drv_up vdd_tx 0 driver
xdrvdn in_dn  drv_dn vdd_tx 0 driver

* current probes at the driver pins
vsenseup drv_up pad_up 0
vsensedn drv_dn pad_dn 0

* ------------------------------------------------------------------
* Pads
* ------------------------------------------------------------------
* The pads carry their ESD diodes as in the product. Each pad is held
* 50 mV from the rail its driver pulls to, so the output device sits in
* its linear region, and the figure is read at the driver's pin so the
* diodes' current is not counted.
xesdup pad_up vdd_tx 0 pad_esd
xesddn pad_dn vdd_tx 0 pad_esd
vholdup pad_up 0 {vdd-hold}
vholddn pad_dn 0 {hold}

.control
set num_threads=1
op

* driver inputs at the rails
let inup = v(in_up)
let indn = v(in_dn)
if inup lt 0.9*supply or indn gt 0.1*supply
  echo "driver inputs at $&inup V and $&indn V, not at the rails"
  quit 1
end

* pull-up must source current into its pad, pull-down sink it
let sourced = i(vsenseup)
let sunk    = -i(vsensedn)
if sourced lt 1e-9
  echo "the pull-up state sources no current into its pad"
  quit 1
end
if sunk lt 1e-9
  echo "the pull-down state sinks no current from its pad"
  quit 1
end

let pullup   = holdv/sourced
let pulldown = holdv/sunk
let worst    = pullup
if pulldown gt pullup
  let worst = pulldown
end

echo "rout_up_ohm = $&pullup"
echo "rout_down_ohm = $&pulldown"
echo "rout_ohm = $&worst"
.endc
.end

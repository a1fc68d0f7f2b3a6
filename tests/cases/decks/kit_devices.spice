* ------------------------------------------------------------------
* kit_devices.spice  Switch-like stand-ins for the kit's MOSFETs
* ------------------------------------------------------------------
* Each device is a conductance of kit_gn or kit_gp siemens per micron
* of width, turned on by a logistic step of kit_slope volts around
* kit_vth. The test sets all five.

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
b1 d s i = (kit_gn*w/1e-6*m) * v(d,s) / (1 + exp((kit_vth - v(g,s))/kit_slope))
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
b1 d s i = (kit_gp*w/1e-6*m) * v(d,s) / (1 + exp((kit_vth - v(s,g))/kit_slope))
.ends sg13_lv_pmos

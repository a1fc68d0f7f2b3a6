channel loss and far pad capacitance at 600 MHz
* ------------------------------------------------------------------
* channel.sp  Interposer loss with the kit ESD at the far pads
* ------------------------------------------------------------------
.include channel/interposer.spice

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Loss setting
* ------------------------------------------------------------------
* Ideal sources at the near pads, as in the loss definition. They hold
* every line at VDD/2, so the far diodes sit at the bias of the 150 fF.
vnv nv 0 dc {vdd/2} ac 1
vna na 0 dc {vdd/2}
vnb nb 0 dc {vdd/2}

xchannel na nv nb fa fv fb interposer_dq
xesd_fa  fa vdd 0 pad_esd
xesd_fv  fv vdd 0 pad_esd
xesd_fb  fb vdd 0 pad_esd

* ------------------------------------------------------------------
* Far pad alone
* ------------------------------------------------------------------
vpad     pad  0 dc {vdd/2} ac 1
xplate   pad  pad_plate
vdiode   pad  diode 0
xesd_pad diode vdd 0 pad_esd

.control
set num_threads=1
ac lin 1 600meg 600meg

* an open or shorted victim leaves no transfer to take the loss of
if mag(v(fv)) lt 1e-6
  echo "no transfer to the far victim pad"
  quit 1
end
let ratio_db = db(v(fv))
let omega    = 2*pi*frequency
let total_ff = -imag(i(vpad))/omega*1e15
let diode_ff = imag(i(vdiode))/omega*1e15

echo "loss_db = $&ratio_db"
echo "pad_ff = $&total_ff"
echo "esd_ff = $&diode_ff"
.endc
.end

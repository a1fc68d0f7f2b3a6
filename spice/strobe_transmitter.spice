* ------------------------------------------------------------------
* strobe_transmitter.spice  Strobe pair from fixed-input selectors
* ------------------------------------------------------------------
.subckt strobe_transmitter clk600 clk600b stbp stbn vdd vss

* The selectors and drivers are the data path's own cells, so the strobe
* edges carry the same clk600 to pad delay as the data.
xselp  vdd vss sp clk600 clk600b vdd vss selector
xseln  vss vdd sn clk600 clk600b vdd vss selector
xdrvp  sp stbp vdd vss driver
xdrvn  sn stbn vdd vss driver
.ends strobe_transmitter

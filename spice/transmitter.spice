* ------------------------------------------------------------------
* transmitter.spice  Serializer and pad driver of one DQ
* ------------------------------------------------------------------
.subckt transmitter d0 d1 d2 d3 clk600 clk600b rst pad clk300 clk300b vdd vss
xserializer d0 d1 d2 d3 clk600 clk600b rst serial clk300 clk300b vdd vss serializer
xdriver     serial pad vdd vss driver
.ends transmitter

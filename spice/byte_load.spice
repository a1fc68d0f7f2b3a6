* ------------------------------------------------------------------
* byte_load.spice  The other eight lanes on the byte's shared nets
* ------------------------------------------------------------------
* The lane deck simulates one receiver, but the ladder, trunk and byte
* toggle serve nine. This block puts the other eight lanes' input
* devices and wires on those nets, so their edges, levels and energy
* are those of a full byte. Supplies of the other lanes' own devices
* go to vdd_other, outside the victim's energy.
.subckt byte_load vref clk clkb clk300 clk300b vdd_other vss

* reference side of eight receivers
* Their pads are held low, so only the reference-side divider loads vref.
* They stay eight instances: an m= on an input_amp reaches the kit
* resistor subcircuits inside it and scaled the loads of every
* input_amp in the deck, the victim's and the strobe's too.
xamp1 vss vref vss amp1_p amp1_n vdd_other vss input_amp
xamp2 vss vref vss amp2_p amp2_n vdd_other vss input_amp
xamp3 vss vref vss amp3_p amp3_n vdd_other vss input_amp
xamp4 vss vref vss amp4_p amp4_n vdd_other vss input_amp
xamp5 vss vref vss amp5_p amp5_n vdd_other vss input_amp
xamp6 vss vref vss amp6_p amp6_n vdd_other vss input_amp
xamp7 vss vref vss amp7_p amp7_n vdd_other vss input_amp
xamp8 vss vref vss amp8_p amp8_n vdd_other vss input_amp

* trunk across the byte
* 450 um for nine lanes at 50 um pitch, of which the strobe block
* already carries 150 um
cw_trunk_byte_p clk  vss 60f
cw_trunk_byte_n clkb vss 60f

* sixteen more stub buffers on the trunk
* Each stub drives one sampler clock, its retiming latches and 20 um of
* stub, about 22 fF a side (gate widths of strongarm and latch plus
* 4 fF of wire). The sixteen see the same trunk and the same load, so
* one instance carries them all (m=16), with its load multiplied alike.
* clock_buffer holds MOS devices only, which take m as they should.
xstub clk clkb stub_p stub_n vdd_other vss clock_buffer m=16
cw_stub_p stub_p vss 22f m=16
cw_stub_n stub_n vss 22f m=16

* clk300 to eight more 1:4 trees and gearbox registers
* Gate loads as MOS capacitors, sized as the inputs they stand for:
* ten latches a tree put about 4 um of NMOS and 6 um of PMOS gate on
* each of clk300 and clk300b, and four kit flip-flops a lane add
* 0.74 um and 1.12 um each on clk300. Eight lanes of both, and 450 um
* of wire at 0.2 fF/um.
xgate300_n  vss clk300  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=28
xgate300_p  vdd_other clk300  vdd_other vdd_other sg13_lv_pmos w=2u l=0.13u ng=1 m=42
xgate300b_n vss clk300b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=16
xgate300b_p vdd_other clk300b vdd_other vdd_other sg13_lv_pmos w=2u l=0.13u ng=1 m=24
cw_clk300_byte  clk300  vss 90f
cw_clk300b_byte clk300b vss 90f
.ends byte_load

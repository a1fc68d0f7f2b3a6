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
* 4 fF of wire).
xstub1  clk clkb s1p  s1n  vdd_other vss clock_buffer
xstub2  clk clkb s2p  s2n  vdd_other vss clock_buffer
xstub3  clk clkb s3p  s3n  vdd_other vss clock_buffer
xstub4  clk clkb s4p  s4n  vdd_other vss clock_buffer
xstub5  clk clkb s5p  s5n  vdd_other vss clock_buffer
xstub6  clk clkb s6p  s6n  vdd_other vss clock_buffer
xstub7  clk clkb s7p  s7n  vdd_other vss clock_buffer
xstub8  clk clkb s8p  s8n  vdd_other vss clock_buffer
xstub9  clk clkb s9p  s9n  vdd_other vss clock_buffer
xstub10 clk clkb s10p s10n vdd_other vss clock_buffer
xstub11 clk clkb s11p s11n vdd_other vss clock_buffer
xstub12 clk clkb s12p s12n vdd_other vss clock_buffer
xstub13 clk clkb s13p s13n vdd_other vss clock_buffer
xstub14 clk clkb s14p s14n vdd_other vss clock_buffer
xstub15 clk clkb s15p s15n vdd_other vss clock_buffer
xstub16 clk clkb s16p s16n vdd_other vss clock_buffer
cw_s1p  s1p  vss 22f
cw_s1n  s1n  vss 22f
cw_s2p  s2p  vss 22f
cw_s2n  s2n  vss 22f
cw_s3p  s3p  vss 22f
cw_s3n  s3n  vss 22f
cw_s4p  s4p  vss 22f
cw_s4n  s4n  vss 22f
cw_s5p  s5p  vss 22f
cw_s5n  s5n  vss 22f
cw_s6p  s6p  vss 22f
cw_s6n  s6n  vss 22f
cw_s7p  s7p  vss 22f
cw_s7n  s7n  vss 22f
cw_s8p  s8p  vss 22f
cw_s8n  s8n  vss 22f
cw_s9p  s9p  vss 22f
cw_s9n  s9n  vss 22f
cw_s10p s10p vss 22f
cw_s10n s10n vss 22f
cw_s11p s11p vss 22f
cw_s11n s11n vss 22f
cw_s12p s12p vss 22f
cw_s12n s12n vss 22f
cw_s13p s13p vss 22f
cw_s13n s13n vss 22f
cw_s14p s14p vss 22f
cw_s14n s14n vss 22f
cw_s15p s15p vss 22f
cw_s15n s15n vss 22f
cw_s16p s16p vss 22f
cw_s16n s16n vss 22f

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

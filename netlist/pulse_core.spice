.include sci_stage.spice
.include mirror_bias.spice
.include tap_buffer.spice
.include comb_nand.spice
.include comb_nor.spice

.subckt pulse_core t0 vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd vss

* delay line
xstage1 t0 t1 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage
xstage2 t1 t2 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage
xstage3 t2 t3 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage
xstage4 t3 t4 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage
xstage5 t4 t5 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage
xstage6 t5 t6 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage
xstage7 t6 t7 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage
xstage8 t7 t8 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage

* t8 sees the same next stage as every other tap
xdummy t8 tail trim3 trim3b vdd vss sci_stage_input

* fast sections, their pmos switches on the inverted bit
xinvert3 trim3 trim3b vdd vss drive_inverter

* one bias for every mirror branch
xbias vctrl vmirror vdd vss mirror_bias

* drive bits, inverted for the even taps' nor2 gates
xinvert0 drive0 disable0 vdd vss drive_inverter
xinvert1 drive1 disable1 vdd vss drive_inverter

* tap buffers
xbuffer0 t0 e0 e0_boost0 e0_boost1 disable0 disable1 vdd vss tap_buffer0
xbuffer1 t1 e1 e1_boost0 e1_boost1 drive0 drive1 vdd vss tap_buffer1
xbuffer2 t2 e2 e2_boost0 e2_boost1 disable0 disable1 vdd vss tap_buffer2
xbuffer3 t3 e3 e3_boost0 e3_boost1 drive0 drive1 vdd vss tap_buffer3
xbuffer4 t4 e4 e4_boost0 e4_boost1 disable0 disable1 vdd vss tap_buffer4
xbuffer5 t5 e5 e5_boost0 e5_boost1 drive0 drive1 vdd vss tap_buffer5
xbuffer6 t6 e6 e6_boost0 e6_boost1 disable0 disable1 vdd vss tap_buffer6
xbuffer7 t7 e7 e7_boost0 e7_boost1 drive0 drive1 vdd vss tap_buffer7
xbuffer8 t8 e8 e8_boost0 e8_boost1 disable0 disable1 vdd vss tap_buffer8

* pull-down stacks on even pairs
xnand0 e0 e1 e0_boost0 e1_boost0 e0_boost1 e1_boost1 pad vdd vss comb_nand_09
xnand2 e2 e3 e2_boost0 e3_boost0 e2_boost1 e3_boost1 pad vdd vss comb_nand_64
xnand4 e4 e5 e4_boost0 e5_boost0 e4_boost1 e5_boost1 pad vdd vss comb_nand_95
xnand6 e6 e7 e6_boost0 e7_boost0 e6_boost1 e7_boost1 pad vdd vss comb_nand_30

* pull-up stacks on odd pairs
xnor1 e1 e2 e1_boost0 e2_boost0 e1_boost1 e2_boost1 pad vdd vss comb_nor_30
xnor3 e3 e4 e3_boost0 e4_boost0 e3_boost1 e4_boost1 pad vdd vss comb_nor_95
xnor5 e5 e6 e5_boost0 e6_boost0 e5_boost1 e6_boost1 pad vdd vss comb_nor_64
xnor7 e7 e8 e7_boost0 e8_boost0 e7_boost1 e8_boost1 pad vdd vss comb_nor_09
.ends

.include sci_stage.spice
.include mirror_bias.spice
.include tap_buffer.spice
.include comb_nand.spice
.include comb_nor.spice

.subckt pulse_core t0 vctrl trim0 trim1 trim2 drive0 drive1 pad vdd vss

* delay line
xstage1 t0 t1 vctrl vmirror trim0 trim1 trim2 vdd vss sci_stage
xstage2 t1 t2 vctrl vmirror trim0 trim1 trim2 vdd vss sci_stage
xstage3 t2 t3 vctrl vmirror trim0 trim1 trim2 vdd vss sci_stage
xstage4 t3 t4 vctrl vmirror trim0 trim1 trim2 vdd vss sci_stage
xstage5 t4 t5 vctrl vmirror trim0 trim1 trim2 vdd vss sci_stage
xstage6 t5 t6 vctrl vmirror trim0 trim1 trim2 vdd vss sci_stage
xstage7 t6 t7 vctrl vmirror trim0 trim1 trim2 vdd vss sci_stage
xstage8 t7 t8 vctrl vmirror trim0 trim1 trim2 vdd vss sci_stage

* t8 sees the same next stage as every other tap
xdummy t8 tail vdd vss sci_stage_input

* one bias for every mirror branch
xbias vctrl vmirror vdd vss mirror_bias

* tap buffers
xbuffer0 t0 e0 vdd vss tap_buffer_up
xbuffer1 t1 e1 vdd vss tap_buffer_down
xbuffer2 t2 e2 vdd vss tap_buffer_up
xbuffer3 t3 e3 vdd vss tap_buffer_down
xbuffer4 t4 e4 vdd vss tap_buffer_up
xbuffer5 t5 e5 vdd vss tap_buffer_down
xbuffer6 t6 e6 vdd vss tap_buffer_up
xbuffer7 t7 e7 vdd vss tap_buffer_down
xbuffer8 t8 e8 vdd vss tap_buffer_up

* pull-down stacks on even pairs
xnand0 e0 e1 pad vdd vss comb_nand_09
xnand2 e2 e3 pad vdd vss comb_nand_64
xnand4 e4 e5 pad vdd vss comb_nand_95
xnand6 e6 e7 pad vdd vss comb_nand_30

* pull-up stacks on odd pairs
xnor1 e1 e2 pad vdd vss comb_nor_30
xnor3 e3 e4 pad vdd vss comb_nor_95
xnor5 e5 e6 pad vdd vss comb_nor_64
xnor7 e7 e8 pad vdd vss comb_nor_09
.ends

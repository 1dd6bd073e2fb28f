.include sci_stage.spice
.include tap_buffer.spice

.subckt pulse_core t0 vctrl trim0 trim1 trim2 e0 e1 e2 e3 e4 e5 e6 e7 e8 vdd vss

* delay line
xstage1 t0 t1 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage2 t1 t2 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage3 t2 t3 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage4 t3 t4 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage5 t4 t5 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage6 t5 t6 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage7 t6 t7 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage8 t7 t8 vctrl trim0 trim1 trim2 vdd vss sci_stage

* t8 sees the same next stage as every other tap
xstage9 t8 tail vctrl trim0 trim1 trim2 vdd vss sci_stage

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

* tap wiring
xwire1 t1 vss cparasitic c=3f
xwire2 t2 vss cparasitic c=3f
xwire3 t3 vss cparasitic c=3f
xwire4 t4 vss cparasitic c=3f
xwire5 t5 vss cparasitic c=3f
xwire6 t6 vss cparasitic c=3f
xwire7 t7 vss cparasitic c=3f
xwire8 t8 vss cparasitic c=3f

* routes to the output driver
xroute0 e0 vss cparasitic c=5f
xroute1 e1 vss cparasitic c=5f
xroute2 e2 vss cparasitic c=5f
xroute3 e3 vss cparasitic c=5f
xroute4 e4 vss cparasitic c=5f
xroute5 e5 vss cparasitic c=5f
xroute6 e6 vss cparasitic c=5f
xroute7 e7 vss cparasitic c=5f
xroute8 e8 vss cparasitic c=5f

.ends

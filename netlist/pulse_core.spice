.include sci_stage.spice
.include comb_nand.spice
.include comb_nor.spice

.subckt pulse_core t0 vctrl trim0 trim1 trim2 up0 up2 up4 up6 dn1 dn3 dn5 dn7 vdd vss

* delay line
xstage1 t0 t1 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage2 t1 t2 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage3 t2 t3 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage4 t3 t4 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage5 t4 t5 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage6 t5 t6 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage7 t6 t7 vctrl trim0 trim1 trim2 vdd vss sci_stage
xstage8 t7 t8 vctrl trim0 trim1 trim2 vdd vss sci_stage

* load matching on the ends
xstage9 t8 tail vctrl trim0 trim1 trim2 vdd vss sci_stage
xnand8 t8 vss spare_up vdd vss comb_nand
xnor0 vdd t0 spare_dn vdd vss comb_nor

* up pulses
xnand0 t0 t1 up0 vdd vss comb_nand
xnand2 t2 t3 up2 vdd vss comb_nand
xnand4 t4 t5 up4 vdd vss comb_nand
xnand6 t6 t7 up6 vdd vss comb_nand

* down pulses
xnor1 t1 t2 dn1 vdd vss comb_nor
xnor3 t3 t4 dn3 vdd vss comb_nor
xnor5 t5 t6 dn5 vdd vss comb_nor
xnor7 t7 t8 dn7 vdd vss comb_nor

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
xroute0 up0 vss cparasitic c=5f
xroute2 up2 vss cparasitic c=5f
xroute4 up4 vss cparasitic c=5f
xroute6 up6 vss cparasitic c=5f
xroute1 dn1 vss cparasitic c=5f
xroute3 dn3 vss cparasitic c=5f
xroute5 dn5 vss cparasitic c=5f
xroute7 dn7 vss cparasitic c=5f

.ends

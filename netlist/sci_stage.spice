.subckt sci_stage in out vctrl vmirror trim0 trim1 trim2 vdd vss

* inverter
xmn out in vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 $ sized for power at tt, which scales with this width; with the drawn tap wiring code 0 falls short of channel 9 at ss
xmp out in vdd vdd sg13_lv_pmos w=9.42u l=0.13u ng=2 $ 1.75 times xmn balances rise and fall at tt with the drawn wiring

* fine tuning, rising edge
xpass out vctrl cnode vss sg13_lv_nmos w=2.24u l=0.13u ng=2 $ charges the mos cap within a rising edge
xmoscap vdd cnode vdd vdd sg13_lv_pmos w=3u l=1u ng=2 $ stays inverted over the 0 to 0.7 v it sees

* fine tuning, falling edge
* The pass gate below is the mirror image of xpass. Its gate sits near vdd - vctrl, so it loads
* falling edges as much as xpass loads rising ones, and vctrl leaves the burst balanced.
xmirror out vmirror mirror_node vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 3.6 times xpass balances rise and fall over vctrl at tt
xmirrorcap vss mirror_node vss vss sg13_lv_nmos w=3u l=1u ng=2 $ same gate area as xmoscap

* coarse trim
* a 3.72u square unit is about 21 ff, about 10 ps a step at tt with this inverter
xc0 out bottom0 cap_cmim w=3.72u l=3.72u $ one unit
xc1 out bottom1 cap_cmim w=3.72u l=7.45u $ two units
xc2 out bottom2 cap_cmim w=7.45u l=7.45u $ four units
xs0 bottom0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 35 ps with its unit at tt; an off switch's drain loads code 0, and wider ones cost channel 9 at ss
xs1 bottom1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ scaled with its cap
xs2 bottom2 trim2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 $ scaled with its cap

* off plate keepers
* An off bottom plate would leak to 0 V while its tap rests high, and the tap's next fall would
* then drive it below ground, so that the off switch conducts and the first burst after a stop
* runs slow. A keeper holds an off plate at its tap while the tap is above |vtp|, so the plate
* ends each fall near 0 V. Its gate and drain stay at minimum size, since both load the tap.
xk0 bottom0 trim0 out vdd sg13_lv_pmos w=0.15u l=0.13u
xk1 bottom1 trim1 out vdd sg13_lv_pmos w=0.15u l=0.13u
xk2 bottom2 trim2 out vdd sg13_lv_pmos w=0.15u l=0.13u

.ends

.subckt sci_stage_input in out vdd vss
* the last tap sees the next stage's input and nothing more
xmn out in vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 $ as xmn of sci_stage
xmp out in vdd vdd sg13_lv_pmos w=9.42u l=0.13u ng=2 $ as xmp of sci_stage
.ends

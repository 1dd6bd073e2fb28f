.subckt sci_stage in out vctrl vmirror trim0 trim1 trim2 vdd vss

* inverter
xmn out in vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2 $ code 0 reaches channel 9 at ss with both tuning branches on out
xmp out in vdd vdd sg13_lv_pmos w=12.55u l=0.13u ng=2 $ balances rise and fall at tt from code 0 to 7

* fine tuning, rising edge
xpass out vctrl cnode vss sg13_lv_nmos w=3u l=0.13u ng=2 $ charges the mos cap within a rising edge
xmoscap vdd cnode vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ stays inverted over the 0 to 0.7 v it sees

* fine tuning, falling edge
* The pass gate below is the mirror image of xpass. Its gate sits near vdd - vctrl, so it loads
* falling edges as much as xpass loads rising ones, and vctrl leaves the burst balanced.
xmirror out vmirror mirror_node vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ about 2.7 times xpass for the weaker holes
xmirrorcap vss mirror_node vss vss sg13_lv_nmos w=4u l=1u ng=2 $ same gate area as xmoscap

* coarse trim
* a 4.3u square unit is about 28 ff, sized so code 7 reaches channel 5 at ff with bcs mim
xc0 out bottom0 cap_cmim w=4.3u l=4.3u $ one unit
xc1 out bottom1 cap_cmim w=4.3u l=8.6u $ two units
xc2 out bottom2 cap_cmim w=8.6u l=8.6u $ four units
xs0 bottom0 trim0 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2 $ on resistance times unit cap under 20 ps
xs1 bottom1 trim1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 $ scaled with its cap
xs2 bottom2 trim2 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 $ scaled with its cap

.ends

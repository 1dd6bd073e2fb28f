.subckt sci_stage in out vctrl trim0 trim1 trim2 vdd vss

* inverter
xmn out in vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ code 0 must stay under 60 ps at ss against the combining gates
xmp out in vdd vdd sg13_lv_pmos w=12.4u l=0.13u ng=2 $ skewed strong so rise and fall match near mid vctrl

* fine tuning
xpass out vctrl cnode vss sg13_lv_nmos w=6u l=0.13u ng=2 $ charges the mos cap within the rising edge, shared drain on out
xmoscap vdd cnode vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ about 3.5 coarse steps of range at tt

* coarse trim
* unit 3.5u x 3.5u is 19 ff, from 0.42 ps/ff for an 8 ps step
xc0 out bottom0 cap_cmim w=3.5u l=3.5u $ one unit
xc1 out bottom1 cap_cmim w=3.5u l=7u $ two units
xc2 out bottom2 cap_cmim w=7u l=7u $ four units
xs0 bottom0 trim0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ on resistance times unit cap under 20 ps, small off junction
xs1 bottom1 trim1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ scaled with its cap
xs2 bottom2 trim2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ scaled with its cap

.ends

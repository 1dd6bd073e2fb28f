.subckt mirror_bias vctrl vmirror vdd vss

* vctrl to current
xfollower vdd vctrl source vss sg13_lv_nmos w=0.15u l=40u $ long, so the bias draws under 0.7 uA at every corner
xdiode source source vss vss sg13_lv_nmos w=1.5u l=10u $ adds one long-channel vt, which lifts vmirror to vdd - vctrl at tt

* current to vdd - vctrl
xsink vmirror source vss vss sg13_lv_nmos w=1.5u l=10u $ copy of xdiode
xload vmirror vmirror vdd vdd sg13_lv_pmos w=0.15u l=20u $ sets the slope of vmirror near -1 over vctrl 0.6 to 1.1 v at tt

* the pmos pass gate kicks this high-impedance node on every edge
xdecap vdd vmirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ about 80 ff, enough to hold vmirror through an edge

.ends

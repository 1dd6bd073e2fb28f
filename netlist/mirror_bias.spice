.subckt mirror_bias vctrl vmirror vdd vss

* vctrl - vtn, on a replica of one pass gate finger
xreplica_n top vctrl level vss sg13_lv_nmos w=1.12u l=0.13u $ one finger of xpass, so it carries the pass gate's threshold and body effect
xsense level vss vss rhigh w=0.5u l=18.5u b=15 $ about 1 meg: under 0.7 uA at vctrl 1.1 V

* the same current, turned to a sink
xtop top top vdd vdd sg13_lv_pmos w=8u l=1u $ wide, so its small drop keeps xreplica_n saturated at vctrl 1.1 V and 1.08 V
xcopy sink top vdd vdd sg13_lv_pmos w=8u l=1u $ copy of xtop
xsink_diode sink sink vss vss sg13_lv_nmos w=8u l=1u
xsink vmirror sink vss vss sg13_lv_nmos w=8u l=1u $ copy of xsink_diode, in weak inversion so it sinks down to about 0.1 V

* vdd - (vctrl - vtn) - |vtp|, on a replica of one mirror pass gate finger
xreflect vdd reflected vss rhigh w=0.5u l=18.5u b=15 $ matched to xsense, so reflected sits at vdd - level
xreplica_p reflected vmirror vmirror vdd sg13_lv_pmos w=4u l=0.13u $ one finger of xmirror, body on vdd as there

* the pmos pass gates kick this high-impedance node on every edge
xdecap vdd vmirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ about 80 ff, enough to hold vmirror through an edge

.ends

.subckt ctrl_filter vctrl vss
* three 20u x 20u mim plates keep 1.6 pF at bcs over the whole vctrl range
xc1 vctrl vss cap_cmim w=20u l=20u
xc2 vctrl vss cap_cmim w=20u l=20u
xc3 vctrl vss cap_cmim w=20u l=20u
* nmos capacitor adds about 1.9 pF above 0.5 V, where pass gate kickback is largest
* l 2u in 16 fingers keeps its channel time constant well under a stage delay
* its gate leakage (up to 0.24 uA at ff 85 C) drops a static 2.4 mV across the 10 kohm source
xmos vss vctrl vss vss sg13_lv_nmos w=80u l=2u ng=16
.ends ctrl_filter

.subckt tap_buffer tap edge vdd vss

xn1 mid tap vss vss sg13_lv_nmos w=3u l=0.13u $ 9u of input, a third of the fixed tap load
xp1 mid tap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ twice wn, trip near mid-supply
xn2 edge mid vss vss sg13_lv_nmos w=11u l=0.13u ng=4 $ fanout 4 into the largest pair of segment gates
xp2 edge mid vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 $ matched to xn2 so both edges reach the segments together

.ends

.subckt comb_nor a b y vdd vss

* a is the early input, so it sits next to the output
xpa y a mid vdd sg13_lv_pmos w=7.2u l=0.13u ng=2 $ strong stack lifts the trip point to widen the window
xpb mid b vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2 $ same as xpa
xna y a vss vss sg13_lv_nmos w=0.8u l=0.13u $ input cap equal to comb_nand
xnb y b vss vss sg13_lv_nmos w=0.8u l=0.13u $ same as xna

.ends

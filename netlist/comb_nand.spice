.subckt comb_nand a b y vdd vss

* a is the early input, so it sits next to the output
xna y a mid vss sg13_lv_nmos w=5u l=0.13u ng=2 $ strong stack pulls the trip point low to widen the window
xnb mid b vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ same as xna
xpa y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ input cap equal to comb_nor
xpb y b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ same as xpa

.ends

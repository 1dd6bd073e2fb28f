* nmos stacks on even tap pairs, the pull-down half of a nand2 with the pad as its output
* the early edge a sits at the pad and the late edge b at the rail: the middle node then
* meets the pad only inside a pulse, never on the falling clock edge
* widths follow the taper 0.09, 0.30, 0.64, 0.95 of the centre cell

.subckt comb_nand_95 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=16u l=0.13u ng=8 $ with comb_nor_95 about 2.5 mA into the port at tt
xnb mid b vss vss sg13_lv_nmos w=16u l=0.13u ng=8 $ same as xna
.ends

.subckt comb_nand_64 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=10.78u l=0.13u ng=5 $ taper 0.64
xnb mid b vss vss sg13_lv_nmos w=10.78u l=0.13u ng=5 $ same as xna
.ends

.subckt comb_nand_30 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=5.05u l=0.13u ng=3 $ taper 0.30
xnb mid b vss vss sg13_lv_nmos w=5.05u l=0.13u ng=3 $ same as xna
.ends

.subckt comb_nand_09 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=1.52u l=0.13u $ taper 0.09
xnb mid b vss vss sg13_lv_nmos w=1.52u l=0.13u $ same as xna
.ends

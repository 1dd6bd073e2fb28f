* nmos stacks on even tap pairs, the pull-down half of a nand2 with the pad as its output
* the early edge a sits at the pad and the late edge b at the rail: the middle node then
* meets the pad only inside a pulse, never on the falling clock edge
* names give the slice weight of the taper; widths are set from the charge that each
* slice delivers at tt, since the tap buffers are slower on the heavily loaded centre taps
* and the pad swing changes the drive of each slice

.subckt comb_nand_95 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=20.16u l=0.13u ng=10 $ with comb_nor_95 about 2.5 mA into the port at tt
xnb mid b vss vss sg13_lv_nmos w=20.16u l=0.13u ng=10
.ends

.subckt comb_nand_64 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=8.7u l=0.13u ng=4
xnb mid b vss vss sg13_lv_nmos w=8.7u l=0.13u ng=4
.ends

.subckt comb_nand_30 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=5.87u l=0.13u ng=3
xnb mid b vss vss sg13_lv_nmos w=5.87u l=0.13u ng=3
.ends

.subckt comb_nand_09 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=1.18u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1.18u l=0.13u
.ends

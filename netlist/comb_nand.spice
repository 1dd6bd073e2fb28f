* nmos stacks on even tap pairs, the pull-down half of a nand2 with the pad as its output
* the early edge a sits at the pad and the late edge b at the rail: the middle node then
* meets the pad only inside a pulse, never on the falling clock edge
* a cell's name gives its slice weight in the taper. Its widths are trimmed from the charge
* that the slice delivers at tt, because the tap buffers are slower on the heavily loaded
* centre taps and the pad swing changes the drive of each slice.

.subckt comb_nand_95 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=20.16u l=0.13u ng=10 $ with comb_nor_95 about 3 mA into the port at tt
xnb mid b vss vss sg13_lv_nmos w=20.16u l=0.13u ng=10 $ same as xna
.ends

.subckt comb_nand_64 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=8.7u l=0.13u ng=4 $ taper 0.64, trimmed by delivered charge
xnb mid b vss vss sg13_lv_nmos w=8.7u l=0.13u ng=4 $ same as xna
.ends

.subckt comb_nand_30 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=5.87u l=0.13u ng=3 $ taper 0.30, trimmed by delivered charge
xnb mid b vss vss sg13_lv_nmos w=5.87u l=0.13u ng=3 $ same as xna
.ends

.subckt comb_nand_09 a b pad vdd vss
xna pad a mid vss sg13_lv_nmos w=1.18u l=0.13u $ taper 0.09, trimmed by delivered charge
xnb mid b vss vss sg13_lv_nmos w=1.18u l=0.13u $ same as xna
.ends

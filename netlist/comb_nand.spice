* nmos stacks on even tap pairs, the pull-down half of a nand2 with the pad as its output
* the early edge a sits at the pad and the late edge b at the rail: the middle node then
* meets the pad only inside a pulse, never on the falling clock edge
* a cell's name gives its slice weight in the taper. The base widths are trimmed from the charge
* that the slice delivers at tt, because the tap buffers are slower on the heavily loaded
* centre taps and the pad swing changes the drive of each slice. The boost parts are 0.2 and 0.4
* of the base, and a disabled one holds a low and b high, so it stays off.

.subckt comb_nand_95 a b boost0_a boost0_b boost1_a boost1_b pad vdd vss

* base
xna pad a mid vss sg13_lv_nmos w=23.18u l=0.13u ng=10 $ taper 0.95, 1.15 times the width trimmed by delivered charge before the drive code
xnb mid b vss vss sg13_lv_nmos w=23.18u l=0.13u ng=10 $ same as xna

* boost0
xnboost0a pad boost0_a boost0_mid vss sg13_lv_nmos w=4.64u l=0.13u ng=2 $ 0.2 of the base part, even fingers so the pad sits on the inner drains
xnboost0b boost0_mid boost0_b vss vss sg13_lv_nmos w=4.64u l=0.13u ng=2 $ same as xnboost0a

* boost1
xnboost1a pad boost1_a boost1_mid vss sg13_lv_nmos w=9.27u l=0.13u ng=4 $ 0.4 of the base part, even fingers as boost0
xnboost1b boost1_mid boost1_b vss vss sg13_lv_nmos w=9.27u l=0.13u ng=4 $ same as xnboost1a
.ends

.subckt comb_nand_64 a b boost0_a boost0_b boost1_a boost1_b pad vdd vss

* base
xna pad a mid vss sg13_lv_nmos w=10u l=0.13u ng=4 $ taper 0.64, 1.15 times the width trimmed by delivered charge before the drive code
xnb mid b vss vss sg13_lv_nmos w=10u l=0.13u ng=4 $ same as xna

* boost0
xnboost0a pad boost0_a boost0_mid vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 0.2 of the base part, even fingers so the pad sits on the inner drains
xnboost0b boost0_mid boost0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ same as xnboost0a

* boost1
xnboost1a pad boost1_a boost1_mid vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 0.4 of the base part, even fingers as boost0
xnboost1b boost1_mid boost1_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ same as xnboost1a
.ends

.subckt comb_nand_30 a b boost0_a boost0_b boost1_a boost1_b pad vdd vss

* base
xna pad a mid vss sg13_lv_nmos w=6.75u l=0.13u ng=3 $ taper 0.30, 1.15 times the width trimmed by delivered charge before the drive code
xnb mid b vss vss sg13_lv_nmos w=6.75u l=0.13u ng=3 $ same as xna

* boost0
xnboost0a pad boost0_a boost0_mid vss sg13_lv_nmos w=1.35u l=0.13u ng=2 $ 0.2 of the base part, even fingers so the pad sits on the inner drains
xnboost0b boost0_mid boost0_b vss vss sg13_lv_nmos w=1.35u l=0.13u ng=2 $ same as xnboost0a

* boost1
xnboost1a pad boost1_a boost1_mid vss sg13_lv_nmos w=2.7u l=0.13u ng=2 $ 0.4 of the base part, even fingers as boost0
xnboost1b boost1_mid boost1_b vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2 $ same as xnboost1a
.ends

.subckt comb_nand_09 a b boost0_a boost0_b boost1_a boost1_b pad vdd vss

* base
xna pad a mid vss sg13_lv_nmos w=1.36u l=0.13u $ taper 0.09, 1.15 times the width trimmed by delivered charge before the drive code
xnb mid b vss vss sg13_lv_nmos w=1.36u l=0.13u $ same as xna

* boost0
xnboost0a pad boost0_a boost0_mid vss sg13_lv_nmos w=0.27u l=0.13u $ 0.2 of the base part, one finger because two would fall under the 0.15 um minimum
xnboost0b boost0_mid boost0_b vss vss sg13_lv_nmos w=0.27u l=0.13u $ same as xnboost0a

* boost1
xnboost1a pad boost1_a boost1_mid vss sg13_lv_nmos w=0.54u l=0.13u ng=2 $ 0.4 of the base part, even fingers so the pad sits on the inner drains
xnboost1b boost1_mid boost1_b vss vss sg13_lv_nmos w=0.54u l=0.13u ng=2 $ same as xnboost1a
.ends

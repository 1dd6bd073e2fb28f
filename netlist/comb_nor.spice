* pmos stacks on odd tap pairs, the pull-up half of a nor2 with the pad as its output
* the early edge a sits at the pad and the late edge b at the rail: the middle node then
* meets the pad only inside a pulse, never on the falling clock edge
* a cell's name gives its slice weight in the taper. The base widths are trimmed from the charge
* that the slice delivers at tt, as in comb_nand. The boost parts are 0.2 and 0.4 of the base, and
* a disabled one holds a high and b low, so it stays off.

.subckt comb_nor_95 a b boost0_a boost0_b boost1_a boost1_b pad vdd vss

* base
xpa pad a mid vdd sg13_lv_pmos w=35.76u l=0.13u ng=10 $ taper 0.95, 1.09 times the width trimmed by delivered charge before the drive code; ten fingers so that the three parts fit one span
xpb mid b vdd vdd sg13_lv_pmos w=35.76u l=0.13u ng=10 $ same as xpa

* boost0
xpboost0a pad boost0_a boost0_mid vdd sg13_lv_pmos w=7.15u l=0.13u ng=2 $ 0.2 of the base part, even fingers so the pad sits on the inner drains
xpboost0b boost0_mid boost0_b vdd vdd sg13_lv_pmos w=7.15u l=0.13u ng=2 $ same as xpboost0a

* boost1
xpboost1a pad boost1_a boost1_mid vdd sg13_lv_pmos w=14.31u l=0.13u ng=4 $ 0.4 of the base part, even fingers as boost0
xpboost1b boost1_mid boost1_b vdd vdd sg13_lv_pmos w=14.31u l=0.13u ng=4 $ same as xpboost1a
.ends

.subckt comb_nor_64 a b boost0_a boost0_b boost1_a boost1_b pad vdd vss

* base
xpa pad a mid vdd sg13_lv_pmos w=30.42u l=0.13u ng=10 $ taper 0.64, 1.09 times the width trimmed by delivered charge before the drive code; ten fingers as comb_nor_95
xpb mid b vdd vdd sg13_lv_pmos w=30.42u l=0.13u ng=10 $ same as xpa

* boost0
xpboost0a pad boost0_a boost0_mid vdd sg13_lv_pmos w=6.08u l=0.13u ng=2 $ 0.2 of the base part, even fingers so the pad sits on the inner drains
xpboost0b boost0_mid boost0_b vdd vdd sg13_lv_pmos w=6.08u l=0.13u ng=2 $ same as xpboost0a

* boost1
xpboost1a pad boost1_a boost1_mid vdd sg13_lv_pmos w=12.17u l=0.13u ng=4 $ 0.4 of the base part, even fingers as boost0
xpboost1b boost1_mid boost1_b vdd vdd sg13_lv_pmos w=12.17u l=0.13u ng=4 $ same as xpboost1a
.ends

.subckt comb_nor_30 a b boost0_a boost0_b boost1_a boost1_b pad vdd vss

* base
xpa pad a mid vdd sg13_lv_pmos w=9.85u l=0.13u ng=4 $ taper 0.30, 1.09 times the width trimmed by delivered charge before the drive code
xpb mid b vdd vdd sg13_lv_pmos w=9.85u l=0.13u ng=4 $ same as xpa

* boost0
xpboost0a pad boost0_a boost0_mid vdd sg13_lv_pmos w=1.97u l=0.13u ng=2 $ 0.2 of the base part, even fingers so the pad sits on the inner drains
xpboost0b boost0_mid boost0_b vdd vdd sg13_lv_pmos w=1.97u l=0.13u ng=2 $ same as xpboost0a

* boost1
xpboost1a pad boost1_a boost1_mid vdd sg13_lv_pmos w=3.94u l=0.13u ng=2 $ 0.4 of the base part, even fingers as boost0
xpboost1b boost1_mid boost1_b vdd vdd sg13_lv_pmos w=3.94u l=0.13u ng=2 $ same as xpboost1a
.ends

.subckt comb_nor_09 a b boost0_a boost0_b boost1_a boost1_b pad vdd vss

* base
xpa pad a mid vdd sg13_lv_pmos w=3.25u l=0.13u ng=2 $ taper 0.09, 1.09 times the width trimmed by delivered charge before the drive code
xpb mid b vdd vdd sg13_lv_pmos w=3.25u l=0.13u ng=2 $ same as xpa

* boost0
xpboost0a pad boost0_a boost0_mid vdd sg13_lv_pmos w=0.65u l=0.13u ng=2 $ 0.2 of the base part, even fingers so the pad sits on the inner drains
xpboost0b boost0_mid boost0_b vdd vdd sg13_lv_pmos w=0.65u l=0.13u ng=2 $ same as xpboost0a

* boost1
xpboost1a pad boost1_a boost1_mid vdd sg13_lv_pmos w=1.3u l=0.13u ng=2 $ 0.4 of the base part, even fingers as boost0
xpboost1b boost1_mid boost1_b vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2 $ same as xpboost1a
.ends

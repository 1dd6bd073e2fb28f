* pmos stacks on odd tap pairs, the pull-up half of a nor2 with the pad as its output
* the early edge a sits at the pad and the late edge b at the rail: the middle node then
* meets the pad only inside a pulse, never on the falling clock edge
* widths follow the taper 0.09, 0.30, 0.64, 0.95 of the centre cell

.subckt comb_nor_95 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=40u l=0.13u ng=16 $ 2.5 times comb_nand_95 for equal charge at tt
xpb mid b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 $ same as xpa
.ends

.subckt comb_nor_64 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=26.95u l=0.13u ng=11 $ taper 0.64
xpb mid b vdd vdd sg13_lv_pmos w=26.95u l=0.13u ng=11 $ same as xpa
.ends

.subckt comb_nor_30 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=12.63u l=0.13u ng=5 $ taper 0.30
xpb mid b vdd vdd sg13_lv_pmos w=12.63u l=0.13u ng=5 $ same as xpa
.ends

.subckt comb_nor_09 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=3.79u l=0.13u ng=2 $ taper 0.09
xpb mid b vdd vdd sg13_lv_pmos w=3.79u l=0.13u ng=2 $ same as xpa
.ends

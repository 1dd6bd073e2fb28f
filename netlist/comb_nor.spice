* pmos stacks on odd tap pairs, the pull-up half of a nor2 with the pad as its output
* the early edge a sits at the pad and the late edge b at the rail: the middle node then
* meets the pad only inside a pulse, never on the falling clock edge
* names give the slice weight of the taper; widths are set from the charge that each
* slice delivers at tt

.subckt comb_nor_95 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=32.81u l=0.13u ng=14 $ sum of pull-up charge equal to comb_nand at tt, pad at mid-supply
xpb mid b vdd vdd sg13_lv_pmos w=32.81u l=0.13u ng=14
.ends

.subckt comb_nor_64 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=27.91u l=0.13u ng=12
xpb mid b vdd vdd sg13_lv_pmos w=27.91u l=0.13u ng=12
.ends

.subckt comb_nor_30 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=9.04u l=0.13u ng=4
xpb mid b vdd vdd sg13_lv_pmos w=9.04u l=0.13u ng=4
.ends

.subckt comb_nor_09 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=2.98u l=0.13u ng=2
xpb mid b vdd vdd sg13_lv_pmos w=2.98u l=0.13u ng=2
.ends

* pmos stacks on odd tap pairs, the pull-up half of a nor2 with the pad as its output
* the early edge a sits at the pad and the late edge b at the rail: the middle node then
* meets the pad only inside a pulse, never on the falling clock edge
* a cell's name gives its slice weight in the taper. Its widths are trimmed from the charge
* that the slice delivers at tt, as in comb_nand.

.subckt comb_nor_95 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=32.81u l=0.13u ng=14 $ pull-up charge of the four cells equal to comb_nand at tt, pad at mid-supply
xpb mid b vdd vdd sg13_lv_pmos w=32.81u l=0.13u ng=14 $ same as xpa
.ends

.subckt comb_nor_64 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=27.91u l=0.13u ng=12 $ taper 0.64, trimmed by delivered charge
xpb mid b vdd vdd sg13_lv_pmos w=27.91u l=0.13u ng=12 $ same as xpa
.ends

.subckt comb_nor_30 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=9.04u l=0.13u ng=4 $ taper 0.30, trimmed by delivered charge
xpb mid b vdd vdd sg13_lv_pmos w=9.04u l=0.13u ng=4 $ same as xpa
.ends

.subckt comb_nor_09 a b pad vdd vss
xpa pad a mid vdd sg13_lv_pmos w=2.98u l=0.13u ng=2 $ taper 0.09, trimmed by delivered charge
xpb mid b vdd vdd sg13_lv_pmos w=2.98u l=0.13u ng=2 $ same as xpa
.ends

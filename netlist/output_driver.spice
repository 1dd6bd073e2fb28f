.include comb_nand.spice
.include comb_nor.spice

.subckt output_driver e0 e1 e2 e3 e4 e5 e6 e7 e8 pad vdd vss

* pulls toward vss on even pairs
xnand0 e0 e1 pad vdd vss comb_nand_09
xnand2 e2 e3 pad vdd vss comb_nand_64
xnand4 e4 e5 pad vdd vss comb_nand_95
xnand6 e6 e7 pad vdd vss comb_nand_30

* pulls toward vdd on odd pairs
xnor1 e1 e2 pad vdd vss comb_nor_30
xnor3 e3 e4 pad vdd vss comb_nor_95
xnor5 e5 e6 pad vdd vss comb_nor_64
xnor7 e7 e8 pad vdd vss comb_nor_09

* pad route over the eight cells
xpadwire pad vss cparasitic c=10f

.ends

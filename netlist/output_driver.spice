* up pre-driver gates
.subckt driver_up_first_95 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u $ weak, restores the trailing edge only
xp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ leading edge into driver_up_second_95
.ends

.subckt driver_up_second_95 a y vdd vss
xn y a vss vss sg13_lv_nmos w=2.4u l=0.13u $ pulls the 14u segment gate low
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u $ turn-off, kept small for input load
.ends

.subckt driver_up_first_64 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.4u l=0.13u $ 0.64/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=1.62u l=0.13u $ 0.64/0.95 of centre
.ends

.subckt driver_up_second_64 a y vdd vss
xn y a vss vss sg13_lv_nmos w=1.62u l=0.13u $ 0.64/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=1.35u l=0.13u $ 0.64/0.95 of centre
.ends

.subckt driver_up_first_30 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.19u l=0.13u $ 0.30/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=0.76u l=0.13u $ 0.30/0.95 of centre
.ends

.subckt driver_up_second_30 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.76u l=0.13u $ 0.30/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=0.63u l=0.13u $ 0.30/0.95 of centre
.ends

.subckt driver_up_first_09 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum width
xp y a vdd vdd sg13_lv_pmos w=0.23u l=0.13u $ 0.09/0.95 of centre
.ends

.subckt driver_up_second_09 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.23u l=0.13u $ 0.09/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=0.19u l=0.13u $ 0.09/0.95 of centre
.ends

* down pre-driver gates
.subckt driver_dn_first_95 a y vdd vss
xn y a vss vss sg13_lv_nmos w=1.2u l=0.13u $ leading edge into driver_dn_second_95
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u $ weak, restores the trailing edge only
.ends

.subckt driver_dn_second_95 a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u $ turn-off, kept small for input load
xp y a vdd vdd sg13_lv_pmos w=2.6u l=0.13u $ pulls the 6.4u segment gate high
.ends

.subckt driver_dn_first_64 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.81u l=0.13u $ 0.64/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=0.67u l=0.13u $ 0.64/0.95 of centre
.ends

.subckt driver_dn_second_64 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.67u l=0.13u $ 0.64/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=1.75u l=0.13u $ 0.64/0.95 of centre
.ends

.subckt driver_dn_first_30 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.38u l=0.13u $ 0.30/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=0.32u l=0.13u $ 0.30/0.95 of centre
.ends

.subckt driver_dn_second_30 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.32u l=0.13u $ 0.30/0.95 of centre
xp y a vdd vdd sg13_lv_pmos w=0.82u l=0.13u $ 0.30/0.95 of centre
.ends

.subckt driver_dn_first_09 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum width
xp y a vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum width
.ends

.subckt driver_dn_second_09 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum width
xp y a vdd vdd sg13_lv_pmos w=0.25u l=0.13u $ 0.09/0.95 of centre
.ends

* segments
* widths follow the taper 0.09, 0.30, 0.64, 0.95 of the centre
.subckt segment_up_95 g pad vdd vss
xp pad g vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7 $ about 2 mA into the pad at tt
.ends

.subckt segment_up_64 g pad vdd vss
xp pad g vdd vdd sg13_lv_pmos w=9.45u l=0.13u ng=5 $ taper 0.64
.ends

.subckt segment_up_30 g pad vdd vss
xp pad g vdd vdd sg13_lv_pmos w=4.42u l=0.13u ng=2 $ taper 0.30
.ends

.subckt segment_up_09 g pad vdd vss
xp pad g vdd vdd sg13_lv_pmos w=1.33u l=0.13u $ taper 0.09
.ends

.subckt segment_dn_95 g pad vdd vss
xn pad g vss vss sg13_lv_nmos w=6.4u l=0.13u ng=4 $ charge matched to segment_up_95
.ends

.subckt segment_dn_64 g pad vdd vss
xn pad g vss vss sg13_lv_nmos w=4.32u l=0.13u ng=3 $ taper 0.64
.ends

.subckt segment_dn_30 g pad vdd vss
xn pad g vss vss sg13_lv_nmos w=2.02u l=0.13u $ taper 0.30
.ends

.subckt segment_dn_09 g pad vdd vss
xn pad g vss vss sg13_lv_nmos w=0.61u l=0.13u $ taper 0.09
.ends

* slices
.subckt slice_up_95 in pad vdd vss
x1 in a vdd vss driver_up_first_95
x2 a g vdd vss driver_up_second_95
x3 g pad vdd vss segment_up_95
.ends

.subckt slice_up_64 in pad vdd vss
x1 in a vdd vss driver_up_first_64
x2 a g vdd vss driver_up_second_64
x3 g pad vdd vss segment_up_64
.ends

.subckt slice_up_30 in pad vdd vss
x1 in a vdd vss driver_up_first_30
x2 a g vdd vss driver_up_second_30
x3 g pad vdd vss segment_up_30
.ends

.subckt slice_up_09 in pad vdd vss
x1 in a vdd vss driver_up_first_09
x2 a g vdd vss driver_up_second_09
x3 g pad vdd vss segment_up_09
.ends

.subckt slice_dn_95 in pad vdd vss
x1 in a vdd vss driver_dn_first_95
x2 a g vdd vss driver_dn_second_95
x3 g pad vdd vss segment_dn_95
.ends

.subckt slice_dn_64 in pad vdd vss
x1 in a vdd vss driver_dn_first_64
x2 a g vdd vss driver_dn_second_64
x3 g pad vdd vss segment_dn_64
.ends

.subckt slice_dn_30 in pad vdd vss
x1 in a vdd vss driver_dn_first_30
x2 a g vdd vss driver_dn_second_30
x3 g pad vdd vss segment_dn_30
.ends

.subckt slice_dn_09 in pad vdd vss
x1 in a vdd vss driver_dn_first_09
x2 a g vdd vss driver_dn_second_09
x3 g pad vdd vss segment_dn_09
.ends

.subckt output_driver up0 up2 up4 up6 dn1 dn3 dn5 dn7 pad vdd vss
xup0 up0 pad vdd vss slice_up_09
xdn1 dn1 pad vdd vss slice_dn_30
xup2 up2 pad vdd vss slice_up_64
xdn3 dn3 pad vdd vss slice_dn_95
xup4 up4 pad vdd vss slice_up_95
xdn5 dn5 pad vdd vss slice_dn_64
xup6 up6 pad vdd vss slice_up_30
xdn7 dn7 pad vdd vss slice_dn_09
.ends

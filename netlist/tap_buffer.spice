* two inverters from a delay tap to the segment gates, skewed: the edges that the rising clock
* sends are fast, those of the falling clock slow, so the charge that the segment gates couple
* into the pad is small when no burst is due
* even taps rise on the rising clock and use tap_buffer_up, odd taps use tap_buffer_down

.subckt tap_buffer_up tap edge vdd vss
xfirst tap mid vdd vss tap_buffer_up_first
xsecond mid edge vdd vss tap_buffer_up_second
.ends

.subckt tap_buffer_up_first a y vdd vss
xn y a vss vss sg13_lv_nmos w=4u l=0.13u $ fast fall of mid on the rising clock
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u $ slow rise; 8u of input, as in tap_buffer_down
.ends

.subckt tap_buffer_up_second a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u $ slow fall: 150 to 280 ps (10-90 %) into the large segments at tt
xp y a vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 $ fast rise into up to 56u of segment gates
.ends

.subckt tap_buffer_down tap edge vdd vss
xfirst tap mid vdd vss tap_buffer_down_first
xsecond mid edge vdd vss tap_buffer_down_second
.ends

.subckt tap_buffer_down_first a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u $ slow fall of mid
xp y a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 $ fast rise of mid on the rising clock
.ends

.subckt tap_buffer_down_second a y vdd vss
xn y a vss vss sg13_lv_nmos w=11u l=0.13u ng=4 $ fast fall into up to 51u of segment gates
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u $ slow rise: 100 to 200 ps (10-90 %) at tt
.ends

* two inverters from a delay tap to the segment gates, skewed: the edges that the rising clock
* sends are fast, those of the falling clock slow, so the charge that the segment gates couple
* into the pad is small when no burst is due
* even taps rise on the rising clock and use tap_buffer_up, odd taps use tap_buffer_down

.subckt tap_buffer_up tap edge vdd vss
xfirst tap mid vdd vss tap_buffer_up_first
xsecond mid edge vdd vss tap_buffer_up_second
.ends

.subckt tap_buffer_up_first a y vdd vss
xn y a vss vss sg13_lv_nmos w=2.5u l=0.13u $ fast fall of mid on the rising clock
xp y a vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ 5u of load on the tap, trip point a little under mid-supply
.ends

.subckt tap_buffer_up_second a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u $ slow fall on the falling clock
xp y a vdd vdd sg13_lv_pmos w=13u l=0.13u ng=5 $ rise into up to 53u of segment gates, sized for swing at ss
.ends

.subckt tap_buffer_down tap edge vdd vss
xfirst tap mid vdd vss tap_buffer_down_first
xsecond mid edge vdd vss tap_buffer_down_second
.ends

.subckt tap_buffer_down_first a y vdd vss
xn y a vss vss sg13_lv_nmos w=1.1u l=0.13u $ slow fall of mid on the falling clock
xp y a vdd vdd sg13_lv_pmos w=3.9u l=0.13u $ fast rise of mid on the rising clock into 3.7 fF of drawn wiring; 5u of load on the tap, as tap_buffer_up
.ends

.subckt tap_buffer_down_second a y vdd vss
xn y a vss vss sg13_lv_nmos w=9u l=0.13u ng=4 $ fall delay matched to the rise of tap_buffer_up at tt
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ slow rise on the falling clock
.ends

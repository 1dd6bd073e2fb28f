* four gates from a delay tap to the segment gates, skewed: the edges that the rising clock
* sends are fast, those of the falling clock slow, so the charge that the segment gates couple
* into the pad is small when no burst is due
* even taps rise on the rising clock and use the up gates, odd taps the down gates. Every tap sees
* one small input inverter, and the buffer grows behind it. Each edge passes two NMOS-driven and
* two PMOS-driven stages, so process skew moves the starts and ends of the pulses alike. The shared
* stage drives the base second gate and both boost gates.

.subckt tap_buffer_up_input a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.85u l=0.13u $ the fast fall on the rising clock; wider than xp so that the even taps' buffer delay rests more on its PMOS stages, against the delay line's rise-fall skew at sf and fs
xp y a vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ trip point under mid-supply
.ends

.subckt tap_buffer_up_driver a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ slow fall on the falling clock
xp y a vdd vdd sg13_lv_pmos w=1.03u l=0.13u $ rise into the shared stage's 4.55u; sets the even taps' buffer delay, each 50 nm moving the first burst's net charge by about 6 % on channel 9 at tt
.ends

.subckt tap_buffer_down_input a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.45u l=0.13u $ 1.5u of gate in all, near tap_buffer_up_input's 1.6u; 0.45u rather than 0.35u takes 2.5 fC off the charge that the falling clock leaves on the pad
xp y a vdd vdd sg13_lv_pmos w=1.05u l=0.13u $ the fast rise on the rising clock
.ends

.subckt tap_buffer_down_driver a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.72u l=0.13u $ fall into the shared stage's 4.97u; fine balance of the odd taps' buffer delay against the even taps', each 10 nm moving the first burst's net charge by about 1.5 % on channel 9 at tt
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ slow rise on the falling clock
.ends

.subckt tap_buffer_up_shared a y vdd vss
xn y a vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 $ fast fall of mid on the rising clock into the base second gate, both boost gates and the gate row riser; 0.7 of the width that the tap drove directly, since the driver's sharp edge now comes in
xp y a vdd vdd sg13_lv_pmos w=1.75u l=0.13u $ slow rise of mid on the falling clock, scaled with xn
.ends

.subckt tap_buffer_up_second a y vdd vss wn=1.8u wp=14.56u ngp=5
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u $ slow fall on the falling clock; 1.8u on t4, wider than before the drive code, because the larger stacks overlap longer on slower edges and leave more residue; in the ratio of xp on t2 and t6
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} $ rise into 59u of base segment gates on t4 (14.56u, 1.12 times the width that preceded the drive code); on t2 (20u) and t6 (37u) scaled to the load with the drawn route, so that all three taps share one delay
.ends

.subckt tap_buffer_end_second a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.37u l=0.13u $ slow fall on the falling clock, in the ratio of tap_buffer_up_second
xp y a vdd vdd sg13_lv_pmos w=3u l=0.13u $ rise into 1.2u (t0) or 3.1u (t8) of segment gates and the route
.ends

.subckt tap_buffer_down_shared a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.77u l=0.13u $ slow fall of mid on the falling clock, scaled with xp
xp y a vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=2 $ fast rise of mid on the rising clock into the base second gate, both boost gates and the gate row riser; 0.7 of the width that the tap drove directly, as tap_buffer_up_shared
.ends

.subckt tap_buffer_down_second a y vdd vss
xn y a vss vss sg13_lv_nmos w=10.08u l=0.13u ng=4 $ fall delay matched to the rise of tap_buffer_up at tt, 1.12 times as tap_buffer_up_second
xp y a vdd vdd sg13_lv_pmos w=2.15u l=0.13u $ slow rise on the falling clock, as tap_buffer_up_second
.ends

.subckt tap_buffer_light_second a y vdd vss
xn y a vss vss sg13_lv_nmos w=3u l=0.13u $ fall into 10.7u (t1) or 9.3u (t7) of segment gates and the route
xp y a vdd vdd sg13_lv_pmos w=0.64u l=0.13u $ slow rise on the falling clock, in the ratio of tap_buffer_down_second
.ends

* boost gates
* a nor2 on the even taps, held low by the inverted drive bit, and a nand2 on the odd taps, held
* high by the bit, so a disabled part keeps the pad-side device of its stacks off. The static
* input's device sits at the rail: while it is off the switching device's channel floats away
* from the rail, so a disabled gate loads mid with about half of its gate capacitance.

.subckt tap_buffer_up_gate a disable y vdd vss wp=1u ngp=1 wq=2.5u ngq=1 wn=0.15u
xp y a inner vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} $ given per tap: the boost load over the base fanout, 1.35 to 1.4 times for the series device
xq inner disable vdd vdd sg13_lv_pmos w={wq} l=0.13u ng={ngq} $ 2.5 times xp, so the series pair is nearly as strong as xp alone; static, its gate costs no power
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u $ slow fall on the falling clock, scaled from tap_buffer_up_second
xhold y disable vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds a still output low; at 0.15 and 0.3 um the operating point of some seed runs passed through a singular matrix on this node
.ends

.subckt tap_buffer_down_gate a enable y vdd vss wn=1u ngn=1 wq=2.5u ngq=1 wp=0.15u
xn y a inner vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} $ given per tap: the boost load over the base fanout, 1.2 to 1.35 times for the series device
xq inner enable vss vss sg13_lv_nmos w={wq} l=0.13u ng={ngq} $ 2.5 times xn, as in tap_buffer_up_gate
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ slow rise on the falling clock, scaled from tap_buffer_down_second
xhold y enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds a still output high, as in tap_buffer_up_gate
.ends

.subckt drive_inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives only still gates
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, twice xn for a mid-supply trip point
.ends

* tap buffers
* each boost gate is sized from its own load (0.2 or 0.4 of the base part's segment gates, at least
* that of a 25u tap, plus 1 or 2 fF of route) at the fanout of the centre taps' base gates, then
* widened 1.5 times (boost0) and 1.2 times (boost1) for the 9 to 11 fF of drawn metal5 route, on
* which the boost edges lagged their base edges by 7 to 15 ps and 0 to 10 ps at ss. The finger
* counts keep every finger at 2.5 um or less, the height of the gate row.

.subckt tap_buffer0 tap edge boost0 boost1 disable0 disable1 vdd vss
xinput tap sense vdd vss tap_buffer_up_input
xdriver sense drive vdd vss tap_buffer_up_driver
xshared drive mid vdd vss tap_buffer_up_shared
xsecond mid edge vdd vss tap_buffer_end_second
xboost0 mid disable0 boost0 vdd vss tap_buffer_up_gate wp=2.79u ngp=2 wq=6.99u ngq=3 wn=0.24u
xboost1 mid disable1 boost1 vdd vss tap_buffer_up_gate wp=4.31u ngp=2 wq=10.78u ngq=5 wn=0.396u
.ends

.subckt tap_buffer1 tap edge boost0 boost1 enable0 enable1 vdd vss
xinput tap sense vdd vss tap_buffer_down_input
xdriver sense drive vdd vss tap_buffer_down_driver
xshared drive mid vdd vss tap_buffer_down_shared
xsecond mid edge vdd vss tap_buffer_light_second
xboost0 mid enable0 boost0 vdd vss tap_buffer_down_gate wn=2.04u wq=5.1u ngq=3 wp=0.315u
xboost1 mid enable1 boost1 vdd vss tap_buffer_down_gate wn=2.9u ngn=2 wq=7.25u ngq=3 wp=0.516u
.ends

.subckt tap_buffer2 tap edge boost0 boost1 disable0 disable1 vdd vss
xinput tap sense vdd vss tap_buffer_up_input
xdriver sense drive vdd vss tap_buffer_up_driver
xshared drive mid vdd vss tap_buffer_up_shared
xsecond mid edge vdd vss tap_buffer_up_second wn=0.7u wp=5.7u ngp=2
xboost0 mid disable0 boost0 vdd vss tap_buffer_up_gate wp=2.79u ngp=2 wq=6.99u ngq=3 wn=0.24u
xboost1 mid disable1 boost1 vdd vss tap_buffer_up_gate wp=4.31u ngp=2 wq=10.78u ngq=5 wn=0.396u
.ends

.subckt tap_buffer3 tap edge boost0 boost1 enable0 enable1 vdd vss
xinput tap sense vdd vss tap_buffer_down_input
xdriver sense drive vdd vss tap_buffer_down_driver
xshared drive mid vdd vss tap_buffer_down_shared
xsecond mid edge vdd vss tap_buffer_down_second
xboost0 mid enable0 boost0 vdd vss tap_buffer_down_gate wn=3.53u ngn=2 wq=8.8u ngq=4 wp=0.555u
xboost1 mid enable1 boost1 vdd vss tap_buffer_down_gate wn=5.02u ngn=3 wq=12.53u ngq=6 wp=0.888u
.ends

.subckt tap_buffer4 tap edge boost0 boost1 disable0 disable1 vdd vss
xinput tap sense vdd vss tap_buffer_up_input
xdriver sense drive vdd vss tap_buffer_up_driver
xshared drive mid vdd vss tap_buffer_up_shared
xsecond mid edge vdd vss tap_buffer_up_second
xboost0 mid disable0 boost0 vdd vss tap_buffer_up_gate wp=6.12u ngp=3 wq=15.29u ngq=7 wn=0.54u
xboost1 mid disable1 boost1 vdd vss tap_buffer_up_gate wp=9.43u ngp=4 wq=23.59u ngq=10 wn=0.864u
.ends

.subckt tap_buffer5 tap edge boost0 boost1 enable0 enable1 vdd vss
xinput tap sense vdd vss tap_buffer_down_input
xdriver sense drive vdd vss tap_buffer_down_driver
xshared drive mid vdd vss tap_buffer_down_shared
xsecond mid edge vdd vss tap_buffer_down_second
xboost0 mid enable0 boost0 vdd vss tap_buffer_down_gate wn=4.08u ngn=2 wq=10.2u ngq=5 wp=0.645u
xboost1 mid enable1 boost1 vdd vss tap_buffer_down_gate wn=5.81u ngn=3 wq=14.52u ngq=6 wp=1.03u
.ends

.subckt tap_buffer6 tap edge boost0 boost1 disable0 disable1 vdd vss
xinput tap sense vdd vss tap_buffer_up_input
xdriver sense drive vdd vss tap_buffer_up_driver
xshared drive mid vdd vss tap_buffer_up_shared
xsecond mid edge vdd vss tap_buffer_up_second wn=1.19u wp=9.6u ngp=4
xboost0 mid disable0 boost0 vdd vss tap_buffer_up_gate wp=3.99u ngp=2 wq=9.96u ngq=4 wn=0.345u
xboost1 mid disable1 boost1 vdd vss tap_buffer_up_gate wp=6.14u ngp=3 wq=15.37u ngq=7 wn=0.564u
.ends

.subckt tap_buffer7 tap edge boost0 boost1 enable0 enable1 vdd vss
xinput tap sense vdd vss tap_buffer_down_input
xdriver sense drive vdd vss tap_buffer_down_driver
xshared drive mid vdd vss tap_buffer_down_shared
xsecond mid edge vdd vss tap_buffer_light_second
xboost0 mid enable0 boost0 vdd vss tap_buffer_down_gate wn=2.04u wq=5.1u ngq=3 wp=0.315u
xboost1 mid enable1 boost1 vdd vss tap_buffer_down_gate wn=2.9u ngn=2 wq=7.25u ngq=3 wp=0.516u
.ends

.subckt tap_buffer8 tap edge boost0 boost1 disable0 disable1 vdd vss
xinput tap sense vdd vss tap_buffer_up_input
xdriver sense drive vdd vss tap_buffer_up_driver
xshared drive mid vdd vss tap_buffer_up_shared
xsecond mid edge vdd vss tap_buffer_end_second
xboost0 mid disable0 boost0 vdd vss tap_buffer_up_gate wp=2.79u ngp=2 wq=6.99u ngq=3 wn=0.24u
xboost1 mid disable1 boost1 vdd vss tap_buffer_up_gate wp=4.31u ngp=2 wq=10.78u ngq=5 wn=0.396u
.ends

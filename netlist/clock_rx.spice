.subckt clock_rx clk t0 vdd vss
xinput clk mid vdd vss clock_rx_input
xoutput mid t0 vdd vss clock_rx_output
.ends clock_rx

.subckt clock_rx_input a y vdd vss
* wn 1.4u: widest that keeps the input under 10 fF at ff, since flicker noise sets its jitter
xn y a vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1
.ends clock_rx_input

.subckt clock_rx_output a y vdd vss
* wn 3u, wp 6u: copy of the delay stage inverter
xn y a vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
* 25 fF stands in for the pass gate and mos capacitor of a stage output, so t0 gets the same edge
xload y vss cap_cmim w=4.08u l=4.08u
.ends clock_rx_output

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
* t0 carries no tuning load, so this inverter is weaker than a stage's to give t0 the edge of a
* tap at the channel 9 codes; stages 1 and 2 still run 4 to 6 ps fast at code 1 at tt
xn y a vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=4.75u l=0.13u ng=1 $ 1.9 times xn, as in sci_stage
.ends clock_rx_output

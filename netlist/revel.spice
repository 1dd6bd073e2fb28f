.subckt revel clk vctrl trim0 trim1 trim2 pad vdd vss
xclock clk t0 vdd vss clock_rx
xfilter vctrl vss ctrl_filter
xcore t0 vctrl trim0 trim1 trim2 e0 e1 e2 e3 e4 e5 e6 e7 e8 vdd vss pulse_core
xdriver e0 e1 e2 e3 e4 e5 e6 e7 e8 pad vdd vss output_driver
xbias pad vdd vss pad_bias
.ends

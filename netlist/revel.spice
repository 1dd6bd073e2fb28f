.subckt revel clk vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd vss
xclock clk t0 vdd vss clock_rx
xfilter vctrl vss ctrl_filter
xcore t0 vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd vss pulse_core
xbias pad vdd vss pad_bias
.ends

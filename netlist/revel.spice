.subckt revel clk vctrl trim0 trim1 trim2 pad vdd vss
xclock clk t0 vdd vss clock_rx
xfilter vctrl vss ctrl_filter
xcore t0 vctrl trim0 trim1 trim2 up0 up2 up4 up6 dn1 dn3 dn5 dn7 vdd vss pulse_core
xdriver up0 up2 up4 up6 dn1 dn3 dn5 dn7 pad vdd vss output_driver
xbias pad vdd vss pad_bias
.ends

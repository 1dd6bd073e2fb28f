probe bench
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)
xdut clk t0 vdd 0 clock_rx
.tran 1p 3n
.control
set num_threads=1
run
meas tran tpd trig v(clk) val=0.6 rise=1 targ v(t0) val=0.6 rise=1
print tpd
echo "probe_ps = $&tpd"
.endc
.end

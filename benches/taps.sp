revel tap delay t4 to t5
.include fixture.spice
.include ../netlist/revel.spice

* code 4, vctrl 0.6 v; the clock falls once and stays low for a whole low phase before the
* measured rising edge at 8.16 ns
.param vctrl=0.6 trim_bit0=0 trim_bit1=0 trim_bit2=1 drive_bit0=0 drive_bit1=0
.param clock_delay=0.1n clock_low=7.913n clock_period=16.026n

* 200 ps steps through the low phase. From 60 ps before the measured edge, a 40 ghz sine on an
* isolated rc holds the step near 2.5 ps, as in the burst runs, until an rc on a copy of t5
* crosses vdd/2 0.1 ns after t5 falls.
vforce force 0 sin(0 1 40g 8.103n)
blate late 0 v={vdd}-v(xdut.xcore.t5)
rlate late lated 1k
clate lated 0 0.1443p
bgate released 0 v=v(force)*0.5*(1-tanh((v(lated)-{vdd/2})/0.02))
rforce released forced 1k
cforce forced 0 1f

.options method=gear reltol=1e-4 noopiter
.tran 1p 9n 0 200p

.control
set num_threads=1
run
let half = maximum(v(vdd)) / 2
meas tran tap_delay trig v(xdut.xcore.t4) val=$&half rise=1 td=7.9n targ v(xdut.xcore.t5) val=$&half fall=1 td=7.9n
let tap_delay_ps = tap_delay * 1e12
echo "tap_delay_ps = $&tap_delay_ps"
.endc
.end

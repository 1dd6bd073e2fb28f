revel tap delay t4 to t5
.include fixture.spice
.include ../netlist/revel.spice

* code 4, vctrl 0.6 v; the clock falls once and stays low for a whole low phase before the
* measured rising edge at 8.16 ns
.param vctrl=0.6 trim_bit0=0 trim_bit1=0 trim_bit2=1 trim_bit3=0 drive_bit0=0 drive_bit1=0
.param clock_delay=0.1n clock_low=7.913n clock_period=16.026n

* 50 ps steps through the low phase; from the measured edge on, a 50 ghz sine on an isolated rc
* holds the step near 2 ps, as the 2 ps maximum step did over the whole run
vforce force 0 sin(0 1 50g 7.913n)
rforce force forced 1k
cforce forced 0 1f

.options method=gear reltol=1e-4
.tran 1p 9n 0 50p

.control
set num_threads=1
run
let half = maximum(v(vdd)) / 2
meas tran tap_delay trig v(xdut.xcore.t4) val=$&half rise=1 td=7.9n targ v(xdut.xcore.t5) val=$&half fall=1 td=7.9n
let tap_delay_ps = tap_delay * 1e12
echo "tap_delay_ps = $&tap_delay_ps"
.endc
.end

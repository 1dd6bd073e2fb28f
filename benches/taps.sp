revel tap delay t4 to t5
.include fixture.spice
.include ../netlist/revel.spice

* code 4, vctrl 0.6 v; the clock falls once and stays low for a whole low phase before the
* measured rising edge at 8.16 ns
.param vctrl=0.6 trim_bit0=0 trim_bit1=0 trim_bit2=1 drive_bit0=0 drive_bit1=0
.param clock_delay=0.1n clock_low=7.913n clock_period=16.026n

.options method=gear reltol=1e-4
.tran 1p 10n 0 2p

.control
set num_threads=1
run
let half = maximum(v(vdd)) / 2
meas tran tap_delay trig v(xdut.xcore.t4) val=$&half rise=1 td=7.9n targ v(xdut.xcore.t5) val=$&half fall=1 td=7.9n
let tap_delay_ps = tap_delay * 1e12
echo "tap_delay_ps = $&tap_delay_ps"
.endc
.end

revel pulse_core mean stage delay at the ends of the tuning range
* t0 from a 100 ps edge through 200 ohm, the pad held at mid-supply through 50 ohm

.param vctrl=0.1 trim_bit=0 section=1

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.2n 100p 100p 2.4n 5n)
rclock clock_source t0 200
vcontrol vctrl 0 {vctrl}
vtrim0 trim0 0 {vdd*trim_bit}
vtrim1 trim1 0 {vdd*trim_bit}
vtrim2 trim2 0 {vdd*trim_bit}
vtrim3 trim3 0 {vdd*section}
vdrive0 drive0 0 0
vdrive1 drive1 0 0
vmid middle 0 {vdd/2}
rpad middle pad 50
xdut t0 vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd 0 pulse_core

.options method=gear reltol=1e-4
.tran 1p 7n

* the second rising edge is measured, after the off trim plates have settled; t1 to t7 holds
* three rising and three falling stage edges. The fastest setting has the fast sections on and the
* slowest has them off. The two sets of eight codes overlap while fast_set_slowest_ps (sections on,
* code 7, vctrl 1.1 V) exceeds slow_set_fastest_ps (sections off, code 0, vctrl 0.1 V).
.control
set num_threads=1
run
let half = maximum(v(vdd)) / 2
meas tran span_fast trig v(xdut.t1) val=$&half fall=1 td=5.1n targ v(xdut.t7) val=$&half fall=1 td=5.1n
let delay_fast_ps = span_fast / 6 * 1e12
echo "delay_fast_ps = $&delay_fast_ps"
alterparam vctrl=1.1
alterparam trim_bit=1
alterparam section=0
reset
run
let half = maximum(v(vdd)) / 2
meas tran span_slow trig v(xdut.t1) val=$&half fall=1 td=5.1n targ v(xdut.t7) val=$&half fall=1 td=5.1n
let delay_slow_ps = span_slow / 6 * 1e12
echo "delay_slow_ps = $&delay_slow_ps"

* inner ends
alterparam section=1
reset
run
let half = maximum(v(vdd)) / 2
meas tran span_fast_top trig v(xdut.t1) val=$&half fall=1 td=5.1n targ v(xdut.t7) val=$&half fall=1 td=5.1n
let fast_set_slowest_ps = span_fast_top / 6 * 1e12
echo "fast_set_slowest_ps = $&fast_set_slowest_ps"
alterparam vctrl=0.1
alterparam trim_bit=0
alterparam section=0
reset
run
let half = maximum(v(vdd)) / 2
meas tran span_slow_bottom trig v(xdut.t1) val=$&half fall=1 td=5.1n targ v(xdut.t7) val=$&half fall=1 td=5.1n
let slow_set_fastest_ps = span_slow_bottom / 6 * 1e12
echo "slow_set_fastest_ps = $&slow_set_fastest_ps"
.endc
.end

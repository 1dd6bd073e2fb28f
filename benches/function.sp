revel function over three clock periods
.include fixture.spice
.include ../netlist/revel.spice

* code 4, vctrl 0.6 v, 62.4 mhz clock starting high
.param vctrl=0.6 trim_bit0=0 trim_bit1=0 trim_bit2=1 drive_bit0=0 drive_bit1=0
.param clock_delay=1n clock_low=7.913n clock_period=16.026n

* the large maximum step lets ngspice stride between edges
.options method=gear reltol=1e-4
.tran 1p 44.3n 0 20p

.control
set num_threads=1
run
wrdata function.txt v(port)
.endc
.end

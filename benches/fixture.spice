* clock through 50 ohm onto 100 ff, starting high
vclock clock_source 0 pulse({vdd} 0 {clock_delay} 100p 100p {clock_low} {clock_period})
rclock clock_source clk 50
cclock clk 0 100f

* control, trim and drive
vcontrol control_source 0 {vctrl}
rcontrol control_source vctrl 10k
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 0
vdrive0 drive0 0 {vdd*drive_bit0}
vdrive1 drive1 0 {vdd*drive_bit1}

vsupply vdd 0 {vdd}
xdut clk vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd 0 revel

* pad, bondwire, ac coupling and port
cpad pad 0 100f
lbond pad bond 0.5n
rbond bond coupled 1.25
ccouple coupled port 100p
rport port 0 50

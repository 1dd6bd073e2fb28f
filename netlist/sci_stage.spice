.subckt sci_stage in out vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss

* inverter
xmn out in vss vss sg13_lv_nmos w=4.05u l=0.13u ng=2 $ 0.75 of the stage that ran alone, since power at tt scales with this width; the section below adds the reach at ss
xmp out in vdd vdd sg13_lv_pmos w=7.06u l=0.13u ng=2 $ 1.75 times xmn balances rise and fall at tt with the drawn wiring

* fast section
* With trim3 high the section drives out beside the inverter, for channel 9 at the slow corner.
* The switches sit at the rails, so a disabled section loads out with its drains only.
xsn out in section_n vss sg13_lv_nmos w=3.25u l=0.13u ng=2 $ 0.8 of xmn: through its switch it adds about 0.6 of xmn's drive, and its gate loads the tap in both states
xsp out in section_p vdd sg13_lv_pmos w=5.7u l=0.13u ng=2 $ in the ratio of xmp to xmn
xswn section_n trim3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 3.7 times xsn, so the section keeps most of its drive; static, and its drain moves only through the section
xswp section_p trim3b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ 4.2 times xsp, as xswn

* fine tuning, rising edge
xpass out vctrl cnode vss sg13_lv_nmos w=1.68u l=0.13u ng=2 $ charges the mos cap within a rising edge; scaled with the inverter
xmoscap vdd cnode vdd vdd sg13_lv_pmos w=2.24u l=1u ng=2 $ stays inverted over the 0 to 0.7 v it sees; scaled with the inverter

* fine tuning, falling edge
* The pass gate below is the mirror image of xpass. Its gate sits near vdd - vctrl, so it loads
* falling edges as much as xpass loads rising ones, and vctrl leaves the burst balanced.
xmirror out vmirror mirror_node vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ 3.6 times xpass balances rise and fall over vctrl at tt
xmirrorcap vss mirror_node vss vss sg13_lv_nmos w=2.24u l=1u ng=2 $ same gate area as xmoscap

* coarse trim
* a 3.22u square unit is about 16 ff, 0.75 of the area that suited the full-size inverter, so each
* step stays near 10 ps at tt
xc0 out bottom0 cap_cmim w=3.22u l=3.22u $ one unit
xc1 out bottom1 cap_cmim w=3.22u l=6.45u $ two units
xc2 out bottom2 cap_cmim w=6.45u l=6.45u $ four units
xs0 bottom0 trim0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ about 35 ps with its unit at tt; an off switch's drain loads code 0, and wider ones cost channel 9 at ss
xs1 bottom1 trim1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ scaled with its cap
xs2 bottom2 trim2 vss vss sg13_lv_nmos w=3u l=0.13u ng=4 $ scaled with its cap

* off plate keepers
* An off bottom plate would leak to 0 V while its tap rests high, and the tap's next fall would
* then drive it below ground, so that the off switch conducts and the first burst after a stop
* runs slow. A keeper holds an off plate at its tap while the tap is above |vtp|, so the plate
* ends each fall near 0 V. Its gate and drain stay at minimum size, since both load the tap.
xk0 bottom0 trim0 out vdd sg13_lv_pmos w=0.15u l=0.13u
xk1 bottom1 trim1 out vdd sg13_lv_pmos w=0.15u l=0.13u
xk2 bottom2 trim2 out vdd sg13_lv_pmos w=0.15u l=0.13u

.ends

.subckt sci_stage_input in out trim3 trim3b vdd vss
* the last tap sees the next stage's input and nothing more
xmn out in vss vss sg13_lv_nmos w=4.05u l=0.13u ng=2 $ as xmn of sci_stage
xmp out in vdd vdd sg13_lv_pmos w=7.06u l=0.13u ng=2 $ as xmp of sci_stage
xsn out in section_n vss sg13_lv_nmos w=3.25u l=0.13u ng=2 $ as xsn of sci_stage
xsp out in section_p vdd sg13_lv_pmos w=5.7u l=0.13u ng=2 $ as xsp of sci_stage
xswn section_n trim3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ as xswn of sci_stage
xswp section_p trim3b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ as xswp of sci_stage
.ends

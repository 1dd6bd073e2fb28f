Design notes
============

Pulses lost in the combining gates
----------------------------------

NAND and NOR cells on the raw taps, followed by a two-gate pre-driver, gave 121 mV pp at
the port at tt (code 4, v_ctrl 0.6 V) and nothing at code 0 at any corner. The taps of a
shunt-capacitor stage have 10 to 90 % edges of about 120 ps at tt, longer than the stage
delay, so a gate on two adjacent taps makes a partial pulse that the next gates lose.
Skewed pre-drivers restored the swing but stretched the pulses until up and down segments
conducted together. The fix buffers every tap with two inverters and does the combining
in the output segments themselves: an NMOS stack on each even pair and a PMOS stack on each
odd pair, so that only edges travel through gates. The function bench at tt then gives
310 mV pp after each rising edge (signoff sim, function, tt).

Residue after the falling edge
------------------------------

With the stacked segments the function bench at tt gave 20.3 to 21.2 mV pp at the port after
each falling clock edge, over the 20 mV that the function rows allow. Each tap edge couples
charge into the pad through the overlap and Miller capacitance of the stack device whose drain
is the pad, and the falling clock sends the same edges as the rising one in the other order. A
late input at the pad side also shares the stack's middle node with the pad on the falling
clock. Moving the early input to the pad side removed the sharing but raised the residue to
31 mV, because the sharing had been cancelling part of the coupled charge.

The fix keeps the early input at the pad side and skews the tap buffers: even taps get a fast
rise and a slow fall (tap_buffer_up), odd taps the reverse (tap_buffer_down). The rising clock
still sends fast edges, and the falling clock's edges take 100 to 280 ps (10 to 90 %) at tt. The
function bench at tt then gives 9.8 to 10.2 mV after each falling edge and 318 to 319 mV pp after
each rising edge, so edges_ok is 6 (signoff sim, function, tt). A one-edge transient of the whole
IP at ff, code 7, vctrl 1.1 V gave 16.8 mV.

Jitter of the tap buffer
------------------------

The first jitter bench took the two-inverter tap buffer as one stage and gave 0.52 ps for it
alone, 0.57 ps in all at tt. With its input held at the trip point, the first inverter's noise
reaches the output through the second inverter's small-signal gain, which is far larger than
the ratio of the two slews during an edge. Each inverter is now its own subcircuit and its own
term (80 fs and 37 fs), and the total at tt is 0.23 ps (signoff sim, jitter, tt).

Settled pad offset
------------------

The plan solves the settled pad offset from two bursts and checks it with a third. On channel 9
at tt that solve put the offset at +491 mV, where the third burst still carried -40 % net
charge, because the net charge bends strongly with the offset once one set of segments runs out
of headroom. On channel 9 at fs no offset up to +400 mV balanced the burst, and the bench
stopped. The bench now takes secant steps and then false-position steps between bursts of opposite sign,
halving the kept end's charge when one end has moved three times in a row, up to six bursts,
until the residual is within 1 % of the burst's absolute charge. The offset may go to 20 mV
inside either rail, and where no offset balances the burst, the burst nearest balance is taken
and its residual printed.

The settled offset also moves the spectral peak. On channel 9 at ss the peak fell from 7986.5 to
7822 MHz as the pad settled at +371 mV, so the bench trims vctrl again at the settled offset and
settles once more, up to two rounds (signoff sim, burst_ch9, ss: 7987.4 MHz at +361 mV).

Charge balance of the output stage
----------------------------------

The first burst after a clock start, with the pad at mid-supply, carried +25.6 % net charge on
channel 5 and about +50 % on channel 9 at tt, so its low band was 9.0 and 2.4 dB against 20 dB,
and the pad settled 235 to 396 mV above mid-supply. The cause was in the tap buffers. The up path
(even taps) was 12 to 17 ps slower than the down path, and the first inverter of tap_buffer_down
tripped high and caught the odd taps' falls early, so the pull-down pulses were about 20 ps
shorter than the pull-up ones (61 against 84 ps on channel 5). The buffers were resized for
matched delays and trip points. Because one buffer design per polarity drives taps whose loads
differ about tenfold, each slice's charge still strayed up to 40 % from its taper weight, and
the low band stayed near 19 dB at zero net charge. The stack widths are therefore trimmed from
the charge each slice delivers at tt. After the change the first-burst net charge is -1.8 % on
both channels at tt, with first-burst low bands of 27.0 dB (channel 5) and 24.2 dB (channel 9),
and all ten mismatch samples of channel 5 are between 21.7 and 28.4 dB (signoff sim, burst_ch5
and burst_ch9, tt).

A NAND or NOR gate and an inverter driving a single-device segment was also tried. It used less
power and left almost no residue at tt, but at ss its pulses died (2 to 6 mV at the port), so it
was dropped.

Imbalance that stays open
-------------------------

The NMOS to PMOS drive ratio moves at sf and fs, and no static sizing follows it. At fs the first
burst carries +9.1 % on channel 9 and -9.3 % on channel 5 (first-burst low band 17.6 and
18.2 dB), and at sf channel 9 carries +25.2 % (9.4 dB). The sf case is made worse by the working
code: the bench picks code 1 at vctrl 1.06 V, where the slow lower part of the stage's rising
edge turns +4 ps of skew at the taps into about +10 ps at the segment gates, while code 2 at
0.65 V would give +6.6 %. The settled low band passes at these corners (21.5 to 27 dB).

Power and swing at ss
---------------------

At tt on channel 9 the IP draws 226 uW against the 200 uW limit. A breakdown from a one-burst
deck gives about 135 uW in the delay line, 56 uW in the tap buffers, 24 uW in the output stage
and 10 uW in clock_rx and the bias. A sizing with 20 % smaller segments and smaller buffers
reaches about 203 uW but gives about 100 mV at ss and fails the function bench there, so swing
was kept ahead of power. At ss the first burst reaches 150 mV on channel 9 and 184 mV on
channel 5, limited by the stacks' drive at 1.08 V and -20 C. 30 % larger buffers give about
14 % more swing, and 20 % wider segments about 10 %.

Rise and fall balance of the stage
----------------------------------

The NMOS pass gate of each stage conducts only while the output is below about vctrl - Vt, so
vctrl loaded rising edges alone, and t_rise - t_fall reached +29.7 ps at vctrl 1.1 V at tt
(seed runs, codes 0 to 7). Each stage now has the plan's mirror branch: a PMOS pass gate to an
NMOS capacitor, gated by vmirror, which mirror_bias sets near vdd - vctrl. Both branches are
half the size of the old one, and the inverter grew to 6.6u and 12.55u to keep code 0 on
channel 9 at ss. The skew at tt is now -2.9 to +3.0 ps over every code and vctrl from 0.1 to
1.1 V, and -2.2 to +0.9 ps at ff (seed runs of pulse_core alone).

On the way, a common-source NMOS with a PMOS diode load stopped moving vmirror above vctrl 0.8 V
because the NMOS entered triode, leaving +6 ps at the top of the range, so a follower and a
mirror replaced it. Long NMOS devices have a threshold of 0.15 V against 0.39 V for short ones,
so xdiode adds one long-channel threshold to put vmirror at vdd - vctrl. Without xdecap the pass
gate's kickback weakened the falling branch by about 2 ps at high vctrl. MOS capacitors of 6u
cost 18 uW and +6.5 ps at code 7 and vctrl 1.1 V, so 4u was kept.

Still open: light stage loads fall slower and heavy loads rise slower, which leaves about 5 ps
of spread between codes at a fixed vctrl. At ss the bias follows two NMOS threshold shifts but
one PMOS shift, so vmirror sits about 0.1 V high and the skew spans -7.1 to +4.6 ps. At sf and fs
the inverters' own N to P imbalance gives -6 to -13 ps and +2 to +21 ps, which vctrl cannot
reach. The branch and its bias add about 10 uW to pulse_core at tt.

Bench failures at the corners
-----------------------------

The first whole signoff run gave no figures at ss. The operating point there failed ("timestep
too small", trouble at node clk) with vctrl at 1.1 V, where the off trim switches leave the MIM
bottom plates nearly floating. A shunt of 1 Tohm on every node (`rshunt` in the configuration's
spice options) lets it converge and draws picoamperes. The seed runs then stopped 1.6 ns after the
edge, while code 7 at ss needs about 1.8 ns for the eight taps, so they now run as long as the
bursts. On one design state the tuning bench took a burst whose spectrum peaked at dc (ff,
code 0, vctrl 0.1 V) as a frequency of 0 Hz, which widened code 0's range and printed an overlap
of 200 %. A code with such a burst is now taken to reach only its other end.

Working point of the function bench
-----------------------------------

function_working_point gave 3.80 % at sf in the CI run at 3ce7d3a. The bench picks its code and
vctrl from the seeds, runs three periods, and after a miss corrects the seeds' delay-to-frequency
gain and picks again. The gain was corrected by the ratio of each run's peak to the goal, so a run
pinned at the end of its code's range compounded its miss into the next pick, and a code whose
start lay at vctrl 0.1 V came within the seeds' 3 % slack of the channel only. The gain is now
taken afresh at each run's own point (fc x 2 x the seeded delay there), and a code whose start
lies inside the vctrl range comes before one pinned at an end. At sf the bench then ran code 2
at 0.3091 V (7645.0 MHz) and code 1 at 0.8609 V, which gave 0.94 % with six edges handled
(``signoff sim -j 1 signoff/revel.toml function --corner sf --samples 0 --at temp=27 --at vdd=1.2``
on commit e13b26b with the pick inside the range). At tt, on e13b26b alone, the bench gave
1.28 % at code 1, 0.7507 V, from its first pick.

Delay line power
----------------

The delay line drew about 135 uW of the 235 uW that the IP drew at tt on channel 9, against a
budget of 80 uW. The figures below come from a one-period transient (16.026 ns, after one period
of settling) of clock_rx and pulse_core with each block on its own supply source, at tt, code 1
or 2 and the vctrl that puts the mean stage delay near 60 ps. That deck lives outside the project,
and the burst_ch9 bench prints the whole-IP figure.

1. One mirror_bias for all stages in place of one per stage: 231.0 uW in all (burst_ch9, tt).
2. The ninth stage on t8, a full stage with trims and tuning branches, became an input replica
   (an inverter of the stage's size with nothing on its output), and the 25 fF load in clock_rx
   went: 213.3 uW in all, 124.9 uW in the delay line.
3. Every device of sci_stage scaled to 0.75 (MIM units by area): 98 uW in the delay line, 187 uW
   in all. The mean stage delay at code 0 and vctrl 0.1 V at ss and 85 C rose from 54.7 to
   57.2 ps, which left about 5 % of margin to the 60.1 ps that channel 9 needs, because the tap
   buffer input, the wiring and the off trim switches do not scale with the stage.
4. The trim switches shrank to 1, 2 and 4 um, so that an off switch's drain loads the stage
   less. Code 0 at ss and 85 C came back to 55.5 ps, and code 7 at vctrl 1.1 V at ff still gives
   78 ps against the 74 ps that channel 5 needs. A step is now about 9 to 10 ps at tt.
5. The mirror pass gate grew from 6 to 8 um to balance rise and fall over vctrl at tt (below),
   which costs about 3 uW. The delay line now draws about 101 uW and the whole IP about 189 uW
   with the first output stage, still over the 80 uW budget of the delay line.

The mean stage delay of pulse_core alone was then run at every crossing, codes 0 and 7, vctrl
0.1 and 1.1 V. Code 0 at vctrl 0.1 V is slowest at ss, 1.08 V, 85 C (56.5 ps, against 60.1 ps
for channel 9) and code 7 at vctrl 1.1 V is fastest at ff, 1.32 V, -20 C with bcs passives
(79.8 ps, against 74.0 ps for channel 5), so every crossing keeps both channels in reach. The
tuning bench at ss and 85 C gives a channel 9 bracket of 5.81 % and channel 5 of 9.77 %
(signoff sim, tuning, ss, temp 85).

First stage edge
----------------

With the 25 fF load gone, t0 rose faster than any tap, so the first stage ran up to 8 ps fast at
code 1 and the rise-fall skew that the benches print moved by about 2 ps. A weaker second
inverter in clock_rx (2.5 and 4.75 um) gives t0 an edge close to a tap's at the channel 9
codes. The first two stages still run 4 to 6 ps fast at code 1 at tt and slow at code 0,
because no fixed driver matches a tap at every code.

Mirror bias from replicas
-------------------------

The first mirror_bias set vmirror near vdd - vctrl through long-channel devices, whose threshold
does not follow the 0.13 um pass gates over temperature, so its error changed sign between -20 C
and 85 C. It now takes vctrl - Vtn from a replica of one finger of the NMOS pass gate, turns that
into a current through a 1 Mohm rhigh, mirrors it into an equal rhigh from vdd, and drops the
result by ``|Vtp|`` on a replica of one finger of the PMOS pass gate. Both replicas carry the pass
gates' body effect. The bias draws under 2 uW.

At ss and vctrl 1.1 V the copied current is 15 % short (0.340 against 0.402 uA), because the
output sink sits at about 0.1 V, so vmirror sits high there and the stage's rise-fall skew grows
from about -4 ps at vctrl 0.1 V to +1 ps (code 0) and +7 ps (code 7) at 1.1 V. At tt the skew stays
between -4 and +2 ps over codes and vctrl. The inverters' own N to P mismatch still sets the skew
at sf (-6 to -14 ps) and fs (+2 to +20 ps), which no bias of the tuning branches can remove.

First burst after a stop with the clock low
-------------------------------------------

After an operating point with clk low, the odd taps rest high and their off trim plates leak to
0 V, so the odd taps' first fall drives those plates below ground and the off switches conduct.
The first burst then ran 21 % low in fc with -19 % net charge, and its low band was 11.83 dB on
channel 9 and 14.51 dB on channel 5 at tt, and 6.75 dB on channel 9 at ss (burst_ch9 and
burst_ch5, low_band_first_idle_low_db).

A keeper PMOS from each off plate to its tap, gated by the trim bit, now holds the plate at the
tap while the tap is above ``|vtp|``, so every fall leaves the plate near 0 V whatever the clock did
before. With it the first burst after clk idle low reaches 21.98 dB at tt on channel 9, at
7907.7 MHz against 7994.6 MHz for the first burst after clk idle high (signoff sim, burst_ch9,
tt).

A long keeper (0.15 by 20 um, about 1.4 Mohm) was tried first and gave a mean stage delay of 68 ps
at code 0 against 36 ps, with -28 ps of skew, because its 3 um2 gate channel loads every fall of
a high tap. A minimum keeper (0.15 by 0.13 um) costs 1.2 % of stage delay at code 0 (57.3
against 56.6 ps at ss, 85 C), and channel 9's bracket at ss and 85 C fell to 2.59 % (signoff
sim, tuning, ss, temp 85; the tuning bench also moved to the steady clock history in the same
interval).

Drive code attempt
------------------

A drive code was built and measured on its own branch and is not in this netlist. Every stack had
a base part and two boost parts of 0.5 and 1 times the base, on the plain taper (23.5 um of NMOS
and 43.5 um of PMOS per unit weight), and every tap had one shared first inverter (5.2 um up and
5.0 um down) feeding a base inverter and two boost gates (NOR2 with the inverted bit on even taps,
NAND2 with the bit on odd taps), each sized at the same fanout from its own load. MOS capacitors
on the first inverter's output of the light taps brought their delay near the centre taps'.

The drive code table came from the drive bench at 1.08 V and both temperature ends of every
process (signoff sim, drive, --at vdd=1.08 with temp -20 and 85):

======= ====== ====== ====== ====== ======
Process Temp   Code 0 Code 1 Code 2 Code 3
======= ====== ====== ====== ====== ======
tt      -20 C  186.9  231.1  272.4  304.4
tt      85 C   169.8  210.5  254.8  286.9
ss      -20 C  129.5  156.9  184.8  204.2
ss      85 C   121.4  148.4  180.0  201.1
ff      -20 C  255.5  318.9  373.1  418.0
ff      85 C   222.6  274.6  325.5  366.7
sf      -20 C  194.1  240.5  289.0  323.0
sf      85 C   165.0  207.4  250.1  281.4
fs      -20 C  191.2  237.4  270.6  299.9
fs      85 C   175.2  218.3  254.4  283.7
======= ====== ====== ====== ====== ======

Swing is in mV pp at the port on channel 9, first burst. No code reached 230 mV at ss, and the
230 mV rule at 85 C put tt at code 2, where burst_ch9 at tt drew 334.6 uW with 399.1 mV and an
18.5 dB low band (signoff sim, burst_ch9, tt). At code 0 the tap buffers and stacks alone drew
114 uW against about 80 uW in the first output stage, because the boost gates' inputs and the
delay-matching capacitors load every first inverter on every cycle whatever the code. The two
buffer paths also split their delay differently between NMOS and PMOS pull, so the first burst
carried +29 to +39 % net charge at sf and -8 to -28 % at fs. A code change with clk high made
stacks conduct (370 mV pp at the port), so the code could only change with clk low.

The ratio of swing at tt, 1.08 V, 85 C to swing at tt, 1.20 V, 27 C is 0.655 for the first output
stage too (194.5 against 296.8 mV), so any output stage that keeps 230 mV at the low supply and
high temperature of a tt die carries about 1.5 times the swing, and its power, at nominal supply.
With the delay line at about 101 uW, the IP then draws more than the specification's 200 uW at tt.
The first output stage was therefore kept, with drive0 and drive1 as unconnected pins, and the
rows that need more swing stay open.

Drive code, second build
------------------------

A second drive code was built on pulse_core as a schematic, with the drawn core's wiring as
estimated loads (17.5 fF on each tap, 3.7 fF on each tap buffer's middle node, 5 fF on each base
route, 1 and 2 fF on the boost routes). Its drawn form, with what the extracted core changed, is in
the section Drive code drawn. Every stack
had boost parts of 0.2 (drive0) and 0.4 (drive1) of its base. Each tap's first inverter drove the
base second gate and one boost gate per bit, a NOR2 on the inverted bit on even taps and a NAND2
on the bit on odd taps, with the static input's device at the rail. Each boost gate was sized from
its own load, and the end taps' base second gates shrank to 3 um, which saved 4.5 uW and paid
for the boost gates. The base grew to 1.15 (NMOS) and 1.09 (PMOS) times its widths, because the
boost gates slowed the centre taps' first inverters and moved the net charge.

Figures on channel 9, first burst, from the drive bench on that schematic (signoff sim, drive,
--schematic, at tt and at 1.08 V with -20 C and 85 C):

================= ====== ====== ====== ======
Condition         Code 0 Code 1 Code 2 Code 3
================= ====== ====== ====== ======
tt, mV            283.4  316.9  343.5  368.6
tt, uW            201.0  216.7  230.5  245.7
tt, 1.08 V, -20 C 190.9  212.8  229.7  246.2
tt, 1.08 V, 85 C  178.3  196.2  213.0  228.8
ss, -20 C         165.2  185.6  202.1  218.1
ss, 85 C          155.3  175.0  191.0  206.7
================= ====== ====== ====== ======

The IP drew 196.14 uW at tt at code 0 in burst_ch9 (the drive bench's own working point gives the
201.0 uW above), against 193.93 uW for the base part alone on
the same schematic, so the gating costs about 2 uW. A tt die needs code 2 for 200 mV at 1.08 V and
85 C, and code 1 already draws 216.7 uW at 1.2 V, so the specification's power and the swing at
the low supply and high temperature of a tt die cannot both hold with this output stage. At ss,
code 3 gives 218.1 and 206.7 mV. At code 3 the first burst carried +37.2 % net charge at sf and
+19.3 % at fs (signoff sim, burst_ch9, sf and fs, --schematic).

With clk low the even taps rest low and the odd taps high, which are the levels that disabled
gates hold, and a code step from 0 to 3 and back gave 0.28 mV pp at the port. With clk high every
boost output moves and each boost stack conducts until its slower gate has switched (191.7 and
104.6 mV pp). No choice of NOR2 and NAND2 avoids this at both clock levels, because every odd tap
feeds one NMOS and one PMOS stack, so the drive code may change only while clk is low.

The schematic with these lumped loads is far from the extracted core: the base part alone gave
260 mV, +16.8 % first-burst net charge and 148 mV at tt, 1.08 V, 85 C, where the extracted core
gives 300 mV, +0.9 % and 193 mV. The figures above can therefore only rank the codes, and the drive
code's figures must be taken again once the boost parts are drawn.

Drawn tap wiring
----------------

Each drawn tap carries about 17.5 fF of wiring (t1 to t8, summed from the extracted coupling
capacitors), against the 3 fF that the schematic estimated: about 5.6 fF to vss, 3.4 fF to vdd,
3 fF to the stage's own trim plates and 2.5 fF to its tuning nodes. Wider gaps beside the tap
risers, gate-aligned rows and the bars on Metal4 took it from 19.5 to 17.2 fF, and the keepers'
line added 1 fF back. On the extracted core the mean stage delay at code 0 and vctrl 0.1 V at ss
is 65.5 ps against 51.8 ps on the schematic (signoff run, pulse_core), and channel 9's bracket at
ss is -10.7 % (signoff sim, tuning, ss), so code 0 no longer reaches channel 9 there.

From those two runs the stage adds about 0.95 ps per fF at ss, with about 44 fF that scales with
the stage and 25 fF that does not (the drawn tap and the tap buffer's input). Reaching 57 ps at ss
with this wiring takes a stage about 1.56 times the present one, which would put the delay line
near 158 uW and the IP well over the specification's 200 uW at tt. The tap wiring has to come
down to about 5 fF for the present stage to reach channel 9 at ss, so the layout is the place to
mend it, and the rows stay open until then.

Channel 9 at ss on the drawn core
---------------------------------

Code 0 at vctrl 0.1 V does not reach channel 9 at ss on the extracted core. The figures below come
from pulse_core's core_delay row (signoff run, pulse_core), the tuning bench at ss and ss 85 C
(signoff sim, tuning, ss) and burst_ch9 at tt (signoff sim, burst_ch9, tt), each on the extracted
core. The first change is commit a2a13a2, and the other two were run on copies of it.

1. Every trim plate now sits over its own switch's riser, and the tap lands on the top plates
   beside the mirror, so no bottom plate runs along the slice on metal4. The off plates' wiring
   fell from 5.5, 6.7 and 6.5 fF to 3.6, 4.9 and 5.7 fF, and the mean stage delay at ss from
   63.87 to 62.55 ps. Channel 9's bracket went from -8.26 to -6.45 % at ss and from -10.24 to
   -8.48 % at ss and 85 C. An off plate sits in series with its MIM, so it counts for about a
   third of what the same capacitance on the tap would. This layout is kept.
2. Wider gaps beside the two tap risers (2.6 against 2.0 um) took the tap wiring from 17.58 to
   17.38 fF. The coupling to the tuning nodes fell by 0.4 fF, but the longer slice added 0.27 fF
   to vss. Not kept.
3. Every device and MIM of sci_stage scaled by 1.31, on top of the first change, gave 59.41 ps at ss, a bracket
   of -1.7 % at ss and -3.81 % at ss and 85 C, and 221.12 uW on channel 9 at tt. The wider
   stage brings its own wiring, so the delay fell by 5 % against the 8 % that the load split
   predicted. Not kept.

Each tap still carries about 17.6 fF of wiring and 5 um of tap buffer input that do not scale
with the stage. Channel 9 at ss would need the stage at well over 1.31 times its size, which the
200 uW limit at tt does not allow, or a tap that carries a few fF. The rows stay open.

Balance with the drawn core
---------------------------

The extracted core put 3.7 fF of wiring on each tap buffer's middle node, which slowed the odd
taps' buffers (a 3 um PMOS lifts that node) by about 6.5 ps and left the even taps' alone. The
NMOS stacks' pulses grew by that much, and the first burst at tt on channel 9 carried -26.8 %
net charge (8.82 dB low band), with the pad settling at -228 mV (burst_ch9, tt, extracted). Runs,
all burst_ch9 at tt on the extracted core:

========================================= ============ ============ ============ ============
Change                                    First burst  First low    Settled      Settled low
                                          net charge   band (dB)    net charge   band (dB)
========================================= ============ ============ ============ ============
tap_buffer_down first inverter 1.5/3 um   -26.8 %      8.82         -2.9 %       21.88
first inverter 0.9/3.6 um                 -10.0 %      17.62        -3.7 %       23.38
0.6/3.9 um, stage NMOS 4.94 to 5.4 um     +3.5 %       25.52        -12.5 %      15.80
1.1/3.9 um, stage NMOS 5.4 um             +0.9 %       28.09        -4.0 %       25.50
========================================= ============ ============ ============ ============

The stronger stage NMOS removes about 2 ps of the rise-fall skew that the wiring added. A weaker
NMOS in the first inverter slows the falling clock's edges too, and the stacks then couple more
charge into the pad after each falling edge, so the settled burst has to carry the opposite
charge. The last line keeps the first inverter's NMOS at 1.1 um, and its input is then 5 um on
every tap, as on the even taps. With it the first burst after clk idle low reaches 28.42 dB, and
the IP draws 191.0 uW on channel 9 at tt.

Concurrent layout builds
------------------------

The planted faults rebuild the layout in copies of the project at the same time, and one build
stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'" (signoff run, faults,
buffer4_wrong_skew). The PDK's PCell library writes a preprocessed module under one fixed name in
the temporary folder and deletes it after loading, so two KLayout runs remove each other's file.
`make layout` now gives every build a temporary folder of its own.

Half-cycles of the model
------------------------

The model first took each half-cycle of the burst as one stage delay from the taps. The tap
buffers do not share one delay, because each drives its own stacks and the centre taps carry the
widest ones: in the block run at tt, code 4 and vctrl 0.6 V, tap 0 reached its stacks 50 ps after
crossing mid-supply and tap 4 86 ps after it. The pad's half-cycles therefore run from 75 to 91 ps
where the stage delays run from 64 to 87 ps. With one buffer delay for every tap (the mean of the
nine), the model's centre frequency at vctrl 0.6 V was 1.05 to 3.28 % above the whole IP's at tt,
worst at code 0 (signoff sim, model, tt, at b5fe820, with the parameters rerun on equal buffer
delays). Slice k now starts at tap k's own buffered edge, and each code carries its nine buffer
delays. Stage 1, which clock_rx drives with a sharper edge than any tap, is 23 ps faster than the
later falls at code 4 (64 against 87 ps), so it has a delay table of its own.

Stack current of the model
--------------------------

With the slice boundaries at the buffered taps' mid-supply crossings and one common shift, the
model's centre frequency at vctrl 0.6 V was 2.62 % under the whole IP's at ss and 3.55 % over it
at ff, both at code 0 (signoff sim, model, ss and ff, at b5fe820). A stack switches where its gate
passes its own threshold, and the moment that this differs from mid-supply follows each tap
buffer's edge rate. At ss, code 0, the lagged pulses then stretched the second half of the burst:
from the second to the ninth zero crossing of the pad current the model spanned 407.7 ps against
399.1 ps in the block run. The bench now moves each slice boundary by up to 10 ps, one at a time,
to fit each code's own pad current, and the fitted boundaries become the delays to the stacks.
Refitted from the same block runs, the worst code at ss came to 0.34 % off.

At ff, code 0 then came out 5.80 % high, with 375 mV against 284 mV of swing. Short gate pulses
do not open the stacks fully, so the slice currents of code 4 are too large for code 0. Every code
now carries a scale for each slice's current, from its own fit against code 4's, which brought
code 0 at ff to 4.28 % and 334 mV. The rest of the error at ff was in the block run itself: the pad current through the bench network gave
16309 MHz where the run's own port gave 15676 MHz. pad_bias sat behind the sense source, and the
capacitance of its rhigh resistors took part of the pad current. With pad_bias ahead of the sense
source the same current gives 15684 MHz.

With these changes the worst code is within 0.36 to 0.61 % of the whole IP at the five corners
(signoff sim, model, each corner, at 1cc335e). Its swing is still 3 to 12 % low at most codes,
because a least-squares fit of the pad current falls short of the current's peaks, and no row
holds the swing of the model.

Drive code
----------

Every combining stack has its base part and two boost parts, boost0 at 0.2 and boost1 at 0.4 of
the base, with the base part's trimmed widths. Each tap's first inverter drives the base second
gate and one boost gate per drive bit. The even taps' boost gates are NOR2 gates on the inverted
bit (one static inverter per bit), the odd taps' NAND2 gates on the bit. A disabled part therefore
holds low the gate of its NMOS stacks' pad-side device (taken from an even tap) and holds high the
gate of its PMOS stacks' pad-side device (taken from an odd tap), so no disabled stack conducts and
none of its gates moves. In each boost gate the device on the static input sits at the rail. While
it is off, the switching device's channel is cut off from that rail, so a disabled gate loads
the first inverter less than an enabled one.

With clk low the even taps rest low and the odd taps high, which are exactly the levels that the
disabled gates hold, so no boost gate output moves when the code changes. With clk high every
boost gate output moves, and in every boost stack one gate turns its device on while the other
turns its device off. The stack conducts until the slower of the two has switched. With one gate
per tap no choice of NOR2 and NAND2 avoids this at both clock levels: an NMOS stack is safe at
both levels only with a NOR2 on both of its taps and a PMOS stack only with a NAND2 on both, and
every odd tap serves one of each. A transient of the whole IP at tt with the code stepped from 0
to 3 and back (100 ps edges, clk held static) gave 0.28 mV pp at the port with clk low, and 191.7
and 104.6 mV pp with clk high. The drive code must therefore be changed only while clk is low.

The drive code table, `benches/drive_code.txt`, holds the code of each process, and the benches
read it. It is the lowest code that keeps 230 mV pp at 1.08 V at both -20 C and 85 C, unless that
code loses a row of the specification at the process. At tt no code above 0 stays within the
specification's 200 uW at 1.2 V, so tt holds code 0 and does not keep 200 mV at 1.08 V and 85 C.
On the schematic ss, sf and fs reached 230 mV at no code and held code 3; on the drawn core sf
and fs hold code 0 (section Drive code drawn).

Power of the boost gates
~~~~~~~~~~~~~~~~~~~~~~~~

The boost gates' inputs switch with the first inverter on every cycle at every code. Boost gates
of one design per polarity and bit, scaled from the 13 um and 9 um base second gates, added
7.4 uW at code 0 and slowed every tap buffer by 9 to 11 ps, which cost 7 % of the first burst's
swing. Removing the boost stacks but keeping their gates changed the swing by 2 % only, so the
loss came from the slower first inverters. The boost gates are now sized from their own loads
(0.2 or 0.4 of the tap's base segment gates, counted as at least a 25 um tap, plus 1 or 2 fF of
route) at the centre taps' fanout. The end taps t0 and t8, with 1.2 and 3.1 um of segment gates,
had carried the same 13 um PMOS as the centre taps, and t1 and t7 the same 9 um NMOS. Second
gates of 3 um on those four taps saved 4.5 uW without a change in swing, and paid for the boost
gates. Figures in this paragraph come from one-burst transients of the whole IP at tt (code 1,
vctrl 0.664 V, first burst), which are not kept in the project.

On t2 and t6 the 14.56 um base second gates (since sized to their loads, see Drive code drawn)
drive 19 and 35 um of segment gates and run faster
than on the centre taps, so those taps' boost edges arrive 14 to 19 ps after their base edges,
against 5 ps early to 6 ps late on the other taps (one-burst transient at drive code 3).

Balance
~~~~~~~

The boost gates load the centre taps' first inverters most, which slowed t4 by 13 ps and t0 by
1.5 ps. The inner pulses grew against the outer ones, the pull-up pulses more than the pull-down
ones, and the first burst's net charge rose by 2.6 to 3.8 points. The base widths now follow the
delivered charge again at 1.15 (NMOS) and 1.09 (PMOS) times the widths that preceded the drive
code, with the base second gates at 1.12 times.

The larger stacks then left more charge after each falling clock edge (24.2 against 20.2 fC at
tt), because on the falling clock consecutive stacks overlap while their slow edges pass. Wider
slow-edge devices in the base second gates (1.8 um NMOS and 2.15 um PMOS, against 1 and 1.2 um)
bring it back to about 20.8 fC in the one-burst transient. Slower edges raise it further (33.6 fC
with 0.85 and 1.0 um).

Figures at the tt code
~~~~~~~~~~~~~~~~~~~~~~

Both columns come from pulse_core as a schematic with the estimated wiring of the drawn core
(17.5 fF on each tap, 3.7 fF on each tap buffer's middle node, 5 fF on each base route), the
first from the netlist that preceded the drive code and the second at drive code 0 (signoff sim,
burst_ch9, tt, --schematic). The boost routes are estimated at 1 fF (boost0) and 2 fF (boost1).

=================================== ============ ============
Figure, channel 9                   Base alone   Drive code 0
=================================== ============ ============
power_uw at tt                      193.93       196.14
vpp_mv at tt                        260.3        258.8
vpp_mv at tt, 85 C                  240.5        238.6
vpp_mv at tt, 1.08 V, 85 C          148.2        142.6
net charge, first burst, tt         +16.80 %     +16.27 %
net charge, settled, tt             -8.55 %      -7.62 %
low band, first burst, tt (dB)      12.94        13.00
low band, settled, tt (dB)          19.25        19.22
charge after the falling edge, tt   20.2 fC      18.0 fC
=================================== ============ ============

The drive bench gives swing and power at every code on channel 9, first burst, with the working
point trimmed at the process's own code (signoff sim, drive, --schematic):

================= ====== ====== ====== ======
Condition         Code 0 Code 1 Code 2 Code 3
================= ====== ====== ====== ======
tt, mV            283.4  316.9  343.5  368.6
tt, uW            201.0  216.7  230.5  245.7
tt, 1.08 V, -20 C 190.9  212.8  229.7  246.2
tt, 1.08 V, 85 C  178.3  196.2  213.0  228.8
ss, -20 C         165.2  185.6  202.1  218.1
ss, 85 C          155.3  175.0  191.0  206.7
================= ====== ====== ====== ======

At ss no code reaches channel 9 on this schematic, and the ss rows are taken at the burst nearest
it (code 0, vctrl 0.1 V, 6.2 to 6.6 GHz). Every other process is in `benches/drive_code.txt`.
At tt the specification's 200 mV at 1.08 V and 85 C needs code 2 and the 230 mV target more than
code 3, while code 1 already draws 216.7 uW at 1.2 V, so tt keeps code 0 and the row
swing_ch9_tt_low stays open. The ratio of swing at 1.08 V, 85 C to swing at 1.2 V, 27 C is 0.63,
close to the 0.655 of the earlier attempt.

At the table's code 3, burst_ch9 at sf carries +37.2 % net charge in the first burst and -17.0 %
settled (5.31 and 13.03 dB low band, rise-fall skew -6.7 ps), and at fs +19.3 % and -9.8 % (11.19
and 16.12 dB, skew +6.4 ps), with 233.2 and 204.6 uW (signoff sim, burst_ch9, sf and fs,
--schematic). The function bench at tt gives edges_ok 6, with 8.5 to 8.6 mV pp after each falling
edge (signoff sim, function, tt, --schematic). With drive0 tied off in a copy
(`tests/faults/drive0_tied_off.patch`) the drive bench at tt gives a drive0 step of 0 mV against
33.5 mV. The late-tap fault still gives edges_ok 3 at tt, and the wrong-skew fault edges_ok 3
with 53 mV pp after each falling edge. The jitter bench at tt gives 0.264 ps, in which the first
inverter of t5's buffer, whose output now also drives the boost gates, carries 130 to 134 fs
(signoff sim, jitter, tt, --schematic).

Schematic against the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the boost parts were drawn, the drive code was sized on the schematic. With the wiring
estimates above the base part alone gives 260.3 mV, +16.8 % first-burst net charge and 148.2 mV at
1.08 V and 85 C, against 299.6 mV, +0.9 % and 192.8 mV on the extracted core. The extraction also
puts 38 fF on the pad, 4.7 to 10 fF on the routes e0 to e8 and 4.9 to 12.7 fF on the stacks'
middle nodes. With those added to the base netlist the first burst carried +20.0 % (signoff sim,
burst_ch9, tt), so
the gap lies in what no lumped load to ground reproduces, such as the coupling between the gate
routes, the middle nodes and the pad. Every sizing step above was therefore judged against the
base part on the same schematic, and the figures must be taken again on the extracted core once
the layout carries the boost parts.

Bench failures on the way
~~~~~~~~~~~~~~~~~~~~~~~~~

At tt, 1.08 V, 85 C the settle search of burst_ch9 stepped the pad to an offset where the burst
turned one-sided, and the bench stopped with "the spectrum peaks at dc" (signoff sim, burst_ch9,
tt). The settle search now steps halfway back toward the last offset that gave a burst.

The seed runs of the drive bench at sf, 1.08 V, -20 C and of burst_ch9 and the drive bench at
tt stopped with "singular matrix" on e7_boost0 during the dynamic gmin stepping of one operating
point, which then completed, and the project's runner refuses every such warning. The hold devices
of the boost gates grew from 0.15 to 0.3 and then 0.5 um, and each size cleared the warning at
one of those conditions only. With 0.5 um the seed run at sf, 1.08 V, -20 C still stops (signoff
sim, drive, sf, --at vdd=1.08 --at temp=-20), so that crossing has no figure, and the cause is not
found yet.

On the drawn core from `make layout` at this netlist's base, burst_ch9 stopped with "no such vector
xdut.xcore.e4" (signoff sim, burst_ch9, tt), because the extracted core names the routes e0 to e8
by position. On the drawn drive code the same bench found e4 and e5 in the extracted core (signoff
sim, burst_ch9, tt, builds 1 to 3 below).

Drive code drawn
----------------

The drive code of the second build is drawn in `layout/pulse_core.py`, and every row now runs on
its extracted netlist. The boost gates sit in a row of their own under the slices: their NMOS hang
from the slices' ground rail, their PMOS stand on a supply rail of their own, and the middle node
of each tap buffer reaches them on the metal3 riser that already joined the first inverter's two
devices. Four metal4 buses between the two device rows carry drive0, drive1 and the inverted bits
from the two drive inverters at the row's left end. The combining stacks moved under that row,
with a ground rail of their own. Each stack's span holds its base part next to the two edge risers
and boost1, then boost0, inboard, each part in a fixed slot, and each part's series node runs on
metal3 toward the rail, so no part's node crosses another's. Each boost gate's output runs along
one of two metal5 tracks over the gate row and drops straight onto the gates of its two stacks,
so every boost route has the same shape in every slice. The PMOS stacks are drawn in fingers of
up to 3.6 um (ten for the two widest base parts), so that the three parts fit one span, and every
boost gate finger is at most 2.5 um; the netlist's finger counts follow the drawing. LVS matches
301 devices and 144 nets (signoff run signoff/pulse_core.toml --only drc,lvs).

The extraction puts 9 to 11.5 fF of wiring on each boost route, 2.8 fF of it between the two
metal5 tracks where they ran 0.8 um apart, 5.7 to 12.2 fF on the base routes e0 to e8 (against
4.7 to 10 fF before the gate row), 57 fF on the pad (38 fF before) and, as before, about 17.5 fF
on each of t1 to t8.

Three builds of the drawn drive code were measured, each with `signoff sim signoff/revel.toml
BENCH --corner C` on its extracted core.

Build 1 (commit 519d6b9) took the second build's sizes as they stood. At tt, code 0, burst_ch9
gave 195.39 uW, 288.7 mV, 22.86 dB settled and 23.8 dB first-burst low band, and 177.8 mV at
1.08 V and 85 C, all worse than the core without boost parts (190.56 uW, 299.6 mV, 25.5 and
28.09 dB, 192.5 mV). At code 3 the first burst's low band fell to 12.15 dB at sf (+18.0 % net
charge) and 18.01 dB at fs, and at ss burst_ch5 met its swing (205.2 mV) but lost its first-burst
low band (18.73 dB). A transient of the extracted core at ss, code 3, with every boost route
probed showed why: the boost0 edges lagged their base edges by 7 to 15 ps and the boost1 edges by
0 to 10 ps, and on t2 and t6, whose base second gates of 14.56 um drive only 20 and 37 um of
segment gates, by 21 to 42 ps.

Build 2 (commit 94c6678) sized the base second gates of t2 and t6 to their own loads (5.7 and
9.6 um, so that t2, t4 and t6 share one delay), widened the boost gates 1.5 times (boost0) and
1.2 times (boost1) for their drawn routes, and moved the two metal5 tracks 1.6 um apart. The boost
edges then came within 4 ps early to 8 ps late of their base edges at ss, code 3. At tt, code 0,
burst_ch9 gave 192.58 uW, 284.3 mV and 23.56 and 24.8 dB; at ss, code 3, burst_ch5 gave
221.6 mV and 206.6 mV at 85 C, so both ss swing rows were met, but 18.54 dB settled and 18.79 dB
first-burst low band. At sf the first burst at code 0 still carried +8.4 % net charge (18.72 dB,
burst_ch9 with the table at code 0), and the drive bench at fs gave -7.4 % at code 0 and -13.0 %
at code 3. The core without boost parts had +6.1 % at sf and -3.4 % at fs, so the boost gates'
load on each first inverter's output (about as much again as the base second gate) had widened the
spread between the processes: the even taps' middle nodes fall through the first inverter's NMOS
and the odd taps' rise through its PMOS, and a heavier node turns the process skew between the
two into a skew between the pull-down and pull-up pulses.

Build 3, this netlist, widens the first inverters' fast devices, the NMOS of the even taps from
2.5 to 4 um and the PMOS of the odd taps from 3.9 to 6 um, and leaves their slow devices alone.
Each tap then carries 1.5 um (even) or 2.1 um (odd) more gate. Figures on channel 9 unless named:

=============================== ========= ========= ========= =========
Run (burst bench, corner, code) vpp mV    low band  first     power uW
=============================== ========= ========= ========= =========
burst_ch9, tt, code 0           307.1     25.69 dB  26.50 dB  197.44
burst_ch9, tt 85 C, code 0      288.7     24.00 dB  25.65 dB  195.81
burst_ch9, tt 1.08 V 85 C       194.7     22.54 dB  17.01 dB  140.24
burst_ch9, sf, code 0           313.2     25.83 dB  23.62 dB  198.93
burst_ch9, fs, code 0           300.4     23.27 dB  24.03 dB  195.53
burst_ch5, ss, code 3           253.6     23.32 dB  19.49 dB
burst_ch5, ss 85 C, code 3      239.2     22.85 dB  18.63 dB
burst_ch5, ss, code 2           228.9     23.09 dB  18.71 dB
burst_ch5, ss, code 1           202.8     21.59 dB  17.12 dB
=============================== ========= ========= ========= =========

The tuning bench at ff gave 7.49 % of channel 9 bracket and 5.19 % of channel 5 bracket, and the
function bench at tt edges_ok 6 with 7.2 to 8.1 mV pp after each falling edge. The drive bench at
tt (first burst, the working point trimmed at code 0) gives swing and power at every code:

========= ======= ======= ======= =======
At tt     Code 0  Code 1  Code 2  Code 3
========= ======= ======= ======= =======
vpp mV    308.8   351.6   390.6   426.9
power uW  198.50  218.99  228.43  246.02
low band  26.50   26.10   25.53   24.69
========= ======= ======= ======= =======

with a drive0 step of 42.8 mV and a drive1 step of 81.8 mV. At ss, code 3 is the best code for
both swing and the first burst, and the first burst there keeps +7.6 % net charge (+8.4 % at
85 C) and misses its 20 dB (19.49 and 18.63 dB), where the core without boost parts gave 21.40
and 20.93 dB at 175.7 and 165.7 mV. These two rows and swing_ch9_tt_low are the drawn drive
code's misses; the three builds above are their attempts. At sf and fs code 3 costs the first
burst's low band, so those processes hold code 0 (`benches/drive_code.txt`). power_ch9 keeps
2.56 uW of margin at tt.

Power split of pulse_core
-------------------------

``make power`` runs the settled channel 9 burst of a burst_ch9 run at tt once more with one supply
source for each of clock_rx, pulse_core and pad_bias, and with a copy of pulse_core whose supply is
split again into three parts, each behind its own zero-volt source. On the schematic each instance
names its part. On the extracted core every device with a terminal on vdd is given its part's supply
from the nets on its drain and source, or from its gate where the channel lies between the rails (a
MOS capacitor), and a device that no rule places stops the run. A device whose bulk alone is on vdd,
such as a pass gate, a keeper or the pad-side device of a PMOS stack, moves as well, so that its
well junctions count with its part. The wiring capacitors to vdd stay on the core's own pin, since
their charge nets to nearly zero over the period. The stacks' supply carries the charge that the
PMOS stacks deliver to the pad and port, and the tap buffers' supply carries the gate charge of the
stacks.

The split at the start of the power work, at drive code 0, is measured on the core that
``make layout`` draws at commit 693fb25. The run was ``signoff sim signoff/revel.toml burst_ch9
--corner tt -j 1 --at vdd=1.2 --at temp=27 --out /work/runs/power/burst_ch9_tt`` at that commit
(coarse code 1, vctrl 0.7839 V, pad offset 50 mV, power_uw 197.44), and ``make power`` at commit
940e4c1 took its settled burst again (``doc/data/power_ch9_tt.csv``). Later design steps are judged
against these figures.

======================================================== ========= ======
Part                                                     Measured  Budget
======================================================== ========= ======
clock_rx                                                 6.03 uW   6 uW
Delay line (sci_stage x8, input replica, mirror_bias)    104.78 uW 95 uW
Tap buffers with boost gates and drive inverters         59.77 uW
Stacks with the charge they deliver                      26.39 uW
Tap buffers and stacks together                          86.16 uW  85 uW
Capacitors to vdd in pulse_core                          -0.04 uW
pad_bias                                                 0.51 uW   1 uW
Total                                                    197.44 uW 187 uW
======================================================== ========= ======

The total equals the bench's power_uw, and no current is left outside the blocks. The delay line is
9.8 uW over its budget and the output path 1.2 uW over, so the IP draws 10.4 uW more than its
budgets add up to, 7.4 uW more than the 190 uW that the plan allows, and 2.56 uW less than the
specification's 200 uW.

Light tap and stage size on edited cores
----------------------------------------

Before the light tap was drawn, its sizes were chosen on edited copies of the core extracted at
commit 693fb25. The copies kept every extracted device and capacitor and changed only what each
line of the tables names: each tap buffer's first inverter moved behind a new input inverter and
driver (gate wiring estimated at 1 fF on the input's output and 2 fF on the driver's), the wiring
capacitors on t1 to t8 were scaled, and the devices of every sci_stage were scaled in width with
their MIM units in area. The decks were the core_delay deck of ``signoff/pulse_core.toml`` (ss,
ss at 85 C, and ff) and the burst_ch9 bench (``benches/burst.py 9 --power``) at tt, each run on the
edited netlist with the header of a signoff run. These edited netlists and their scripts were
made outside the project and are not kept in it. Both decks reproduced the drawn core's figures
unedited (64.60 ps at ss, 197.44 uW at tt).

Mean stage delay, code 0 at vctrl 0.1 V (fast) and code 7 at vctrl 1.1 V (slow):

=================================================== ======== =========== =======
Edited core                                         ss fast  ss 85 C     ff slow
=================================================== ======== =========== =======
as drawn                                            64.60    65.45       81.04
light tap buffers only                              59.05    59.95       78.36
light taps, tap wiring halved (8.9 fF)              52.27    53.02       75.18
the same, stage at 0.9                              54.17    54.90       76.00
the same, stage at 0.85                             55.38    56.09       76.51
the same, stage at 0.8                              56.52    57.23       76.98
stage at 0.8 with MIM units at 1.1                  56.82    57.54       94.16
=================================================== ======== =========== =======

The light tap alone takes code 0 at ss from 64.6 to 59.0 ps, and halving the tap wiring takes it to
52.3 ps, as the review of the drawn core measured. The stage scales the slow end as much as the
fast end, so code 7 at ff falls toward its 75 ps with the fast end at ss. The MIM units set the slow
end almost alone, because an off unit sits in series with its switch's small drain.

On channel 9 at tt the first sizes of the new inverters (input 0.7/0.8 um on even taps and
0.4/1.1 um on odd taps, drivers 0.5/2.0 and 1.15/0.9 um) made the even taps' buffers 5 ps slower
than before against the odd taps', so the first burst carried +16.7 % net charge (13.01 dB low
band) at 204.28 uW (stage 0.9). The tap-to-edge delays of a pulse_core run at tt (code 1, vctrl
0.78 V) showed the cause: the even taps' buffers took 13.3 ps longer than the odd taps', against
8.3 ps on the drawn core, because the input inverters carried the whole delay that the shared stage
had carried before. The driver's size hardly changes the delay (1.4 ps between 2.5 and 1.5 um),
while the odd taps' driver NMOS moves the difference by 4.7 ps per 0.1 um and the even taps' input
inverter by 1.9 ps between 0.8/0.7 and 0.75/0.75 um. Input inverters of 0.75/0.75 um (even) and
0.35/1.15 um (odd) with drivers of 0.3/1.2 and 0.6/0.5 um bring the difference back to 8.25 ps.
The split of ``make power`` on the first balanced sizing at stage 0.85 gave 91.4 uW in the delay line
(104.8 uW as drawn) and 75.9 uW in the tap buffers (59.8 uW), so the two new inverters of each tap
cost about 16 uW. Smaller drivers saved 2.6 uW, and the shared stage at 0.7 of its width, which
now sees the driver's sharp edge and not the tap's, a further 4.6 uW.

burst_ch9 at tt, first burst and settled, on the edited cores:

======================================== ====== ======= ============ ========== ==========
Edited core                              uW     mV pp   net, first   low first  low settled
======================================== ====== ======= ============ ========== ==========
as drawn, code 1                         197.44 307.1   +1.78 %      26.51 dB   25.65 dB
first sizes, wiring halved, stage 0.9    204.28 286.4   +16.69 %     13.01 dB   25.03 dB
balanced, large drivers, stage 0.85      199.93 316.8   -0.64 %      22.99 dB   22.68 dB
balanced, small drivers, shared 0.7,     191.21 297.3   +0.90 %      26.21 dB   23.75 dB
stage 0.85
the same, stage 0.9                      196.97 297.8   +0.76 %      26.18 dB   23.47 dB
the same, tap wiring 15.3 fF, stage 1.0  204.82 295.6   +2.47 %      26.91 dB   24.44 dB
======================================== ====== ======= ============ ========== ==========

With the tap wiring near 9 fF a stage at 0.85 keeps code 0 at 56.1 ps at ss and 85 C, within
the 60 ps of the row and about 3.8 % of channel 9 reach at a peak of 0.93 of 1/(2 x mean stage
delay), at 191 uW. With 15 fF of tap wiring the stage has to stay at full size and the IP draws
205 uW, over the specification's 200 uW. The tap wiring therefore decides whether the light tap
pays for itself.

A fourth trim bit, a switched parallel section on every stage inverter, was compared on the same
decks. Its disabled section was modelled as the inverter's own devices at 0.3 of its width with
their drains on the tap and their gates held off, and the enabled one with its gates on the stage
input. With the stage at 0.75 and the section enabled, code 0 at ss and 85 C gave 52.38 ps (54.90 ps for
the stage at 0.9 without it); disabled, code 7 at ff gave 93.79 ps, and burst_ch9 at tt,
on the first unbalanced buffer sizes, drew 186.73 uW against 204.28 uW for the stage at 0.9. The
section would therefore save about 17 uW at equal reach. This comparison used the first,
unbalanced buffer sizes, and it must be repeated on the balanced light tap and the drawn tap
wiring before the bit is drawn. The bit adds a pin, a gated section in every slice and sixteen
codes to every trim search and to the model, and it is not drawn yet.

The comparison was then repeated with the balanced light tap and 15.3 fF on every tap, the wiring
that the drawn light tap gave. A section of 0.3 gave 57.47 ps at ss and 85 C when enabled, no
better than the full stage, so the section was taken at 0.5 of the inverter on a stage at 0.75:

============================================= ======== ======== ======== ======= ======= =======
Light tap at 15.3 fF, stage 0.75              ss fast  85 C     ff slow  uW      mV pp   low set
============================================= ======== ======== ======== ======= ======= =======
section of 0.5 enabled                        53.00    53.47    56.36
section of 0.5 disabled                       66.82    67.71    81.60    180.31  299.6   24.29
============================================= ======== ======== ======== ======= ======= =======

burst_ch9 at tt took code 1 at vctrl 0.6794 V with the section disabled, with a first-burst net
charge of -0.78 % and a first-burst low band of 25.48 dB. Enabled at ss the section gives about
6 % of channel 9 reach at 85 C, and disabled at tt it saves 17 uW against the drawn core's
197.44 uW, with the swing near the drawn core's. The section was modelled without its switches: an
enabled section is as strong as the same width added to the inverter, and a disabled one loads
the tap with its drains only, so a drawn section with series switches or gated inputs will give
less. It is the lever that the light tap at its drawn wiring leaves, and it needs its own pin.

Light tap, drawn and not kept
-----------------------------

The light tap was drawn with the first buffer sizes of the edited cores (commits fc6a5c9 to
1f3cb57), and the netlist and layout script at this commit are again those of 693fb25, because
the drawn tap wiring of 15.3 fF leaves no stage size that keeps both channel 9's reach at ss and
the power at tt (below). The commits stay in the history as the start of the next floorplan.

Each slice held, from left to right, the tap buffer's driver, shared stage and base second
gate, its input inverter, the stage inverter, the pass gate under the mirror pass gate, the two
MOS capacitors and the three trim switches under their keepers, with the trim capacitors above the
supply rail. The input inverter sits next to the stage inverter and its gate bars are joined to
the stage's, so the tap reaches both through the stage's gate riser. The stage output leaves on
one metal3 riser beside the stage inverter that takes the drains of both inverter devices and of
both pass gates, runs on to a landing beside the first plate and feeds the three top plates
through one top-metal strap at the foot of the plates. The keepers' sources hang from a metal2
strap at the mirror pass gate's drain. The run to the next slice's stage and input inverter is
metal5 of 0.2 um in the track region, where no other metal5 runs, so it crosses the slice's
buses and risers but runs beside none of them. The pitch was 28.0 um (26.1 um before) because
the buffer has two more columns. The boost gate row, the drive inverters, the stacks and
mirror_bias keep their places relative to the slices.

A dummy slice ahead of t0 draws the whole wiring of a slice without transistors or capacitors,
so that t0 carries its own riser, straps and run. The wiring of the dummy's other nets (its
cnode, mirror_node and bottom-plate risers) is left floating, and LVS accepts it. The input
replica stays at the row's right end, on t8. The slice is built from the size tables alone: the
rows, the columns, the strap and the plate positions follow STAGE, TRIM_CAPS and the buffer
tables, and DRC and LVS pass with STAGE (all but the minimum keepers) and both sides of every
trim capacitor scaled by 0.8 and by 1.2 in the script and in netlist/sci_stage.spice together.

Extracted tap wiring, each the sum of every capacitor on the net in the extracted netlist of
`signoff sim signoff/pulse_core.toml core_delay --corner ss` (before: commit b669131, whose
layout script is that of 693fb25; after: commit 417ddf5, whose layout script is that of
4ef1207):

===== ============ ======================================================================
Tap   Before fF    After fF, main neighbours after
===== ============ ======================================================================
t0    7.31         7.88: vss 3.69, vdd 2.25, t1 0.30, vctrl 0.24, sense 0.20
t1    17.75        15.33: vss 5.49, vdd 3.55, mirror_node 1.11, bottom plates 0.81 to 0.86
t2    17.81        15.31: as t1
t3    17.81        15.31: as t1
t4    17.78        15.31: as t1
t5    17.82        15.31: as t1
t6    17.80        15.31: as t1
t7    17.79        15.31: as t1
t8    17.80        15.29: as t1, vss 5.58
===== ============ ======================================================================

Before, each of t1 to t8 carried 5.6 to 5.9 fF to vss, 3.5 to 3.6 fF to vdd, 1.75 fF to
mirror_node, 0.87 to 1.03 fF to each bottom plate, 0.91 fF to cnode and 0.58 to 0.81 fF to the
buffer's middle node. After, the rest of each tap's 15.3 fF is 0.56 fF to cnode, 0.30 to 0.34 fF
to each neighbouring tap, 0.32 fF to vctrl, 0.27 fF to vmirror and 0.20 fF to the buffer's
sense node. The tap carries no node of the buffer beyond its input inverter.

The 9 fF of the plan is not reached. The dummy slice shows the wiring alone at 7.9 fF, and
drawing it without parts of the route gave their share: the keeper strap 1.0 fF and the riser
above the PMOS drains with the top-metal strap 1.2 fF. A lone metal5 wire of 0.2 um extracts at
44 aF/um, which puts the 26 um run near 1.2 fF. The
devices add about 7.4 fF that no route change removes. The kit's MIM cell draws its top metal
with edges over its own bottom plate, which gives 0.81 to 0.86 fF to each bottom plate, and the
drain of every two-finger device on the tap is the middle stripe between its two source
stripes, which gives most of the 1.11 fF to mirror_node and 0.56 fF to cnode and a share of
the supplies. Reaching 9 fF needs a new floorplan: the trim plates over the device rows so that
the riser ends at the PMOS drains, the driver, shared stage and second gate in a row of their
own so that the pitch and the run shrink, and the keepers beside the mirror pass gate.

Mean stage delay on the extracted core, each from `signoff sim signoff/pulse_core.toml
core_delay` at the corner named, at commit 417ddf5 unless named:

====================== =============== ============================== ==========
Figure                 Corner          Run                            Value ps
====================== =============== ============================== ==========
delay_fast_ps          ss              before, commit b669131          64.60
delay_fast_ps          ss              after                           57.07
delay_fast_ps          ss, 85 C        after, ``--at temp=85``         57.89
delay_slow_ps          ff              after                           77.23
====================== =============== ============================== ==========

Code 0 at vctrl 0.1 V meets the specification's 60 ps at ss and at ss 85 C, but not the design
target of 55 ps, and code 7 at vctrl 1.1 V keeps 2.23 ps over its 75 ps at ff. Failures met on the way:

* DRC V2.b at every tap riser: the drains of the PMOS inverter device and of the mirror pass gate
  sit 0.355 um apart, and each had its own via2. Straps closer than 0.5 um now share one via.
* DRC TM1.a and TM1.b with the stage scaled by 0.8: the kit's MIM cell draws its top metal over
  its via array only, flush with the plate at 3.72 um but 0.23 to 0.46 um inside it at other
  sizes, so the strap left 0.23 um tongues of top metal. The strap is now fitted to the top metal
  that the cell draws, and in the dummy slice its pieces end at the plate edges.
* DRC M3.b with the stage scaled by 0.8: the 0.3 um label box of each tap widened the 0.2 um
  riser into notches. The labels now sit on the via pads.
* DRC M1.b, M1.e and M2.b in mirror_bias with the stage scaled by 0.8: the row heights followed
  the slice's devices only, and mirror_bias's 4 um PMOS fingers outgrew the smaller row. The rows
  now also fit mirror_bias.
* The first LVS of the 0.8 build, with those DRC faults in it, did not finish within ten minutes
  in Magic's extraction and was stopped; after the fixes it took 2 s. The cause was not isolated.

The planted faults were rebased onto that buffer and script. The faults check of `signoff run
signoff/pulse_core.toml --only faults` at commit 417ddf5 catches t0_route_short by LVS (t0 lacks
the gates of xstage1 and xbuffer0) and trim2_two_units by stage_delay_slow at ff (63.50 ps).

With 15.3 fF on every tap, the edited cores of the previous section (tap wiring scaled by 0.86 to
match, the balanced input inverters of 0.75/0.75 and 0.35/1.15 um) give channel 9 at tt and code 0
at vctrl 0.1 V at ss:

==================================================== ====== ====== ======= ======== ======== =======
Stage and buffer                                     ss ps  85 C   uW      mV pp    low set  net 1st
==================================================== ====== ====== ======= ======== ======== =======
stage 1.0, drivers 0.3/1.2 and 0.6/0.5, shared 0.7   57.26  58.11  204.82  295.6    24.44    +2.47 %
stage 0.95, drivers 0.25/1.0 and 0.5/0.4, shared 0.5 58.43  59.28  193.91  275.3    20.34    -2.38 %
==================================================== ====== ====== ======= ======== ======== =======

At full size the stage meets the 60 ps rows at ss and ss 85 C, but at a peak of 0.93 of
1/(2 x mean stage delay) channel 9 is reached by about 0.5 % at 85 C, and the IP draws 204.82 uW,
over the specification's 200 uW. At 0.95, with the shared stage at half its width to save power,
the reach is lost at 85 C (about -1.8 %), the swing falls to 275.3 mV and the settled low band to
20.34 dB, because the slower middle node leaves 28.1 fC after the falling clock edge against
16.8 fC as drawn. These two and the drawn core above are the attempts at channel 9's reach in this
build, and the rows stay open (``signoff/pending``). The light tap pays for itself only with about
9 fF of tap wiring, where a stage at 0.85 gives 56.1 ps at ss and 85 C and 191.21 uW.

Cost of the benches
-------------------

The jitter bench took 1174 s of CPU at tt, the largest share of any bench. Most of it went to
seeding every code at three vctrl points with fine steps, and to a DC sweep of the whole
extracted core in 0.5 mV steps over the supply for each stage's trip point. The method itself
is unchanged: each stage's noise with its input at the trip point, integrated from 1 kHz to
20 GHz and divided by that crossing's slew, the terms summed in power and the vctrl term added
in amplitude. These parts of the run were changed:

=========================== ======================================= =======================================
Part                        Before                                  After
=========================== ======================================= =======================================
Working point seeds         24 runs with fine steps, 587 s          16 runs without fine steps, 115 s
Trip point, 20 stage decks  2401 points each, 321 s with the noise  10 mV steps, then 0.5 mV steps over
                                                                    20 mV, 102 s with the noise
Noise points                20 a decade                             10 a decade
Slew runs, 2                1 ps maximum step throughout, 159 s     50 ps maximum step, a 100 GHz forcing
                                                                    sine from 0.25 ns before the edge, 61 s
Sensitivity seeds, 2 decks  fine steps to 3.05 ns after the edge,   fine steps to 1.5 ns, runs end 2 ns
                            100 s                                   after the edge, 71 s
=========================== ======================================= =======================================

The times of the parts are wall times from the run folders on a shared machine, and the CPU
times are the user times of the whole runs. The seeds take every code at vctrl 0.6 V, then
the code nearest each channel and any code whose range, scaled from that code's, comes within
5 % of the candidate window at 0.1 and 1.1 V (`burst.seed_near`), so the candidates and the
chosen codes stay those of the full table. The fine sweep lies on the grid of the old one, and
stage 3 on channel 5 gave the same trip point (601.1393 mV) both ways. At 10 points a decade
that stage's integrated noise moved by -0.03 %, and at 5 points by -0.35 %. The bench now takes 5
points a decade: jitter_ps at tt came to 0.2501 ps against 0.2509 ps at 10 points and 0.2511 ps at
20, the largest term (buffer5_first on channel 5) to 100.78 fs against 101.04 fs, in 320 s of CPU
against 357 s (``signoff sim -j 1 signoff/revel.toml jitter --corner tt --samples 0 --at temp=27
--at vdd=1.2``, at commit 19af47a with this one change). The
slews of the new slew run lie within 0.7 % of the old one's.

The figures at tt, in fs unless marked:

====================== ======== ======== ======== ========
Term                   ch5      ch5      ch9      ch9
                       before   after    before   after
====================== ======== ======== ======== ========
clock_input            68.54    68.69    68.56    68.93
clock_output           77.36    76.75    76.52    76.37
stage1                 70.10    70.13    63.50    63.52
stage2                 90.89    91.53    73.99    73.87
stage3                 87.71    87.64    74.11    73.81
stage4                 92.83    92.47    74.83    74.25
stage5                 89.65    89.68    75.12    74.87
buffer5_first          101.43   101.04   93.87    93.15
buffer5_second         45.66    45.82    44.60    44.56
vctrl                  4.99     4.99     4.70     4.69
code, vctrl (V)        2, 1.013 2, 1.007 1, 0.896 1, 0.890
channel jitter (ps)    0.2511   0.2509   0.2229   0.2222
====================== ======== ======== ======== ========

jitter_ps moved from 0.2511 to 0.2509 ps (-0.08 %), and no term moved by more than 0.8 %.
The working points keep their codes, and vctrl moves by 6 mV, the shift of seeds without
fine steps. The CPU time fell from 1174.5 s to 356.7 s. Before:
`signoff sim -j 1 signoff/revel.toml jitter --corner tt --samples 0 --at temp=27` at commit
693fb25. After: the same with `--at vdd=1.2` at commit 405b765. Both runs took pulse_core
extracted from the `make layout` build of their commit, and their CPU times are from
`/usr/bin/time -v`. Without `--samples 0` and `--at`, `signoff sim` at one corner also runs that
corner's samples and crossings at once.

The burst runs of every bench now end their forced steps 1.5 ns after the edge. A burst whose
t8 crosses later than 0.35 ns before that end is run again with the forced steps held 0.7 ns
past t8. The trim's first step follows the code's seed curve, a parabola through its three
seeds scaled to the first burst, in place of a fixed 0.1 V step. On channel 5 at tt the search
then needs two bursts in place of three. The trimmed fc is 6487.1 MHz against 6493.3 MHz before,
both inside the 0.1 % tolerance, with a bandwidth of 4499.8 against 4504.7 MHz, a low band of
21.67 against 21.69 dB and 336.6 mV both times (signoff sim, burst_ch5, tt, the same two commits).

Each whole-IP burst now ends its own forced steps 0.35 ns after t8 rises, where it used to hold
them to 1.5 ns after the edge and run again when t8 came later. A copy of t8, taken through a
controlled source so that the tap carries no load, charges an rc of 0.505 ns (a 0.35 ns delay to
vdd/2), and the forcing sine fades out as that rc crosses vdd/2 (`burst.tap_steps`). A burst
whose steps grow before 0.9 of that tail past t8 is an error (`burst.forced_until`). No burst is
run twice any more, and a fast code saves the most. Every bench that runs bursts through
`burst.Runner` gains: burst_ch5, burst_ch9, drive, tuning and the model bench's eight bursts.

The same burst deck (code 2 at vctrl 0.865 V, tt, from `signoff sim`, burst_ch5, tt, at commit
405b765) run both ways at once on one machine:

====================== ========== ==========
Figure                 1.5 ns     t8 + 0.35 ns
====================== ========== ==========
Forced steps end       1.532 ns   1.053 ns
Time points            1288       1036
User CPU               20.38 s    16.16 s
fc (MHz)               6487.049   6487.010
bw10 (MHz)             4499.82    4499.83
vpp (mV)               336.65     336.61
low band (dB)          21.670     21.657
charge from the edge   -14.80 fC  -14.89 fC
====================== ========== ==========

t8 crosses 649 ps after the edge. The peak moves by -0.0006 %, and the charge by 0.014 % of the
burst's absolute charge, against the 0.1 % trim and 1 % settle tolerances.

The bench figures before and after, each from `signoff sim -j 1 signoff/revel.toml burst_ch5
--samples 0` at the corner given (tt at 1.2 V and 27 C, ss at 1.08 V and -20 C). Before is
commit 405b765 (tt from the first pass's run, ss run again from an export of 6022008, whose
code is the same), after is the commit that carries this section:

========================== ========= ========= ========= =========
Figure                     tt        tt        ss        ss
                           before    after     before    after
========================== ========= ========= ========= =========
code, vctrl (V)            2, 0.865  2, 0.865  0, 0.7135 0, 0.7135
fc_mhz                     6487.05   6487.01   6495.13   6495.10
trim_error_pct             0.0393    0.0399    0.0852    0.0848
bw10_mhz                   4499.8    4499.8    4909.4    4910.7
vpp_mv                     336.6     336.6     253.5     253.4
low_band_db                21.67     21.66     23.37     23.38
low_band_first_db          21.67     21.66     19.49     19.48
low_band_first_idle_low_db 20.77     20.77     20.60     20.60
settle_residual_pct        0.150     0.164     0.669     0.635
bursts                     3         3         6         6
========================== ========= ========= ========= =========

Every search took the same path, with the same number of bursts at the same code and vctrl,
and the settled offset at ss moved from 111.02 to 111.21 mV. The user CPU of whole bench runs on
the shared machine varies by a quarter with its load: the unchanged first seed deck took 49 s of
wall time in the first pass's tt run and 57 s in this one, and 66 and 81 s in the two ss runs. The whole-bench times (tt 141 s before and 186 s after, ss 235 s and 246 s)
therefore do not show the change.

burst_ch9 at tt (first pass's run before, this commit after) kept code 1 and its seven bursts:
fc_mhz 7983.72 and 7983.37, trim_error_pct 0.0435 and 0.0479, vpp_mv 307.2 and 307.1,
low_band_db 25.68 and 25.64, low_band_first_db 26.52 and 26.50, settle_residual_pct 0.235 and
0.255, power_uw 197.42 and 197.43. The tuning bench at tt moved no fc by more than 0.9 MHz, and
ch5_bracket_pct stayed at 9.04 with ch9_bracket_pct at 12.59 and 12.60. Their user CPU (178.6 and
213.6 s for burst_ch9, 341.7 and 402.2 s for tuning) was taken under the heavier load too.

Even decks run in pairs, both at once, do not settle the saving. The ss burst of the table above
(burst 9, code 0 at vctrl 0.7135 V, offset 111 mV) took 20.18, 20.97 and 22.38 s of user CPU
before and 21.10, 20.43 and 15.16 s after, in three pairs, with 1279 and 1065 time points. With
the tt pair, the time points fall by 17 to 20 %, and the user CPU by 16 % on average over the
four pairs.


The clean-clone `.ci/run` at 3ce7d3a took 12,186 s of CPU for `signoff run signoff/revel.toml`
and 694 s for `signoff/pulse_core.toml`, 12,880 s in all. CI's simulations must stay under
10,000 s. The table gives each bench's runs in one sign-off run of `signoff/revel.toml` (corners,
crossings, samples and the runs of its faults) and the user CPU of one run at tt, from
``/usr/bin/time -v signoff sim -j 1 --out DIR signoff/revel.toml BENCH --corner tt --samples 0
--at temp=27 --at vdd=1.2`` at commit e13b26b (taps from ``--samples 2``, per sample). The machine
was shared with other work, so the sum is larger than CI's figure, and the table is read for
its shares.

========== ========================================= ======= ======== ==========================================
Bench      Runs in one sign-off run                  One run Total    Largest part of a run
========== ========================================= ======= ======== ==========================================
burst_ch5  17: five corners, two crossings, ten      195 s   3,315 s  14 seed transients, 129 of 192 s of
           samples                                                    deck time
model      5                                         624 s   3,120 s  36 block runs in one deck, 442 s
jitter     6: five corners, ss at 85 C               405 s   2,430 s  5 seed decks 188 s, 20 noise decks 142 s
tuning     6: five corners, ss at 85 C               366 s   2,196 s  16 bursts
burst_ch9  7: five corners, two crossings            228 s   1,596 s  7 bursts 132 s, 3 seed decks 95 s
function   8: five corners, ss at 85 C, two faults   186 s   1,488 s  2 three-period runs 102 s, 10 seed
           at tt                                                      transients 84 s
drive      4: tt and ss, and its fault at both       229 s   916 s    8 bursts 145 s
taps       30 samples                                17.5 s  525 s    one run
Total                                                        15,586 s
========== ========================================= ======= ======== ==========================================

Every transient of these benches starts with the clock high, lets it fall, holds a whole low
phase and measures the next rising edge. The burst deck that ended channel 5's search at tt (code
2 at vctrl 0.865 V) held 1036 time points: 220 through the falling edge, 118 through the quiet
low phase at the 50 ps cap, 112 of forced steps before the rising edge, 550 through the burst and
36 in the decay. ngspice spent 4730 Newton iterations on it, 472 of them on the operating point,
and 2.0 s of CPU of each deck went to reading and expanding the extracted core before any
analysis. A seed transient held 407 points, 118 of them in the low phase. These parts of every
run were changed, each in the run's own deck and for every bench that uses it:

=============================== ======================================= =======================================
Part                            Before                                  After
=============================== ======================================= =======================================
Step cap in the low phase       50 ps                                   200 ps
Forced steps start              0.25 ns before the edge                 60 ps before the edge, 10 ps ahead of
                                                                        the clock's ramp
Forcing sine                    50 GHz, steps near 2 ps                 40 GHz, steps near 2.5 ps
Operating point                 direct Newton iteration, which fails    ``noopiter``: gmin stepping at once
                                on these decks, then gmin stepping
Fine seeds (jitter sensitivity) forced to 1.5 ns after the edge, run    forced until 0.35 ns after t8 rises,
                                again when t8 came later                as in a burst
Slew runs (jitter)              forced to the end of the run            forced until 0.35 ns after t8 rises
taps                            forced from 7.913 ns to the end         forced from 8.103 ns until 0.1 ns
                                                                        after t5 falls
function, falling edges         damped sine from 0.25 ns before         ngspice's own step control
function, rising edges          damped sine from 0.25 ns before         damped sine from 60 ps before
Trim at a range end             steps along the seed curve until        stops when the peak lies beyond the
                                vctrl gives nothing                     channel on the side that vctrl cannot
                                                                        reach (``burst.out_of_reach``)
=============================== ======================================= =======================================

Each change on that burst deck, run alone with ``ngspice -b`` in the run folder of the burst_ch5
run at tt of commit e13b26b, one change added per row. The net charge is that of the whole run,
against 677 fC of absolute charge in the window. The user CPU is the mean of two runs, taken in
turn with the deck of the first row in one slot of the shared machine (a third pair overlapped
the start of a sign-off run and is left out):

================================== ====== ========== ========== ========= ======== ======== ===========
Deck                               Points Iterations fc (MHz)   bw10      vpp (mV) low band net charge
                                                                (MHz)              (dB)     (fC)
================================== ====== ========== ========== ========= ======== ======== ===========
as run, 18.38 s                    1036   4730       6487.010   4499.83   336.608  21.657   -1.110
200 ps cap in the low phase        891    4447       6486.805   4499.67   336.555  21.651   -1.044
forced from 60 ps before the edge  840    4273       6487.262   4499.66   336.649  21.661   -0.957
noopiter                           840    4175       6487.091   4499.99   336.653  21.666   -0.989
40 GHz forcing, 13.78 s            735    3696       6485.744   4498.28   336.471  21.638   -0.947
================================== ====== ========== ========== ========= ======== ======== ===========

The peak moved by -0.020 % in all, the bandwidth by -0.035 %, the swing by -0.04 % and the run's
net charge by 0.02 % of the absolute charge, against the 0.1 % trim and 1 % settle tolerances.
The forcing frequency was chosen from the same deck with the low-phase cap and the later start in
it, before ``noopiter``: against 50 GHz, 40 GHz moved the peak by -0.021 % (3822 iterations), 33
GHz by -0.042 % (3509), 25 GHz by -0.10 % (3130), and no forcing by -0.41 % (2620),
so 40 GHz is the lowest that keeps the peak well inside the trim tolerance. The largest step in
its forced stretch was 3.9 ps, under the 5 ps that `burst.forced_until` takes as the end of
forcing. Ending the forced steps 0.25 or 0.2 ns after t8 in place of 0.35 ns saved 4.5 and 7 %
of the iterations and moved the peak by 0.002 and 0.004 %. The 0.35 ns tail was kept, since the
shorter ones were tried at tt only. KLU in place of the default sparse
solver gave the same iterations at the same time, because the device models take the time, not
the matrix.

The seed deck of the same run (code 2 at vctrl 0.1 and 1.1 V) went from 3597 to 2910 iterations
and from 14.97 to 12.00 s of user CPU (the same pairs) with the 200 ps cap and ``noopiter``. The mean stage
delay at 0.1 V moved from 60.5857 to 60.5893 ps and the skew not at all. A 500 ps cap moved the
skew by 0.07 ps, because the slow nodes of the low phase then settle less exactly, so 200 ps was
kept. The operating point with ``noopiter`` gave the same seeds to 0.0002 ps.

The stop at a range end saves the second burst at a code whose fast end is short of the channel.
Channel 9 at tt tries code 2 first (its seeded range reaches the channel within the 3 % that
`burst.candidates` allows), and its burst at vctrl 0.1 V peaks at 7487 MHz. The search used to
step to 0.206 V along the seed curve (7485 MHz) before moving to code 1. The result of the search
is the same, with one burst fewer in every burst_ch9 and drive run at tt.

The bench figures at tt before (the runs of the first table, commit e13b26b) and after (the tt
runs of ``signoff run -j 3 signoff/revel.toml`` at commit 675c0bf), with the time points of
all of the bench's decks in that run:

================================== ============ ============
Figure at tt                       Before       After
================================== ============ ============
burst_ch5 fc_mhz, trim_error_pct   6487.01,     6488.44,
                                   0.0399       0.0178
burst_ch5 code, vctrl              2, 0.8650    2, 0.8640
burst_ch5 bw10_mhz                 4499.8       4500.3
burst_ch5 vpp_mv                   336.6        336.2
burst_ch5 low_band_db              21.66        21.64
burst_ch5 low_band_first_db        21.66        21.64
burst_ch5 low_band_first_idle_low  20.77        20.78
burst_ch5 settle_residual_pct      0.164        0.139
burst_ch5 time points              8628         6261
burst_ch9 fc_mhz, trim_error_pct   7983.37,     7983.32,
                                   0.0479       0.0485
burst_ch9 code, vctrl              1, 0.7837    1, 0.7829
burst_ch9 vpp_mv                   307.1        306.8
burst_ch9 low_band_db              25.64        25.75
burst_ch9 low_band_first_db        26.50        26.40
burst_ch9 settle_residual_pct      0.255        0.189
burst_ch9 power_uw                 197.43       197.39
burst_ch9 bursts, time points      8, 11578     7, 7480
tuning fc_code0_v01_mhz            10726.0      10719.2
tuning fc_code2_v01_mhz            7487.3       7485.0
tuning fc_code7_v11_mhz            3523.7       3523.7
tuning ch5_bracket_pct             9.04         9.05
tuning ch9_bracket_pct             12.60        12.56
tuning time points                 17911        12876
jitter jitter_ps                   0.2501       0.2499
jitter time points (transients)    15482        9976
function rise vpp_mv, 3 bursts     305.3, 305.3 304.9, 305.3
                                   304.9        304.8
function fall vpp_mv, 3 edges      7.18, 7.30,  7.19, 7.32,
                                   7.32         7.30
function code, vctrl, fc_error_pct 1, 0.7507,   1, 0.7501,
                                   1.28         1.26
function time points of a run      3079, 3161   1818, 1814
model fc_error_pct                 0.744        0.716
model vpp_error_pct                8.88         8.54
model time points                  31239        24366
taps tap_delay_ps, samples 1 and 2 86.4896,     86.4973,
                                   87.7694      87.7694
taps time points of a sample       915, 930     597, 601
================================== ============ ============

The largest move of a peak is at code 0 and vctrl 0.1 V in the tuning bench, -0.063 %, where the
burst is fastest (10.7 GHz) and 2.5 ps steps give the fewest samples a period. Every other fc
moved by less than 0.04 %, and each burst bench still lands inside its trim tolerance. The settled
low band of channel 9 moved by +0.11 dB and its first burst by -0.10 dB, and every other figure
by less. The function bench's falling edges, now without forcing, give their residue within
0.02 mV of the forced runs.

These were looked at and not changed:

* Mismatch samples and crossings starting from the nominal run's working point. A sample runs
  as a process of its own with its mismatch in every deck, benches share no results, and a
  working point read from a committed table would choose the code outside the seeds. Each sample
  and crossing still seeds and searches for itself.
* Shorter or fewer block runs of the model bench. Only 226 of the 18,098 time points of the 36
  block runs at tt lay more than 2 ns after the edge, where a shorter run would end, and the 36
  runs already share one deck. Each of them feeds the fit or the parameter file.
* Batching the bursts whose points are known in advance (the tuning bench's 16, the model bench's
  8, the drive bench's 3) into one deck each. That saves the 2.0 s that every deck spends reading
  the extracted core, about 260 s in one sign-off run, and is left for later.

The whole sign-off run, ``signoff run -j 3 --out DIR signoff/revel.toml`` at commit 675c0bf
with the shell's ``times`` around it as ``.ci/run`` counts, took 11,950 s of CPU (11,877 s user
and 73 s system) in 4161 s of wall time. It ended SIGNOFF OPEN, with every failing row on
``signoff/pending`` and the three faults caught. The machine was shared with other work at a load
near its eight threads, where one deck's CPU varied by a fifth from run to run, so this total
does not compare with the 12,186 s of the clean-clone CI run at 3ce7d3a, and no run of the
earlier commit was made under the same load. From the time points above (27 % fewer over the
benches, weighted by their CPU) and the iterations and CPU of the paired decks, the cuts save
about a fifth of the CPU. The estimate for CI is about 9,600 s for ``signoff/revel.toml`` and
10,300 s with the 694 s of ``signoff/pulse_core.toml``, which is not yet under 10,000 s.

The middle point is now seeded at codes 0, 1 and 7 alone, and the other codes' delays there are
interpolated in code (`burst.middle_estimates`). Each code adds one trim unit, so the delay is
nearly linear in code, and on the burst_ch5 seeds of the run above the interpolation lay within
0.81 % of every code's own seed at all five corners (1.82 % with codes 0, 3 and 7). The code
nearest each target by these estimates, and any code within the margin of a target's window, is
then seeded at every point, so `burst.candidates` sees real seeds of every code it ranks, as
before. With the drawn core's seeds at all five corners the candidates equal those of a full
table for channel 5, channel 9 and both (tests/test_burst.py). burst_ch5 at tt then took 12 seed
transients in place of 14 and gave the same working point and figures to the last digit (code 2
at vctrl 0.864 V, 6488.4 MHz, 336.2 mV, 21.64 dB, settle residual 0.139 %; ``signoff sim -j 1
signoff/revel.toml burst_ch5 --corner tt --samples 0 --at temp=27 --at vdd=1.2`` at commit
ca3e320, against the run above). The function bench seeds the same way and took 8 seed
transients in place of 12, with 0.52 % at code 1 and vctrl 0.7678 V at tt (the same command with
function, at ca3e320).

With the middle-point seeds below as well, the clean-clone ``.ci/run`` at commit ca3e320 (empty
HOME, a quiet machine with eight threads) printed 713 s of simulation CPU for
``signoff/pulse_core.toml`` and 8361 s for ``signoff/revel.toml``, 9074 s in all, against 12,880 s
at 3ce7d3a, and took 23 minutes from start to end. Every row, corner, sample and fault ran, and no
row changed between met and missed against the run at 3ce7d3a. The clean-clone run at 67ff1be, an
hour later with the same run folders (17 burst_ch5, 7 burst_ch9, 6 tuning, 6 jitter, 6 function, 5
model, 2 drive and 30 taps runs, and the faults), printed 837 s and 9499 s, 10,336 s in all, in 26
minutes. No commit between them changed a deck, so the machine's load moved the total by about
14 %, and the total is not yet safely under 10,000 s. The README's table of results gives the
figures of the later run. A cut of a sixth more is needed for margin; one ngspice session kept open
per bench run (below) is the largest one known.

The largest parts left are fixed costs of each deck. Reading and expanding the extracted core
takes 2.0 s in each of the 594 decks of a sign-off run (about 1,200 s), and each transient's
operating point about 0.4 s. One ngspice session kept open for each `burst.Runner`, fed one burst
at a time, would pay the first once per bench run.

Stack edges at ss
-----------------

On the kept core the spectral peak of code 0 at vctrl 0.1 V at ss lies at 0.923 of the taps' rate
(drive code 3), where channel 9 would want it higher. Edited copies of the extracted core of the
tuning bench's run at ss (the clean-clone CI run at ca3e320, burst_01: code 0, vctrl 0.1 V, pad at
rest) had the widths of the gates on every tap buffer's middle node (the base second gate and both
boost gates) or of the first inverters scaled, with their junction areas, and the deck was run
again:

============================================ ======== ========= ======= ======== ==========
Edited core                                  fc (MHz) delay (ps) ratio   mV pp    low band
============================================ ======== ========= ======= ======== ==========
as drawn                                     6951.5   66.38     0.9229  250.3    16.26
gates on the middle node x1.5                6769.4   66.08     0.8946  264.8    19.53
gates on the middle node x2                  6452.4   65.83     0.8495  258.3    14.40
first inverters and those gates x1.5         6704.6   70.70     0.9480  306.9    23.81
============================================ ======== ========= ======= ======== ==========

Stronger gates on the stacks pull the peak lower, not higher. The ratio rose only where the first
inverters grew with them, and those load the taps and slow the line by 6.5 %. Sharper stack edges
buy no channel 9 reach at ss on this core. The ratio of the light tap's core (0.84 with the
section) is a different matter: there the shared stage lags the taps (fourth trim bit at the slow
corner, below).

Fourth trim bit, drawn
----------------------

The light tap is drawn again with the balanced buffer sizes of the edited cores (input inverters
of 0.75/0.75 um on even taps and 0.35/1.15 um on odd taps, drivers of 0.3/1.2 and 0.6/0.5 um, the
shared stage at 0.7 of its width), and every sci_stage is scaled to 0.75: inverter, pass gates, MOS
capacitors and trim switches in width, the MIM units in area (3.22 um square). A pin trim3 enables
a fast section beside every stage inverter (xsn and xsp), whose sources reach the rails through
switches (xswn on trim3, xswp on trim3b). xinvert3, one drive_inverter in pulse_core, makes
trim3b. In the first builds every bench except core_delay held trim3 low, and the searches over
sixteen codes came later (below).

In each slice the section stands between the stage inverter and the tap riser, with its gate bars
on the inverter's and its drains on the inverter's drain straps, which pass over it to the riser.
The switches take the slice's right end, past the pass gates' and keepers' straps, and the source
nodes run there on metal4. trim3 and trim3b are metal4 tracks above trim2, and xinvert3 sits in
the dummy slice's input column. The input replica on t8 carries a section and switches too, so
that t8 sees every other tap's load in both states.

Final sizes (w in um, l 0.13 um):

========================= ====== ====== ===========================================
Device                    NMOS   PMOS   Fingers (NMOS, PMOS)
========================= ====== ====== ===========================================
stage inverter            4.05   7.06   2, 2
fast section              3.25   5.7    2, 2
section switches          12     24     4, 6
xinvert3                  0.3    0.6    1, 1
========================= ====== ====== ===========================================

Mean stage delay from core_delay on the extracted core, ``signoff sim -j 1 signoff/pulse_core.toml
core_delay --samples 0`` at commit 27632fb with ``--out /work/runs/trim3/a3_CORNER``, at ss
(1.08 V, -20 C), ss at 85 C, tt (1.2 V, 27 C) and ff (1.32 V, -20 C). The fast end is code 0 with
trim3 high at vctrl 0.1 V, the slow end code 7 with trim3 low at vctrl 1.1 V, and the two inner
ends are code 7 with trim3 high at vctrl 1.1 V and code 0 with trim3 low at vctrl 0.1 V:

=========================== ======== ======== ======== ========
Figure (ps)                 ss       ss 85 C  tt       ff
=========================== ======== ======== ======== ========
delay_fast_ps               54.20    54.58    34.07    22.77
delay_slow_ps               249.12   254.39   147.79   90.93
fast_set_slowest_ps         147.34   149.20   86.25    52.64
slow_set_fastest_ps         86.88    87.01    53.90    35.68
=========================== ======== ======== ======== ========

The ss runs were stopped after their first figure to free the machine, and the rest of both ss
columns comes from ``signoff run -j 2 --out /work/runs/trim3/final_pulse_core
signoff/pulse_core.toml`` at commit f3bdfb1, whose netlists and layout script are those of 27632fb
and which repeated every figure of the table. Code 0 with trim3 high meets the 55 ps design target at ss and at ss
85 C, and code 7 with trim3 low keeps 90.93 ps at ff. At tt the fast set's slowest setting (86.25
ps) lies well above the slow set's fastest (53.90 ps), so the sixteen codes overlap.

burst_ch9 at tt with trim3 low (``signoff sim -j 1 --out /work/runs/trim3/a3_burst_ch9_tt
signoff/revel.toml burst_ch9 --corner tt --samples 0 --at temp=27 --at vdd=1.2``, commit 27632fb)
took code 0 at vctrl 0.5533 V:

================================== ========== ==========
Figure                             27632fb    e13b26b
================================== ========== ==========
power_uw                           188.24     197.44
vpp_mv                             301.4      307.1
low_band_db                        22.07      25.65
low_band_first_db                  16.57      26.51
net_charge_first_pct               -11.02     +1.78
net_charge_pct (settled)           -3.28
================================== ========== ==========

Power falls by 9.2 uW and the swing holds, but the first burst carries -11.0 % net charge, far
outside the 5 % of the frequency plan, and its low band falls to 16.57 dB. The buffer sizes were
balanced on edited cores at code 1 and vctrl 0.68 V, with estimated gate wiring and no section.
The drawn core runs channel 9 at code 0 and vctrl 0.55 V, and the disabled sections' gates on
every tap slow the tap edges. Negative charge means that the NMOS stacks' pulses are the longer, so
the odd taps' buffers are now late against the even taps'. About 6 ps is to be taken out, and
the edited cores showed the odd drivers' NMOS to move it by 4.7 ps per 0.1 um, so the next step
is that device at about 0.75 um, with burst_ch9 at tt and the first-burst rows at the corners run
again. That has not been run.

Extracted tap wiring at commit 27632fb, each the sum of every capacitor on the net in the extracted
netlist of the tt run above (``/work/runs/trim3/a3_tt``):

===== ======== ==================================================================================
Tap   fF       Main neighbours
===== ======== ==================================================================================
t0    9.97     vss 4.87, vdd 2.35, t1 0.41, vctrl 0.24, the buffer's sense node 0.20, trim3b 0.18
t1    17.25    vss 6.31, vdd 3.41, mirror_node 0.88, section_p 0.86, bottom plates 0.67 to 0.73
t2    17.25    as t1
t3    17.25    as t1
t4    17.24    as t1, with section_n 0.53, cnode 0.51, each neighbouring tap 0.41
t5    17.25    as t1
t6    17.24    as t1
t7    17.25    as t1
t8    17.26    as t1, vss 6.42
===== ======== ==================================================================================

Every tap t1 to t8 carries 17.25 fF, 1.95 fF over the 15.31 fF of the light tap drawn without
sections, and far from the 9 fF of the plan. Most of the increase is the section itself: its drain
stripe lies between its own source stripes, which couples 0.86 fF (PMOS) and 0.53 fF (NMOS) to
its source nodes, and the inverter's drain straps cross it on metal2 over its sources. Against
that, the smaller stage and plates took 0.23 fF off mirror_node and 0.4 fF off the bottom plates.
The core_delay runs above include this wiring.

Attempts, each on the extracted core:

1. Commit 5dc993e, section 2.5/4.4 um with switches of 3.6/8 um beside it (``--out
   /work/runs/trim3/a1_CORNER``): 18.05 fF a tap, delay_fast_ps 61.10 at ss and 61.46 at ss
   85 C, delay_slow_ps 89.92 at ff. With trim3 low code 0 gave 84.83 ps at ss, against 66.82 ps
   for the modelled section, because the drawn section's gates load the tap in both states and
   its source nodes follow the tap through its channel. The switches, at 1.4 to 1.8 times the
   section, left it about 0.4 of the inverter's drive.
2. Edited copies of that extraction at ss (code 0, trim3 high, vctrl 0.1 V; section and switch
   widths scaled with their junctions, and in one the tap wiring): switches twice as wide 57.70 ps;
   with the section at 1.3 as well 56.71 ps, and 54.88 ps with the tap wiring at 0.85; switches
   three times as wide and the section at 1.3 54.85 ps, at 1.6 53.84 ps; section at 1.0 with
   switches four times as wide 55.70 ps. The switches' widths cost no dynamic power, since their
   gates are static and a disabled source node moves only through the section.
3. Switches at the row end, section still 2.5/4.4 um (uncommitted build, ``signoff extract``):
   17.03 fF a tap, from 18.05 fF, since no tap strap crosses the switches any more.
4. Commit 27632fb: the sizes of the table above, 17.25 fF a tap and the figures above. This is
   the build kept.

Failures met on the way:

* DRC M2.b at the section's drain: a 0.2 um join from its strap to the inverter's strap left
  notches of 0.09 um. The join is now as wide as the strap (0.4 um).
* DRC M3.b at the tap riser: with the stage at 0.75 the inverter's and the pass gate's straps
  landed 0.59 um apart, each with its own via pad. Straps closer than 0.61 um now share one via.
* DRC M2.e between the switch's source strap and the inverter's strap above it, 0.2375 um apart
  over more than 1 um. The switch took a shorter finger, and later the row end.
* LVS: the replica slice's section nodes were shorted to vss. mirror_bias's resistors reach back
  over the replica slice, and the ground riser of its level resistor ran through the replica's
  switch column. mirror_bias moved 5.5 um to the right.
* core_delay printed an overlap figure from vectors of an earlier plot, which ngspice drops at
  reset ("no such variable"), and every figure of the run was lost. The deck prints the two inner
  ends and the comparison is read from them.

The faults check of the ``signoff run`` at f3bdfb1 above caught t0_route_short by LVS (t0 lacks
three NMOS and three PMOS gates, those of xstage1's inverter and section and of xbuffer0's input
inverter). That commit carried a trim fault of one unit in place of the two-unit fault, which was
not run on this core, and the trim fault is again the two-unit one. DRC, LVS and the three rows
passed in that run. It failed only on the pending row of stage_delay_fast, which the row no longer
needs and which was removed afterwards.

First burst's balance on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap buffer sizes above came from edited cores at code 1 and vctrl 0.68 V, with estimated gate
wiring and no section. On the drawn core channel 9 runs at code 0 and vctrl 0.55 V, and the
disabled sections load every tap, so the odd taps' buffers arrived about 6 ps late against the
even taps'. The first burst then carried -11.0 % net charge and its low band fell to 16.57 dB. The
sizes were chosen again on edited copies of the extracted core of each build: the widths of the
input inverters and drivers were changed in the run folder's cells.spice (junction areas scaled
and perimeters adjusted with them), and one burst deck of that run was run again with the run's
header at the run's code and vctrl. The edited netlists and their scripts are kept in
``/work/runs/balance/edit`` and not in the project. Every figure of the builds below comes from
``signoff sim -j 1 --out /work/runs/balance/BUILD_CHANNEL_CORNER signoff/revel.toml burst_CHANNEL
--corner CORNER --samples 0 --at temp=27 --at vdd=1.2`` on the ``make layout`` build of the commit
named. LVS of each build passed (``signoff run signoff/pulse_core.toml --only lvs``), and DRC
and LVS of a7cfe0f passed with ``--only drc,lvs``.

Tap buffer sizes (w in um, l 0.13 um, one finger each), NMOS/PMOS:

========================= ============ ============
Device                    Before       Kept
========================= ============ ============
even taps' input inverter 0.75/0.75    0.85/0.75
even taps' driver         0.3/1.2      0.3/1.03
odd taps' input inverter  0.35/1.15    0.45/1.05
odd taps' driver          0.6/0.5      0.72/0.5
========================= ============ ============

The net charge of the first burst is steep in these sizes. On channel 9 at tt each 10 nm of the
odd taps' driver NMOS moves it by about 1.5 %, and 50 nm of the even taps' driver PMOS by about
6 %. The odd taps' input inverter at 0.45/1.05 um leaves less charge on the pad after the falling
clock edge (15.9 fC against 18.4 fC before the burst window), and since the settled burst carries
that charge back, its net charge falls from -5.2 % to -3.3 % and the settled low band rises from
22.89 to 25.17 dB. The even taps' wider input NMOS and narrower driver PMOS put more of their
buffers' delay on PMOS stages, which offsets the delay line's rise-fall skew (-9.6 ps at sf and
+4.4 ps at fs on channel 9). Between tt and sf the first burst's net charge on channel 9 then
moves by -0.05 % in place of +3.03 %, and between tt and fs by -0.38 % in place of -3.19 %.

Drawn builds, burst_ch9 at tt (net charge in % of the burst's absolute charge, low band in dB):

=========== ======= ====== ======= ====== ======= ====== =====
Commit      net 1st low    idle    low    net     uW     mV pp
                    first  low     set    set
=========== ======= ====== ======= ====== ======= ====== =====
27632fb     -11.02  16.57  16.60   22.07  -3.28   188.24 301.4
03e653c     +0.48   25.00  24.59   22.89  -5.17   187.92 293.5
e80d209     +2.33   25.72  25.22   25.17  -3.28   188.21 292.3
a7cfe0f     +3.77   25.22  25.99   24.87  -4.14   187.59 288.8
=========== ======= ====== ======= ====== ======= ====== =====

27632fb is the run ``/work/runs/trim3/a3_burst_ch9_tt`` of the section above. 03e653c takes the
odd taps' driver NMOS to 0.66 um, e80d209 the odd taps' input inverter to 0.45/1.05 um with
their driver NMOS at 0.75 um, and a7cfe0f has the sizes kept.

First-burst and settled figures of a7cfe0f at each corner run, with the figures before these
changes (the drawn core of e13b26b) in parentheses:

====================== =============== =============== =============== ========
Channel, corner        low first       idle low first  low settled     net 1st
====================== =============== =============== =============== ========
9, tt                  25.22 (26.50)   25.99 (26.26)   24.87 (25.69)   +3.77
9, sf                  24.57 (23.62)   24.21 (24.89)   24.84 (25.83)   +3.72
9, fs                  23.74 (24.03)   23.98 (22.75)   22.43 (23.27)   +3.40
5, tt                  20.76 (21.69)   20.15 (20.79)   20.84 (21.69)   -5.05
5, sf                  20.64 (22.26)   20.03 (21.97)   20.64 (22.15)   -3.15
5, fs                  19.40 (21.36)   18.75 (20.28)   20.87 (21.76)   -7.40
5, ss                  17.56 (19.49)   18.03 (20.60)   21.00 (23.32)   +9.25
====================== =============== =============== =============== ========

Power on channel 9 at tt is 187.59 uW against 197.44 uW before, and the swing 288.8 mV. The ss
rows ran at 1.08 V and -20 C (``--corner ss --at temp=-20 --at vdd=1.08``). There channel 5 took
code 9 at vctrl 0.7126 V with 208.0 mV, and channel 9 reached no code (code 8 at vctrl 0.1 V,
7.74 % off the channel, +18.8 % net charge and 11.26 dB in the first burst), as before these
changes. Channel 5's first burst spans -7.40 % (fs) to +9.25 % (ss) of net charge against
-5.66 % to +7.63 % before, so a shift of the whole balance gains at one corner what it loses at
the other. Channel 5 sits 6 to 10 % of net charge below channel 9 at every size tried,
where it sat 3.9 % below before (-2.18 % at code 2 against +1.77 % at code 1). The burst
benches run channel 5 at code 1 and vctrl 0.75 V and channel 9 at code 0 and vctrl 0.55 V, and
the delay line's rise-fall skew there is -4.5 ps and -2.9 ps (-3.2 ps and -3.1 ps before, at
codes 2 and 1). Every buffer size moves channel 9 by 1.1 to 1.5 times what it moves channel 5,
so no buffer size centres both. On an edited copy of a7cfe0f's core the even taps' input at
0.75/0.75 um, their driver PMOS at 1.0 um and the odd taps' driver NMOS at 0.65 um give channel 5
+0.24 % (21.44 dB) at tt and -1.63 % (21.23 dB) at fs, but channel 9 +9.75 % (17.58 dB) at tt. The
first bursts on channel 5 at fs (19.40 and 18.75 dB) and at ss (17.56 and 18.03 dB) therefore
miss the 20 dB of low_band_first_ch5 and low_band_first_idle_low_ch5, and the figures before these changes are not
held on channel 5 or on channel 9 at tt. This stays open until the stage's skew at channel 5's
code is matched to channel 9's.

Edited copies of each build's extracted core, one burst deck each: channel 9 at tt (code 0,
vctrl 0.5533 V on 27632fb, 0.5536 V on 03e653c, 0.5545 V on e80d209, 0.5452 V on a7cfe0f),
channel 9 at sf (code 0, vctrl 0.6205 V), channel 5 at tt (code 1, vctrl 0.7518 V on 03e653c,
0.7479 V on a7cfe0f) and channel 5 at fs (code 1, vctrl 0.6927 V on e80d209, 0.6877 V on a7cfe0f).
Each gives the net charge in % and the low band in dB, with the charge before the burst window in
fC where it was compared. The decks were not trimmed again, so the peak may move a little:

========= ============================================== ================ ================ =============
Core      Change (w in um)                               9, tt            5, tt or fs      9, sf
========= ============================================== ================ ================ =============
27632fb   odd driver NMOS 0.65                           -1.13, 24.43
27632fb   odd driver NMOS 0.66                           +0.65, 25.07
27632fb   odd driver NMOS 0.67                           +2.38, 25.66
27632fb   odd driver NMOS 0.70                           +7.32, 20.11
27632fb   odd driver NMOS 0.75                           +14.59, 14.05
27632fb   odd driver NMOS 0.85                           +26.35, 8.74
03e653c   none (18.38 fC)                                +0.48, 25.00     tt -5.49, 20.64
03e653c   even input 0.65/0.9 (21.38 fC)                 +20.05, 11.22    tt +9.94, 17.47
03e653c   even input 0.85/0.65 (16.51 fC)                -14.13, 14.39    tt -16.90, 12.90
03e653c   odd input 0.45/1.05 (15.58 fC)                 -11.37, 16.29    tt -14.36, 14.33
03e653c   even input 0.85/0.65, odd driver NMOS 0.75     -0.35, 24.84     tt -7.28, 20.20
03e653c   odd driver NMOS 0.68                           +3.89, 25.20     tt -3.06, 20.97
03e653c   odd input 0.45/1.05, odd driver NMOS 0.74      +1.04, 25.29     tt -5.65, 20.65
03e653c   odd input 0.45/1.05, odd driver NMOS 0.75      +2.39, 25.77     tt -4.69, 20.79
03e653c   odd input 0.55/0.95, odd driver NMOS 0.84      -1.16, 24.59
          (14.76 fC)
e80d209   none                                           +2.33, 25.72     fs -8.94, 18.16  +5.36, 22.87
e80d209   odd driver NMOS 0.78                                            fs -6.46, 20.16  +9.59, 17.80
e80d209   odd driver NMOS 0.81                                            fs -4.15, 20.83
e80d209   even driver PMOS 0.8, odd driver NMOS 0.66     +46.35, 3.24     fs +28.29, 7.92  +41.28, 4.55
e80d209   even input NMOS 0.85, even driver PMOS 1.1,    -4.85, 22.31     fs -13.77, 14.71 -4.02, 23.18
          odd driver NMOS 0.72
e80d209   even input NMOS 0.85, even driver PMOS 1.05,   +1.21, 25.67     fs -9.23, 17.96  +1.39, 24.18
          odd driver NMOS 0.72
a7cfe0f   even input 0.75/0.75, even driver PMOS 1.0,    +9.75, 17.58     tt +0.24, 21.44
          odd driver NMOS 0.65                                            fs -1.63, 21.23
========= ============================================== ================ ================ =============

Moving the shared stage's fast device of t7 and t8 to 0.8 of its width on e80d209's core, so
that the envelope's last two segments match e13b26b's to within 0.4 ps, gave +1.70 % and 25.57 dB on
channel 9 at tt against 25.72 dB unedited. The segment timing is therefore not what keeps the
first burst about 0.8 dB under e13b26b's at equal net charge.

Failures met on the way:

* 03e653c balanced the first burst on channel 9 at tt (+0.48 %), but the settled low band stayed
  at 22.89 dB, because the falling clock edge left 18.4 fC on the pad and the settled burst
  carried -5.2 % to return it. The odd taps' input inverter at 0.45/1.05 um leaves 15.9 fC, and
  e80d209 settles at -3.3 % and 25.17 dB.
* e80d209 moved the first burst on channel 9 by +3.0 % from tt to sf (22.87 dB), and on channel 5
  at fs it carried -8.9 % (18.16 dB), because the delay line's skew at sf and fs was left to the
  buffers, whose delays rested on their NMOS and PMOS stages alike. a7cfe0f puts more of the even
  taps' delay on PMOS stages, and channel 9 then moves by less than 0.4 % between corners.
* a7cfe0f still leaves the first bursts on channel 5 at fs and ss under 20 dB (above), and no tap
  buffer size was found that keeps both channels.

Fourth trim bit at the slow corner, and why it was not kept
-----------------------------------------------------------

The trim searches were extended to sixteen codes for this core (branch section-search, merged at
8138ea6). Codes 8 to 15 are codes 0 to 7 with trim3 high. A search seeds codes 0 to 7 first and
seeds the codes with the section only when a channel lies within 5 % of the fastest seeded code
or beyond it, and among the codes that bracket a channel it takes those without the section
first, since the section adds supply current. The tuning bench runs the codes with the section
where channel 9 lies less than 5 % inside the others.

At ss the core of 8138ea6 gave these figures (``signoff sim -j 1 signoff/revel.toml tuning`` and
``burst_ch9``, ``--corner ss --samples 0 --at temp=-20 --at vdd=1.08``, at 8138ea6, with the tap
buffers as drawn there):

================================= =============================================================
Figure                            ss
================================= =============================================================
code 0, vctrl 0.1 and 1.1 V       5232.9 and 4124.4 MHz (peak ratio 0.9083)
codes 3 to 7                      no burst at vctrl 1.1 V; code 2 gives 3724.0 MHz at 0.1 V
code 8, vctrl 0.1 and 1.1 V       7449.6 and 6480.8 MHz
ch5_bracket_pct                   4.62 (code 9), 7.13 on the core of 3ce7d3a
ch9_bracket_pct                   -6.73, -12.96 on the core of 3ce7d3a
burst_ch9                         code 8 at vctrl 0.1 V: 7398.2 MHz, 181.5 mV, low band 13.31 dB,
                                  first burst 11.82 dB at -15.71 % net charge
================================= =============================================================

Codes 0 to 7 no longer reach channel 5 at ss, because the disabled sections still load every
tap (86.88 ps at code 0 and vctrl 0.1 V, against 66.82 ps for the modelled section), so both
channels need the section there. Channel 9 misses by 6.7 % although code 8 gives 56.94 ps of
mean stage delay in its seed run. Its spectral peak lies at 0.84 of 1/(2 x mean stage delay),
against 0.908 at code 0. In the burst the taps cross 53 to 57 ps apart, while the port's zero
crossings lie 61 to 80 ps apart: the stacks' gate edges, which now come through the small driver
and the shared stage at 0.7, lag and smear at ss.

Edited copies of that run's extracted core, with the widths of both devices of every tap
buffer's driver and shared stage scaled (junction areas with them), rerun on its last burst deck
(code 8, vctrl 0.1 V, pad offset -78.52 mV):

=================================== ========== ======= ========= ===========
Driver and shared stage widths      fc (MHz)   mV pp   low band  net charge
=================================== ========== ======= ========= ===========
as drawn                            7398.2     181.5   13.31     -6.90 %
driver x2                           7539.0     185.5   18.07     +2.65 %
shared x1.43 (its size before the   7901.4     204.8   17.09     -1.61 %
light tap)
shared x1.7                         8045.5     212.0   18.65     +0.03 %
shared x2                           8124.6     216.9   19.62     +0.83 %
driver x1.2, shared x1.7            8102.6     214.9   20.54     +6.68 %
driver x2, shared x1.43             8061.6     211.2   15.25     +12.06 %
driver x1.5, shared x2              8259.8     222.8   13.37     +15.26 %
driver x2, shared x2                8321.7     225.6   10.97     +20.06 %
=================================== ========== ======= ========= ===========

The shared stage sets the reach. At twice its drawn width code 8 peaks 1.7 % above channel 9.
The same edit on the channel 9 run at tt of the balanced sizes (branch balance, code 0 at vctrl
0.5545 V) moved the peak by +1.8 %, the first burst's net charge from +2.33 to +17.41 % and the
run's supply energy by +187 fJ, about +11.7 uW at 62.4 MHz on a bench figure near 188 uW, so
the IP would draw about 200 uW at tt once rebalanced. With the first-burst figures of the
balanced sizes (channel 5 at tt 20.76 dB, at fs 19.40 dB and at ss 17.56 dB, against 21.69,
21.36 and 19.49 dB on the drawn core) and the trim fault not run on this core, the fourth trim
bit was not kept. The
netlist and layout script are again those of 693fb25, and the commits stay in the history.

A section whose disabled state leaves the tap less loaded may keep codes 0 to 7 nearer the
modelled section's reach and leave channel 5 at ss to them. Gated section inputs are one way;
switches between the section's drains and the tap would put their own wide junctions on the tap.
Neither was simulated. The tap wiring of 17.25 fF per tap, against the 9 fF
of the plan, needs the new floorplan described under light tap, drawn and not kept.

# Revel

Revel is an impulse-radio UWB pulse generator, hard IP for IHP SG13G2 built from sg13_lv MOS at
1.2 V. Each rising edge of the 62.4 MHz pulse-repetition clock launches one bipolar burst of eight
half-cycles with a Gaussian envelope, centred on channel 5 (6489.6 MHz) or channel 9 (7987.2 MHz).
Each half-cycle lasts one stage delay of a shunt-capacitor inverter delay line. Three static trim
pins select a coarse delay and the analog input vctrl tunes it finely.

```
 clk ---> clock_rx --t0--> pulse_core (drawn) ---------------------------------------+
                           sci_stage x8, input replica on t8, taps t0 .. t8           |
 vctrl -> ctrl_filter ---> one mirror_bias for every stage's falling-edge branch     |
 trim2..0 ---------------> tap buffers, up skew on even taps, down skew on odd taps  |
 drive1..0 --------------> boost gates after each tap buffer's first inverter        |
                           NMOS stacks on even tap pairs, PMOS stacks on odd pairs,  |
                           Gaussian taper, all on the pad bus                        |
                                                                                     |
                      pad_bias (2 x rhigh) ------------------------------------- pad --> 100 fF, 0.5 nH, 100 pF, 50 ohm port
```

A rising clock edge runs down the delay line. Even taps rise and odd taps fall, one stage delay
apart. An NMOS stack on taps (e2k, e2k+1) conducts from the rise of the first to the fall of the
second and pulls the pad down for one stage delay; a PMOS stack on (e2k+1, e2k+2) then pulls it up.
The eight stacks alternate, so the pad carries eight half-cycles whose amplitude follows the stack
widths. A falling clock edge runs the line back with the tap pairs in the other order, so no stack
conducts. The tap buffers send the falling clock's edges slowly, to keep the charge that the
stacks' gates couple into the pad small.

Each stage's output reaches a PMOS MOS capacitor through an NMOS pass gate on vctrl, which loads
rising edges, and an NMOS MOS capacitor through a PMOS pass gate on vmirror, which loads falling
edges. mirror_bias sets vmirror from replicas of the two pass gates, so that vctrl moves both edges
alike. The three trim capacitors are MIM plates switched at their bottom plates. A keeper holds
each off plate at its tap while the tap is high, so the first burst after a stop is at speed
whichever level the clock rested at.

The pad is AC-coupled, so between bursts pad_bias holds it near mid-supply, and in steady operation
it settles at the offset where the net charge of a whole clock period is zero.

pulse_core is drawn by `layout/pulse_core.py` from the PDK's device PCells: nine stage slices in
one orientation, each with its tap buffer; under them a row of boost gates fed from each buffer's
first inverter, with the drive inverters at its left end; and under that the stacks along the pad
bus in taper order, each stack's base and boost parts in fixed slots of its span, the boost routes
on metal5 in one shape per tap. Every row of `signoff/revel.toml` simulates its extracted netlist
(capacitance only).

![pulse_core layout](doc/pulse_core_layout.png)

## Results

From `signoff run signoff/revel.toml` at commit 67ff1be, with pulse_core extracted from its layout (capacitance) and clock_rx, ctrl_filter and pad_bias as schematics. Each cell is the figure that its bench printed at the corner of its column; rows ending in _hot run at ss, 1.08 V, 85 C and rows ending in _tt_low at tt, 1.08 V, 85 C.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ch5_bracket | min 0 % | 9.05 | 7.12 | 5.21 | 6.46 | 11.49 |
| ch9_bracket | min 0 % | 12.56 | -12.97 | 7.51 | 10.91 | 9.88 |
| bandwidth_ch5 | min 500 MHz | 4500.3 | 4907.1 | 4221.8 | 4439.5 | 4466.2 |
| bandwidth_ch9 | min 500 MHz | 5653.1 | no value | 5311.7 | 5590.7 | 5700.8 |
| swing_ch5 | min 200 mV | 336.2 | 253.2 | 575.3 | 341.1 | 326.4 |
| swing_ch9 | min 200 mV | 306.8 | no value | 551.4 | 312.4 | 300 |
| low_band_ch5 | min 20 dB | 21.64 | 23.36 | 26.18 | 22.16 | 21.79 |
| low_band_ch9 | min 20 dB | 25.75 | no value | 25.44 | 25.81 | 23.29 |
| low_band_ch5_mismatch | min 20 dB | 18.77 to 24.73 (10 samples) | - | - | - | - |
| power_ch9 | max 200 uW | 197.39 | - | - | - | - |
| jitter | max 0.5 ps | 0.2499 | 0.2606 | 0.2083 | 0.2555 | 0.2605 |
| function_tt | min 6 | 6 | - | - | - | - |
| function | min 6 | 6 | 6 | 6 | 6 | 6 |
| model_fc | max 3 % | 0.716 | 0.513 | 0.568 | 0.789 | 0.573 |
| tap_mismatch | max 1.5 ps (stretch) | sigma 1.508 (30 samples) | - | - | - | - |
| low_band_ch5_stretch | min 30 dB (stretch) | 21.64 | 23.36 | 26.18 | 22.16 | 21.79 |
| low_band_ch9_stretch | min 30 dB (stretch) | 25.75 | no value | 25.44 | 25.81 | 23.29 |
| low_band_first_ch5 | min 20 dB | 21.64 | 19.48 | 26.18 | 22.26 | 21.35 |
| low_band_first_ch9 | min 20 dB | 26.4 | no value | 26.54 | 23.54 | 24.05 |
| low_band_first_idle_low_ch5 | min 20 dB | 20.78 | 20.61 | 25.38 | 21.97 | 20.31 |
| low_band_first_idle_low_ch9 | min 20 dB | 26.22 | no value | 26.9 | 24.79 | 22.76 |
| trim_error_ch5 | max 0.1 % | 0.0178 | 0.0671 | 0.0428 | 0.0569 | 0.0763 |
| trim_error_ch9 | max 0.1 % | 0.0485 | no value | 0.0962 | 0.0237 | 0.0218 |
| settle_residual_ch5 | max 1 % | 0.139 | 0.64 | 0.41 | 0.047 | 0.785 |
| settle_residual_ch9 | max 1 % | 0.189 | no value | 0.082 | 0.162 | 0.011 |
| function_working_point | max 3 % | 0.52 | 13.06 | 0.26 | 0.95 | 0.09 |
| jitter_hot | max 0.5 ps | - | 0.3267 | - | - | - |
| drive0_step | min 10 mV | 43.2 | 25.5 | - | - | - |
| drive1_step | min 18 mV | 82.5 | 49.4 | - | - | - |
| ch5_bracket_hot | min 0 % | - | 4.94 | - | - | - |
| ch9_bracket_hot | min 0 % | - | -14.74 | - | - | - |
| swing_ch5_hot | min 200 mV | - | 238.8 | - | - | - |
| swing_ch9_hot | min 200 mV | - | no value | - | - | - |
| low_band_ch5_hot | min 20 dB | - | 22.9 | - | - | - |
| low_band_ch9_hot | min 20 dB | - | no value | - | - | - |
| low_band_first_ch5_hot | min 20 dB | - | 18.67 | - | - | - |
| low_band_first_ch9_hot | min 20 dB | - | no value | - | - | - |
| function_hot | min 6 | - | 6 | - | - | - |
| swing_ch5_tt_low | min 200 mV | 222 | - | - | - | - |
| swing_ch9_tt_low | min 200 mV | 194 | - | - | - | - |
| bandwidth_ch5_hot | min 500 MHz | - | 4860.1 | - | - | - |
| low_band_first_idle_low_ch5_hot | min 20 dB | - | 19.14 | - | - | - |
| trim_error_ch5_hot | max 0.1 % | - | 0.0632 | - | - | - |
| settle_residual_ch5_hot | max 1 % | - | 0.205 | - | - | - |
| bandwidth_ch9_hot | min 500 MHz | - | no value | - | - | - |
| low_band_first_idle_low_ch9_hot | min 20 dB | - | no value | - | - | - |
| trim_error_ch9_hot | max 0.1 % | - | no value | - | - | - |
| settle_residual_ch9_hot | max 1 % | - | no value | - | - | - |
| function_working_point_hot | max 3 % | - | 14.82 | - | - | - |
| bandwidth_ch5_tt_low | min 500 MHz | 4618.5 | - | - | - | - |
| low_band_ch5_tt_low | min 20 dB | 20.86 | - | - | - | - |
| low_band_first_ch5_tt_low | min 20 dB | 20.69 | - | - | - | - |
| low_band_first_idle_low_ch5_tt_low | min 20 dB | 19.25 | - | - | - | - |
| trim_error_ch5_tt_low | max 0.1 % | 0.0001 | - | - | - | - |
| settle_residual_ch5_tt_low | max 1 % | 0.375 | - | - | - | - |
| bandwidth_ch9_tt_low | min 500 MHz | 5790.8 | - | - | - | - |
| low_band_ch9_tt_low | min 20 dB | 22.58 | - | - | - | - |
| low_band_first_ch9_tt_low | min 20 dB | 16.95 | - | - | - | - |
| low_band_first_idle_low_ch9_tt_low | min 20 dB | 17.29 | - | - | - | - |
| trim_error_ch9_tt_low | max 0.1 % | 0.0639 | - | - | - | - |
| settle_residual_ch9_tt_low | max 1 % | 0.299 | - | - | - | - |
| power_ch9_tt_low | max 200 uW | 140.13 | - | - | - | - |

The table was generated by `doc/results.py` from that run's `spec/values.csv`. signoff labels
these figures "on the schematic" because clock_rx, ctrl_filter and pad_bias are not drawn; every
bench run included pulse_core as extracted by Magic from `build/pulse_core.gds`. The run was the
clean-clone `.ci/run` at 67ff1be with an empty HOME, on a machine with eight threads: 250 s of wall
time and 837 s of simulation CPU for `signoff run signoff/pulse_core.toml`, and 1318 s and 9499 s
for `signoff/revel.toml`, 10336 s of CPU in all and 26 minutes from start to end. It ended with
exit 0, both configurations SIGNOFF OPEN with every failing row on `signoff/pending`. The same runs
took 9074 s of CPU in the clean-clone run at ca3e320 an hour earlier (713 s and 8361 s), so the
machine's load moves the total by about 14 % and it is not yet safely under the 10,000 s of CI.

tt holds code 0 at 197.39 uW, and ss holds code 3, where swing_ch5 and swing_ch5_hot are met (253.2
and 238.8 mV) and the function rows pass at every corner. Still open: no code reaches channel 9 at
ss (bracket -12.97 %, -14.74 % at 85 C), so every channel 9 row has no figure there, and pulse_core's
stage_delay_fast gives 64.60 ps at ss and 65.45 ps at 85 C; the first burst's low band on channel 5
at ss (19.48 dB, 18.67 dB at 85 C, 19.14 dB from clk idle low at 85 C); the swing at tt, 1.08 V,
85 C (194.0 mV) and the first bursts there (16.95 and 17.29 dB on channel 9, 19.25 dB from clk idle
low on channel 5); the function bench's working point at ss and 85 C (14.82 %, where no code reaches
channel 9); and one mismatch sample of low_band_ch5_mismatch (18.77 dB). A light tap, and then a fourth trim bit with a
switched fast section in every stage, were drawn for channel 9 at ss and not kept (design notes).
Each open row is listed with its reason in `signoff/pending`. The planted faults
(`tests/faults/`) are caught: two circuit faults by function_tt, the tied-off drive0 by
drive0_step, the trim fault by stage_delay_slow and the broken t0 route by LVS.

Corners are those of the specification: tt (1.2 V, 27 C), ss (1.08 V, -20 C, wcs), ff (1.32 V,
-20 C, bcs), sf and fs (1.2 V, 27 C). The burst rows are taken at the settled pad offset with vctrl
trimmed to within 0.1 % of the channel. The low_band_first rows take the first burst after the
clock starts with the pad at mid-supply, after a full low phase (clk idle high) or straight from an
operating point with clk low (idle_low).

## Pins

| Pin | Direction | Description |
|---|---|---|
| clk | in | Pulse-repetition clock, 62.4 MHz, 0 to vdd; it may rest at either level between bursts |
| vctrl | in, analog | Fine tuning, 0.1 to 1.1 V, driven through 10 kohm |
| trim2, trim1, trim0 | in, static | Coarse code 0 to 7 (trim2 is the most significant bit); a set bit adds delay |
| drive1, drive0 | in, static | Drive code 0 to 3 (drive1 is the most significant bit); a set bit enables a boost part of every combining stack. Change it only while clk is low |
| pad | out | Burst output to the bond pad |
| vdd, vss | supply | 1.08 to 1.32 V |

Every combining stack has a base part and two boost parts, 0.2 (drive0) and 0.4 (drive1) of the
base. Each tap's first inverter drives the base second gate and one boost gate per bit, a NOR2 on
the inverted bit on even taps and a NAND2 on the bit on odd taps, so a disabled part holds its
stacks off and none of its gates moves. The drive code is set once per die from its process
corner, at test, since the IP has no amplitude detector: measure the burst swing at the port and
set the lowest code that keeps 230 mV pp at 1.08 V, or the process's code from the table below.
`benches/drive_code.txt` holds the code of each process, and the benches read it:

| Process | Drive code | Why |
|---|---|---|
| tt | 0 | every higher code draws more than 200 uW at 1.2 V |
| ss | 3 | no code keeps 230 mV; code 3 also gives the best first-burst low band |
| ff | 1 | 230 mV at 1.08 V and 85 C (schematic crossing runs) |
| sf, fs | 0 | no code keeps 230 mV at 1.08 V and 85 C, and code 3 costs the first burst's low band |

Swing and power at every drive code at tt, channel 9, first burst, from the drive bench
(`signoff sim signoff/revel.toml drive --corner tt` on the extracted core; design notes, Drive
code drawn):

| Drive code | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| Swing (mV pp) | 308.8 | 351.6 | 390.6 | 426.9 |
| Power (uW) | 198.50 | 218.99 | 228.43 | 246.02 |

Change the drive code only while clk is low: with clk high every boost output moves and each
boost stack conducts until its slower gate has switched.

## Model

`model/revel.sv` is a timed real-number model of the IP for Icarus Verilog (`iverilog -g2012`). Its
module `revel` has the pins of the IP, with vctrl, vdd and pad as reals (pad is the port voltage
into 50 ohm), and reads one corner's parameters at time 0 from the file given by `+params=FILE`.
A missing file, a missing, repeated or unknown key, and a malformed line stop the simulation with
`$fatal`.

Tap k crosses mid-supply at t_k = t_clock_rx + d_1 + ... + d_k after the rising clock edge. Stage 1
is driven by clock_rx and has its own delay d_1, and the later stages alternate between the fall
delay (odd stages) and the rise delay (even stages). Each delay is interpolated linearly over vctrl
between the measured points of its code (held beyond the ends) and scaled by
1 + a (vdd - supply_v). Slice k conducts from t_k + b_k + s to t_k+1 + b_k+1 + s, where b_k is the
delay from tap k to the moment its stacks switch and s the stack delay. Its stack carries the
slice current I_k of the drive code times the code's slice scale, which holds the shrinkage of
short gate pulses, and 1 + c (vdd - supply_v). The stack current follows that target through a
first-order lag of the stack edge time. The current drives the bench's pad network (100 fF,
0.5 nH with 1.25 ohm, 100 pF and the 50 ohm port), integrated by fourth-order Runge-Kutta steps of
0.5 ps. A falling clock edge sends nothing.

The same equations give the burst figures as functions of code, vctrl, drive code and vdd:
`centre_frequency` is the peak of the port spectrum, which is the slices' transform times the lag
and the network's transfer function, in MHz. `burst_figures` returns the peak-to-peak swing (mV)
and the envelope sigma (ps) of one burst from rest over 3 ns. `stage_delay`, `half_cycle` and
`burst_length` give the timing in ps.

The parameter file holds one key and its values a line, and `#` starts a comment.

| Key | Values | Unit |
|---|---|---|
| corner | corner name | |
| supply_v | supply of the block runs | V |
| control_v | four rising vctrl points | V |
| clock_rx_ps | clock edge to t0 | ps |
| first_ps | code, then stage 1 delay at each vctrl point | ps |
| rise_ps | code, then mean rise delay of stages 2, 4, 6 and 8 at each point | ps |
| fall_ps | code, then mean fall delay of stages 3, 5 and 7 at each point | ps |
| buffer_ps | code, then the delay from taps 0 to 8 to their stacks at the middle point | ps |
| supply_delay_per_v | a, relative change of stage delay per volt | 1/V |
| stack_delay_ps | s, stack turn-on after the buffered tap | ps |
| stack_edge_ps | time constant of the stack current, positive | ps |
| slice_ma | drive code, then I_0 to I_7 at code 4 (negative pulls the pad down) | mA |
| slice_scale | code, then the factor on I_0 to I_7 at that code | |
| supply_current_per_v | c, relative change of slice current per volt | 1/V |

The model bench (`benches/model.py`, bench model of `signoff/revel.toml`) makes this file at each
corner in its run folder. It runs clock_rx, ctrl_filter, pulse_core and pad_bias into the pad
network behind a sense source: every code at vctrl 0.1, 0.6, 0.85 and 1.1 V, code 4 at vctrl 0.6 V
at every drive code, and code 4 at a supply 5 % higher. Stage delays come from the taps at
mid-supply. The stack edge and stack delay are the best fit to the pad current of every code at
0.6 V. Each code's slice boundaries then start at its buffered taps' mid-supply crossings and move
by up to 10 ps, one at a time, to fit its own pad current, which gives the delays to the stacks.
Each drive code's slice currents are the least-squares fit to its code 4 run, and each code's
slice scale is its own fit over code 4's. The
bench then runs the model in Icarus, takes each code's burst at vctrl 0.6 V through
`revel/spectrum.py`, does the same with a whole-IP burst at every code, and prints the worst
difference in centre frequency (fc_error_pct, row model_fc), with the swing and envelope sigma of
both.

The model bench gave these figures at vctrl 0.6 V on the extracted core, each from its own run
(signoff sim, model, at commit 1cc335e). Swing and envelope sigma are the largest differences over
the eight codes and gate nothing.

| Corner | fc_error_pct (worst code) | Swing difference | Envelope difference | Bench wall time |
|---|---|---|---|---|
| tt | 0.594 (code 0) | 12.4 % | 1.0 % | 368 s |
| ss | 0.408 (code 0) | 10.2 % | 1.4 % | 473 s |
| ff | 0.355 (code 3) | 5.8 % | 0.7 % | 382 s |
| sf | 0.614 (code 0) | 11.6 % | 1.2 % | 387 s |
| fs | 0.553 (code 1) | 11.6 % | 0.8 % | 406 s |

About 230 s of each run are the 36 block runs and about 130 s the eight whole-IP bursts. The
model's swing is low by 3 to 12 % at most codes, because the fitted currents follow the pad
current in least squares and fall short of its peaks.

The planted fault `tests/faults/trim2_two_units.patch` gives every stage's four-unit trim
capacitor the two-unit size. The model bench carries it into the parameters, and the model's
centre frequency at tt moves from 4052.5 to 5023.5 MHz at code 7 while staying within 0.68 % of
the transistors. The row stage_delay_slow of `signoff/pulse_core.toml` catches it: code 7 at vctrl
1.1 V gives 66.17 ps at ff against at least 75 ps (faults check of `signoff run
signoff/pulse_core.toml`). With the fault the tuning bench also gives ch5_bracket -7.65 % at ff, and
the model figures above come from the model bench at tt, both on a patched copy.

`make model-test` runs the testbench `model/revel_tb.sv` on the known parameters of
`tests/cases/model_params.txt`, which must pass, and on a wrong delay, a missing key, an unknown
key, a malformed line and a missing file, each of which must fail. `make test` runs it first.

## Use

Two commands set the project up on a fresh machine of this kind (with ngspice, KLayout, Icarus
Verilog, the IHP SG13G2 PDK under `PDK_ROOT`, `signoff` on the path, and Python 3 with numpy and
pytest, which `.ci/run` installs). The first draws pulse_core into `build/pulse_core.gds` and
simulates the IP at typical on channel 9, which prints the centre frequency, bandwidth, swing, low
band and power among its figures. The second runs the model's testbench and the unit tests.

```
make layout sim-ch9
make test
```

`make signoff` runs the whole sign-off of `signoff/revel.toml` at every corner, and
`signoff run signoff/pulse_core.toml` checks the drawn core (DRC, LVS, extraction and its stage
delay rows), as CI does (`.ci/run`). The project needs the `signoff` tool for this. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed
in `signoff/pending`. `.ci/run` prints each configuration's wall time and the CPU time of its
simulations, and their sum, which must stay under 10,000 s so that a 2-core machine finishes well
inside CI's 120 minutes. `make layout-png` renders `doc/pulse_core_layout.png` from the GDS.

The datasheet, `doc/datasheet.rst`, takes its typical curves from runs too long for CI. The fc sweeps
are recorded in `doc/data/`, and the burst and spectrum records, which are waveforms, in
`build/curves/`, uncommitted. `make -j3 curves` runs them on the extracted core, one ngspice thread each:
centre frequency against vctrl for every coarse code at tt, ss and ff (`make curves-fc-CORNER`), and
the settled burst and its spectrum on each channel at tt (`make curves-burst-5`, `make curves-burst-9`).
Every record names the command and commit that made it, and keeps a point that gave no burst.
`make datasheet` draws the plots in `doc/figures/` from these records and prints the trim table. It
needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install.
`make power` runs the settled channel 9 burst of a burst_ch9 run at tt again with one supply
source per block, splits pulse_core into the delay line (stages, input replica and mirror_bias),
the tap buffers (with the boost gates and drive inverters) and the stacks (with the charge that they
deliver to the pad), and records the split in `doc/data/power_ch9_tt.csv`. `POWER_RUN` names the
run folder, by default the last `signoff run`'s, and `POWER_COMMIT` the run's commit when that
folder lies outside a checkout.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | One block a file, and `revel.spice`, which only wires the blocks |
| layout/ | The KLayout script that draws pulse_core, and the one that renders its picture |
| benches/ | Testbenches: plain ngspice decks, and Python command benches for the searches and the model |
| model/ | The real-number SystemVerilog model, its testbench and the top that records its bursts for the model bench |
| revel/ | Spectrum, burst and figure code used by the benches |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | Unit tests, test inputs in tests/cases (the model's parameter files come from `make_model_cases.py`) and planted faults in tests/faults |
| doc/ | Datasheet, design notes, the table of review findings, the results generator, the layout picture, and the recorded curves (data/) with their plots (figures/) |

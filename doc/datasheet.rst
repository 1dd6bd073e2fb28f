Revel datasheet
===============

Revel is an impulse-radio UWB pulse generator, hard IP for IHP SG13G2 built from sg13_lv MOS at
1.2 V. Each rising edge of the 62.4 MHz pulse-repetition clock launches one bipolar burst of eight
half-cycles with a Gaussian envelope, about 0.5 ns long, centred on channel 5 (6489.6 MHz) or
channel 9 (7987.2 MHz). Each half-cycle lasts one stage delay of a shunt-capacitor inverter delay
line. Three static trim pins select a coarse delay and the analog input vctrl tunes it finely. The
board's band-select filter sets the final channel mask.

Description
-----------

::

    clk ---> clock_rx --t0--> pulse_core (drawn) ---------------------------------------+
                              sci_stage x8, input replica on t8, taps t0 .. t8           |
    vctrl -> ctrl_filter ---> one mirror_bias for every stage's falling-edge branch     |
    trim2..0 ---------------> tap_buffer_up on even taps, tap_buffer_down on odd taps    |
                              NMOS stacks on even tap pairs, PMOS stacks on odd pairs,  |
                              Gaussian taper, all on the pad bus                        |
                                                                                        |
                         pad_bias (2 x rhigh) ------------------------------------- pad --> 100 fF, 0.5 nH, 100 pF, 50 ohm port

A rising clock edge runs down the delay line, so the even taps rise and the odd taps fall one stage
delay apart. Every tap is buffered to a fast edge. An NMOS stack on an even tap pair (e2k, e2k+1)
conducts from the rise of its first input to the fall of its second and pulls the pad down for one
stage delay, and a PMOS stack on the next odd pair then pulls it up. The eight stacks alternate, so
the pad carries eight half-cycles whose amplitudes follow the stack widths (taper 0.09, 0.30, 0.64,
0.95, 0.95, 0.64, 0.30, 0.09). A falling clock edge runs the line back with every pair in the other
order, and no stack conducts. The tap buffers pass the falling clock's edges slowly, which keeps the
charge that the stack gates couple into the pad small.

Each delay stage is an inverter whose output reaches a PMOS MOS capacitor through an NMOS pass gate
on vctrl, which loads rising edges, and an NMOS MOS capacitor through a PMOS pass gate on vmirror,
which loads falling edges. mirror_bias sets vmirror from replicas of the two pass gates, so that
vctrl moves both edges alike and the burst stays balanced. Three MIM capacitors of 1, 2 and 4 units
on every stage output are switched at their bottom plates by the trim pins. A keeper holds each off
plate at its tap while the tap is high, so the first burst after a stop runs at speed whichever level
the clock rested at.

The pad is AC-coupled. Between bursts pad_bias holds it near mid-supply, and in steady operation it
settles at the offset where the net charge of a whole clock period is zero.

pulse_core contains the delay line, the tap buffers and the stacks. It is drawn from the PDK's
device PCells as nine identical stage slices in one orientation, with the stacks along the pad bus
in taper order, and measures 275.4 um by 53.7 um (bounding box of ``build/pulse_core.gds`` from
``make layout``). clock_rx, ctrl_filter and pad_bias are schematics and are not drawn.

.. figure:: pulse_core_layout.png
   :width: 100%

   pulse_core, rendered from ``build/pulse_core.gds`` by ``make layout-png``.

Pins
----

======================= ============== =====================================================================
Pin                     Direction      Description
======================= ============== =====================================================================
clk                     in             Pulse-repetition clock, 62.4 MHz, 0 to vdd. It may rest at either
                                       level between bursts.
vctrl                   in, analog     Fine tuning, 0.1 to 1.1 V, driven through 10 kohm.
trim2, trim1, trim0     in, static     Coarse code 0 to 7 (trim2 is the most significant bit). A set bit
                                       adds delay and lowers the centre frequency.
drive1, drive0          in, static     Drive code 0 to 3 (drive1 is the most significant bit). A set
                                       bit enables a boost part of every stack. Change it only while
                                       clk is low.
pad                     out            Burst output to the bond pad.
vdd, vss                supply         1.08 to 1.32 V.
======================= ============== =====================================================================

Every stack has a base part and two boost parts, 0.2 (drive0) and 0.4 (drive1) of the base. The
drive code is set once per die, at test, from the die's process corner: tt 0, ss 3, ff 1, sf 0 and
fs 0 (``benches/drive_code.txt``, which the benches read). The IP has no amplitude detector, so a
die's code is chosen from the swing measured at the port. At tt no code above 0 stays within the
200 uW of power_ch9. The drive bench at tt (first burst on channel 9, extracted core) gives:

============= ======= ======= ======= =======
At tt         Code 0  Code 1  Code 2  Code 3
============= ======= ======= ======= =======
Swing, mV pp  308.8   351.6   390.6   426.9
Power, uW     198.50  218.99  228.43  246.02
============= ======= ======= ======= =======

Operating conditions
--------------------

============================== ========== ========= ========== ======
Parameter                      Min        Typ       Max        Unit
============================== ========== ========= ========== ======
Supply vdd                     1.08       1.20      1.32       V
Temperature                    -20        27        85         C
Clock frequency                           62.4                 MHz
Clock source impedance                    50                   ohm
Clock edge (0 to 100 %)                   100                  ps
vctrl                          0.1                  1.1        V
vctrl source impedance                    10                   kohm
trim and drive pins            0                    vdd        V
============================== ========== ========= ========== ======

Every figure in this datasheet is taken with the output network of the testbenches: 100 fF of pad
capacitance, a bondwire of 0.5 nH in series with 1.25 ohm (Q of 20 at 7987.2 MHz), a 100 pF
coupling capacitor and a 50 ohm port. The clock reaches clk through 50 ohm onto 100 fF. The trim
pins are static, and every figure is taken with them held.

The corners of verification are these:

====== ======= ====== ====== ==================
Corner Process Supply Temp   Passives (res, cap)
====== ======= ====== ====== ==================
tt     tt      1.20 V 27 C   typical
ss     ss      1.08 V -20 C  wcs
ff     ff      1.32 V -20 C  bcs
sf     sf      1.20 V 27 C   typical
fs     fs      1.20 V 27 C   typical
====== ======= ====== ====== ==================

The slow corner is cold because the pass gates' threshold is highest there. ss at 1.08 V and 85 C,
and tt at 1.08 V and 85 C, hold rows of their own (suffixes _hot and _tt_low below).

Electrical characteristics
--------------------------

Every row below is judged by ``signoff run signoff/revel.toml`` on the whole IP in ngspice, with
pulse_core extracted from its layout (capacitance only) and clock_rx, ctrl_filter and pad_bias as
schematics. signoff labels these figures "on the schematic" because three blocks are not drawn. The
burst rows are taken at the settled pad offset with vctrl trimmed to within 0.1 % of the channel,
at the working code (see `Trimming`_). Rows hold at every corner unless the condition names one.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

=========================== ================================================================ ============ =========
Row                         Parameter                                                        Condition    Limit
=========================== ================================================================ ============ =========
ch5_bracket                 Margin by which some code's vctrl range brackets 6489.6 MHz                   min 0 %
ch9_bracket                 Margin by which some code's vctrl range brackets 7987.2 MHz                   min 0 %
bandwidth_ch5               -10 dB bandwidth, channel 5                                                   min 500 MHz
bandwidth_ch9               -10 dB bandwidth, channel 9                                                   min 500 MHz
swing_ch5                   Peak-to-peak swing at the 50 ohm port, channel 5                              min 200 mV
swing_ch9                   Peak-to-peak swing at the 50 ohm port, channel 9                              min 200 mV
low_band_ch5                Spectral density below 3.1 GHz under the peak, channel 5                      min 20 dB
low_band_ch9                Spectral density below 3.1 GHz under the peak, channel 9                      min 20 dB
low_band_ch5_mismatch       As low_band_ch5, every mismatch sample                           tt, 10       min 20 dB
                                                                                             samples
power_ch9                   Average supply power, channel 9, 62.4 MHz clock                  tt           max 200 uW
jitter                      RMS clock-to-envelope jitter, worse channel (estimate)                        max 0.5 ps
function_tt                 Clock edges handled in three periods                             tt           min 6
function                    Clock edges handled in three periods                                          min 6
model_fc                    Model fc at vctrl 0.6 V against the transistors, worst code                   max 3 %
tap_mismatch                Untrimmed tap-to-tap delay, mismatch sigma (stretch)             tt, 30       max 1.5 ps
                                                                                             samples
low_band_ch5_stretch        As low_band_ch5 (stretch)                                                     min 30 dB
low_band_ch9_stretch        As low_band_ch9 (stretch)                                                     min 30 dB
=========================== ================================================================ ============ =========

The function rows count the clock edges of three 62.4 MHz periods that are handled: a burst of at
least 200 mV pp after each rising edge and under 20 mV pp after each falling edge, at a code and
vctrl within 3 % of channel 9. Jitter is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. Each stage's .noise output with its input held at
its trip point is integrated from 1 kHz to 20 GHz and divided by that crossing's transient slew, the
terms are summed in power along the path, and the noise of vctrl is added in amplitude. The
estimate leaves out the noise of vmirror, which moves the falling edge of every stage together.
Stretch rows are printed and gate nothing.

Rows of the project
~~~~~~~~~~~~~~~~~~~

=============================== ================================================================ ================ =========
Row                             Parameter                                                        Condition        Limit
=============================== ================================================================ ================ =========
low_band_first_ch5              Low band of the first burst after a clock start, channel 5                        min 20 dB
low_band_first_ch9              Low band of the first burst after a clock start, channel 9                        min 20 dB
low_band_first_idle_low_ch5     As low_band_first_ch5, after a stop with clk low                                  min 20 dB
low_band_first_idle_low_ch9     As low_band_first_ch9, after a stop with clk low                                  min 20 dB
trim_error_ch5                  Distance of the settled burst's peak from 6489.6 MHz                              max 0.1 %
trim_error_ch9                  Distance of the settled burst's peak from 7987.2 MHz                              max 0.1 %
settle_residual_ch5             Net charge of a period at the settled offset, channel 5                           max 1 %
settle_residual_ch9             Net charge of a period at the settled offset, channel 9                           max 1 %
function_working_point          Distance of the function bench's bursts from 7987.2 MHz                           max 3 %
jitter_hot                      As jitter                                                        ss, 85 C         max 0.5 ps
ch5_bracket_hot                 As ch5_bracket                                                   ss, 85 C         min 0 %
ch9_bracket_hot                 As ch9_bracket                                                   ss, 85 C         min 0 %
swing_ch5_hot                   As swing_ch5                                                     ss, 85 C         min 200 mV
swing_ch9_hot                   As swing_ch9                                                     ss, 85 C         min 200 mV
low_band_ch5_hot                As low_band_ch5                                                  ss, 85 C         min 20 dB
low_band_ch9_hot                As low_band_ch9                                                  ss, 85 C         min 20 dB
low_band_first_ch5_hot          As low_band_first_ch5                                            ss, 85 C         min 20 dB
low_band_first_ch9_hot          As low_band_first_ch9                                            ss, 85 C         min 20 dB
function_hot                    As function                                                      ss, 85 C         min 6
swing_ch5_tt_low                As swing_ch5                                                     tt, 1.08 V, 85 C min 200 mV
swing_ch9_tt_low                As swing_ch9                                                     tt, 1.08 V, 85 C min 200 mV
=============================== ================================================================ ================ =========

The net charge and the trim error are in % of the burst's absolute charge and of the channel
frequency. The first-burst rows start with the pad at mid-supply, after a full low phase of the
clock or straight from an operating point with clk low (idle_low). Every _hot row runs at ss,
1.08 V, 85 C.

pulse_core alone is held by ``signoff/pulse_core.toml`` (kind analog): zero DRC errors, an LVS
match, and two rows on its extracted netlist. The mean stage delay, t1 to t7, must be at most
60 ps at code 0 and vctrl 0.1 V (stage_delay_fast) and at least 75 ps at code 7 and vctrl 1.1 V
(stage_delay_slow).

Typical figures
~~~~~~~~~~~~~~~

The figures below are the ones that the burst benches printed at tt (1.20 V, 27 C) on the
extracted core, from ``signoff sim signoff/revel.toml burst_ch5`` and ``burst_ch9`` with
``--corner tt --samples 0`` at commit db6c0be, as the burst records' heading lines keep them. They are single-corner figures and no substitute for the final run.

================================================ ========== ========== ====== ============================
Parameter                                        Channel 5  Channel 9  Unit   Row
================================================ ========== ========== ====== ============================
Centre frequency, settled                        6492.79    7980.50    MHz
Trim error                                       0.049      0.084      %      trim_error_ch5, _ch9
Coarse code                                      2          1
vctrl                                            0.9395     0.8760     V
-10 dB bandwidth                                 4198.0     5150.4     MHz    bandwidth_ch5, _ch9
Swing at the port                                316.8      299.4      mV pp  swing_ch5, _ch9
Low band, settled                                25.17      25.88      dB     low_band_ch5, _ch9
Low band, first burst                            25.19      27.98      dB     low_band_first_ch5, _ch9
Low band, first burst after clk idle low         23.92      28.50      dB     low_band_first_idle_low_ch5,
                                                                              _ch9
Settled pad offset                               18.14      50.00      mV
Period net charge at the settled offset          0.012      0.643      %      settle_residual_ch5, _ch9
Stage rise-fall skew                             -2.26      -2.36      ps
Centre slice gate pulse width                    70.09      56.38      ps
Average supply power                                        190.56     uW     power_ch9
================================================ ========== ========== ====== ============================

The tuning bench printed these margins by which the best code's vctrl range brackets each channel,
in % of the channel frequency (``signoff sim signoff/revel.toml tuning`` at each corner, started at commit
f9779b8, extracted core, as kept in the heading lines of ``doc/data/fc_vctrl_CORNER.csv``):

====== =========================== ===========================
Corner ch5_bracket (%)             ch9_bracket (%)
====== =========================== ===========================
tt     6.30                        10.17
ss     14.28                       -6.45 (missed)
ff     5.39                        4.71
====== =========================== ===========================

Figures of the final run
~~~~~~~~~~~~~~~~~~~~~~~~

From `signoff run signoff/revel.toml` at commit 67ff1be, with pulse_core extracted from its layout (capacitance) and clock_rx, ctrl_filter and pad_bias as schematics. Each cell is the figure that its bench printed at the corner of its column; rows ending in _hot run at ss, 1.08 V, 85 C and rows ending in _tt_low at tt, 1.08 V, 85 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - ch5_bracket
     - min 0 %
     - 9.05
     - 7.12
     - 5.21
     - 6.46
     - 11.49
   * - ch9_bracket
     - min 0 %
     - 12.56
     - -12.97
     - 7.51
     - 10.91
     - 9.88
   * - bandwidth_ch5
     - min 500 MHz
     - 4500.3
     - 4907.1
     - 4221.8
     - 4439.5
     - 4466.2
   * - bandwidth_ch9
     - min 500 MHz
     - 5653.1
     - no value
     - 5311.7
     - 5590.7
     - 5700.8
   * - swing_ch5
     - min 200 mV
     - 336.2
     - 253.2
     - 575.3
     - 341.1
     - 326.4
   * - swing_ch9
     - min 200 mV
     - 306.8
     - no value
     - 551.4
     - 312.4
     - 300
   * - low_band_ch5
     - min 20 dB
     - 21.64
     - 23.36
     - 26.18
     - 22.16
     - 21.79
   * - low_band_ch9
     - min 20 dB
     - 25.75
     - no value
     - 25.44
     - 25.81
     - 23.29
   * - low_band_ch5_mismatch
     - min 20 dB
     - 18.77 to 24.73 (10 samples)
     - -
     - -
     - -
     - -
   * - power_ch9
     - max 200 uW
     - 197.39
     - -
     - -
     - -
     - -
   * - jitter
     - max 0.5 ps
     - 0.2499
     - 0.2606
     - 0.2083
     - 0.2555
     - 0.2605
   * - function_tt
     - min 6
     - 6
     - -
     - -
     - -
     - -
   * - function
     - min 6
     - 6
     - 6
     - 6
     - 6
     - 6
   * - model_fc
     - max 3 %
     - 0.716
     - 0.513
     - 0.568
     - 0.789
     - 0.573
   * - tap_mismatch
     - max 1.5 ps (stretch)
     - sigma 1.508 (30 samples)
     - -
     - -
     - -
     - -
   * - low_band_ch5_stretch
     - min 30 dB (stretch)
     - 21.64
     - 23.36
     - 26.18
     - 22.16
     - 21.79
   * - low_band_ch9_stretch
     - min 30 dB (stretch)
     - 25.75
     - no value
     - 25.44
     - 25.81
     - 23.29
   * - low_band_first_ch5
     - min 20 dB
     - 21.64
     - 19.48
     - 26.18
     - 22.26
     - 21.35
   * - low_band_first_ch9
     - min 20 dB
     - 26.4
     - no value
     - 26.54
     - 23.54
     - 24.05
   * - low_band_first_idle_low_ch5
     - min 20 dB
     - 20.78
     - 20.61
     - 25.38
     - 21.97
     - 20.31
   * - low_band_first_idle_low_ch9
     - min 20 dB
     - 26.22
     - no value
     - 26.9
     - 24.79
     - 22.76
   * - trim_error_ch5
     - max 0.1 %
     - 0.0178
     - 0.0671
     - 0.0428
     - 0.0569
     - 0.0763
   * - trim_error_ch9
     - max 0.1 %
     - 0.0485
     - no value
     - 0.0962
     - 0.0237
     - 0.0218
   * - settle_residual_ch5
     - max 1 %
     - 0.139
     - 0.64
     - 0.41
     - 0.047
     - 0.785
   * - settle_residual_ch9
     - max 1 %
     - 0.189
     - no value
     - 0.082
     - 0.162
     - 0.011
   * - function_working_point
     - max 3 %
     - 0.52
     - 13.06
     - 0.26
     - 0.95
     - 0.09
   * - jitter_hot
     - max 0.5 ps
     - -
     - 0.3267
     - -
     - -
     - -
   * - drive0_step
     - min 10 mV
     - 43.2
     - 25.5
     - -
     - -
     - -
   * - drive1_step
     - min 18 mV
     - 82.5
     - 49.4
     - -
     - -
     - -
   * - ch5_bracket_hot
     - min 0 %
     - -
     - 4.94
     - -
     - -
     - -
   * - ch9_bracket_hot
     - min 0 %
     - -
     - -14.74
     - -
     - -
     - -
   * - swing_ch5_hot
     - min 200 mV
     - -
     - 238.8
     - -
     - -
     - -
   * - swing_ch9_hot
     - min 200 mV
     - -
     - no value
     - -
     - -
     - -
   * - low_band_ch5_hot
     - min 20 dB
     - -
     - 22.9
     - -
     - -
     - -
   * - low_band_ch9_hot
     - min 20 dB
     - -
     - no value
     - -
     - -
     - -
   * - low_band_first_ch5_hot
     - min 20 dB
     - -
     - 18.67
     - -
     - -
     - -
   * - low_band_first_ch9_hot
     - min 20 dB
     - -
     - no value
     - -
     - -
     - -
   * - function_hot
     - min 6
     - -
     - 6
     - -
     - -
     - -
   * - swing_ch5_tt_low
     - min 200 mV
     - 222
     - -
     - -
     - -
     - -
   * - swing_ch9_tt_low
     - min 200 mV
     - 194
     - -
     - -
     - -
     - -
   * - bandwidth_ch5_hot
     - min 500 MHz
     - -
     - 4860.1
     - -
     - -
     - -
   * - low_band_first_idle_low_ch5_hot
     - min 20 dB
     - -
     - 19.14
     - -
     - -
     - -
   * - trim_error_ch5_hot
     - max 0.1 %
     - -
     - 0.0632
     - -
     - -
     - -
   * - settle_residual_ch5_hot
     - max 1 %
     - -
     - 0.205
     - -
     - -
     - -
   * - bandwidth_ch9_hot
     - min 500 MHz
     - -
     - no value
     - -
     - -
     - -
   * - low_band_first_idle_low_ch9_hot
     - min 20 dB
     - -
     - no value
     - -
     - -
     - -
   * - trim_error_ch9_hot
     - max 0.1 %
     - -
     - no value
     - -
     - -
     - -
   * - settle_residual_ch9_hot
     - max 1 %
     - -
     - no value
     - -
     - -
     - -
   * - function_working_point_hot
     - max 3 %
     - -
     - 14.82
     - -
     - -
     - -
   * - bandwidth_ch5_tt_low
     - min 500 MHz
     - 4618.5
     - -
     - -
     - -
     - -
   * - low_band_ch5_tt_low
     - min 20 dB
     - 20.86
     - -
     - -
     - -
     - -
   * - low_band_first_ch5_tt_low
     - min 20 dB
     - 20.69
     - -
     - -
     - -
     - -
   * - low_band_first_idle_low_ch5_tt_low
     - min 20 dB
     - 19.25
     - -
     - -
     - -
     - -
   * - trim_error_ch5_tt_low
     - max 0.1 %
     - 0.0001
     - -
     - -
     - -
     - -
   * - settle_residual_ch5_tt_low
     - max 1 %
     - 0.375
     - -
     - -
     - -
     - -
   * - bandwidth_ch9_tt_low
     - min 500 MHz
     - 5790.8
     - -
     - -
     - -
     - -
   * - low_band_ch9_tt_low
     - min 20 dB
     - 22.58
     - -
     - -
     - -
     - -
   * - low_band_first_ch9_tt_low
     - min 20 dB
     - 16.95
     - -
     - -
     - -
     - -
   * - low_band_first_idle_low_ch9_tt_low
     - min 20 dB
     - 17.29
     - -
     - -
     - -
     - -
   * - trim_error_ch9_tt_low
     - max 0.1 %
     - 0.0639
     - -
     - -
     - -
     - -
   * - settle_residual_ch9_tt_low
     - max 1 %
     - 0.299
     - -
     - -
     - -
     - -
   * - power_ch9_tt_low
     - max 200 uW
     - 140.13
     - -
     - -
     - -
     - -

The run is the clean-clone ``.ci/run`` at commit 67ff1be with an empty HOME (10336 s of
simulation CPU and 26 minutes in all). It exited 0 with both configurations SIGNOFF OPEN and every
failure on the pending list. Every figure in the table is on pulse_core as extracted from its
layout, with clock_rx, ctrl_filter and pad_bias as schematics, and model_fc compares the model with
those transistors. The typical figures, tuning margins and curves in the other sections of this
datasheet were taken before the drive code was drawn (runs at 26727de and f9779b8, as each section
names), and were not taken again. The power split by block is from a run on the core drawn at
693fb25, which this design still is.

Power and jitter by block
-------------------------

The supply power of each block on channel 9 at tt comes from ``make power``, which runs the settled
burst of a burst_ch9 run once more with one supply source per block, and with pulse_core's devices
split onto three supplies by the nets on their terminals (``doc/data/power_ch9_tt.csv``). The
burst_ch9 run is ``signoff sim signoff/revel.toml burst_ch9 --corner tt`` on the core drawn at
commit 693fb25, which this design still is (code 1, vctrl 0.7839 V, pad offset 50 mV, drive code
0), and its power_uw was 197.44 uW. ctrl_filter draws no supply current.

====================================================== =========
Block                                                  Power
====================================================== =========
clock_rx                                               6.03 uW
pulse_core delay line (stages, replica, mirror_bias)   104.78 uW
pulse_core tap buffers, boost gates, drive inverters   59.77 uW
pulse_core stacks, with the charge they deliver        26.39 uW
pulse_core capacitors to vdd                           -0.04 uW
pad_bias                                               0.51 uW
Total                                                  197.44 uW
====================================================== =========

The jitter bench sums the noise of each stage along the path in power (run above, tt). Each term is
the RMS timing noise of one crossing in fs, and vctrl's term is added in amplitude.

===================================== ========= =========
Term                                  Channel 5 Channel 9
===================================== ========= =========
clock_rx input                        68.18     68.19
clock_rx output                       72.37     71.52
stage 1                               68.07     61.61
stage 2                               89.26     72.85
stage 3                               87.04     74.88
stage 4                               90.80     73.59
stage 5                               87.18     74.97
tap buffer of t5, first inverter      115.63    103.89
tap buffer of t5, second inverter     52.40     51.34
vctrl                                 4.92      4.84
Total (ps)                            0.254     0.226
===================================== ========= =========

The estimate leaves out the noise of vmirror, which moves the falling edge of every stage together.

Trimming
--------

The centre frequency is set in two steps. The coarse code on trim2 to trim0 selects one of eight
delay ranges and vctrl then tunes within it. A set trim bit adds delay, so the centre frequency
falls as the code rises. It also falls as vctrl rises above about 0.5 V, where the pass gates begin
to conduct. From 0.1 to 0.5 V vctrl moves the centre frequency by at most 2.6 % at tt and ff and by
0.1 % at ss, and from 0.1 to 1.1 V by 15 to 26 % of a code's value at 0.1 V. Adjacent codes overlap
by 7.4 to 10.0 % at tt and ff, and by 4.6 to 6.5 % between codes 0 and 4 at ss (overlap figures of
the tuning bench).

The table gives every code whose vctrl range holds each channel, with the vctrl at which a single
burst peaks on the channel and the mean rise-fall skew of the stages there. It was printed by
``make datasheet`` (``doc/plots.py``) from ``doc/data/fc_vctrl_tt.csv``, ``fc_vctrl_ss.csv`` and
``fc_vctrl_ff.csv``, by linear interpolation between points 0.1 V apart. Each point is one burst
with the pad at rest, on the extracted core at commit db6c0be.

====== ======= ===================================================
Corner Channel Code at vctrl (rise-fall skew)
====== ======= ===================================================
tt     5       2 at 0.94 V (-2.2 ps), 3 at 0.54 V (-1.2 ps)
tt     9       1 at 0.88 V (-2.3 ps)
ss     5       0 at 0.85 V (-2.8 ps)
ss     9       none; nearest is code 0 at 0.1 V, 7472 MHz (-6.4 %)
ff     5       6 at 0.99 V (-0.0 ps), 7 at 0.66 V (+1.4 ps)
ff     9       4 at 0.95 V (-1.5 ps), 5 at 0.56 V (+0.3 ps)
====== ======= ===================================================

The code that reaches channel 5 moves from 0 at ss to 6 or 7 at ff, so the code must be found on
each die. With vctrl near 0.8 V, the code whose burst peaks nearest the channel is chosen, and vctrl
is then moved until the spectral peak is on the channel. Where two codes reach the channel, the one
with the smaller skew gives the better balanced burst. The burst benches settled on code 2 at
0.9395 V for channel 5 and code 1 at 0.8760 V for channel 9 at tt.

vctrl must be trimmed in steady operation. The pad settles at the offset where a period's net
charge is zero, and that offset moves the peak: at ss on channel 9 the design notes record a move
from 7986.5 to 7822 MHz as the pad settled at +371 mV (settled pad offset). That move takes the
pad offset alone. vmirror also settles over several clock periods after a start and moves the peak
further, so the first bursts after a clock start are not on the trimmed channel.

On the extracted core no code reaches channel 9 at ss, so a slow die cannot be trimmed onto
channel 9 (row ch9_bracket, see `Rows not met`_). At ss, codes 5 to 7, and code 4 above 0.8 V,
give bursts whose spectrum peaks between 2.1 and 3.1 GHz, inside the low band. These are recorded
as no burst and are of no use on either channel.

Typical curves
--------------

The curves were drawn by ``make datasheet`` (``doc/plots.py``) from records that ``make -j3 curves`` makes
on the extracted core. The fc sweeps are committed in ``doc/data/``. The burst and spectrum records
are waveforms, so they stay in ``build/curves/`` and are not committed. Each record names the command and commit
that made it in its heading lines, and every PNG names its records in a caption line and in its
metadata.

.. figure:: figures/fc_vctrl.png
   :width: 100%

   Centre frequency against vctrl for every coarse code at tt, ss and ff, one burst per point with
   the pad at rest (``doc/data/fc_vctrl_tt.csv``, ``fc_vctrl_ss.csv``, ``fc_vctrl_ff.csv``). A
   cross marks a point without a burst, drawn at the frequency where its spectrum peaks inside the
   low band. The dashed lines are the two channels.

.. figure:: figures/burst_ch5_tt.png
   :width: 100%

   Settled burst on channel 5 at tt, code 2, vctrl 0.9395 V: port voltage over the bench window
   (baseline removed) and its spectrum relative to the peak, with the low band shaded and the
   -10 dB level dotted (``build/curves/burst_ch5_tt.csv``, ``spectrum_ch5_tt.csv``).

.. figure:: figures/burst_ch9_tt.png
   :width: 100%

   Settled burst on channel 9 at tt, code 1, vctrl 0.8760 V, as above
   (``build/curves/burst_ch9_tt.csv``, ``spectrum_ch9_tt.csv``).

The spectrum is that of ``revel/spectrum.py``: the port voltage from 0.2 ns before the measured
clock edge to 3 ns after, sampled every 1 ps, with the baseline removed and zero-padded to 2^18
points. The centre frequency is the interpolated peak, the bandwidth is the width above the peak
less 10 dB, and the low band figure is the peak over the highest bin from dc to 3.1 GHz.

The sweeps took 1630 s at tt, 1738 s at ss and 1564 s at ff, and each burst record about 170 s,
on one ngspice thread each, three at a time (1801 s in all).

Rows not met
------------

The rows below were not met at the run at 67ff1be and stand in ``signoff/pending``, so the IP is
not signed off. The ss figures of the channel 9 rows are missing because no code reaches channel 9
there on the extracted core. Each reason is the pending list's own (``doc/results.py --pending``).

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure and reason
   * - ch9_bracket (revel)
     - no code reaches channel 9 at ss on the extracted core: the tuning bench gives -12.97 % (clean-clone CI run at ca3e320), and it lay 6.45 % under before the drive code was drawn (CI run at 26727de); each drawn tap carries about 17.6 fF of wiring and 6.5 to 7.1 um of buffer input; attempts in the design notes: a stage 1.31 times larger missed by 1.7 % at 221 uW at tt; the drawn light tap at 15.3 fF a tap gave 57.07 ps of mean stage delay at ss but no stage with both reach and 200 uW at tt (204.82 uW at full size); the drawn fourth trim bit (stage at 0.75 with a switched fast section) gave 54.20 ps at ss but -6.73 % at ss, since the light tap's small shared stage smears the stack edges there (peak at 0.84 of the taps' rate), and reach cost about 12 uW at tt; none was kept (design notes, light tap drawn and not kept; fourth trim bit at the slow corner)
   * - ch9_bracket_hot (revel)
     - no code reaches channel 9 at ss, 85 C on the extracted core (-14.74 %, clean-clone CI run at ca3e320); as ch9_bracket
   * - bandwidth_ch9 (revel)
     - no figure at ss, where no code reaches channel 9 (see ch9_bracket)
   * - swing_ch9 (revel)
     - no figure at ss, where no code reaches channel 9; 284 to 553 mV elsewhere
   * - swing_ch9_hot (revel)
     - no figure at ss, 85 C, where no code reaches channel 9
   * - swing_ch9_tt_low (revel)
     - 194.0 mV at tt, 1.08 V, 85 C (clean-clone CI run at ca3e320; 194.7 mV before the cost cuts) on the drawn drive code at the tt code 0; 200 mV there needs a higher code, and code 1 draws 218.99 uW at 1.2 V against the 200 uW of power_ch9 (drive bench at tt); the sizing record (power and swing at ss), the two drive code builds and the three drawn builds are its attempts (design notes, drive code drawn)
   * - low_band_first_ch5 (revel)
     - 19.48 dB at ss at drive code 3 (clean-clone CI run at ca3e320), the best code there (17.12 and 18.71 dB at codes 1 and 2), with +7.6 % net charge in the first burst; 21.40 dB at 175.7 mV before the drive code was drawn (CI run at 26727de); three drawn builds are its attempts (design notes, drive code drawn)
   * - low_band_first_ch5_hot (revel)
     - 18.67 dB at ss, 85 C at drive code 3 (clean-clone CI run at ca3e320) (+8.4 % net charge); 20.93 dB at 165.7 mV before the drive code was drawn; as low_band_first_ch5
   * - low_band_ch9 (revel)
     - no figure at ss, where no code reaches channel 9
   * - low_band_ch9_hot (revel)
     - no figure at ss, 85 C, where no code reaches channel 9
   * - low_band_first_ch9 (revel)
     - no figure at ss, where no code reaches channel 9
   * - low_band_first_ch9_hot (revel)
     - no figure at ss, 85 C, where no code reaches channel 9
   * - low_band_first_idle_low_ch9 (revel)
     - no figure at ss, where no code reaches channel 9
   * - trim_error_ch9 (revel)
     - no figure at ss, where no code reaches channel 9
   * - settle_residual_ch9 (revel)
     - no figure at ss, where no code reaches channel 9
   * - function_working_point (revel)
     - 13.06 % at ss, where no code reaches channel 9 (see ch9_bracket; clean-clone CI run at ca3e320); the function rows themselves are met there with 249 mV bursts at drive code 3; sf gave 3.80 % at 3ce7d3a and 0.95 % since the bench takes its gain afresh at each pick (design notes, working point of the function bench)
   * - stage_delay_fast (pulse_core)
     - 64.60 ps at ss on the extracted core (limit 60 ps; clean-clone CI run at ca3e320); the drawn tap wiring and buffer input, as revel ch9_bracket; the drawn light tap gave 57.07 ps and the drawn fourth trim bit 54.20 ps at ss, neither kept, as revel ch9_bracket
   * - stage_delay_fast_hot (pulse_core)
     - 65.45 ps at ss, 85 C on the extracted core (clean-clone CI run at ca3e320); the drawn fourth trim bit gave 54.58 ps and was not kept, as stage_delay_fast
   * - low_band_ch5_mismatch (revel)
     - 18.77 dB at tt in sample 4 of 10 (18.77 to 24.73 dB, one sample under 20 dB) on the drawn drive code at code 0, clean-clone CI run at ca3e320 (18.82 dB at 936e8a8); 22.97 to 27.56 dB before the drive code was drawn (CI run at 26727de); the worst sample's cause is not found yet, and no attempt at it is recorded
   * - bandwidth_ch9_hot (revel)
     - no figure at ss, 85 C, where no code reaches channel 9 (see ch9_bracket)
   * - trim_error_ch9_hot (revel)
     - no figure at ss, 85 C, where no code reaches channel 9
   * - settle_residual_ch9_hot (revel)
     - no figure at ss, 85 C, where no code reaches channel 9
   * - low_band_first_idle_low_ch9_hot (revel)
     - no figure at ss, 85 C, where no code reaches channel 9
   * - low_band_first_idle_low_ch5_hot (revel)
     - 19.14 dB at ss, 85 C at drive code 3 with +7.97 % net charge in the first burst (clean-clone CI run at ca3e320); the first burst's balance over supply and temperature, as low_band_first_ch5; no attempt at it is recorded yet
   * - function_working_point_hot (revel)
     - 14.82 % at ss, 85 C, where no code reaches channel 9 (code 0 at vctrl 0.1 V gives 6804 MHz, clean-clone CI run at ca3e320); as ch9_bracket_hot
   * - low_band_first_ch9_tt_low (revel)
     - 16.95 dB at tt, 1.08 V, 85 C with +10.48 % net charge in the first burst (clean-clone CI run at ca3e320); the first burst's balance over supply and temperature moves about 9 points from nominal; no attempt at it is recorded yet
   * - low_band_first_idle_low_ch9_tt_low (revel)
     - 17.29 dB at tt, 1.08 V, 85 C with +10.06 % net charge (clean-clone CI run at ca3e320); as low_band_first_ch9_tt_low
   * - low_band_first_idle_low_ch5_tt_low (revel)
     - 19.25 dB at tt, 1.08 V, 85 C with +5.76 % net charge (clean-clone CI run at ca3e320); as low_band_first_ch9_tt_low

Of the stretch rows, tap_mismatch missed its 1.5 ps (1.508 ps over 30 samples) and the 30 dB
low-band rows are not met.

Model
-----

``model/revel.sv`` is a timed real-number model of Revel for Icarus Verilog (``iverilog -g2012``)
with the pins of the IP. vctrl, vdd and pad are reals, and pad is the port voltage into 50 ohm.
Each rising clk edge emits one burst, and a falling edge emits nothing. The model reads one
corner's parameters at time 0 from the file named by ``+params=FILE``, and a missing file, a
missing, repeated or unknown key, or a malformed line stops the simulation.

After a rising edge, tap k crosses mid-supply at the clock-to-t0 delay plus the first k stage
delays. Every stage delay is interpolated over vctrl between the measured points of its code and
scaled with vdd. Slice k drives the pad from its tap's stack switching time to the next tap's, with
the slice current of the drive code and the code's own slice scale, through a first-order lag, into
the bench's pad network (100 fF, 0.5 nH with 1.25 ohm, 100 pF, 50 ohm). The same equations give the
centre frequency, the swing and the envelope sigma as functions of code, vctrl, drive code and vdd.
The README lists the parameter file's keys.

The model bench (bench model of ``signoff/revel.toml``) measures the parameters at each corner from
block runs of clock_rx, ctrl_filter, the extracted pulse_core and pad_bias into the pad network,
runs the model, and compares its burst at vctrl 0.6 V with a whole-IP burst at every code. The
figures below come from one run per corner (signoff sim, model, at commit 1cc335e). Swing and
envelope differences are the largest over the eight codes and gate nothing.

====== ========================= ================ ===================
Corner fc_error_pct (worst code) Swing difference Envelope difference
====== ========================= ================ ===================
tt     0.594 (code 0)            12.4 %           1.0 %
ss     0.408 (code 0)            10.2 %           1.4 %
ff     0.355 (code 3)            5.8 %            0.7 %
sf     0.614 (code 0)            11.6 %           1.2 %
fs     0.553 (code 1)            11.6 %           0.8 %
====== ========================= ================ ===================

The model's swing reads 3 to 12 % low, because the fitted slice currents follow the pad current in
least squares and fall short of its peaks. The model was not compared with the transistors at
other vctrl values or supplies, and its supply coefficients come from one run 5 % above nominal.

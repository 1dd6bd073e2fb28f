Revel datasheet
===============

Revel is an impulse-radio UWB pulse generator, hard IP for IHP SG13G2 built from sg13_lv MOS at
1.2 V. Each rising edge of the 62.4 MHz pulse-repetition clock launches one bipolar burst of eight
half-cycles with a Gaussian envelope, about 0.5 ns long, centred on channel 5 (6489.6 MHz) or
channel 9 (7987.2 MHz). Each half-cycle lasts one stage delay of a shunt-capacitor inverter delay
line. Three static trim pins select a coarse delay and the analog input vctrl tunes it finely. The
board's band-select filter sets the final channel mask.

This is a draft. The figures of the final sign-off run are not in it yet (see `Electrical
characteristics`_).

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
drive1, drive0          reserved       Not connected in this netlist. Tie to vss.
pad                     out            Burst output to the bond pad.
vdd, vss                supply         1.08 to 1.32 V.
======================= ============== =====================================================================

The drive code is not built. The plan gave drive1 and drive0 a static code per process corner that
enables boost parts of every stack, so that swing holds at the slow corner. A build of it drew
334.6 uW at tt at its tt code, against the 200 uW limit, and is recorded in ``design_notes.rst``
(drive code attempt). The pins are kept so that a later netlist can use them without a change of
footprint.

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
pins must be static while bursts are sent, since a change moves the centre frequency mid-burst.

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
terms are summed in power along the path, and the noise of vctrl is added in amplitude. Stretch rows
are printed and gate nothing.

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

TYPICAL

Figures of the final run
~~~~~~~~~~~~~~~~~~~~~~~~

.. important::

   The table of the final sign-off run goes here, with one column per corner. It is printed by
   ``python3 doc/results.py COMMIT`` from ``build/signoff/revel/spec/values.csv`` of
   ``signoff run signoff/revel.toml`` on the release commit, and every figure in it is on
   pulse_core as extracted from its layout. No full run was made for this draft. The last full
   run is the table in ``README.md`` (commit 8221b6c), which predates the present trim plate
   layout (commit a2a13a2).

Trimming
--------

TRIM

Typical curves
--------------

CURVES

Rows not met
------------

The rows below were not met at the last runs and stand in ``signoff/pending``, so the IP is not
signed off. Each best figure is the one that the pending list gives, on the extracted core. The
ss figures of the channel 9 rows are missing because no code reaches channel 9 there.

============================= ====================================================================
Row                           Best figure and reason
============================= ====================================================================
ch9_bracket                   -6.45 % at ss (signoff sim, tuning, ss, at a2a13a2). Each drawn tap
                              carries about 17.6 fF of wiring, and code 0 no longer reaches
                              channel 9 at ss.
ch9_bracket_hot               -8.48 % at ss, 85 C (signoff sim, tuning, ss, at a2a13a2).
bandwidth_ch9                 No figure at ss. 5075 to 5163 MHz at the other corners.
swing_ch9                     No figure at ss. 293 to 474 mV at the other corners.
swing_ch9_hot                 No figure at ss, 85 C.
swing_ch9_tt_low              192.8 mV at tt, 1.08 V, 85 C. The drive code that would hold it is
                              not built.
swing_ch5                     176.1 mV at ss (309 to 479 mV elsewhere). The stacks' drive at
                              1.08 V and -20 C is short, and the drive code is not built.
swing_ch5_hot                 165.9 mV at ss, 85 C.
low_band_ch9                  No figure at ss. 22.99 to 29.16 dB at the other corners.
low_band_ch9_hot              No figure at ss, 85 C.
low_band_first_ch9            No figure at ss. 22.48 to 28.44 dB at the other corners.
low_band_first_ch9_hot        No figure at ss, 85 C.
low_band_first_idle_low_ch9   No figure at ss. 22.14 to 30.43 dB at the other corners.
trim_error_ch9                No figure at ss.
settle_residual_ch9           No figure at ss.
function                      edges_ok 3 at ss, where the nearest code gives 168 mV bursts 8.4 %
                              off channel 9. edges_ok 6 at the other corners.
function_hot                  edges_ok 3 at ss, 85 C, with 160 mV bursts.
function_working_point        8.40 % at ss (0.23 to 1.90 % elsewhere).
model_fc                      No figure. The model and its bench are not built.
stage_delay_fast              62.55 ps at ss (limit 60 ps), from the drawn tap wiring
                              (``signoff/pulse_core.toml``).
============================= ====================================================================

The drive code, the model, the model's planted fault and the final form of this datasheet are
listed in ``signoff/pending`` as parts not built yet. Of the stretch rows, tap_mismatch is met at
the last full run (sigma 1.268 ps over 30 samples) and the 30 dB low-band rows are not.

Model
-----

The real-number SystemVerilog model, which maps vctrl, coarse code, supply and corner to centre
frequency, amplitude and envelope width, is not built yet. This section describes it once it lands,
together with its agreement with the transistors (row model_fc).

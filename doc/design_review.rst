Design review findings
======================

These are the findings of the plan's design reviews, found by reading and hand calculation. Each
changed the plan as stated, and the last column names the bench, row or run in this project that
shows the case. Rows are those of ``signoff/revel.toml`` and its locked limits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - The pass gate loads rising edges only, so vctrl lengthens down pulses and not up pulses.
       At the best code the rise-fall difference still reaches one coarse step (9.8 ps on
       channel 9 at tt), 7.8% net charge in a single burst and -18 dB below 3.1 GHz.
     - The AC-coupled pad settles where net charge per period matches the divider current.
       pad_bias of at least 500 kohm per resistor and segments whose current falls with pad
       offset give a loop gain near 10. The working code is the bracketing code with the
       smallest rise-fall difference.
     - burst_ch5 and burst_ch9 print the settled and first-burst low band, net charge and
       skew. Rows low_band_ch5, low_band_ch9, low_band_ch5_mismatch, and the project rows
       low_band_first_ch5 and low_band_first_ch9.
   * - DR2
     - serious
     - Off trim MIM bottom plates sit at 0 V after the operating point and are pulled below
       ground on the first falling tap edge, so the first burst reads about 9% low.
     - Every testbench starts with the clock high and passes one falling edge before the
       measured rising edge.
     - ``benches/fixture.spice`` (clock starts high). The function bench prints
       fc_change_mhz between bursts 2 and 3.
   * - DR3
     - serious
     - Code 0 too slow for channel 9 at ss with a 1.2 um stage inverter.
     - Stage inverter sized against its fixed load.
     - Row ch9_bracket at every corner (tuning bench).
   * - DR4
     - serious
     - Channel 9 pulses shrink to nothing through a NAND2 and fanout-3 inverters at ss.
     - Every gate from tap to segment switches within 30 ps at ss.
     - burst_ch9 prints gate_width_ps at the centre slice; row swing_ch9 at ss.
   * - DR5
     - major
     - A 12 fF trim unit steps about 20 ps, so adjacent codes barely overlap.
     - Trim unit sized from a computed ps/fF for about 8 ps.
     - The tuning bench prints the overlap of adjacent codes; rows ch5_bracket and ch9_bracket.
   * - DR6
     - major
     - At ss, -20 C an NMOS MOS capacitor barely inverts behind the pass gate, so the vctrl
       range falls below one coarse step.
     - PMOS MOS capacitor with source, drain and n-well on vdd.
     - Tuning bench at ss; rows ch5_bracket and ch9_bracket.
   * - DR7
     - major
     - The spectral peak lies 3 to 5% below 1/(t_rise + t_fall), so a model using that
       identity fails the 3% row.
     - Benches and model take the peak of the spectrum.
     - ``revel/spectrum.py`` and its tests; row model_fc (model not built yet, listed pending).
   * - DR8
     - major
     - vctrl 0.6 V is the bottom of the live range, so a search started there moves one way only.
     - Searches are seeded from pulse_core runs over 0.1, 0.6 and 1.1 V.
     - ``revel/burst.py`` (seed and search) in burst_ch5 and burst_ch9.
   * - DR9
     - major
     - About 470 whole-IP transients per CI run would take 40 to 50 minutes.
     - Seeded searches, short whole-IP transients, free steps in the function bench.
     - ``.ci/run`` prints the wall time of each signoff run.
   * - DR10
     - major
     - The locked slow corner was hot, so the slow-cold case ran nowhere.
     - The locked ss corner is 1.08 V, -20 C, wcs; ss at 85 C is a crossing.
     - The locked limits; row jitter_hot runs ss at 85 C.
   * - DR11
     - minor
     - The jitter budget did not say whether flicker noise counts.
     - .noise is integrated from 1 kHz to 20 GHz, flicker included.
     - Jitter bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR12
     - serious
     - After a clock stop the pad has returned to mid-supply, and the first hundred or more
       bursts of each packet carry the single-burst net charge (up to 14% at ss, -12 dB below
       3.1 GHz). The settled low-band row does not see it.
     - The first burst is judged as a row of its own. The circuit's fix is balance without the
       pad loop: a mirror branch in every stage matches rise and fall delays over vctrl, and the
       output stage's widths are set for equal up and down charge at mid-supply.
     - Project rows low_band_first_ch5 and low_band_first_ch9.
   * - DR13
     - serious
     - The rows that the specification holds on extracted transistors are judged only on
       schematics, so 5 fF of extra tap wiring could put channel 9 out of reach unseen.
     - pulse_core is drawn, and every row of ``signoff/revel.toml`` simulates its extracted
       netlist. ``signoff/pulse_core.toml`` (kind analog) holds DRC, LVS, extraction and the
       stage delay rows on pulse_core alone.
     - Every row of ``signoff/revel.toml``; rows stage_delay_fast and stage_delay_slow.
   * - DR14
     - major
     - Jitter is never simulated at 85 C, where noise is about 20% higher.
     - The jitter bench also runs at ss, 1.08 V, 85 C with the same limit.
     - Project row jitter_hot.

Review of the first landing
---------------------------

The first landing was read as at a design review and run again outside the project (a
multi-period run on channel 9 at tt, single bursts at the crossings, the power of each block, a
gate-formed pulse path at ss, and small changes to the measurement code).

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR1
     - serious
     - Power at tt and swing at ss cannot both be met by sizing. The stacks' ss to tt drive ratio
       is about 0.5, the best single sizing gave about 223 uW and 195 mV, and a gate-formed pulse
       path (NAND2 or NOR2, pre-driver, single segment) lost every 60 ps pulse at ss.
     - A static drive code (drive1, drive0) enables boost parts of 0.2 and 0.4 of every stack,
       drawn in pulse_core (design notes, drive code drawn). A first build drew 334.6 uW at tt at
       its tt code (design notes, drive code attempt). On the drawn build ss holds code 3 and
       meets swing_ch5 (253.6 mV) and swing_ch5_hot (239.2 mV), and tt holds code 0 at 197.44 uW;
       the first burst's low band at ss (19.49 and 18.63 dB) and tt at 1.08 V, 85 C (194.7 mV)
       stay open. The stacks moved into pulse_core.
     - Rows power_ch9, swing_ch5 and swing_ch9 at every corner, swing_ch5_hot and swing_ch9_hot,
       drive0_step and drive1_step; the rows still open are listed in ``signoff/pending``.
   * - LR2
     - serious
     - The delay line drew 141 uW against 70 uW: a full ninth stage, nine mirror_bias copies and a
       25 fF load in clock_rx.
     - The ninth stage is an input replica, one mirror_bias serves every stage, clock_rx lost its
       load, and the stage was scaled to 0.75 with smaller trim switches.
     - Row power_ch9; rows ch9_bracket and ch9_bracket_hot; the design notes (delay line power).
   * - LR3
     - serious
     - The settled pad offset left out the falling clock edge's charge (3.6 % of the burst's
       absolute charge against a 1 % tolerance), and the settle tests used 1e15 ohm.
     - The settle solve takes the charge of a whole period. A unit test with a finite divider
       has a known answer.
     - ``tests/test_burst.py``; burst_ch5 and burst_ch9 print settle_residual_pct.
   * - LR4
     - serious
     - The crossings were not run. ss at 85 C is worse than the locked ss for swing, first-burst
       low band and channel 9 reach, and the mirror bias's error changed sign with temperature.
     - Every crossing was run (design notes). ss at 85 C and tt at 1.08 V and 85 C hold rows of
       their own. mirror_bias takes its levels from replicas of the pass gates.
     - The crossing record in the design notes. Rows ch5_bracket_hot, ch9_bracket_hot,
       swing_ch5_hot, swing_ch9_hot, low_band_ch5_hot,
       low_band_ch9_hot, low_band_first_ch5_hot, low_band_first_ch9_hot, function_hot,
       swing_ch5_tt_low, swing_ch9_tt_low.
   * - LR5
     - serious
     - The function rows ran at code 4 and vctrl 0.6 V, about 3.8 GHz at ss, where the swing is
       large, so they passed at every corner.
     - The function bench finds a code and vctrl within 3 % of channel 9 at each corner and runs
       at that process corner's drive code.
     - Rows function_tt, function and function_hot.
   * - LR6
     - major
     - A burst that peaked at dc was not refused, a failed trim or settle was only logged, and the
       shortened first clock low phase moved fc by -0.35 %.
     - A spectrum that peaks at or below 3.1 GHz, or whose -10 dB edge reaches dc, is no burst.
       Trim and settle residuals are printed and held by rows. The burst benches run with the
       steady clock history.
     - ``tests/test_spectrum.py``; rows of trim_error_pct and settle_residual_pct.
   * - LR7
     - major
     - Changes to the measurement code (the low-band edge, interpolation signs, zero padding,
       baseline) survived the tests, and the benches' own figure code had none.
     - Tests with known answers, and the benches' figure code moved into ``revel/``.
     - ``tests/``.
   * - LR8
     - major
     - One tap-buffer design per polarity drove loads of 3 to 53 um, so the stack widths were
       trimmed at tt and balance held at tt only.
     - Planned: every tap buffer sized to its own load, and the stacks on the plain taper. The
       build of it (design notes, drive code attempt) unbalanced the first burst at sf and fs
       (+29 to +39 % and -8 to -28 %), so the first buffers and trimmed stacks stay.
     - Rows low_band_first_ch5, low_band_first_ch9 and low_band_ch5_mismatch.
   * - LR9
     - minor
     - Stale reasons in clock_rx and the design notes.
     - Comments and notes follow the design.
     - Reading.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RR1
     - serious
     - After a long stop with clk low the odd taps are high and the off trim plates sit at 0 V,
       so the first rising edge drives them below ground mid-burst.
     - The first-burst rows also run after an operating point with clk low, and a keeper holds
       every off trim plate at its tap while the tap is high.
     - Rows low_band_first_idle_low_ch5 and low_band_first_idle_low_ch9.
   * - RR2
     - serious
     - A drive code chosen afresh at each corner judges tt power at a code that no tt die could
       ship with.
     - The drive code is to be fixed per process corner, from runs at 1.08 V at both temperature
       ends. ``benches/drive_code.txt`` holds tt 0, ss 3, ff 1, sf 0 and fs 0: ff from such runs
       on the schematic, and sf and fs at 0 because no code keeps 230 mV there at 1.08 V and 85 C
       and code 3 cost the first burst's low band on the drawn core (design notes, drive code
       drawn). The benches read the table.
     - Rows swing_ch5_tt_low and swing_ch9_tt_low; swing_ch9_tt_low is listed in
       ``signoff/pending``.
   * - RR3
     - serious
     - A boost gate on every tap adds fixed load and slows code 0, and the delay line's budget
       could not close as drawn.
     - The delay line was cut to about 101 uW in pulse_core runs with channel 9's reach at ss and
       85 C in view (design notes). The second drive code build's boost gates cost about 2 uW at
       code 0 and slowed the centre taps' first inverters by up to 13 ps. On the drawn core, code 0
       no longer reaches channel 9 at ss (design notes, channel 9 at ss on the drawn core). On the
       drawn drive code the boost gates doubled each first inverter's load and widened the first
       burst's net charge between sf and fs, and first inverters with wider fast devices brought
       it back at the cost of 2 ps of stage delay at ss (design notes, drive code drawn).
     - Rows ch9_bracket_hot and power_ch9.
   * - RR4
     - major
     - A search over drive codes hides a dead drive bit.
     - No search: the benches are to read the code from a table, a drive bench to print swing and
       power at every code, rows to hold each bit's swing step, and a dead drive bit to be a
       planted fault. The second build had all four, with a tied-off drive0 as its fault (a step of
       0 against 33.5 mV at tt on the schematic). All four are built on the drawn core, and the
       tied-off drive0 patches the netlist and the layout script alike.
     - Bench drive; rows drive0_step and drive1_step; fault tests/faults/drive0_tied_off.patch.
   * - RR5
     - major
     - CI time grows with the crossing rows, the function bench's search and the extracted core.
     - The extracted core is simulated once, in the models configuration. The analog
       configuration holds one short row on pulse_core alone.
     - ``.ci/run`` prints the wall time of each signoff run.

Review of the drawn core
------------------------

The drawn core with its drive code was read again as a whole, and runs were made outside the
project: single bursts at ss and tt, burst_ch9 at sf and fs at 1.08 V and 85 C, a twelve-period
run at tt, and edited copies of the extracted core's core_delay deck at ss. A finding marked open
is not covered yet, and its rows stand in ``signoff/pending`` where it has any.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DC1
     - serious
     - Channel 9 is out of reach at ss: code 0 at vctrl 0.1 V gives 66.4 ps of mean stage delay
       and 6954 to 7055 MHz, where about 58 ps is needed. Each tap carries about 30 fF that does
       not scale with the stage (17.6 fF of wiring and 6.5 to 7.1 um of buffer input).
     - A light tap (one minimum input inverter of the buffer and at most 9 fF of wiring on each
       tap), then the smallest stage that keeps code 0 at 55 ps at ss and ss 85 C.
     - Open. Rows ch9_bracket, ch9_bracket_hot and every channel 9 row at ss, and pulse_core's
       stage_delay_fast, are pending. The light tap was drawn at 15.3 fF per tap (57.07 ps at
       ss) and not kept, because no stage size then gives both reach and the 200 uW at tt (design
       notes, light tap on edited cores and light tap drawn and not kept). A fourth trim bit (stage
       at 0.75 with a switched fast section on trim3) was then drawn with the light tap: 54.20 ps
       at ss and 54.58 ps at ss 85 C, but channel 9 at ss still missed by 6.7 %, because the small
       shared stage of the light tap smears the stack edges there, and reach cost about 12 uW at
       tt. It was not kept either (design notes, fourth trim bit, drawn, and at the slow corner).
       Left for a floorplan that brings each tap near 9 fF, a section that loads the tap less
       when disabled, and a shared stage sized for ss. pulse_core's stage_delay_fast_hot
       row (ss, 85 C) is pending with it.
   * - DC2
     - serious
     - A tt die at 1.08 V and 85 C swings 194.7 mV at its code 0, and code 1 draws 218.99 uW at
       1.2 V; its first-burst low band there (17.01 dB) is judged by no row.
     - A larger base part paid for by the smaller stage, and rows on the low-band figures at tt,
       1.08 V and 85 C.
     - Open, after DC1. swing_ch9_tt_low is pending.
   * - DC3
     - serious
     - sf and fs at 1.08 V and 85 C were never run on the drawn core (194.3 and 191.6 mV, first
       bursts at 16.98 and 18.04 dB); the drive code table's reasons trace to no record; the sf,
       1.08 V, -20 C operating point stops with a singular matrix.
     - Swing and low-band rows at sf and fs at 1.08 V and 85 C, a table rebuilt from drawn-core
       runs, and the failing crossing listed until mended.
     - Open.
   * - DC4
     - serious
     - No tester can apply the drive code rule, since sf, tt and fs swing within 4 % of each
       other at code 0.
     - One rule at one stated condition (lowest code that reaches 215 mV at 1.08 V and 85 C),
       printed by the drive bench next to the table's code and held by a row.
     - Open.
   * - DC5
     - serious
     - The first burst's balance holds only near nominal: +9 to +10.5 % net charge at sf and fs at
       1.08 V and 85 C, and one of ten mismatch samples at 18.82 dB.
     - Pulse edges that each pass one NMOS-driven and one PMOS-driven stage, stacks whose
       currents track, and mismatch rows on the first burst.
     - Open. low_band_ch5_mismatch is pending.
   * - DC6
     - major
     - model_fc compares the model with the transistors only at vctrl 0.6 V, where the model is
       fitted.
     - A row at each channel's trimmed working point.
     - Open.
   * - DC7
     - major
     - No bench changes the trim code with the clock running.
     - A whole-IP transient that steps the trim code at both clk levels, and a stated rule.
     - Open.
   * - DC8
     - major
     - CI took 3565 to 4351 s of wall time and about 25,000 s of single-threaded simulation, too
       long for a 2-core machine inside 120 minutes.
     - Cheaper runs with every row, corner, sample and fault kept, and the simulations' CPU time
       printed by ``.ci/run``.
     - ``.ci/run`` prints each configuration's wall and CPU time. Seeds near the channels
       without fine steps and at three codes at the middle point, shorter forced steps, a coarser
       step in the quiet low phase, cheaper trip-point sweeps and fewer noise points (design
       notes, cost of the benches). The clean-clone ``.ci/run`` at ca3e320 printed 9074 s of
       simulation CPU in 23 minutes, and the one at 67ff1be, with the same runs, 10336 s in 26
       minutes (README, results). Open: the machine's load moves the total by about 14 %, so
       it is not yet safely under 10,000 s.
   * - DC9
     - minor
     - t0 carries 7.1 fF of wiring against 17.6 fF on t1 to t8, so the first stages run 4 to 6 ps
       fast.
     - A dummy slice without devices ahead of t0.
     - Open. It was drawn with the light tap (t0 at 7.88 fF, a dummy slice's own wiring) and
       goes with it.
   * - DC10
     - minor
     - burst_ch9's power_uw starts from the operating point and reads 4.7 % above a steady run;
       pulse_core's split is not measured.
     - Power in steady operation, and the split of pulse_core between the delay line, the tap
       buffers and the stacks.
     - The split is measured by ``make power`` (``doc/data/power_ch9_tt.csv``; design notes,
       power split of pulse_core). Steady-operation power is open.
   * - DC11
     - major
     - vmirror walks for about twelve periods in steady operation (362.5 to 346.9 mV), moving fc
       by -0.5 % over twelve bursts.
     - A vmirror that settles in a few periods, or benches that start from its steady value,
       shown by a recorded multi-period run.
     - Open.
   * - DC12
     - minor
     - The datasheet's jitter estimate omitted vmirror's noise; its tt first-burst peak figures
       omitted vmirror's settling.
     - Both stated in words, without figures.
     - Datasheet text only; no bench measures either. vmirror's settling itself is open under
       DC11.

Departures from the plan
------------------------

These changes were found in simulation and are recorded here because they change the plan's
blocks or benches. The design notes give the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR15
     - serious
     - NAND and NOR cells on the raw taps lose the pulses. The taps' 10 to 90 % edges (about
       120 ps at tt) are longer than a stage delay, so the port saw 121 mV pp at tt and nothing
       at code 0 at any corner.
     - Every tap is buffered (tap_buffer_up, tap_buffer_down) and the combining is done in the
       output segments: NMOS stacks on even tap pairs and PMOS stacks on odd pairs. The plan's
       comb_nand and comb_nor are these stacks, and output_driver holds the eight of them.
     - Function bench (edges_ok, rows function_tt and function); swing rows in burst_ch5 and
       burst_ch9 at every corner.
   * - DR16
     - serious
     - The segment gates couple charge into the pad on the falling clock as well, 20 to 31 mV pp
       at tt against the 20 mV allowed after a falling edge.
     - Early input at the pad side of each stack; tap buffers skewed so that the falling
       clock's edges are slow.
     - Function bench (fall1_vpp_mv to fall3_vpp_mv); the planted fault
       ``tests/faults/buffer4_wrong_skew.patch``, caught by row function_tt (21.9 to 26.6 mV
       after the falling edges in the signoff run).
   * - DR17
     - major
     - Two bursts and a check do not find the settled pad offset when net charge bends with the
       offset (+491 mV and -40 % residual on channel 9 at tt).
     - Secant and false-position steps, up to six bursts, to 1 % residual, then vctrl trimmed
       again at the settled offset, which moves the peak by up to 2 %.
     - burst_ch5 and burst_ch9 print settle_residual_pct; ``tests/test_burst.py``.
   * - DR18
     - major
     - With one boost gate per tap, a drive code change while clk is high makes every boost
       stack conduct until its slower gate has switched (191.7 mV pp at the port on the
       schematic), because every odd tap feeds one NMOS and one PMOS stack.
     - The drive code may change only while clk is low, where the second build's step from code
       0 to 3 and back gave 0.28 mV pp (design notes, drive code, second build).
     - Stated in the README's pins table. The code step was not run again on the drawn core.

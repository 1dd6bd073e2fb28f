# Revel

Revel is an impulse-radio UWB pulse generator, hard IP for IHP SG13G2 built from sg13_lv MOS at
1.2 V. Each rising edge of the 62.4 MHz pulse-repetition clock launches one bipolar burst of eight
half-cycles with a Gaussian envelope, centred on channel 5 (6489.6 MHz) or channel 9 (7987.2 MHz).
Each half-cycle lasts one stage delay of a shunt-capacitor inverter delay line. Three static trim
pins select a coarse delay and the analog input vctrl tunes it finely.

```
 clk ---> clock_rx --t0--> pulse_core ---------------------------------------------+
                           sci_stage x8 (+1 dummy), taps t0 .. t8                  | e0 .. e8
 vctrl -> ctrl_filter ---> tap_buffer_up on even taps, tap_buffer_down on odd taps |
 trim2..0 ---------------> (coarse trim MIMs and a mirror_bias in every stage)     v
                                                  output_driver: NMOS stacks on even tap pairs,
                                                  PMOS stacks on odd tap pairs, Gaussian taper
                                                                   |
                      pad_bias (2 x rhigh) ---------------------- pad --> 100 fF, 0.5 nH, 100 pF, 50 ohm port
```

A rising clock edge runs down the delay line. Even taps rise and odd taps fall, one stage delay
apart. An NMOS stack on taps (e2k, e2k+1) conducts from the rise of the first to the fall of the
second and pulls the pad down for one stage delay; a PMOS stack on (e2k+1, e2k+2) then pulls it up.
The eight stacks alternate, so the pad carries eight half-cycles whose amplitude follows the stack
widths (0.09, 0.30, 0.64, 0.95 of the centre cell). A falling clock edge runs the line back with
the tap pairs in the other order, so no stack conducts. The tap buffers send the falling clock's
edges slowly, to keep the charge that the segment gates couple into the pad small.

The pad is AC-coupled, so between bursts pad_bias holds it near mid-supply, and in steady operation
it settles at the offset where each burst's net charge is zero.

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| clk | in | Pulse-repetition clock, 62.4 MHz, 0 to vdd |
| vctrl | in, analog | Fine tuning, 0.1 to 1.1 V, driven through 10 kohm |
| trim2, trim1, trim0 | in, static | Coarse code 0 to 7 (trim2 is the most significant bit); a set bit adds delay |
| pad | out | Burst output to the bond pad |
| vdd, vss | supply | 1.08 to 1.32 V |

## Use

Two commands set the project up on a fresh machine of this kind (with ngspice, the IHP SG13G2 PDK
under `PDK_ROOT` and `signoff` on the path). The first simulates the IP at typical on channel 9 and
prints the centre frequency, bandwidth, swing and low band among its figures. The second runs the
unit tests.

```
make sim-ch9
make test
```

`make signoff` runs the whole sign-off of `signoff/revel.toml` at every corner, as CI does
(`.ci/run`). The project needs the `signoff` tool for this. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | One block a file, and `revel.spice`, which only wires the blocks |
| benches/ | Testbenches: plain ngspice decks, and Python command benches for the searches |
| revel/ | Spectrum and burst measurement code used by the benches |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, test inputs in tests/cases and planted faults in tests/faults |
| doc/ | Design notes and the table of review findings |

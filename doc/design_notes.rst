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

With the stacked segments the function bench at tt shows 20.3 to 21.2 mV pp after each
falling edge, just over the 20 mV that the function rows allow, so edges_ok is 3 of 6.
The cause is not yet found; the overlap of the two stack devices as one turns off and the
other turns on, and gate-drain coupling of the large segments, are the first suspects.

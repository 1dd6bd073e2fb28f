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
stopped. The bench now takes secant steps and then Illinois false-position steps between bursts
of opposite sign, up to six bursts, until the residual is within 1 % of the burst's absolute
charge. The offset may go to 20 mV inside either rail, and where no offset balances the burst,
the burst nearest balance is taken and its residual printed.

The settled offset also moves the spectral peak. On channel 9 at ss the peak fell from 7986.5 to
7822 MHz as the pad settled at +371 mV, so the bench trims vctrl again at the settled offset and
settles once more, up to two rounds (signoff sim, burst_ch9, ss: 7987.4 MHz at +361 mV).

.subckt pad_bias pad vdd vss
* 402 um of 0.46 um poly, about 1.3 meg at tt and 1.1 meg at bcs, so that the
* pad offset loop keeps a gain near 10 with the stacks of pulse_core
xup vdd pad vss rhigh w=0.5u l=24.5u b=15
xdown pad vss vss rhigh w=0.5u l=24.5u b=15
.ends

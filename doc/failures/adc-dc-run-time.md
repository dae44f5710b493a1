# Whole-circuit run took 15 minutes a corner

## Seen

With all blocks in place, 0.5 us of the whole converter took 182 s, so the 147 clocks of `adc_dc` (6.2 us) would have taken about 37 minutes. A first fix brought it to about 15 minutes.

## Cause

Any XSPICE device (the d_cosim sequencer and its bridges) makes ngspice lower trtol from 7 to 1 for the whole circuit, which shortens every time step. The 20 ps step ceiling of the first deck and the blocks' reltol of 1e-4 added to that. The circuit has 539 MOSFETs.

## Fix

The whole-circuit deck sets `set xtrtol=7` before `tran`, a 2 ns step ceiling, reltol = 1e-3, the KLU solver and device bypass. A run now takes 372 to 443 s of CPU time. The MDAC block run that gives Wb and Wf keeps reltol = 1e-4, and its coefficients convert the eight levels within 1.24 LSB at every corner, so the looser tolerance of the whole run does not show in the figure.

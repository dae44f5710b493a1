# Whole circuit: comparator decisions lost in long time steps

## Seen

Once the comparator strobe was delayed into phase 2, `adc_dc` at tt gave digit pairs with the high comparator set and the low one clear in most conversions, and the run was rejected. The same deck without device bypass, and with 1 ns steps, failed the same way. In a 29-clock cut of the run, the strobe wandered from 4.9 to 6.3 ns after phase 2 began and the logic clock from 5.7 to 7.9 ns, from one clock to the next, and the StrongARM latches sat near 0.9 V on both sides 0.5 ns after a strobe with 0.79 V across the inputs.

## Cause

The strobe and the logic clock are RC delays restored by Schmitt triggers. Both now switch in a quiet part of phase 2, where ngspice takes its largest steps (2 ns). The Schmitt trigger's snap then lands anywhere inside one step, and the latches are solved across that step from a strobe that has jumped from 0 to VDD, so they can settle on their balanced state. With the old strobe on the phase 2 edge, the many switches moving at that edge kept the steps short.

## Fix

The bench forces time points every 0.5 ns from 4.5 to 12.5 ns into each phase 2 through a source that drives only its own resistor (`step_guide` in `tools/adc_dc.py`), in both the block run and the whole-circuit run. In the 29-clock cut, a 0.25 ns grid held the strobe at 6.31 to 6.32 ns and the logic clock at 7.89 to 7.93 ns. Over the whole run at tt, grids of 0.25, 0.5 and 1 ns all gave valid digits in every conversion and largest errors of 0.59, 0.45 and 0.59 LSB, for 597, 518 and 503 s of CPU. Without the grid the run took about 400 s. Gear integration with 0.5 ns steps also gave valid digits, but took about 940 s.

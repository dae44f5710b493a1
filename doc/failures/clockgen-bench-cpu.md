# Clock generator testbench over its CPU time

## Seen

The first `clockgen` testbench took 290 s of CPU time at tt. Each output drove fifteen kit `inv_1` cells, so 105 inverters switched along with the block. After the time step was relaxed, it still took 85 s.

## Cause

Every kit transistor is a BSIM4 instance inside a subcircuit, and each Newton iteration cost about 1 ms with 17,000 time points. The inverters in the load also switched their own outputs, and no figure uses them.

## Fix

Each fanout is now modelled by its gate area only: one NMOS of 9.75 µm and one `pfet_01v8_hvt` of 15 µm, which is fifteen `inv_1` inputs, plus 50 fF of wire. The testbench also runs seven cycles and reads cycles 3 to 6. It takes 29 to 45 s at each corner.

The first version also counted edges from the start of the run, and at ss_cold it paired an lclk edge with the wrong cycle. The testbench now finds each edge as the first one after the start of its own cycle.

# Noise deck stalled in the operating point

## Seen

The `model` bench's `.noise` deck finished in 10 s when run by hand, and ran for minutes at tt under `signoff sim`, stuck in dynamic gmin stepping. At ss_hot and ss_cold it took about 8 s.

## Cause

signoff runs ngspice with its own `.spiceinit` (through `SPICE_USERINIT_DIR`), which sets `ngbehavior=hsa`. In that mode the deck's behavioral B-sources, the common-mode servo and the probes across CH and C1, C2, made the operating point of the two stage copies hard to find. The same deck with `ngbehavior=hsa` alone took 3 minutes by hand.

## Fix

The servo and the probes are linear E-sources now. The deck takes 7 to 10 s with and without that mode, and the noise figures agree within 0.01 uV.

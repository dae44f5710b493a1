# Early phases led by 35 to 57 ps, not 0.3 ns

## Seen

The first clock generator let ph1e and ph2e fall only 35 ps (ff_cold) to 57 ps (ss_hot) before ph1 and ph2, against a lead of about 0.3 ns.

## Cause

The early phases rise with the main phases and fall earlier, so the gap between ph1e and ph2e is the main gap plus the lead. The first cut held both gaps to 0.5 to 1 ns. Kit gate delays spread 1.7 times between ff_cold and ss_cold, so that left at most about 80 ps for the lead at ss_cold. Delay chains of kit inverters, own inverters, LVT inverters, starved inverters and a poly-MIM RC all spread 1.6 to 2.1 times over the corners.

## Fix

The 0.5 to 1 ns bound belongs to the amplify and hold phases only, so the early pair's gap is allowed to be the main gap plus the lead. The two inverters that delay the main phases' fall each carry a 4.8 um^2 MIM load (about 40 fF). The lead is now 0.17 ns at ff_cold, 0.24 ns at tt and 0.40 ns at ss_cold (`clockgen`, `early_ns`), and the main gap stays at 0.53 to 0.92 ns.

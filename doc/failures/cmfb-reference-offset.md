# CMFB: output common mode off by 80 mV

## What was seen

In the first `mdac_settling` run at tt the output common mode settled 81 mV above VCM and stayed there. The switched-capacitor loop itself had converged.

## Cause

A switched-capacitor CMFB has no gain of its own. In steady state vcmfb equals the reference that the sensing capacitors are refreshed to, plus the output common-mode error. The first reference was the sink bias `vbn`, but the common-mode sinks use L = 0.5 um and only balance the tail and load currents at a gate voltage 80 mV higher, so the whole difference appeared at the output.

A replica branch then brought the error down to 11 mV at tt and 18 mV at ss_cold. The rest came from the replica's common-mode sink (one 2.4 um device) against the main one (24 um with ten fingers). The kit computes the threshold shift from the total width, so the two sat 8 mV apart in Vth.

## Fix

The OTA now contains a replica of a tenth of one output branch (tail share, pair device at VCMI, fixed and common-mode sinks, both cascodes, load). Its common-mode sink is diode-connected through the replica cascodes, so `vcmref` is the vcmfb level at which the currents balance. The CMFB refreshes to `vcmref`. The main common-mode sinks are ten separate 2.4 um units a side, matching the replica unit. Replacing the NMOS-only gates on the vcmfb side with minimum transmission gates made no difference, which ruled out charge injection.

The output common-mode error is now -0.1 mV at tt and within 0.7 mV at every corner (`vocm_error_mv` in `mdac_settling`).

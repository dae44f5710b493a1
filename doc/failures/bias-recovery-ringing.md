# Power-down recovery read as 980 µs

## Seen

At sf and ff with res high (both at -40 °C), `bias_startup` printed a PD recovery of 980 µs, while the other corners gave 220 to 460 ns. The reference current of the PD-release copy alternated by ±1.5 % from one time point to the next while the 1 ms supply ramp of another copy was running.

## Cause

The trapezoidal integrator rang on the diode-loaded output during the long time steps of the slow ramp. The recovery figure is the last time point outside 1 % of the final current, so it picked up the ringing near 1 ms.

## Fix

The testbench uses `option method=gear` and looks for the last point outside 1 % only up to 95 µs, which is 75 µs after PD falls. The ringing was a numerical effect, and the settled currents did not move.

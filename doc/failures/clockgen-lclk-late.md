# Logic clock too close to the phase edges at ss_cold

## Seen

In the first cut, the RC delay (72 kΩ and 0.2 pF) put the rising edge of lclk 16.7 ns after clk fell at ss_cold. That is 4.8 ns before the next rising edge of ph1e, so it missed the 5 ns spacing.

## Cause

The Schmitt restore trips at about two thirds of the supply on a rising input, not at half. With res high and cap high, the RC delay also grows by about 27 %.

## Fix

The resistor is now 37 kΩ. The edge lands 8.5 ns (ff_cold) to 14.7 ns (ss_cold) after clk falls, and it is at least 6.8 ns from every edge of ph1e and ph2e at every corner.

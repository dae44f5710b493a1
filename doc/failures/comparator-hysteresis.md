# Comparator: hysteresis from the SR latch load

## What was seen

The first comparator drove a NAND SR latch straight from the StrongARM outputs. A staircase of differential inputs, one step of 2 mV for each strobe from 230 mV to 270 mV at tt, never flipped q at tt and flipped it only at 270 mV at ss_cold, so the threshold sat 20 mV or more above the intended 250 mV while q was low.

## Cause

Each NAND input presents a gate capacitance that depends on the state held by the latch. With q low, one StrongARM output sees a conducting series device below its NMOS and the other does not, so the two outputs carry different loads during regeneration. The latch then favours the decision it already holds.

## Fix

Both StrongARM outputs now drive one small inverter each, and the inverters drive a NOR SR latch. The inverter inputs load the outputs equally whatever the latch holds. The same staircase, run upward and downward at tt and ss_cold, flipped q between 252 mV and 254 mV in both directions (with 2 pF on the threshold taps at that point), and the `comparator` testbench measures the threshold by bisection on a single strobe.

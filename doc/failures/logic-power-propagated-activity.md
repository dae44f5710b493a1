# Logic current estimate swung with the propagated activity

## Seen

With the digits captured on the falling edge of lclk, `adc_dc` at tt gave `logic_ma` = 17.7 mA and `supply_ma` = 18.9 mA, against the 3.5 mA of `supply_current` (`signoff sim signoff/cyclic_adc.toml adc_dc --corner tt --samples 0 --out build/sim-edge-adc-tt`). The same estimate on the logic of commit 0174ea6 gave 0.39 mA. Almost all of the 31.8 mW was in the combinational cells of the correction's multiplier, whose XOR cells toggled about 7 x 10^9 times a second.

## Cause

`tools/logic_power.py` set an activity of 0.1 on the inputs and let OpenSTA propagate it through the netlist. The propagation leaves the sequencer's counter at a fixed state, so `done` comes out as a constant and picks one operand of the shared multiplier. On commit 0174ea6 it picked Wf, which the propagation also holds still. With `done` now decoded from another count, it picked Wb, which the propagation lets toggle, and the XOR trees summed both operands' activity. Holding the LMS registers still by hand moved the 32 mW to the older logic instead, so the figure depended on the propagation and not on the design.

## Fix

The estimate now gives every net the same activity of 0.1 per clock (`set_power_activity -global`) and propagates nothing. It reads 0.233 mA for this logic and 0.229 mA for the logic of commit 0174ea6, so the tt supply is 1.192 + 0.233 = 1.425 mA. `tests/test_logic_power.py` checks that the script sets one global activity and none on the inputs.

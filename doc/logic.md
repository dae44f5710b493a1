# Converter logic

The logic is synthesisable SystemVerilog under one top, `adc_logic` in `rtl/adc_logic.sv`. It contains three blocks. The sequencer (`rtl/sequencer.sv`) drives the analog control lines, stores the eleven digits of each conversion and runs the calibration. The correction (`rtl/correction.sv`) turns the digits into CODE. The LMS engine (`rtl/lms.sv`) holds Wb, Wf and the offset and updates them from the calibration conversions. Everything runs on the logic clock, which the clock generator places near the middle of phase 2.

## Ports

| Port | Direction | Description |
|---|---|---|
| lclk | input | logic clock, one edge a bench clock |
| pd | input | power-down, asynchronous; resets the sequencer, the correction and VALID, and keeps the coefficients |
| cal | input | a rising edge starts a calibration; CAL high during PD or the settling after it clears the coefficients and CAL_DONE |
| dh, dl | input | comparator outputs, thermometer coded (11 is +1, 01 is 0, 00 is -1) |
| run, first0, samp0, samp11, rst | output | conversion phase lines for the switch decode |
| calmode, selp, seln, selz, selh | output | calibration mode and calibration level select |
| code[9:0] | output | corrected code, offset binary |
| valid | output | one-clock strobe with each new code |
| cal_done | output | high once a calibration has completed |

The analog control lines change on exactly the same clocks as in the sequencer that the transistor-level bench was built on. `tests/test_sequencer_control.py` compares them clock by clock with a recorded trace of that sequencer.

## Power-up

No register has an initial value, so you must apply this sequence after the supply comes up:

1. Start CLK.
2. Hold PD high for at least four clocks, with CAL high during those four clocks.
3. Release PD.

PD resets the sequencer and the correction at once. CAL seen for three clocks during PD clears CAL_DONE, Wb, Wf and the offset. The sequencer then holds its reset for 16 clocks after PD falls, because the bias takes up to 500 ns to restart. If CAL is still high when that settling ends, the calibration starts with the first conversion. If CAL has fallen, the converter runs with the WB_INIT and WF_INIT coefficients and CAL_DONE low. A PD pulse shorter than a clock works too, provided that CAL rises within it and stays high for at least four clocks of the settling.

## Conversion and code timing

A conversion takes twelve clocks. The correction runs on the twelve clocks of the next conversion, so the code of a conversion appears with VALID 12 clocks after its last digit, which is 23 clocks after its sample. It evaluates V(k-1) = Wb V(k) + Wf D(k) from V(10) = D11/2 down to V(0) with one 19 by 22 bit multiplier, subtracts the offset, and gives CODE = 512 (1 + Vin) rounded and clipped to 0 to 1023. Values are carried in units of 2^-18 Vref, so rounding in the datapath and the offset register together move the code by less than 0.004 LSB.

VALID stays low for the first two conversions after the settling that follows PD, of any kind. It also stays low from a CAL edge until the first VIN conversion after the calibration has completed. Because CAL passes a two-stage synchroniser, VALID can still strobe within three clocks of the CAL edge, for a code whose conversion ended before it.

## Calibration

A CAL edge starts CAL_CONVERSIONS calibration conversions in the order x2 mode at +Vref/4, x2 mode at -Vref/4, x2 mode at 0, normal mode at Vref/2, repeated. For each one the LMS engine compares the estimate, less the offset, with the known input and subtracts 1/128 of the error times the sign of the input. Errors of the x2-mode conversions update Wb only, and errors of the normal-mode conversions update Wf only. The zero-input conversion updates neither. The first zero-input conversion after a CAL edge loads the offset directly, and each later one moves it 1/128 of the way towards its estimate. A calibration starts from the coefficients that are in place, so a second calibration converges faster than the first.

Each update lands at the end of the next conversion. CAL_DONE is cleared by every CAL edge and rises when the last calibration conversion's update lands, on the clock that ends the first VIN conversion after the calibration. PD during a calibration abandons it and leaves CAL_DONE low.

| Register | Format | Reset or clear value |
|---|---|---|
| Wb, Wf | unsigned, 18 bits in units of 2^-18, with 7 more bits below them in the accumulator | WB_INIT, WF_INIT |
| offset | signed, 22 bits in units of 2^-18, with 7 more bits below it in the accumulator | 0 |

PD alone keeps all three registers and CAL_DONE.

## Parameters

| Parameter | Default | Use |
|---|---|---|
| CAL_CONVERSIONS | 8192 | calibration conversions after a CAL edge (4.1 ms at 2 MS/s) |
| WB_INIT, WF_INIT | 131072 (one half) | coefficients after a clear; a bench can load block-bench values this way |
| PD_SETTLE | 16 | clocks of reset after PD falls |
| PD_HOLDOFF | 2 | conversions without VALID after the settling |

The transistor-level bench builds the logic with CAL_CONVERSIONS = 4 and its block coefficients in WB_INIT and WF_INIT. These are build parameters, not pins of the product.

## Benches

The `logic` bench (`python3 tools/logic_bench.py`) runs `tb/logic_tb.sv` around the real-number model and the reset test `tb/reset_tb.sv`, on the RTL and on a Yosys netlist of generic gates, where an unknown passes through a multiplexer rather than through an `if`. The self-checking bench compares every code with a real-number correction of the digits that the stage produced, and with the input once calibrated. It checks when VALID and CAL_DONE must and must not be high through four calibrations, PD alone, PD during a calibration, a CAL edge on the clock that ends a conversion, PD with CAL, and a short PD pulse with CAL. It prints `failures` and `unknown_outputs`.

The `lms` bench (`python3 tools/lms_bench.py`) runs the engine on the model with an exact calibration DAC, from Wb = Wf = 1/2, for every pair of efg = 0.1, 1 and 3 % and em = -3, -1, -0.2, 0.2, 1 and 3 %. The stage noise is 1.4e-4 Vref a cycle, at the sample and in every cycle, with a fixed seed for each case. The figures are the worst distance of Wb and Wf from 1/[(1 - efg)(2 + em)] and (1 + em)/(2 + em) at the end of the calibration, in units of 2^-12. `samples` counts, for each coefficient, the calibration conversions that update it (x2 mode at ±Vref/4 for Wb, normal mode at Vref/2 for Wf) up to the one after which it stays within 2^-12 to the end, and gives the worst coefficient and case. `conversions` counts every calibration conversion in the same way. A coefficient that ends outside 2^-12 counts as the whole calibration plus one.

These figures come from `signoff sim signoff/cyclic_adc.toml logic` and `lms` at tt on the model.

| Figure | Limit | Result | Worst case |
|---|---|---|---|
| logic failures | 0 | 0 | |
| unknown outputs after power-up | 0 | 0 on the RTL, 0 on the gates | |
| Wb error | 1 x 2^-12 | 0.87 x 2^-12 | efg 3 %, em -3 % |
| Wf error | 1 x 2^-12 | 0.41 x 2^-12 | efg 3 %, em -3 % |
| samples | 4100 | 2554 (Wb) | efg 3 %, em -3 % |
| conversions | | 5106 | efg 3 %, em -3 % |

The efg 3 %, em -3 % case is marginal. Over twelve seeds its Wb error was -0.62 x 2^-12 on average with a standard deviation of 0.18, and its Wb count reached 4034. With less stage noise the back-end quantisation is not dithered away, and at 1e-4 Vref a cycle the worst Wb error is 1.76 x 2^-12 (`doc/failures/lms-quantisation-bias.md`). You can run the bench at another noise with `python3 tools/lms_bench.py --noise 1e-4`.

The logic bench takes about 18 CPU seconds and the lms bench about 75 CPU seconds on three jobs.

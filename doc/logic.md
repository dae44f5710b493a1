# Converter logic

The logic is synthesisable SystemVerilog under one top, `adc_logic` in `rtl/adc_logic.sv`. It contains three blocks. The sequencer (`rtl/sequencer.sv`) drives the analog control lines, stores the eleven digits of each conversion and runs the calibration. The correction (`rtl/correction.sv`) turns the digits into CODE. The LMS engine (`rtl/lms.sv`) holds Wb, Wf and the offset and updates them from the calibration conversions. Everything runs on the rising edge of the logic clock, which the clock generator places near the middle of phase 2. Only the comparators' decision is captured on its falling edge, in the next phase 1.

## Ports

| Port | Direction | Description |
|---|---|---|
| lclk | input | logic clock, one cycle a bench clock; the rising edge runs the logic and the falling edge captures dh and dl |
| pd | input | power-down, asynchronous; resets the sequencer, the correction and VALID, and keeps the coefficients |
| cal | input | a rising edge starts a calibration; CAL high during PD or the 16 clocks after it clears the coefficients and CAL_DONE |
| dh, dl | input | comparator outputs, thermometer coded (11 is +1, 01 is 0, 00 is -1), captured on the falling edge of lclk |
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

PD resets the sequencer and the correction at once. CAL seen for three clocks during PD clears CAL_DONE, Wb, Wf and the offset. The sequencer then holds its reset for 16 clocks after PD falls while the bias restarts. At the slow corners the bias is still settling during the first conversions after those 16 clocks; the PD_HOLDOFF conversions without VALID cover this, so keep PD_HOLDOFF at 2 or more. If CAL is still high when the 16 clocks end, the calibration starts with the first conversion. If CAL has fallen, the converter runs with the WB_INIT and WF_INIT coefficients and CAL_DONE low. A PD pulse shorter than a clock works too, provided that CAL rises within it and stays high for at least four of the 16 clocks.

## Conversion and code timing

A conversion takes twelve clocks. The comparators decide each digit in phase 2 and their SR latches hold it until their next strobe, one clock later. The sequencer captures the decision on the falling edge of lclk, in the following phase 1, and stores it as a digit on the next rising edge. The rising edge comes only 0.5 to 0.8 ns after the decision at the cold crossings in the whole circuit, while the falling edge comes about half a clock later. The correction works while the digits arrive, so the code of a conversion appears with VALID two clocks after its last digit is stored. That is three clocks after the comparators decide the last digit and 14 clocks after the sample, one clock later than when the rising edge stored the digits. It evaluates Vin = Wf (D1 + Wb D2 + Wb^2 D3 + ... + Wb^9 D10) + Wb^10 D11 / 2 on one 25 by 19 bit multiplier. On each clock after the sequencer stores one of D1 to D10, the correction adds or subtracts the weight Wb^(k-1) to a sum and multiplies the weight by Wb. On the clock after D11, when the weight needs no update, it multiplies the sum by Wf, adds D11 Wb^10 / 2, rounds to 2^-18 Vref and subtracts the offset. On the next clock it gives CODE = 512 (1 + Vin) rounded and clipped to 0 to 1023. In x2 mode the sequencer stores D1 as 0.

| Register | Format | Content |
|---|---|---|
| weight | unsigned, 24 bits in units of 2^-24 Vref | Wb^(k-1), loaded with Wb at D1 and rounded in each product |
| sum | signed, 29 bits in units of 2^-24 Vref | the sum of D(k) Wb^(k-1), within ±16 for any Wb |
| estimate | signed, 23 bits in units of 2^-18 Vref | Vin less the offset, for the LMS engine and the code |

The multiplier takes the sum without its last four bits, so that it is no wider than the weight. The sum starts with half of those bits set, so dropping them rounds it. For any Wb and Wf below 1, the nine rounded products of the weight move the estimate by at most 0.316 x 2^-18, the dropped bits by 0.125 x 2^-18 and the final rounding by 0.5 x 2^-18, or 0.942 x 2^-18 in all. With the truncation of the offset register, which is less than 2^-18, the code moves by less than 0.0038 LSB. The logic bench checks every estimate against a real-number correction of its digits with the same coefficients, within 0.95 x 2^-18.

VALID stays low for the first two conversions after the 16 clocks that follow PD, of any kind. It also stays low from a CAL edge until the first VIN conversion after the calibration. Because CAL passes a two-stage synchroniser, VALID can still strobe within three clocks of the CAL edge, for a code whose conversion ended before it.

## Calibration

A CAL edge starts CAL_CONVERSIONS calibration conversions in the order x2 mode at +Vref/4, x2 mode at -Vref/4, x2 mode at 0, normal mode at Vref/2, repeated. For each one the LMS engine compares the estimate, less the offset, with the known input and subtracts 1/128 of the error times the sign of the input. Errors of the x2-mode conversions update Wb only, and errors of the normal-mode conversions update Wf only. The zero-input conversion updates neither. The first zero-input conversion after a CAL edge loads the offset directly, and each later one moves it 1/128 of the way towards its estimate. A calibration starts from the coefficients that are in place, so a second calibration converges faster than the first.

Each update lands two clocks after the conversion's last digit is stored, on the clock that stores the first digit of the next conversion, so that conversion is already corrected with the new coefficients. CAL_DONE is cleared by every CAL edge and rises on the clock that the last calibration conversion's update lands, three clocks after the comparators decide that conversion's last digit and early in the first VIN conversion after the calibration. PD during a calibration, or before its last update lands, abandons it and leaves CAL_DONE low.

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
| PD_HOLDOFF | 2 | conversions without VALID after the 16 clocks that follow PD |

The transistor-level bench builds the logic with CAL_CONVERSIONS = 4 and its block coefficients in WB_INIT and WF_INIT. These are build parameters, not pins of the product.

## Benches

The `logic` bench (`python3 tools/logic_bench.py`) runs `tb/logic_tb.sv` around the real-number model and the reset test `tb/reset_tb.sv`, on the RTL and on a Yosys netlist of generic gates, where an unknown passes through a multiplexer rather than through an `if`. The self-checking bench compares every code with a real-number correction of the digits that the stage produced, and with the input once calibrated. It also checks every estimate within 0.95 x 2^-18 of that correction, and when VALID and CAL_DONE must and must not be high through five calibrations, PD alone, PD during a calibration, a CAL edge on the clock that ends a conversion and on the clock after it, PD with CAL, and a short PD pulse with CAL. It prints `failures` and `unknown_outputs`.

The `lms` bench (`python3 tools/lms_bench.py`) runs the engine on the model with an exact calibration DAC, from Wb = Wf = 1/2, for every pair of efg = 0.1, 1 and 3 % and em = -3, -1, -0.2, 0.2, 1 and 3 %. The stage noise is 1.4e-4 Vref a cycle, at the sample and in every cycle, with a fixed seed for each case. The figures are the worst distance of Wb and Wf from 1/[(1 - efg)(2 + em)] and (1 + em)/(2 + em) at the end of the calibration, in units of 2^-12. `samples` counts, for each coefficient, the calibration conversions that update it (x2 mode at ±Vref/4 for Wb, normal mode at Vref/2 for Wf) up to the one after which it stays within 2^-12 to the end, and gives the worst coefficient and case. `conversions` counts every calibration conversion in the same way. A coefficient that ends outside 2^-12 counts as the whole calibration plus one.

These figures come from `signoff sim signoff/cyclic_adc.toml logic` and `lms` at tt on the model, run on 2026-12-21 with the digits captured on the falling edge. The lms figures are the same as on the logic of commit 0174ea6.

| Figure | Limit | Result | Worst case |
|---|---|---|---|
| logic failures | 0 | 0 | |
| unknown outputs after power-up | 0 | 0 on the RTL, 0 on the gates | |
| Wb error | 1 x 2^-12 | 0.79 x 2^-12 | efg 3 %, em -3 % |
| Wf error | 1 x 2^-12 | 0.42 x 2^-12 | efg 3 %, em -3 % |
| samples | 4100 | 3229 (Wb) | efg 3 %, em -3 % |
| conversions | | 6457 | efg 3 %, em -3 % |

The efg 3 %, em -3 % case is marginal. Over seeds 1 to 12 its Wb error was -0.62 x 2^-12 on average with a standard deviation of 0.18, and its Wb count reached 4033. With less stage noise the back-end quantisation is not dithered away, and at 1e-4 Vref a cycle the worst Wb error is 1.76 x 2^-12 (`doc/failures/lms-quantisation-bias.md`). You can run the bench at another noise with `python3 tools/lms_bench.py --noise 1e-4`.

The logic bench takes about 34 CPU seconds and the lms bench about 113 CPU seconds on three jobs.

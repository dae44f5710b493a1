# Cyclic ADC datasheet

The converter samples a 2 Vpp differential input once and resolves it in ten residue cycles of one 1.5-bit MDAC, giving eleven redundant digits D1 to D11 every twelve clocks. At 24 MHz that is 2 MS/s. The logic corrects the digits with two coefficients, Wb for the stage's finite gain and Wf for its capacitor mismatch, and presents a 10-bit offset-binary CODE with a VALID strobe. A foreground calibration measures both coefficients by cycling the same stage on levels from an on-chip resistor-string DAC, in x2 mode for Wb and in normal mode for Wf, with an LMS loop of step 1/128.

Every analog block is transistor-level SPICE on the kit's devices. The MDAC core is drawn and simulated from its extracted layout wherever a bench instantiates it, and the other blocks from their schematics with junction areas and estimated wire loads. The logic (`rtl/`) is synthesisable SystemVerilog that runs inside ngspice through d_cosim in the whole-circuit bench and goes through the kit's OpenROAD flow. Records too long for a transistor run (the spectrum, DNL, INL and the calibration) come from a real-number model (`model/`) whose parameters are simulated at each corner.

## Operation

You supply VDD, VREFP and VREFN, a 24 MHz clock and the differential input. After the power-up sequence below, the converter calibrates and then converts continuously. Each conversion takes twelve clocks. The code of a conversion appears on CODE with a one-clock VALID strobe three clocks after the comparators decide its last digit, 14 clocks after the input was sampled.

Clock high is the amplify phase φ1 and clock low the hold and sample phase φ2. A clock generator makes non-overlapping φ1 and φ2 (0.54 to 0.96 ns apart), early phases φ1e and φ2e that fall 0.18 to 0.43 ns ahead of them, and a logic clock that rises 6.7 ns (ff_cold) to 11.3 ns (ss_cold) into φ2 and falls 5.5 to 9.7 ns into the next φ1. The comparators strobe about 5.5 ns into φ2 (4.2 ns at ff_cold, 8.1 ns at ss_cold), once C1 has rejoined the output and the residue has settled, and their SR latches hold each decision until the next strobe. The logic captures the decision on the logic clock's falling edge, 21.2 to 22.4 ns after it is made and 19.0 ns or more before the next strobe, and stores it as a digit on the next rising edge (`dac_timing.decision_lead_ns` and `capture_to_next_strobe_ns` in the CI run of commit 29e1b5e). The strobe times come from one `signoff sim` run a corner of `comparator_circuit` on 2026-12-21, with the MDAC still from its schematic.

| Clock | φ1 | φ2 |
|---|---|---|
| 11 and 0 | OTA reset; C1 and C2 track VIN (or a calibration level) until φ1e of clock 0 | comparators strobe on the input in clock 0 and give D1 |
| 1 to 10 | C2 in feedback, C1 on the DAC level of D(k), CH tracks the residue until φ1e | CH flips into the feedback path and holds V(k), C1 and C2 sample it, the comparators give D(k+1) |

CH is frozen by φ1e before the DAC and amplify switches open with φ1, so their charge never reaches the held residue. The logic captures the digits on the logic clock's falling edge and updates its mode bits on its rising edge, and its outputs reach the decode 2 ns later, more than 5 ns from every early-phase edge. The decode latches the bits for φ2 while φ1 is high.

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | input | 2 Vpp differential full scale about VCM = (VREFP + VREFN)/2 |
| VREFP, VREFN | input | 1.4 V and 0.4 V, so Vref = 1.0 V differential |
| CLK | input | 24 MHz, 50 % duty |
| PD | input | power-down when high; resets the sequencer, the correction and VALID, and keeps the coefficients and CAL_DONE |
| CAL | input | a rising edge starts a calibration; CAL high during PD or the 16 clocks after it clears Wb, Wf, the offset and CAL_DONE |
| CODE[9:0] | output | corrected code, offset binary, 1 LSB = 2 V / 1024 = 1.953 mV |
| VALID | output | one-clock strobe with each new code |
| CAL_DONE | output | high once a calibration has completed |
| VDD, VSS | supply | 1.71 to 1.89 V for analog and logic |

The top netlist is `spice/adc.spice` (subcircuit `adc`), and the logic's top is `adc_logic` in `rtl/adc_logic.sv`. `doc/logic.md` describes the logic's registers and parameters.

## Power-up

No register of the logic has a reset value of its own, so you must apply this sequence once the supply is up:

1. Start CLK.
2. Hold PD high for at least four clocks, with CAL high during those four clocks.
3. Release PD.

CAL seen during PD clears CAL_DONE, Wb, Wf and the offset. After PD falls, the sequencer holds its reset for 16 clocks (667 ns). At the slow corners the bias is still settling during the conversions that follow; VALID stays low for the first two of them, which covers this. If CAL is still high when the 16 clocks end, the calibration starts with the first conversion. A PD pulse shorter than a clock works too, provided that CAL rises within it and stays high for at least four of the 16 clocks. The reset test of the `logic` bench starts every register unknown, applies this sequence and finds no unknown output (`logic.unknown_outputs`).

## Calibration

A CAL edge starts 8192 calibration conversions (4.1 ms). They run in the order x2 mode at +Vref/4, x2 mode at -Vref/4, x2 mode at 0, and normal mode at +Vref/2, repeated. In x2 mode D1 is forced to 0. For each conversion the LMS engine compares the estimate, less the offset, with the known input and subtracts 1/128 of the error times the sign of the input. Errors of x2-mode conversions update Wb only, and errors of normal-mode conversions update Wf only. The first zero-input conversion loads the offset, and each later one moves it 1/128 of the way towards its estimate.

CAL_DONE falls at every CAL edge and rises when the last calibration conversion's update has landed, three clocks after the comparators decide that conversion's last digit. VALID stays low from the CAL edge until the code of that first VIN conversion. A second calibration starts from the coefficients in place.

## Power-down

PD high stops the bias and resets the sequencer, the correction and VALID at once. Wb, Wf, the offset and CAL_DONE are kept, so after PD you can convert without calibrating again. PD during a calibration abandons it and leaves CAL_DONE low. After PD falls, the first conversion starts 16 clocks later, and VALID stays low for the first two conversions of any kind. No sign-off bench converts after a full power-down: the PD pulse of `adc_dc` is 0.3 ns, which the bias rides through, and `bias_startup` times the restart of the reference current with stand-in loads, not the loads of the top level.

## Transfer function and correction

With voltages in units of Vref = VREFP - VREFN, the stage gives

V(k) = (1 - efg) [(2 + em) V(k-1) - (1 + em) D(k)],  D(k) = +1 above +Vref/4, -1 below -Vref/4, else 0.

The calibration DAC supplies ±Vref/4, 0 and Vref/2. The stage's input is recovered from V(k-1) = Wb V(k) + Wf D(k) with V(10) = D11/2, so

Vin = Wf (D1 + Wb D2 + Wb^2 D3 + ... + Wb^9 D10) + Wb^10 D11 / 2,  Wb = 1 / [(1 - efg)(2 + em)],  Wf = (1 + em) / (2 + em).

The logic sums this while the digits arrive, on one 25 by 19 bit multiplier, subtracts the offset measured at the zero calibration input, and gives CODE = 512 (1 + Vin), rounded and clipped to 0 to 1023. Its rounding moves the code by less than 0.004 LSB.

## Results

The figures in this section come from the clean-clone CI run of `bash .ci/run` on 2026-12-22 on commit 29e1b5e, unless a paragraph names another run. `signoff run signoff/cyclic_adc.toml` gave SIGNOFF OPEN, with every row met except `x2_gain_agreement`, the one row of the converter on the pending list. `signoff run signoff/mdac.toml` gave SIGNOFF OPEN, as the MDAC core layout section below explains. The table is printed from that run's `values.csv` by `tools/results_table.py values.csv "" signoff/cyclic_adc.toml`, whose last column names what each bench simulates. "Extracted MDAC" means the merged extraction of the drawn MDAC core with every other block from its schematic. Benches with the clock generator (`clockgen`, `mdac_settling`, `adc_dc`) take its kit cells from their extracted layout. The model takes its parameters from transistor runs of the extracted MDAC and of the other blocks' schematics at the same corner. Sample rows ran at tt with fixed seeds, and a 3-sigma row gives mean minus and plus three sigma. Each row's limit is in `signoff/cyclic_adc.limits.toml` or, for the project's own rows, in `signoff/cyclic_adc.toml`.

| Row | tt | ss_hot | ss_cold | ff_cold | Unit | Source |
|---|---|---|---|---|---|---|
| dc_levels_typical | 0.4529 |  |  |  | LSB | whole circuit, extracted MDAC |
| dc_levels | 0.4529 | 0.5616 | 0.7632 | 0.7481 | LSB | whole circuit, extracted MDAC |
| dc_levels_mismatch, 4 samples at tt | 0.4544 to 0.8007 |  |  |  | LSB | whole circuit, extracted MDAC |
| supply_current | 1.65 |  |  |  | mA | whole circuit, extracted MDAC |
| residue_settling | 0.00513 | 0.02566 | 0.0224 | 0.005305 | %FS | extracted MDAC |
| phase_margin | 67.46 | 69.27 | 71.15 | 65.18 | deg | schematic |
| cm_phase_margin | 85.83 | 83.64 | 82.01 | 87.32 | deg | schematic |
| comparator_decision | 0.4971 | 0.6449 | 0.6207 | 0.3783 | ns | schematic |
| bias_startup | 21.06 | 19.84 | 14.24 | 22.19 | uA | schematic |
| sndr | 59.17 | 59.27 | 59.73 | 59.49 | dB | model, parameters from extracted MDAC and schematics |
| model_agreement | 0.004106 | 0.009167 | 0.003469 | 0.009608 | % | model, parameters from extracted MDAC and schematics |
| dnl | 0.4422 | 0.4093 | 0.3765 | 0.4092 | LSB | model, parameters from extracted MDAC and schematics |
| inl | 0.3321 | 0.4067 | 0.3731 | 0.3856 | LSB | model, parameters from extracted MDAC and schematics |
| lms_wb | 0.7895 |  |  |  | 2^-12 | model and RTL |
| lms_wf | 0.4222 |  |  |  | 2^-12 | model and RTL |
| lms_samples | 3229 |  |  |  | samples | model and RTL |
| logic_bench | 0 |  |  |  |  | model, RTL and gates |
| logic_reset | 0 |  |  |  |  | model, RTL and gates |
| flow_setup_slack | 1.125 |  |  |  | ns | routed layout |
| flow_hold_slack | 0.1193 |  |  |  | ns | routed layout |
| flow_violations | 0 |  |  |  |  | routed layout |
| switch_ron | 193.4 | 282.5 | 416.5 | 129.1 | ohm | schematic |
| caldac_levels | 0.002185 | 0.003869 | 0.004431 | 0.001251 | % | schematic |
| caldac_match, tt, 3sigma of 30 samples | -0.01294 to 0.03926 |  |  |  | % | schematic |
| startup_current | 0.01629 | 0.01526 | 0.0003738 | 0.01414 | uA | schematic |
| tail_headroom | 326.6 | 288.5 | 204 | 365.5 | mV | schematic |
| transfer_gain_difference | 0.03528 | 0.04123 | 0.03348 | 0.0416 | % | extracted MDAC |
| transfer_fit_error | 0.0218 | 0.0234 | 0.01685 | 0.02837 | LSB | extracted MDAC |
| settling_steps | 0.7163 | 0.7169 | 0.7166 | 0.7155 | V | extracted MDAC |
| vocm_mismatch, 4 samples at tt | -4.387 to 8.979 |  |  |  | mV | extracted MDAC |
| ota_swing_gain | 62.17 | 54.02 | 61.99 | 64.18 | dB | schematic |
| comparator_threshold | 250 | 249.8 | 249.2 | 249.9 | mV | schematic |
| comparator_threshold_circuit | 3.934 | 6.167 | 6.458 | 4.276 | mV | extracted MDAC |
| comparator_threshold_mismatch, tt, 3sigma of 10 samples | -8.297 to 43.86 |  |  |  | mV | extracted MDAC |
| dac_timing | 0.0008293 | 0.0008001 | 0.000557 | 0.0007066 | V | schematic |
| decision_lead | 21.89 | 21.21 | 22.38 | 21.97 | ns | schematic |
| decision_margin | 19.8 | 18.97 | 19.04 | 20.13 | ns | whole circuit, extracted MDAC |
| nonoverlap_min | 0.6595 | 0.8812 | 0.9632 | 0.5369 | ns | schematic, kit cells extracted |
| nonoverlap_max | 0.6599 | 0.8812 | 0.9637 | 0.5371 | ns | schematic, kit cells extracted |
| early_lead | 0.2548 | 0.3882 | 0.426 | 0.1795 | ns | schematic, kit cells extracted |
| logic_clock_gap | 8.723 | 8.657 | 7.864 | 6.765 | ns | schematic, kit cells extracted |
| logic_gap | 9.262 | 6.608 | 5.775 | 8.382 | ns | whole circuit, extracted MDAC |
| x2_gain_agreement | 0.07289 | 0.05367 | 0.04471 | 0.02007 | % | whole circuit, extracted MDAC |
| analog_current | 1.417 |  |  |  | mA | whole circuit, extracted MDAC |

Every row is met except `x2_gain_agreement` (limit 0.02 %), which stays in `signoff/pending` after four recorded attempts. The block run's coefficients at the four corners were Wb 0.50075 to 0.50126 and Wf 0.49912 to 0.49970. In every DC level at every corner the logic's CODE equals the Python reference correction of the same digits (`adc_dc.code_difference` is 0).

`adc_dc` simulates 164 clocks: the 16 clocks after its PD pulse, four calibration conversions, the eight DC levels and the three clocks until the last code. It took 971 to 1165 s of CPU a run in that CI run, with eight runs sharing the machine, against the plan's 480 s (`signoff/pending`, `adc-dc-cpu`).

`make plots` draws the plots below with `tools/plots.py`, here from the runs of `adc_dc` and `model` at tt in the CI run of commit 29e1b5e.

![Error of the eight DC levels (CODE from the logic) and of the calibration conversions (corrected from the stored digits), whole circuit at tt](dc_errors.png)

![Differential residue through the first DC-level conversion, whole circuit at tt](residue.png)

### Linearity, offset and SNDR

The model converts a -1 dBFS sine of 127 periods in 4096 conversions and a ramp of 32 conversions a code, once with Wb = Wf = 1/2 (before calibration) and once after the foreground calibration. Offset and gain error come from the sine and DNL and INL from the ramp's histogram, with INL against the line through the end transitions.

| Figure (model) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| SNDR before calibration (dB) | 58.06 | 58.04 | 58.65 | 58.19 |
| SNDR after calibration (dB) | 59.17 | 59.27 | 59.73 | 59.49 |
| DNL before / after (LSB) | 0.57 / 0.44 | 0.61 / 0.41 | 0.61 / 0.38 | 0.70 / 0.41 |
| INL before / after (LSB) | 1.16 / 0.33 | 1.22 / 0.41 | 1.01 / 0.37 | 1.12 / 0.39 |
| Offset before / after (LSB) | +0.079 / +0.010 | +0.084 / +0.022 | +0.087 / +0.017 | +0.085 / -0.000 |
| Gain error before / after (%) | -0.019 / +0.011 | -0.033 / +0.012 | -0.022 / +0.006 | +0.001 / +0.019 |
| Missing codes before / after | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Wb, Wf after calibration | 0.50134, 0.49964 | 0.50126, 0.49974 | 0.50119, 0.49970 | 0.50137, 0.49955 |
| x2 gain, model against transistors (%) | 0.0041 | 0.0092 | 0.0035 | 0.0096 |

Before calibration the stage's gain error of about 0.3 % shows as a sawtooth of 1.0 to 1.2 LSB in the INL, which the calibration removes. The ramp gives 32 conversions a code, and the stage noise moves each code's count, so part of the DNL after calibration is the histogram's own spread. The model's x2 gain is compared with a separate transistor run of x2-mode cycles at four levels that the fit did not use, first and later cycles, and the larger difference is the `model_agreement` figure. `doc/model.md` gives the model's equations and the decks that set its parameters.

![Spectrum of a -1 dBFS sine after calibration, model at tt](spectrum.png)

![DNL and INL from the ramp before and after calibration, model at tt](linearity.png)

### Calibration convergence

![Wb and Wf through the foreground calibration, model at tt](calibration.png)

Wb and Wf settle within about 3000 calibration conversions of the 8192 at every corner. The `lms` bench runs the engine on the model with an exact calibration DAC for 18 pairs of efg (0.1, 1 and 3 %) and em (±0.2, ±1 and ±3 %), from Wb = Wf = 1/2, with 1.4e-4 Vref of stage noise a cycle, under the `.noise` estimates below. The worst case ended with Wb 0.79 x 2^-12 and Wf 0.42 x 2^-12 from their true values (limit 1 x 2^-12), and the slowest coefficient stayed within 2^-12 after 3229 of its own updates (limit 4100). With only 1e-4 Vref of noise the worst Wb error is 1.76 x 2^-12, because the back-end quantisation is then not dithered away (`doc/failures/lms-quantisation-bias.md`).

### Logic

| Figure | Result | Limit |
|---|---|---|
| `logic.failures`, self-checking bench around the model | 0 | 0 |
| `logic.unknown_outputs`, reset test in Icarus, RTL and gates | 0 | 0 |
| `flow.setup_slack_ns`, slow and fast corners, 5 % derate | 1.12 | at least 0 |
| `flow.hold_slack_ns` | 0.12 | at least 0 |
| `flow.violations`, routing DRC, antenna, slew, capacitance, fanout | 0 | 0 |
| Cells, area | 3870, 35,330 um² | |

The flow is the kit's stock OpenROAD flow on sky130hd with the slow and fast Liberty, run by `tools/flow.py` on the whole logic (`adc_logic`). `doc/logic.md` describes the logic's benches.

## Crossing corners

The four sign-off corners leave out some crossings of process, supply, temperature and passives. `make crossings` runs each block's shortest bench, the residue transfer and `adc_dc` at seven of them, outside CI. The table below is from that run on 2026-12-22 on commit 845aea3, which took 20 minutes on 8 cores (`build/signoff/crossings/spec/values.csv`, printed by `tools/results_table.py`). Every bench that instantiates `mdac` simulates its merged extraction, and the other blocks are from their schematics, which is why signoff labels the rows "schematic". All supplies are 1.71 V. Passives are typical where the corner name gives no resistor corner (rlow and rhigh set resistors and capacitors low or high), and the kit's `sf` makes the NMOS faster and the PMOS slower than tt.

| Row | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh | sf_cold | sf_hot | fs_cold | fs_hot | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| dc_levels | 0.8859 | 0.8526 | 0.5862 | 1.187 | 0.7866 | 0.4614 | 0.5843 | LSB | schematic |
| residue_settling | 0.00719 | 0.00328 | 0.01109 | 0.00582 | 0.005565 | 0.00785 | 0.00622 | %FS | schematic |
| phase_margin | 68 | 66.57 | 69.88 | 67.91 | 68.7 | 67.83 | 66.66 | deg | schematic |
| cm_phase_margin | 84.51 | 88.66 | 85.71 | 87.67 | 87.32 | 83.44 | 84.69 | deg | schematic |
| comparator_decision | 0.6177 | 0.4724 | 0.4759 | 0.5399 | 0.5407 | 0.5284 | 0.57 | ns | schematic |
| bias_startup | 20.59 | 29.37 | 20.25 | 16.52 | 23.13 | 17.51 | 24.18 | uA | schematic |
| caldac_levels | 0.001405 | 0.001648 | 0.003706 | 0.002146 | 0.002408 | 0.002064 | 0.002949 | % | schematic |
| startup_current | 0.0002362 | 0.01979 | 0.02552 | 0.0003459 | 0.01507 | 0.0007738 | 0.02065 | uA | schematic |
| tail_headroom | 153 | 261.8 | 340.4 | 151.3 | 226.3 | 267.7 | 336.1 | mV | schematic |
| transfer_gain_difference | 0.04689 | 0.06954 | 0.0387 | 0.0416 | 0.04879 | 0.02424 | 0.05479 | % | schematic |
| transfer_fit_error | 0.01743 | 0.04606 | 0.02519 | 0.03823 | 0.02278 | 0.02927 | 0.03113 | LSB | schematic |
| settling_steps | 0.7156 | 0.716 | 0.7169 | 0.7161 | 0.7164 | 0.7164 | 0.7166 | V | schematic |
| ota_swing_gain | 60.67 | 46.82 | 54.03 | 62.39 | 51.92 | 62.77 | 50.68 | dB | schematic |
| comparator_threshold | 249.2 | 250 | 250.3 | 251 | 250.6 | 249.2 | 249.3 | mV | schematic |
| dac_timing | 0.0005549 | 0.0008985 | 0.0009188 | 0.0004989 | 0.000777 | 0.00077 | 0.001037 | V | schematic |
| decision_lead | 21.4 | 21.43 | 21.8 | 22.41 | 21.95 | 22.07 | 21.24 | ns | schematic |
| decision_margin | 19.35 | 19.88 | 19.67 | 19.61 | 19.65 | 19.74 | 19.35 | ns | schematic |
| nonoverlap_min | 0.9639 | 0.6109 | 0.6105 | 0.8773 | 0.7406 | 0.7002 | 0.6787 | ns | configured |
| nonoverlap_max | 0.964 | 0.6109 | 0.6106 | 0.878 | 0.7407 | 0.7003 | 0.6787 | ns | configured |
| early_lead | 0.3165 | 0.2103 | 0.2811 | 0.3243 | 0.2781 | 0.2758 | 0.2705 | ns | configured |
| logic_clock_gap | 7.439 | 6.989 | 9.167 | 8.727 | 8.326 | 9.909 | 9.602 | ns | configured |
| logic_gap | 9.119 | 8.652 | 7.227 | 8.963 | 9.593 | 7.997 | 8.354 | ns | schematic |
| x2_gain_agreement | 0.02598 | 0.04271 | 0.023 | 0.03858 | 0.0899 | 0.03811 | 0.03475 | % | schematic |

Two rows miss. `ota_swing_gain` misses at the three crossings hot at 1.71 V with fast NMOS or PMOS: 46.8 dB at ff with low resistors, 51.9 dB at sf and 50.7 dB at fs, against 52 dB. There the bias block gives 1.1 to 1.4 times its current at tt (`bias_startup`, 23.1 to 29.4 uA against 21.1 uA), and every OTA current rose by a quarter so that the residue settles in the later cycles (`signoff/pending`, `crossing-ota-swing-hot`; `doc/failures/mdac-settling-dac-edge.md`). `x2_gain_agreement` misses at all seven (0.023 to 0.090 %), as at the four sign-off corners. Every other row is met, and the DC levels stay within 1.19 LSB.

An earlier crossing run, on commit 32f88c3, gave 24.2 LSB at fs, 85 C, where the high comparator's output fell 6 ns into a phase 1 with no strobe. It did not recur at that corner once the logic captured the digits on the logic clock's falling edge, nor on the logic of the commit before that change, and its cause was not found. Earlier runs also found the comparator-to-logic-clock race at the cold crossings, a block run read before the common mode had settled, and a calibration that started before the bias had restarted after PD (`doc/failures/crossing-decision-cold.md`, `doc/failures/comparator-decision-after-logic-clock.md`, `doc/failures/adc-dc-block-coefficients.md`, `doc/failures/sequencer-bias-restart.md`).

## Supply current

The whole-circuit run draws VDD current for every transistor-level block. The logic runs in Icarus and draws nothing in ngspice, so `adc_dc` adds an estimate: OpenSTA's power report on the whole logic synthesised by Yosys onto the kit's cells at the typical corner and 24 MHz, with an activity of 0.1 on every net (`tools/logic_power.py`). The `flow` bench reports the routed logic's power at the same corner with its extracted wiring, with the switching of every pin taken from a gate-level simulation of the routed netlist on the kit's cell models, 1200 clocks of conversions with pseudo-random digits (`tb/activity_tb.sv`).

These currents come from the CI run of commit 29e1b5e.

| Part | Current at tt (mA) | Source |
|---|---|---|
| Simulated blocks (`adc_dc.analog_ma`) | 1.417 | whole circuit, transistors |
| Logic, synthesised (`adc_dc.logic_ma`) | 0.233 | Yosys and OpenSTA, every net at 0.1, before layout |
| Total (`adc_dc.supply_ma`, row `supply_current`) | 1.650 | |
| Logic, routed (`flow.current_ma`) | 0.367 | OpenROAD flow, switching from the gate-level record |
| Total with the routed logic | 1.784 | |

Both totals are within the 3.5 mA of `supply_current`. The routed logic draws 0.07 mA more than the 0.3 mA that the plan allocated to it, mostly in its clock tree and its 235 flip-flops. Activity propagated through the netlist from the inputs gave anything from 0.06 to 17.7 mA for equivalent logic, so neither estimate uses it (`doc/failures/logic-power-propagated-activity.md`).

The reference pins also carry the two resistor strings' current, which is not part of the VDD figure. It is computed, not simulated here: 1 V across the strings' 4.84 kohm in parallel at tt is about 0.2 mA from VREFP.

## Noise

ngspice devices are silent in transient, so every noise figure here is an estimate from `.noise`. The model bench runs a `.noise` analysis of the schematic MDAC array, OTA, CMFB and bias in the amplify and the hold configurations, integrated from 10 kHz to 100 GHz, so it holds the switches' thermal noise, which is the sampled kT/C. It refers the result to the input of a cycle, and the model adds that much seeded Gaussian noise in every cycle.

These estimates come from the `model` bench in the CI run of commit 29e1b5e.

| Estimate from `.noise` (uV rms) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Across CH at the end of amplifying | 357 | 375 | 298 | 329 |
| Sampled on C1 and C2 | 243 | 253 | 190 | 225 |
| At the input of a cycle, as the model applies it | 302 | 315 | 242 | 279 |

The input of a cycle is referred differentially in units of Vref = 1 V, so 302 uV is 0.15 LSB rms. The whole-circuit figures in the results table contain no noise.

## MDAC core layout

The MDAC core (`mdac` with its OTA and CMFB) is drawn by `layout/mdac.py` with gdstk. You build it with `make layout`, which writes `build/gds/mdac.gds`, and you check it with `signoff run signoff/mdac.toml`. `make layout-picture` redraws the picture below from that GDS. The converter's configuration simulates this extracted netlist wherever a bench instantiates `mdac`, which is `mdac_settling`, `residue_transfer`, `comparator_circuit` and `adc_dc`. `ota_loop` and `switch_ron` build their circuits from `mdac_array`, `ota`, `cmfb` and `mdac_tg` and stay on the schematic.

![MDAC core layout](mdac_layout.png)

The core is folded into two rows whose routing channels face each other. The upper row holds the capacitor arrays and their switches, with the output short in the middle. Outwards from it stand the reset, hold, amplify and top-plate switches of each side and then its feedback gates, so the summing nodes and the top plates stay short. The lower row is drawn upside down under the upper one. From the left it holds the bias branch with its two res_high_po resistors and the MIM decoupling, the interdigitated PMOS loads and the tail, and then the first CMFB half beside the P-side cascodes. In the middle stands the interdigitated input pair with the common-mode sinks, between the two halves of the interdigitated fixed sinks. Every N half is the mirror image of its P half. Each capacitor array holds C1, C2 and CH as four 125 fF units each in a common-centroid 4 x 3 core, ringed by 18 shorted dummy units tied to VSS, with the top-plate exits towards the middle. The CH units form the lowest core row, so the output's bottom-plate columns pass under no C1 or C2 plate. The C1 and C2 top plates are chained along their two rows and joined by one met4 line over the inner dummy column, clear of the output's columns and of the CH plates (`doc/failures/mdac-layout-later-cycle-gain.md`).

Each channel runs the supplies nearest its row, then the analog nets in rows with a ground shield above and below each row, and then the control nets. The outputs and the C2 plates, which load the outputs while amplifying, take the rows nearest the devices, except in the switch row's channel, where the summing nodes come first so that their pin columns cross no output track. The top plates leave that channel for met4 straps over the middle of its ground track, and the ground bridges land on the track's lower edge. A P-side net and its N-side twin share a row where they can. A net that both rows use has a track in each channel, joined by one met4 bridge, and each N-side bridge is the mirror image of its P-side one.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Extracted residue settling 4 ns before CH freezes, worst of four steps (% FS) | 0.0051 | 0.0257 | 0.0224 | 0.0053 | 0.05 |
| First cycle from ±0.97 Vref (% FS) | 0.0043 | 0.0257 | 0.0216 | 0.0053 | |
| Later cycle, ±0.28 Vref held to ∓0.44 Vref (% FS) | 0.0051 | 0.0232 | 0.0224 | 0.0027 | |
| The same read 5 ns before CH freezes (% FS) | 0.0064 | 0.0459 | 0.0408 | 0.0059 | |
| Smaller later-cycle step (V, row `settling_steps`) | 0.716 | 0.717 | 0.717 | 0.716 | at least 0.6 |
| Output common mode at the end of the long φ1 (mV from VCM) | -3.5 | -3.6 | -4.5 | -2.2 | |
| Hold transfer error, held output against the residue (% FS) | 0.088 | 0.078 | 0.076 | 0.100 | |

`mdac_settling` drives the extracted MDAC as the converter does: through the clock generator (its kit cells from their extracted layout), the decode, the two comparators with their selectors and the calibration DAC's thresholds and VCM, fed by the bias block, with the top level's wire estimates. CLK comes through 50 ohm with 1 ns edges, the references through 2 ohm, and the sequencer's lines change 11 ns after CLK falls. Four conversions each end in a phase 1 stretched by half a clock: two step the first cycle from reset with ±0.97 Vref, and two amplify a held residue of ±0.28 Vref, 30 mV past a threshold, to ∓0.44 Vref with D = ±1. The residue is read 4 ns before CH freezes in a normal clock (about 22 ns after CLK rises at ss_hot) and compared with its value 4 ns before the end of the stretched phase; the worst of the four steps is `residue_settling`. The figures come from the converter's configuration in the CI run of commit 29e1b5e, with the bias block from its schematic. A run at ss_hot took 3.5 CPU-minutes on a loaded machine (`signoff sim signoff/mdac.toml mdac_settling --corner ss_hot`).

| Check | Result |
|---|---|
| Size | 940.4 x 167.6 um, 0.158 mm² |
| DRC, KLayout deck and Magic's full rules | no error |
| LVS, Magic and netgen | 171 devices and 27 ports match |
| Wiring capacitance (`mdac.wiring_fF`) | 7821 fF in all |

| Net | Wiring capacitance (fF) | Of which to ground |
|---|---|---|
| outp, outn | 271, 276 | 87, 92 |
| sump, sumn | 35, 41 | 19, 24 |
| C1/C2 top plates (topp, topn) | 75, 75 | 25, 25 |
| C2 bottom plates (c2bp, c2bn) | 129, 129 | 45, 45 |
| vcmfb | 136 | 97 |

The settling figure is within its limit at every corner. In the same CI run `signoff run signoff/mdac.toml`, with the bias block from its extracted layout, gave 0.0051 % FS at tt, 0.0252 % FS at ss_hot, 0.0204 % FS at ss_cold and 0.0054 % FS at ff_cold, and later-cycle steps of 0.715 to 0.717 V. The decode, comparators and calibration DAC in that bench have no layout, so signoff counts both rows there as met on the schematic, and `signoff/pending` lists them. The DAC lines' late edge and the OTA currents that this bench brought out are in `doc/failures/mdac-settling-dac-edge.md`, and the earlier layout work in `doc/failures/mdac-layout-settling-ss-hot.md`.

Over four fixed-seed mismatch samples at tt (`--samples 4`), the merged extracted MDAC's output common mode reads -4.4 to +9.0 mV in the CI run of commit 29e1b5e, within the 10 mV of `vocm_mismatch`. Eight samples (`signoff sim signoff/cyclic_adc.toml mdac_settling --corner tt --samples 8` on commit e0ccecd, the first four the same as CI's) read -4.6 to +9.0 mV, with a mean of -1.2 mV and one sigma of 4.4 mV, so the limit lies only 2 to 2.5 sigma from the mean. The figure holds since the common-mode replica was made four times larger and a ground column shields the CMFB's vcmfb from a phase-2 gate pin. The per-finger netlist of the first layout read -10.8 to +24.0 mV. `doc/failures/mdac-layout-vocm-mismatch.md` has the figures.

`residue_transfer` instantiates `mdac`, so it runs on the merged extracted netlist too. Its gain difference between the first and the later cycles is 0.035 % at tt, 0.041 % at ss_hot, 0.033 % at ss_cold and 0.042 % at ff_cold against 0.1 % in the CI run of commit 29e1b5e. Its fit error stays under 0.03 LSB. The first layout gave 0.092 to 0.106 %, because its top plates and summing nodes coupled to the outputs. `doc/failures/mdac-layout-later-cycle-gain.md` has the figures.

Magic extracts every finger as its own transistor, which made each time point of `adc_dc` 2.6 times as costly as on the schematic. `make extracted` therefore merges each device's parallel fingers into one transistor with `nf` fingers and their summed widths and junction areas (`tools/merge_fingers.py`), keeping every extracted capacitor, and both configurations simulate that netlist through the cell's `extracted` key. The MDAC's 605 fingers become 129 transistors.

The first whole-circuit runs on the extracted MDAC failed at ss_cold (424 to 512 LSB) and gave invalid digit pairs at ff_cold, because the logic clock stored the comparators' outputs about 0.1 ns before they had decided (`doc/failures/comparator-decision-after-logic-clock.md`). With the strobe earlier and the logic clock later, the sequencer's 16 clocks of settling after PD, and the block run's warm-up and comparators, the converter meets `dc_levels` at every corner on the extracted MDAC (Results).

The drawn VIN wiring couples into the MDAC. In the block run of `adc_dc` at ss_cold on the layout of commit 32f88c3, a 0.5 V differential VIN step at the end of an amplify phase moved the held residue by 1.5 to 2.4 mV, 0.3 to 0.5 % of the step. The DC levels do not see it, because VIN is constant while the stage cycles. For a moving input, part of the change of VIN during each amplify phase reaches the held residue. That effect has not been estimated yet.

## Bias block layout

`layout/bias.py` draws the bias block into `build/gds/bias.gds`, 144.1 x 106.4 um, with its transistors in one row and the start-up pull-ups, the res_high_po resistors and the two stacked VCMI MIM units in a second row under it. `signoff/mdac.toml` feeds the drawn MDAC from this extracted block in `mdac_settling`. The converter's configuration still simulates the bias schematic, with the output wire estimates in `spice/adc.spice`.

## Open items

`signoff/pending` lists what is not met, each with its reason and best figure:

- `x2_gain_agreement`, the block run's x2 gain against the whole circuit's (0.020 to 0.073 % against 0.02 %).
- `residue_settling` and `settling_steps` in `signoff/mdac.toml`, met, but with the undrawn decode, comparators and calibration DAC from their schematics.
- `ota_swing_gain` at three crossings hot at 1.71 V (46.8 to 51.9 dB against 52 dB), since the OTA currents rose by a quarter.
- The bias block's own configuration, not built yet.
- The CPU time of `adc_dc`, of the `flow` bench and of the whole CI run, over the plan's budgets.
- A listed miss of the test suite: a 0.5 % error in Wb moves the DC-level figure by only 1.4 to 1.6 LSB.

Only the MDAC core and the bias block are drawn, and the converter's configuration simulates the bias block from its schematic.

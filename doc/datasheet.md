# Cyclic ADC datasheet

The converter samples a 2 Vpp differential input once and resolves it in ten residue cycles of one 1.5-bit MDAC, giving eleven redundant digits D1 to D11 every twelve clocks. At 24 MHz that is 2 MS/s. The figures come from transistor-level simulation in `signoff run` (RUN_NAME). The MDAC core is simulated from its extracted layout wherever a bench instantiates `mdac` (`mdac_settling`, `residue_transfer` and `adc_dc`), and every other block from its schematic with junction areas and estimated wire loads. The clock generator's kit cells are simulated from their own extracted layout.

## Operation

Clock high is the amplify phase φ1 and clock low the hold and sample phase φ2. A clock generator makes non-overlapping φ1 and φ2 (0.54 to 0.96 ns apart), early phases φ1e and φ2e that fall 0.18 to 0.43 ns ahead of them, and a logic clock that rises 7.3 ns (ff_cold) to 12.9 ns (ss_cold) after CLK falls. The comparators strobe about 6 ns into φ2 (4.8 ns at ff_cold, 9.2 ns at ss_cold), once C1 has rejoined the output and the residue has settled, and the digit is latched before the logic clock rises.

| Clock | φ1 | φ2 |
|---|---|---|
| 11 and 0 | OTA reset; C1 and C2 track VIN (or a calibration level) until φ1e of clock 0 | comparators strobe on the input in clock 0 and give D1 |
| 1 to 10 | C2 in feedback, C1 on the DAC level of D(k), CH tracks the residue until φ1e | CH flips into the feedback path and holds V(k), C1 and C2 sample it, the comparators give D(k+1) |

CH is frozen by φ1e before the DAC and amplify switches open with φ1, so their charge never reaches the held residue. The sequencer reads the digits and updates its mode bits at the logic clock, and its outputs reach the decode 2 ns later, more than 5 ns from every early-phase edge. The decode latches the bits for φ2 while φ1 is high.

## Transfer function and correction

With voltages in units of Vref = VREFP - VREFN, the stage gives

V(k) = (1 - efg) [(2 + em) V(k-1) - (1 + em) D(k)],  D(k) = +1 above +Vref/4, -1 below -Vref/4, else 0.

The input estimate is

Vin = Wf · Σ Wb^(k-1) D(k) for k = 1 to 10, plus Wb^10 · D(11) / 2, less the estimate of the zero calibration input,

with Wb = 1 / [(1 - efg)(2 + em)] and Wf = (1 + em) / (2 + em), and CODE = 512 (1 + Vin), rounded and clipped to 0 to 1023. The calibration DAC supplies +Vref/4, -Vref/4 and 0 for x2-mode conversions (D1 forced to 0) and +Vref/2 for normal-mode conversions.

## Results

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| DC levels, largest corrected error (LSB) | 0.55 | 0.75 | 1.24 | 1.12 | 2 |
| DC levels, 4 mismatch samples at tt (LSB) | 0.55 to 0.79 | | | | 2 |
| VDD current while converting (mA) | 1.177 | 1.129 | 0.800 | 1.209 | 3.5 at tt |
| Wb from the MDAC block | 0.50243 | 0.50172 | 0.50313 | 0.50332 | |
| Wf from the MDAC block | 0.50048 | 0.50025 | 0.50042 | 0.50087 | |
| x2 gain, block / whole circuit | 1.9903 / 1.9931 | 1.9932 / 1.9964 | 1.9876 / 1.9928 | 1.9868 / 1.9936 | |
| Residue settling 4 ns before φ1 ends (% FS) | 0.0027 | 0.0141 | 0.0019 | 0.0009 | 0.05 |
| OTA phase margin, lower of amplify and hold (deg) | 81.2 | 82.9 | 82.3 | 79.5 | 60 |
| Common-mode loop phase margin (deg) | 86.5 | 85.2 | 85.0 | 87.1 | 45 |
| OTA gain at VOCM / at +-0.5 V per side (dB) | 64.7 / 58.0 | 64.7 / 44.4 | 68.4 / 57.5 | 64.9 / 61.2 | 52 at swing |
| Comparator decision at 5 mV (ns) | 0.45 | 0.58 | 0.55 | 0.34 | 4 |
| Bias reference after start-up (uA) | 21.1 | 19.8 | 14.2 | 22.2 | 5 |
| Calibration level error on 1 pF (%) | 0.0022 | 0.0039 | 0.0044 | 0.0013 | 0.05 |
| Largest switch Ron, 0.4 to 1.4 V (ohm) | 193 | 282 | 416 | 129 | 500 |
| Logic edge to early-phase gap (ns) | 7.57 | 7.19 | 6.30 | 5.51 | 5 |
| `adc_dc` CPU time (s) | 463 | 479 | 540 | 538 | |

![Corrected error of the eight DC levels and the calibration conversions at tt](dc_errors.png)

![Differential residue through the first DC-level conversion at tt](residue.png)

## Crossing corners

The four sign-off corners leave out some crossings of process, supply, temperature and passives. `make crossings` runs each block's shortest bench, the residue transfer and `adc_dc` at seven of them, outside CI. The table below is from that run on 2026-12-20 (`build/crossings/table.md`), with `dac_timing` and two `adc_dc` corners rerun after a bench repair (`signoff sim build/crossings/crossings.toml BENCH --corner C`). All supplies are 1.71 V. Passives are typical where the corner name gives no resistor corner, and the kit's `sf` makes the NMOS faster and the PMOS slower than tt.

| Figure | ss, -40 C, res low | ff, 85 C, res low | ff, 85 C, res high | sf, -40 C | sf, 85 C | fs, -40 C | fs, 85 C | Limit |
|---|---|---|---|---|---|---|---|---|
| Residue settling, extracted MDAC (% FS) | 0.0009 | 0.0055 | 0.0195 | 0.0140 | 0.0120 | 0.0046 | 0.0081 | 0.05 |
| OTA phase margin (deg) | 67.7 | 66.6 | 69.6 | 67.4 | 68.6 | 67.5 | 66.8 | 60 |
| CM loop phase margin (deg) | 82.8 | 87.3 | 84.4 | 85.7 | 85.7 | 82.1 | 83.5 | 45 |
| OTA gain at ±0.5 V per side (dB) | 59.7 | 53.0 | 57.4 | 61.1 | 55.8 | 61.7 | 55.4 | 52 |
| OTA tail headroom (mV) | 175 | 295 | 369 | 171 | 257 | 288 | 367 | 50 |
| Comparator decision at 5 mV (ns) | 0.62 | 0.47 | 0.48 | 0.54 | 0.54 | 0.53 | 0.57 | 4 |
| Comparator threshold (mV) | 249.2 | 250.0 | 250.3 | 251.0 | 250.6 | 249.2 | 249.3 | 187.5 to 312.5 |
| Bias reference after start-up (uA) | 20.6 | 29.4 | 20.3 | 16.5 | 23.1 | 17.5 | 24.2 | 5 |
| Calibration level error on 1 pF (%) | 0.0014 | 0.0016 | 0.0037 | 0.0021 | 0.0024 | 0.0021 | 0.0029 | 0.05 |
| Non-overlap (ns) | 0.96 | 0.61 | 0.61 | 0.88 | 0.74 | 0.70 | 0.68 | 0.5 to 1 |
| Early lead (ns) | 0.32 | 0.21 | 0.28 | 0.33 | 0.28 | 0.28 | 0.27 | 0.15 |
| DAC gate after a digit change (V) | 0.0035 | 0.0080 | 0.0070 | 0.0029 | 0.0084 | 0.0064 | 0.0084 | 0.1 |
| DC levels, largest corrected error (LSB) | 322 (fails) | 1.15 | 0.59 | stops (fails) | 1.21 | 121 (fails) | 1.21 | 2 |

Three crossings fail in `adc_dc`, and they stand in `signoff/pending`:

- At ss, -40 C with low resistors and capacitors, the block run's gains are normal, but from the second calibration conversion on the whole circuit gives D = 0 in almost every cycle, and the DC levels miss by up to 322 LSB.
- At sf, -40 C, the block run's x2 gain is 1.004 and its DAC gain 0.502, so the amplify phase loses half its gain, and the bench stops on coefficients out of range.
- At fs, -40 C, the first calibration conversion, 0.5 us after start-up, is 121 LSB off, while every later conversion is within 1.19 LSB. The sequencer starts the calibration before the stage has settled.

None of the three has been diagnosed yet. The residue transfer bench did not finish within its time-out at any crossing in this run, and was not rerun. `ota_loop` gave 53.0 dB of swing gain at ff, 85 C, res low, 1 dB above its limit.

## Supply current

The whole-circuit run draws VDD current for every transistor-level block. The sequencer runs in Icarus and draws nothing in ngspice, so its current is estimated from OpenSTA's power report on the sequencer synthesised by Yosys onto the kit's standard cells at the typical corner, 24 MHz and an input activity of 0.1 (`tools/logic_power.py`), and added. The place-and-route flow is not built yet, so this is a pre-layout estimate.

| Part | Current at tt (mA) |
|---|---|
| Simulated blocks (`adc_dc.analog_ma`) | 1.113 |
| Sequencer estimate (`adc_dc.logic_ma`) | 0.064 |
| Total (`adc_dc.supply_ma`) | 1.177 |

The reference pins also carry the two resistor strings' current, which is not part of the VDD figure. It is computed, not simulated here: 1 V across the strings' 4.84 kohm in parallel at tt is about 0.2 mA from VREFP.

## Noise

Noise has not been estimated yet. ngspice devices are silent in transient, so the whole-circuit figures above contain no noise.

## MDAC core layout

The MDAC core (`mdac` with its OTA and CMFB) is drawn by `layout/mdac.py` with gdstk. You build it with `make layout`, which writes `build/gds/mdac.gds`, and you check it with `signoff run signoff/mdac.toml`. `make layout-picture` redraws the picture below from that GDS. The converter's configuration simulates this extracted netlist wherever a bench instantiates `mdac`, which is `mdac_settling`, `residue_transfer` and `adc_dc`. `ota_loop` and `switch_ron` build their circuits from `mdac_array`, `ota`, `cmfb` and `mdac_tg` and stay on the schematic.

![MDAC core layout](mdac_layout.png)

The core is folded into two rows whose routing channels face each other. The upper row holds the capacitor arrays and their switches, with the output short in the middle. Outwards from it stand the reset, hold, amplify and top-plate switches of each side and then its feedback gates, so the summing nodes and the top plates stay short. The lower row is drawn upside down under the upper one. From the left it holds the bias branch with its two res_high_po resistors and the MIM decoupling, the interdigitated PMOS loads and the tail, and then the first CMFB half beside the P-side cascodes. In the middle stands the interdigitated input pair with the common-mode sinks, between the two halves of the interdigitated fixed sinks. Every N half is the mirror image of its P half. Each capacitor array holds C1, C2 and CH as four 125 fF units each in a common-centroid 4 x 3 core, ringed by 18 shorted dummy units tied to VSS, with the top-plate exits towards the middle.

Each channel runs the supplies nearest its row, then the analog nets in rows with a ground shield above and below each row, and then the control nets. The outputs and the C2 plates, which load the outputs while amplifying, take the rows nearest the devices, then the summing nodes and the top plates. A P-side net and its N-side twin share a row where they can. A net that both rows use has a track in each channel, joined by one met4 bridge, and each N-side bridge is the mirror image of its P-side one.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Extracted residue settling 4 ns before φ1 ends (% FS) | 0.0046 | 0.0358 | 0.0042 | 0.0013 | 0.05 |
| Extracted output common mode at the end of the long φ1 (mV from VCM) | +2.4 | +2.0 | +1.3 | +3.2 | |
| Extracted hold transfer error (% FS) | 0.018 | 0.027 | 0.023 | 0.007 | |
| CPU time of one `mdac_settling` run (s) | 272 | 249 | 175 | 191 | |

These figures come from `signoff sim signoff/cyclic_adc.toml mdac_settling --corner C --samples 0`, one run a corner, with the bias block from its schematic. The CPU time includes the extraction, and up to six other simulations shared the machine.

| Check | Result |
|---|---|
| Size | 886.3 x 170.7 um, 0.151 mm² |
| DRC, KLayout deck and Magic's full rules | no error |
| LVS, Magic and netgen | 181 devices and 27 ports match |
| Wiring capacitance (`mdac.wiring_fF`) | 7619 fF in all |

| Net | Wiring capacitance (fF) | Of which to ground |
|---|---|---|
| outp, outn | 270, 276 | 83, 88 |
| sump, sumn | 39, 44 | 22, 28 |
| C1/C2 top plates (topp, topn) | 86, 86 | 33, 33 |
| C2 bottom plates (c2bp, c2bn) | 137, 137 | 52, 52 |
| vcmfb | 133 | 93 |

The settling figure is within its limit at every corner. `signoff run signoff/mdac.toml` still counts the row open, because the bench takes its reference current and VCMI from the bias block, which has no layout yet, and the row stays in `signoff/pending` for that reason. The same bench on the schematic (`--schematic`) gives 0.0114 % FS at ss_hot. `doc/failures/mdac-layout-settling-ss-hot.md` lists what moved the figure and what did not.

Over four fixed-seed mismatch samples at tt (`--samples 4`), the extracted MDAC's output common mode reads -10.8 to +24.0 mV, outside the 10 mV of `vocm_mismatch`, where the schematic reads +0.2 to +6.3 mV. `doc/failures/mdac-layout-vocm-mismatch.md` describes what is known.

`residue_transfer` also instantiates `mdac`, so it now runs on the extracted netlist. Its gain difference between the first and the later cycles is 0.092 % at tt, 0.094 % at ss_hot, 0.0997 % at ss_cold and 0.106 % at ff_cold against 0.1 %, where the schematic gives 0.008 to 0.028 %. Its fit error stays under 0.03 LSB. `doc/failures/mdac-layout-later-cycle-gain.md` has the figures.

With the extracted MDAC, `signoff sim signoff/cyclic_adc.toml adc_dc --corner tt --samples 0` converts the eight levels within 0.67 LSB and draws 1.132 mA, but it took 853 s of CPU time, with six simulations sharing the machine. The same command with `--schematic` took 308 s with two or three sharing it. The whole-circuit run needed only 8 % more time points, but each point cost 2.6 times as much, because Magic extracts every finger as its own transistor. The MDAC's 147 transistors become 551, and the converter's 539 become 943. `doc/failures/adc-dc-extracted-mdac-cpu.md` has a trial that merges the fingers back.

## Not characterised yet

The SNDR, DNL and INL rows belong to the real-number model, and the calibration rows to the LMS engine; neither is built yet. Only the MDAC core is drawn. Its section above is from its extracted netlist, and the configuration now simulates that netlist in `mdac_settling`, `residue_transfer` and `adc_dc` too, while the Results table comes from the schematic run. The kit's standard-cell netlists used in the clock generator carry no drain and source areas, so its delays are somewhat optimistic. These parts are listed in `signoff/pending`.

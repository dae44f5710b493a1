# Cyclic ADC for SKY130

This is a 10-bit cyclic (algorithmic) ADC for the SKY130 process, built for a data-acquisition chip family. It converts a 2 Vpp differential input at 2 MS/s from a 24 MHz clock. One fully differential 1.5-bit MDAC is reused for every bit. The stage samples the input once and then cycles its own residue ten times, so a conversion takes twelve clocks. The stage's finite-gain error and capacitor mismatch are removed digitally with two coefficients, Wb and Wf. A foreground calibration measures them by cycling the same stage in x2 mode (Wb) and in normal mode (Wf) on levels from an on-chip resistor-string DAC. This is the technique of "Self-calibration method for pipeline AD converters" (foreground self-calibration applying cyclic operation), 28th Silicon Analog RF Workshop, 2012.

Every analog block is hand-written SPICE at transistor level on the kit's devices. The logic (sequencer, LMS calibration engine and digital correction) is synthesisable SystemVerilog. It runs inside ngspice through d_cosim with Icarus Verilog in the whole-circuit bench, around a real-number model of the stage in the model, logic and LMS benches, and through the kit's stock OpenROAD flow. The model takes its parameters from block simulations at each corner and gives the spectrum, DNL, INL and calibration records that are too long for a transistor run.

## Block diagram

```
 VINP, VINN ──► sampling switches ──┬──► C1, C2 ──► folded-cascode OTA + SC CMFB ──► OUTP, OUTN
                                    │                  ▲   CH (flip-around hold)        │
 VREFP, VREFN ─► caldac string ─────┼─ ±Vref, VCM ─────┘                                │
                 ±Vref/4, 0, Vref/2 └─ thresholds ±Vref/4 ──► two StrongARM comparators ◄┘
 bias (beta multiplier) ─► OTA current, VCMI                     │ qh, ql
 CLK ─► clockgen ─► φ1, φ2, φ1e, φ2e, lclk ─► switch decode ◄─────┤
 PD, CAL ─► logic: sequencer ─► digits D1..D11 ─► correction (Wb, Wf, offset) ─► CODE[9:0], VALID
                    LMS engine ─► Wb, Wf, offset, CAL_DONE
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | input | 2 Vpp differential full scale about VCM = (VREFP + VREFN)/2 |
| VREFP, VREFN | input | 1.4 V and 0.4 V, so Vref = 1.0 V differential |
| CLK | input | 24 MHz, 50 % duty |
| PD | input | power-down when high; resets the sequencer, the correction and VALID, and keeps the coefficients and CAL_DONE; the first conversion starts 16 clocks after PD falls; at the slow corners the bias is still settling then, and the two conversions without VALID cover it |
| CAL | input | a rising edge starts the foreground calibration; CAL high during PD or the 16 clocks after it clears Wb, Wf, the offset and CAL_DONE, and starts the calibration with the first conversion |
| CODE[9:0] | output | corrected code, offset binary, 1 LSB = 1.953 mV |
| VALID | output | one-clock strobe with each new code; low for two conversions after PD and from a CAL edge until the first VIN conversion after the calibration |
| CAL_DONE | output | cleared by every CAL edge, set when that calibration's last update has landed |
| VDD, VSS | supply | 1.71 to 1.89 V for analog and logic |

The top netlist is `spice/adc.spice` (subcircuit `adc`), and the logic's top is `adc_logic` in `rtl/adc_logic.sv`. After the supply comes up, start CLK and hold PD high for at least four clocks with CAL high during them. The datasheet, `doc/datasheet.md`, gives the power-up sequence, the calibration and the timing.

## Results

All figures are from the clean-clone CI run of `bash .ci/run` on 2026-12-22 on commit 29e1b5e. `signoff run signoff/cyclic_adc.toml` gave SIGNOFF OPEN, with only the pending row `x2_gain_agreement` failing, the MDAC from its merged extraction in every bench that instantiates it, the other blocks from their schematics, and the clock generator's kit cells from their extracted layout. The model rows come from the real-number model with its parameters from those transistor runs at the same corner, and the logic rows from Icarus and the OpenROAD flow. `signoff run signoff/mdac.toml` gave SIGNOFF OPEN: both of its rows are met at every corner, on the drawn MDAC and bias blocks with the decode, comparators and calibration DAC from their schematics, and because those three are not drawn, signoff counts the rows as met on the schematic, so they stand in `signoff/pending`. "Pending" rows stand in `signoff/pending` with their reason, and the datasheet, `doc/datasheet.md`, has every corner, the crossing corners and the layout.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| dc_levels_typical: eight DC levels, corrected error | 2 LSB | 0.45 LSB | tt | met |
| dc_levels: the same at every corner | 2 LSB | 0.76 LSB | ss_cold (tt 0.45, ss_hot 0.56, ff_cold 0.75) | met |
| dc_levels_mismatch: 4 fixed-seed samples | 2 LSB | 0.80 LSB | tt | met |
| supply_current: VDD current while converting | 3.5 mA | 1.650 mA (1.417 simulated, 0.233 logic estimate before layout; 1.784 with the routed logic's 0.367) | tt | met |
| residue_settling: 4 ns before CH freezes, first and later cycles | 0.05 % FS | 0.026 % FS | ss_hot (ss_cold 0.022) | met |
| phase_margin: lower of amplify and hold loops | 60 deg | 65.2 deg | ff_cold | met |
| cm_phase_margin: CMFB loop | 45 deg | 82.0 deg | ss_cold | met |
| comparator_decision: 5 mV overdrive | 4 ns | 0.64 ns | ss_hot | met |
| bias_startup: smallest reference after three start-ups | 5 uA | 14.2 uA | ss_cold | met |
| sndr: -1 dBFS sine after calibration, model | 55 dB | 59.17 dB | tt (ss_hot 59.27, ss_cold 59.73, ff_cold 59.49) | met |
| model_agreement: x2 gain, model against transistors | 0.05 % | 0.0096 % | ff_cold | met |
| lms_wb, lms_wf, lms_samples: LMS engine on the model, 18 cases | 1, 1 x 2^-12, 4100 | 0.79, 0.42 x 2^-12, 3229 | efg 3 %, em -3 % | met |
| logic_bench, logic_reset: self-checking bench, unknown outputs after power-up | 0, 0 | 0, 0 | | met |
| flow_setup_slack, flow_hold_slack, flow_violations: routed logic | 0 ns, 0 ns, 0 | 1.12 ns, 0.12 ns, 0 | slow, fast | met |
| dnl, inl after calibration (stretch rows, gate nothing) | 0.7 LSB, 1 LSB | 0.44 LSB, 0.41 LSB | tt, ss_hot | met |
| mdac: residue_settling on the drawn MDAC and bias blocks, with the decode, comparators and calibration DAC from their schematics | 0.05 % FS | 0.025 % FS | ss_hot | met on the schematic, pending |

The project adds its own rows. All are met at the four corners except `x2_gain_agreement`.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| switch_ron: MDAC gate Ron, 0.4 to 1.4 V | 500 ohm | 416 ohm | ss_cold |
| caldac_levels, caldac_match: calibration levels on 1 pF, and at DC over 30 samples | 0.05 % | 0.0044 %, 3 sigma 0.039 % | ss_cold, tt |
| startup_current: start-up branch once running | 0.2 uA | 0.016 uA | tt |
| tail_headroom: OTA tail Vsd - Vdsat | 50 mV | 204 mV | ss_cold |
| ota_swing_gain: OTA gain at ±0.5 V per side | 52 dB | 54.0 dB | ss_hot (three hot crossings miss, pending) |
| transfer_gain_difference, transfer_fit_error: first against later cycles | 0.1 %, 0.25 LSB | 0.042 %, 0.028 LSB | ff_cold |
| settling_steps: smaller later-cycle step of the settling bench | at least 0.6 V | 0.716 V | ff_cold |
| vocm_mismatch: output common mode over 4 samples | ±10 mV | +9.0 mV | tt |
| comparator_threshold: +Vref/4 threshold in its own bench | 187.5 to 312.5 mV | 249.2 mV | ss_cold |
| comparator_threshold_circuit, _mismatch: in the circuit, and over 10 samples | 62.5 mV | 6.5 mV, mean + 3 sigma 43.9 mV | ss_cold, tt |
| dac_timing: DAC gates after a +1 to -1 digit change | 0.1 V | 0.0008 V | tt |
| decision_lead, decision_margin: comparator decision ahead of the logic clock's falling edge that captures it | 2 ns, 1 ns | 21.2 ns, 19.0 ns | ss_hot |
| nonoverlap_min, nonoverlap_max: φ1 to φ2 gap | 0.5 to 1 ns | 0.54 to 0.96 ns | ff_cold, ss_cold |
| early_lead: φ1e and φ2e ahead of their phases | 0.15 ns | 0.18 ns | ff_cold |
| logic_clock_gap, logic_gap: logic edges to early-phase edges | 5 ns | 6.77 ns (clock generator), 5.77 ns (whole circuit) | ff_cold, ss_cold |
| x2_gain_agreement: block against circuit x2 gain | 0.02 % | 0.073 % (ss_hot 0.054, ss_cold 0.045, ff_cold 0.020) | tt, pending |
| analog_current: simulated blocks | 3.0 mA | 1.417 mA | tt |

`adc_dc` runs 164 clocks and took 971 to 1165 s of CPU a run in that CI run, with eight runs sharing the machine, over its 480 s budget (pending). The four planted faults (`bias_kick_gate`, `caldac_segment_finger`, `lms_unsigned_update` and the layout fault `mdac_c1_unit_on_c2`) were all caught.

## Tools

You need the sign-off command `signoff` on your PATH. It is the project's sign-off, and the project does not contain it. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, and the current state is OPEN. You also need ngspice with d_cosim and Icarus Verilog (`ivlng`), Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`, as on the project's machine image. The Python packages that the project imports (pytest, numpy, gdstk, matplotlib) are pinned in `requirements.txt`.

## Use

Set up a virtual environment, draw the layout, and run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

`.ci/run` installs the Python packages into `build/venv`, runs `make build` (the MDAC and bias layouts and the MDAC's merged extraction) and then `make check`, which is `make test`, `make signoff` and `make pending`. On this project's 8-core machine it took 41 minutes of wall time and 257 CPU-minutes on 2026-12-22 (commit 29e1b5e), against the 120 CPU-minutes that the project aims at (pending). More than half of that is the whole-circuit bench `adc_dc`, eight runs of 164 clocks each (four corners and four mismatch samples). In that run the model bench took about 3 CPU-minutes a corner, and it runs four more times for the planted calibration-DAC fault, and the flow bench took about 9.

If you already have the packages, these targets do the parts:

| Command | What it does | Time |
|---|---|---|
| `make test` | pytest tests of the Python measurements, the correction and the deck writers | seconds |
| `make layout` | draws the MDAC core and the bias block into `build/gds/mdac.gds` and `build/gds/bias.gds` with `layout/mdac.py` and `layout/bias.py` | seconds |
| `make extracted` | extracts the MDAC core with `signoff extract` and merges each device's fingers into `build/extracted/mdac_merged.spice`, the netlist both configurations simulate | about 10 s |
| `make sim` | converts the eight DC levels at `CORNER` (default tt) and prints the codes | about 10 CPU-min alone, 12 to 14 on a loaded machine |
| `make bench BENCH=ota_loop CORNER=ss_hot` | one bench at one corner, while you design | 0.1 to 4 min |
| `make flow` | runs the kit's stock OpenROAD flow on `rtl/*.sv` (top `adc_logic`, or `FLOW_TOP`) into `build/flow` and prints its slacks, violations, power and area | about 9 CPU-min |
| `make signoff` | both configurations, `signoff/cyclic_adc.toml` and `signoff/mdac.toml` | most of CI |
| `make levels` | sixteen other DC levels at tt, outside CI | about 12 CPU-min |
| `make crossings` | the blocks' shortest benches, the residue transfer and `adc_dc` at seven crossing corners, outside CI; the table lands in `build/crossings/table.md` | about 20 minutes on 8 cores |
| `make plots`, `make layout-picture` | redraw the datasheet's plots from the last sign-off run, and the layout picture from the GDS | seconds |

The converter's configuration simulates the merged extraction of the MDAC in every bench that instantiates it (`mdac_settling`, `residue_transfer`, `comparator_circuit`, `adc_dc`), so run `make extracted` before you run those benches.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `ota`, `cmfb`, `mdac`, `comparator`, `comparators` (the pair with its selectors), `caldac`, `bias`, `clockgen`, `decode`, and the top `adc` |
| `rtl/` | the logic: `adc_logic.sv` (top), `sequencer.sv`, `correction.sv`, `lms.sv` |
| `tb/` | the logic's self-checking bench, its reset test and the LMS bench, around the model |
| `model/` | the real-number model of the stage, comparators and calibration DAC, and the model bench's top |
| `flow/` | the OpenROAD flow's design files for the logic: `config.mk`, `constraint.sdc` and the flow's Tcl hooks, run by `tools/flow.py` |
| `layout/` | `mdac.py` and `bias.py`, the gdstk scripts of the MDAC core and the bias block, `picture.py`, and `extract.toml`, the configuration that `make extracted` hands to `signoff extract` |
| `benches/` | ngspice decks, one a bench; `residue_transfer.sp` is written by `tools/transfer_deck.py` |
| `tools/` | the command benches `adc_dc.py` (whole converter), `model_bench.py`, `logic_bench.py`, `lms_bench.py` and `flow.py`; the spectrum and transfer-fit measurements, `crossings.py`, `merge_fingers.py`, `results_table.py`, `plots.py`, the Python reference of the correction, the switch schedule, gm/ID and delay tables, the logic power estimate |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the logic and model guides, the design review and one note per design failure in `doc/failures/` |

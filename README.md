# Cyclic ADC for SKY130

This is a 10-bit cyclic (algorithmic) ADC for the SKY130 process, built for a data-acquisition chip family. It converts a 2 Vpp differential input at 2 MS/s from a 24 MHz clock. One fully differential 1.5-bit MDAC is reused for every bit. The stage samples the input once and then cycles its own residue ten times, so a conversion takes twelve clocks. The stage's finite-gain error and capacitor mismatch are removed digitally with two coefficients, Wb and Wf. A foreground calibration measures them by cycling the same stage in x2 mode (Wb) and in normal mode (Wf) on levels from an on-chip resistor-string DAC. This is the technique of "Self-calibration method for pipeline AD converters" (foreground self-calibration applying cyclic operation), 28th Silicon Analog RF Workshop, 2012.

Every analog block is hand-written SPICE at transistor level on the kit's devices. The sequencer is synthesisable SystemVerilog and runs inside ngspice through d_cosim with Icarus Verilog.

## Block diagram

```
 VINP, VINN ──► sampling switches ──┬──► C1, C2 ──► folded-cascode OTA + SC CMFB ──► OUTP, OUTN
                                    │                  ▲   CH (flip-around hold)        │
 VREFP, VREFN ─► caldac string ─────┼─ ±Vref, VCM ─────┘                                │
                 ±Vref/4, 0, Vref/2 └─ thresholds ±Vref/4 ──► two StrongARM comparators ◄┘
 bias (beta multiplier) ─► OTA current, VCMI                     │ qh, ql
 CLK ─► clockgen ─► φ1, φ2, φ1e, φ2e, lclk ─► switch decode ◄─────┤
 PD, CAL ─► sequencer (Icarus, d_cosim) ─► mode bits, digits D1..D11, VALID, CAL_DONE
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | input | 2 Vpp differential full scale about VCM = (VREFP + VREFN)/2 |
| VREFP, VREFN | input | 1.4 V and 0.4 V, so Vref = 1.0 V differential |
| CLK | input | 24 MHz, 50 % duty |
| PD | input | power-down when high; resets the sequencer and VALID, keeps the coefficients |
| CAL | input | a rising edge starts the foreground calibration at the next conversion; PD and CAL high together clear CAL_DONE |
| VALID | output | one logic-clock strobe with each new conversion of VIN; low for two conversions after PD falls and from a CAL edge until the first VIN conversion after the calibration |
| CAL_DONE | output | cleared by every CAL edge, set when that calibration completes |
| VDD, VSS | supply | 1.71 to 1.89 V for analog and logic |

The top netlist is `spice/adc.spice` (subcircuit `adc`). Its sequencer presents the eleven digits of each conversion as a 22-bit word; the digital correction that turns them into CODE[9:0] runs in Python for now (`tools/correction.py`), because the correction and LMS logic are not built yet.

## Results

All figures are from `signoff run signoff/cyclic_adc.toml` on 2026-12-20 (verdict SIGNOFF OPEN), simulated from the schematics with estimated wire loads; no layout exists yet. "Pending" rows stand in `signoff/pending` with their reason.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| dc_levels_typical: eight DC levels, corrected error | 2 LSB | 0.55 LSB | tt | met |
| dc_levels: the same at every corner | 2 LSB | 1.24 LSB | ss_cold (tt 0.55, ss_hot 0.75, ff_cold 1.12) | met |
| dc_levels_mismatch: 4 fixed-seed samples | 2 LSB | 0.79 LSB | tt sample 3 | met |
| supply_current: VDD current while converting | 3.5 mA | 1.177 mA (1.113 simulated, 0.064 logic estimate) | tt | met |
| residue_settling: 4 ns before φ1 ends | 0.05 % FS | 0.014 % FS | ss_hot | met |
| phase_margin: lower of amplify and hold loops | 60 deg | 79.5 deg | ff_cold | met |
| cm_phase_margin: CMFB loop | 45 deg | 85.0 deg | ss_cold | met |
| comparator_decision: 5 mV overdrive | 4 ns | 0.58 ns | ss_hot | met |
| bias_startup: smallest reference after three start-ups | 5 uA | 14.2 uA | ss_cold | met |
| sndr, model_agreement, dnl, inl | see `signoff/cyclic_adc.limits.toml` | not measured | model | pending: the model is not built |
| lms_wb, lms_wf, lms_samples | | not measured | logic | pending: the LMS engine is not built |
| logic_bench, logic_reset | | not measured | logic | pending: the logic bench is not built |
| flow_setup_slack, flow_hold_slack, flow_violations | | not measured | flow | pending: the flow is not built |

The project adds its own rows. All are met except one.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| switch_ron: MDAC gate Ron, 0.4 to 1.4 V | 500 ohm | 416 ohm | ss_cold | met |
| caldac_levels: levels sampled onto 1 pF | 0.05 % | 0.0044 % | ss_cold | met |
| startup_current: start-up branch once running | 0.2 uA | 0.016 uA | tt | met |
| tail_headroom: OTA tail Vsd - Vdsat | 50 mV | 150 mV | ss_cold | met |
| ota_swing_gain: OTA gain at +-0.5 V per side | 52 dB | 44.4 dB | ss_hot | pending (`doc/failures/ota-swing-gain-ss-hot.md`) |
| comparator_threshold: +Vref/4 threshold | 187.5 to 312.5 mV | 249.1 mV | ff_cold | met |
| dac_timing: DAC gates after a +1 to -1 digit change | 0.1 V | 0.010 V | ss_hot | met |
| nonoverlap_min, nonoverlap_max: φ1 to φ2 gap | 0.5 to 1 ns | 0.53 to 0.92 ns | ff_cold, ss_cold | met |
| early_lead: φ1e and φ2e ahead of their phases | 0.15 ns | 0.17 ns | ff_cold | met |
| logic_clock_gap, logic_gap: logic edges to early-phase edges | 5 ns | 6.83 ns (clock generator), 5.51 ns (whole circuit) | ss_cold, ff_cold | met |
| analog_current: simulated blocks | 3.0 mA | 1.113 mA | tt | met |

The whole-circuit bench `adc_dc` runs 147 clocks. It took 372 to 443 s of CPU time a corner in `signoff sim` runs with two to five runs sharing the machine, and 463 to 540 s in the sign-off run, where eight runs share it. The datasheet, `doc/datasheet.md`, has the figures of every corner.

## Tools

You need the sign-off command `signoff` on your PATH. It is the project's sign-off, and the project does not contain it. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, and the current state is OPEN. You also need ngspice with d_cosim and Icarus Verilog (`ivlng`), Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`, as on the project's machine image. The Python packages that the project imports (pytest, numpy, gdstk) are pinned in `requirements.txt`.

## Use

Set up a virtual environment, draw the layout, and run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

`.ci/run` installs the Python packages into `build/venv`, runs `make build` (the MDAC layout) and then `make check`, which is `make test`, `make signoff` and `make pending`. On an idle 8-core machine it takes about RUNTIME_CI. Most of that is the whole-circuit bench `adc_dc`, eight runs of 147 clocks each (four corners and four mismatch samples).

If you already have the packages, these targets do the parts:

| Command | What it does | Time |
|---|---|---|
| `make test` | pytest tests of the Python measurements, the correction and the deck writers | seconds |
| `make layout` | draws the MDAC core into `build/gds/mdac.gds` with `layout/mdac.py` | seconds |
| `make sim` | converts the eight DC levels at `CORNER` (default tt) and prints the codes | RUNTIME_SIM CPU |
| `make bench BENCH=ota_loop CORNER=ss_hot` | one bench at one corner, while you design | 0.1 to 4 min |
| `make signoff` | both configurations, `signoff/cyclic_adc.toml` and `signoff/mdac.toml` | most of CI |
| `make levels` | sixteen other DC levels at tt, outside CI | about 12 CPU-min |
| `make crossings` | the blocks' shortest benches, the residue transfer and `adc_dc` at seven crossing corners, outside CI; the table lands in `build/crossings/table.md` | about an hour on 8 cores |
| `make plots`, `make layout-picture` | redraw the datasheet's plots from the last sign-off run, and the layout picture from the GDS | seconds |

`make plots` needs matplotlib (`python3 -m pip install matplotlib`). The converter's configuration simulates the extracted MDAC in `mdac_settling` and `adc_dc`, so build the layout before you run those benches.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `ota`, `cmfb`, `mdac`, `comparator`, `comparators` (the pair with its selectors), `caldac`, `bias`, `clockgen`, `decode`, and the top `adc` |
| `rtl/` | `sequencer.sv` |
| `layout/` | `mdac.py`, the gdstk script of the MDAC core, and `picture.py` |
| `benches/` | ngspice decks, one a bench; `residue_transfer.sp` is written by `tools/transfer_deck.py` |
| `tools/` | `adc_dc.py` (the whole-converter bench), `crossings.py`, the correction, the switch schedule, gm/ID and delay tables, the logic power estimate |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review and one note per design failure in `doc/failures/` |

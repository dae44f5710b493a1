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

RESULTS_TABLE

## Tools

You need the sign-off command `signoff` on your PATH; it is the project's sign-off and the project does not contain it. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`; the current state is OPEN. You also need ngspice with d_cosim and Icarus Verilog (`ivlng`), Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`) and the SKY130 PDK under `$PDK_ROOT`, as on the project's machine image. `.ci/run` installs the Python packages it uses (pytest, numpy).

## Use

Run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

Convert the eight DC levels at typical and print the codes:

```
make sim
```

`make bench BENCH=ota_loop CORNER=ss_hot` runs one bench at one corner while you design, and `make check` is the test command that `.ci/run` calls.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `ota`, `cmfb`, `mdac`, `comparator`, `caldac`, `bias`, `clockgen`, `decode`, and the top `adc` |
| `rtl/` | `sequencer.sv` |
| `benches/` | ngspice decks, one a bench |
| `tools/` | `adc_dc.py` (the whole-converter bench), correction, gm/ID and delay tables, logic power estimate |
| `tests/` | pytest tests of the Python measurements and correction |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review and one note per design failure in `doc/failures/` |

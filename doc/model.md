# Real-number model

The model in `model/` describes the stage, its two comparators and the calibration DAC at clock level, with every voltage differential and in units of Vref. `stage_model.sv` holds the stage, and `adc_model.sv` wires it to the converter's logic, `adc_logic`, with the ports `clk`, `pd`, `cal`, `vin` (real), `code[9:0]`, `valid` and `cal_done`. The `model` bench gives the stage its parameters from block simulations at one corner, runs a foreground calibration with the LMS engine, and converts a sine and a ramp.

## Stage equations

A cycle with input x (the sampled input or the residue held before it) and digit D gives

    final = (G + d) x + B2 x^2 + B3 x^3 - (GD + d) D + C + CD D^2,   d = (G - GD) CAP_MISMATCH
    V = final + SETTLING (start - final)

where start is 0 for the first cycle, whose output was reset, and x for a later cycle, whose output holds the previous residue. Gaussian noise of NOISE_RMS is added to x in every cycle from the seed SEED. The first cycle and the later ones each have their own G, GD, C, CD, B2 and B3. The digit of the next cycle is decided on V against THRESHOLD_HIGH and THRESHOLD_LOW, and the first digit is decided on the sampled input against THRESHOLD_HIGH_FIRST and THRESHOLD_LOW_FIRST. A calibration conversion samples LEVEL_POS, LEVEL_NEG, LEVEL_ZERO or LEVEL_HALF instead of VIN.

Every parameter defaults to the ideal stage, so a bench that sets only the gains, OFFSET and NOISE_RMS gets the straight-line stage.

| Parameter | Meaning | Taken by the model bench from |
|---|---|---|
| GAIN_IN_FIRST, GAIN_IN_LATER | input gain, (1 - efg)(2 + em) | the transfer deck, fitted, with settling removed |
| GAIN_DAC_FIRST, GAIN_DAC_LATER | DAC gain, (1 - efg)(1 + em) | the transfer deck |
| OFFSET_FIRST, OFFSET_LATER | residue at x = 0 and D = 0 (default OFFSET) | the transfer deck |
| DAC_OFFSET_FIRST, DAC_OFFSET_LATER | further offset of a cycle with D = +1 or -1 | the transfer deck |
| BOW2_FIRST, BOW3_FIRST, BOW2_LATER, BOW3_LATER | quadratic and cubic bow of the transfer | the transfer deck |
| SETTLING | share of the output step still to go when CH stops tracking | the transfer deck's last clock, whose amplify phase is two clock periods longer |
| CAP_MISMATCH | change of C1/C2 - 1 | the capacitor deck |
| THRESHOLD_HIGH, THRESHOLD_LOW, THRESHOLD_HIGH_FIRST, THRESHOLD_LOW_FIRST | comparator thresholds | the comparator deck |
| LEVEL_POS, LEVEL_NEG, LEVEL_ZERO, LEVEL_HALF | calibration levels as sampled | the calibration DAC deck |
| NOISE_RMS | noise at the input of each cycle | the noise deck, an estimate from `.noise` |

## Model bench

You run the bench at one corner with

    signoff sim signoff/cyclic_adc.toml model --corner tt --samples 0 --out build/sim-model-tt

after `make extracted`. `tools/model_bench.py` writes and runs these decks in `$SIGNOFF_DIR`, on the kit models, cells and corner that signoff hands it, and fails when any of them fails.

| Deck | Circuit | What it gives |
|---|---|---|
| `transfer` | extracted MDAC, the nine conversions of the `residue_transfer` bench and a settling conversion | gain, DAC gain, offsets and bow of the first and later cycles, and SETTLING |
| `check` | extracted MDAC, x2-mode cycles at four other levels, up to the fifth cycle | the transistors' x2 gain, first and later cycles |
| `comparators` | both comparators behind their selectors, with the calibration DAC's threshold string | the four thresholds |
| `caldac` | calibration DAC, each level sampled onto 1 pF per side after a +1 V and a -1 V preset | the four levels, the mean of both presets |
| `capacitors` | the 125 fF units of C1 and C2 on both sides | CAP_MISMATCH |
| `noise` | schematic `mdac_array`, `ota`, `cmfb` and `bias` in the amplify and the hold configuration | NOISE_RMS |

The comparator deck drives the strobe from a pulse source through 100 ohm and stands in for the MDAC output with 1 kohm and 1 pF, not the decode and the MDAC of the converter, to stay within the bench's CPU budget; `comparator_circuit` judges the thresholds behind the real MDAC and selectors. The comparator, calibration DAC and capacitor decks switch on the kit's mismatch, so each corner's model carries one draw from the corner's fixed seed. The MDAC decks run without mismatch. The x2 gain of the model is therefore read from a second stage in `model/model_bench.sv` that has the corner's parameters without CAP_MISMATCH, at the very inputs that the check deck's x2 cycles saw. Because the check uses levels and cycles that the fit did not see, the agreement does not hold by construction.

ngspice devices are silent in transient, so every noise figure of the bench is an estimate from `.noise`. The amplify-configuration figure is the noise across CH, which CH holds when it stops tracking. The hold-configuration figure is the mean of what C1 and C2 sample. The noise at the input of a cycle is the square root of the hold figure squared plus the amplify figure over the later-cycle gain, squared. Both are integrated from 10 kHz to 100 GHz, so they hold the switches' thermal noise over the whole band, which is the sampled kT/C of CH and of C1 and C2. The first cycle's sampling of VIN is given the same figure. The kit marks its poly resistors `isnoisy=0`, which ngspice ignores, and the bench checks that `res_high_po` gives part of the noise on VCMI and fails if it gives none.

`model/model_bench.sv` then runs in Icarus with `adc_logic`:

1. PD and CAL together clear the coefficients to Wb = Wf = 1/2.
2. A -1 dBFS sine with 127 periods in 4096 conversions, and a ramp from -1.05 to +1.05 Vref over 8192 conversions, are converted before any calibration.
3. A CAL edge starts the foreground calibration, and Wb and Wf are traced after every calibration conversion until CAL_DONE.
4. The same sine and a ramp over 32768 conversions are converted with the calibrated coefficients.

SNDR, offset and gain error come from the sine, and DNL and INL from the ramp's code histogram, with INL against the line through the end transitions. A ramp that misses an end code leaves DNL and INL unmeasured, and they are not printed.

| Figure | Meaning |
|---|---|
| `sndr_db`, `dnl_lsb`, `inl_lsb` | after calibration, largest magnitude for DNL and INL |
| `offset_lsb`, `gain_error_pct`, `missing_codes` | after calibration |
| `sndr_before_db`, `dnl_before_lsb`, `inl_before_lsb`, `offset_before_lsb`, `gain_error_before_pct`, `missing_codes_before` | before calibration |
| `x2_gain_error_pct` | the larger of the first- and later-cycle x2 gain errors of the model against the check deck |
| `x2_gain_transistor_first`, `x2_gain_model_first`, `x2_gain_transistor_later`, `x2_gain_model_later` | the gains themselves |
| `noise_estimate_uv`, `noise_amplify_estimate_uv`, `noise_hold_estimate_uv` | noise per cycle at the stage input, across CH and on C1 and C2, estimates from `.noise` in uV rms |
| `settling_ppm`, `fit_residual_lsb`, `cap_mismatch_pct` | SETTLING, the larger peak residual of the two fits, and CAP_MISMATCH |
| `wb`, `wf` | calibrated coefficients |
| `cpu_s`, `wall_s` | CPU time of the bench and its simulators, and wall time |

The bench also leaves `model_curves.json` in `$SIGNOFF_DIR` for plots. It holds `spectrum_dbfs` (one-sided power spectrum of the sine in dB of full scale, bins 0 to 2048), `dnl_lsb` and `inl_lsb` (codes 1 to 1022 and transitions 1 to 1023), each with a `before` and an `after` list, `calibration` (`conversion`, `wb` and `wf` at every eighth calibration conversion) and `noise_estimate_from_dot_noise_uv`. A list is `null` where its figure was not measured.

## Results

These figures come from the model, with its parameters from the merged extraction of the MDAC and the schematics of the other blocks, each corner run once with `signoff sim signoff/cyclic_adc.toml model --corner C --samples 0 --out build/sim-model-C` on commit e973b12 (three runs at a time on a machine shared with other jobs). The noise figures are estimates from `.noise`.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| SNDR after calibration (dB) | 59.37 | 59.29 | 59.74 | 59.51 | at least 55 |
| x2 gain, model against transistors (%) | 0.0029 | 0.0079 | 0.0011 | 0.0095 | at most 0.05 |
| DNL after calibration (LSB) | 0.41 | 0.34 | 0.38 | 0.38 | at most 0.7, stretch |
| INL after calibration (LSB) | 0.30 | 0.37 | 0.34 | 0.40 | at most 1, stretch |
| offset after calibration (LSB) | +0.020 | +0.008 | +0.020 | +0.020 | |
| gain error after calibration (%) | +0.011 | +0.015 | +0.014 | +0.019 | |
| SNDR before calibration (dB) | 57.82 | 57.75 | 58.10 | 57.82 | |
| DNL before calibration (LSB) | 0.61 | 0.61 | 0.74 | 0.74 | |
| INL before calibration (LSB) | 1.25 | 1.22 | 1.22 | 1.14 | |
| offset before calibration (LSB) | +0.076 | +0.090 | +0.090 | +0.081 | |
| gain error before calibration (%) | -0.031 | -0.044 | -0.040 | -0.012 | |
| noise at the stage input, estimate (uV rms) | 294 | 307 | 235 | 272 | |
| Wb, Wf after calibration | 0.50150, 0.49964 | 0.50143, 0.49974 | 0.50146, 0.49969 | 0.50156, 0.49955 | |
| CPU time (s) | 199 | 192 | 201 | 257 | |

The ramp after calibration gives 32 conversions a code, and the stage noise moves each code's count, so part of the DNL figure is the spread of the histogram itself.

The planted fault `tests/faults/caldac_segment_finger.patch` leaves one of the ten fingers out of segment 5 of the calibration string. On a patched copy at tt the bench found the +-Vref/4 levels at 0.2603 Vref and Vref/2 at 0.5068 Vref. The calibration settled on Wb = 0.48897 and Wf = 0.4938, and the SNDR fell to 43.50 dB, so the `sndr` row failed. The calibrated codes then reach only about 17 to 1007, and DNL and INL were not measured.

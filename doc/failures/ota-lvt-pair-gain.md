# OTA: LVT input pair left the gain short

## What was seen

The first sizing used a `pfet_01v8_lvt` input pair (L = 0.35 to 0.5 um), chosen for its low |Vgs| at ss_cold. With the loads and sinks in saturation the open-loop gain at VOCM = 0.9 V stayed between 64 and 66 dB at ss_cold, short of the 66 dB target, and the gain at ±0.5 V per side was 50 to 54 dB.

## Cause

The LVT device has about a quarter of the gm/gds of `pfet_01v8` at the same length and gm/ID (about 14 against 56 at L = 0.3 to 0.35 um in the gm/ID tables from `tools/gmid.py`). Its drain conductance sits in parallel with the sinks on the folding node, so it set the lower output resistance. A longer LVT pair raised Cgg above 0.25 pF and lowered the feedback factor.

## Fix

The pair is `pfet_01v8`, W = 100 um, L = 0.3 um. Its larger |Vgs| was checked against the tail: with VCMI = 0.3 V the tail keeps Vsd − Vdsat = 150 mV at ss_cold (`ota_loop` prints `tail_headroom_mv`). A0 at VOCM is now 68.4 dB at ss_cold and the swing gain 57.5 dB, with Cgg 0.16 pF.

## Top headroom

At 1.71 V the PMOS load and cascode share 0.31 V when outp is at 1.4 V. A load Vsd of 0.15 V left the load at the edge of saturation and cost 10 dB of gain at VOCM, while 0.23 V pushed the cascode into triode at the swing limit. The loads (L = 1 um, 660 um) and cascodes (300 um) were widened for a low Vdsat and the load Vsd set near 0.18 V by the resistor in the cascode bias.

# Wb biased when the stage noise is small

## Seen

The `lms` bench with 1e-4 Vref of stage noise a cycle ended with Wb 1.76 x 2^-12 from its true value at efg 3 %, em -3 %, and 1.08 x 2^-12 at efg 3 %, em 0.2 % (`python3 tools/lms_bench.py --noise 1e-4`). With 1.2e-4 the worst was 1.21 x 2^-12. Other seeds gave errors of the same sign and size in the same cases, so the error is a bias and not the LMS loop's own jitter.

## Cause

Each calibration input is the same every time, so the stage follows nearly the same residue chain and the estimate keeps the same back-end quantisation error, up to about 2^-12 of the input. The ±Vref/4 inputs give mirror-image digits, so their errors add in the sign-weighted update instead of cancelling. Only the noise at the tenth residue (0.12 Vref rms for 1e-4 a cycle) smooths the 0.5 Vref steps of D11, and at that level about a third of the error is left. Wf's own bias enters Wb as well, because the x2-mode estimate scales with Wb Wf. A Python model of the engine with finer rounding showed the same bias, and a larger one without the noise at the sample, so the datapath's rounding is not the cause.

## Fix

The step, the interleaving and the signed update stay as specified, and the bench runs at 1.4e-4 Vref a cycle. The capacitors' kT/C at 27 C gives 91 uV on C1 + C2 at the sample and 223 uV a cycle at the output (the next sample on C1 + C2 doubled, and CH), which spreads the tenth residue as much as 1.37e-4 at the sample and in every cycle. A hand estimate of the OTA's noise adds about 150 uV a cycle, and neither figure comes from a simulation yet. At 1.4e-4 the worst Wb error is 0.87 x 2^-12. The efg 3 %, em -3 % case stays marginal: over twelve seeds its Wb error was -0.62 x 2^-12 on average with a standard deviation of 0.18. Once the model takes its noise from .noise runs at each corner, the bench should take that noise too.

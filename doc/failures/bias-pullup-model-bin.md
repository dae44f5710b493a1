# Bias start-up pull-up fails the model check at ss

## Seen

The first start-up pull-up was one `pfet_01v8` of W = 0.42 µm and L = 100 µm. ngspice stopped before the operating point, because the kit allows no length above 20 µm. Split into five devices of L = 20 µm, the deck ran at tt and ff but stopped at ss_hot and ss_cold with `Fatal: Pclm = -0.00102272 is not positive` for the W = 0.42 µm, L = 20 µm bin.

## Cause

The ss parameters of that one `pfet_01v8` bin give a negative `pclm`, which BSIM4 rejects. Other widths at the same length pass.

## Fix

The pull-up is two devices of W = 0.55 µm and L = 20 µm. Its gate was also moved from ground to the core NMOS gate, so the pull-up is strong while the core is off and carries only 0.4 to 16 nA once the core runs. If you resize a long PMOS, run it once at ss before you keep it.

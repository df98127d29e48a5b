# Twin's S11 above 0 dB from coils set to zero

## Failure

CI's first run with the input ladder failed conventional_s11_8g: the conventional twin reflected +0.49 dB at 8 GHz at tt, more than all of the incident wave. The twin's im3 record runs on the same tree took more than 120 CPU minutes each, three times their time on earlier sizes.

## Cause

The twin uses the analog top with L_in2 and L_g set to zero, so that its 1.8 nH stays the only series coil. The coil model's loss is 2π·f0·L/Q, which is zero for a zero coil, and ngspice replaces a zero resistor by 1e-12 ohm. Its 1e12 S beside admittances of about 10 mS at 8 GHz leaves the matrix too ill-conditioned for a sound AC solution, and it slowed the transient's Newton iterations.

## Fix

The coil's loss has a floor of 1 mohm (`circuits/coil.sp`), which touches no coil of the design, since the smallest, 254 pH, has 1.28 ohm. The twin then reflects −19.3 dB at 8 GHz (noabs bench at tt), and a twin's 25 ns run takes about 18 CPU minutes.

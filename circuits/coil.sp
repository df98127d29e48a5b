* Lumped on-chip coil, Q = 10 at 8 GHz
* The kit has no inductor model, so the series loss is fixed at the 8 GHz value.
* The loss has a floor of 1 mohm: a coil set to zero, as the twin's unused
* ladder coils are, otherwise gets ngspice's 1e-12 ohm, whose 1e12 S ruins the
* AC solution (the twin's S11 read +0.5 dB at 8 GHz).
.subckt coil a b l=300p q=10 f0=8e9
Lwind a mid {l}
Rloss mid b {max(6.2831853*f0*l/q, 1e-3)}
.ends coil

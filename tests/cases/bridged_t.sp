Bridged-T networks between 100 ohm ports, matched at every frequency

* Series arms of 100 ohm with a bridge Z1 and a shunt Z2 = 100^2 / Z1 match both
* ports, so S11 = S22 = 0, S21 = 1 / (1 + Z1 / 100) and mu = |1 + Z1 / 100|^2.
* BRIDGE selects Z1: 100 ohm in series with 5 nH (1), or in parallel with 0.5 pF (2).
.param bridge=1
ra a m 100
rb m b 100
.if (bridge == 1)
rz1 a z1 100
lz1 z1 b 5n
rz2 m 0 100
cz2 m 0 0.5p
.else
rz1 a b 100
cz1 a b 0.5p
rz2 m z2 100
lz2 z2 0 5n
.endif
.end

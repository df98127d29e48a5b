Differential 8 GHz tone of 0.3 V from 750 ns, with offset and second harmonic, for the chain deck's tone lines

* Each side drives an RC of 20 ps only so that the step control makes the time
* steps uneven. The tone is read at the sources, and its emf is 0.1 V.
.param amplitude=0.15
.csparam emf=0.1
vp outp p2 dc 0 sin(0.1 {amplitude} 8e9 750n 0 30)
vp2 p2 0 dc 0 sin(0 0.02 16e9 750n 0 70)
vn outn n2 dc 0 sin(0.1 {-amplitude} 8e9 750n 0 30)
vn2 n2 0 dc 0 sin(0 0.02 16e9 750n 0 70)
rp outp rcp 100
cp rcp 0 0.2p
rn outn rcn 100
cn rcn 0 0.2p

.control
tran 2p 754.5n 749n 4p
.endc
.end

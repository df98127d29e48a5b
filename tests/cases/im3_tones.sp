Differential IF of 0.1 V at 8 GHz with lines 40 and 30.5 dB below it at 8.05 and 7.95 GHz, and 0.3 V at 16.05 GHz, for the im3 projections

* Each side drives an RC of 20 ps only so that the step control makes the time
* steps uneven. From 5 to 25 ns every tone runs whole periods of the 50 MHz grid.
vp outp p2 dc 0 sin(0.1 0.05 8e9)
vp2 p2 p3 dc 0 sin(0 0.0005 8.05e9)
vp3 p3 p4 dc 0 sin(0 0.0015 7.95e9)
vp4 p4 0 dc 0 sin(0 0.15 16.05e9)
vn outn n2 dc 0 sin(0.1 -0.05 8e9)
vn2 n2 n3 dc 0 sin(0 -0.0005 8.05e9)
vn3 n3 n4 dc 0 sin(0 -0.0015 7.95e9)
vn4 n4 0 dc 0 sin(0 -0.15 16.05e9)
rp outp rcp 100
cp rcp 0 0.2p
rn outn rcn 100
cn rcn 0 0.2p

.control
tran 0.5p 25n 5n 2p
.endc
.end

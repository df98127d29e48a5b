Two differential tones, 0.3 V at 8 GHz and 0.15 V at 8.15 GHz, with an offset, for the tone projection lines

* Each side drives an RC of 20 ps only so that the step control makes the time
* steps uneven. From 4 to 24 ns both tones run whole periods (160 and 163).
vp outp p2 dc 0 sin(0.1 0.15 8e9)
vp2 p2 0 dc 0 sin(0 0.075 8.15e9)
vn outn n2 dc 0 sin(0.1 -0.15 8e9)
vn2 n2 0 dc 0 sin(0 -0.075 8.15e9)
rp outp rcp 100
cp rcp 0 0.2p
rn outn rcn 100
cn rcn 0 0.2p

.control
tran 2p 24n 4n 4p
.endc
.end

Matched 6 dB pad between 100 ohm differential ports

* balanced pi pad of voltage ratio 1/2 on 50 ohm per side
.param r0=50 k=2
rap p1 0 {r0*(k+1)/(k-1)}
ran n1 0 {r0*(k+1)/(k-1)}
rbp p1 p2 {r0*(k*k-1)/(2*k)}
rbn n1 n2 {r0*(k*k-1)/(2*k)}
rcp p2 0 {r0*(k+1)/(k-1)}
rcn n2 0 {r0*(k+1)/(k-1)}
.end

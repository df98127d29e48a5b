inabsorb chain: start-up, calibration, then an 8 GHz tone at -30 dBm
.include $ROOT/circuits/inabsorb_analog.sp
.include $ROOT/circuits/inabsorb.sp
.include $ROOT/circuits/cal_logic.sp

* 28.3 mV peak emf behind 100 ohm is -30 dBm available
.param vtone=28.28m
.csparam emf={vtone}
.csparam half_supply={vdd/2}
.include $ROOT/benches/calibration.inc

.control
* Stops where trtol changes, ahead of the save so that they are entries 1 to 11:
* the edges of each of the comparator's decisions, then 5 ns before the tone
* starts
stop when time > 2.84e-07
stop when time > 3.12e-07
stop when time > 3.84e-07
stop when time > 4.12e-07
stop when time > 4.84e-07
stop when time > 5.12e-07
stop when time > 5.84e-07
stop when time > 6.12e-07
stop when time > 6.84e-07
stop when time > 7.12e-07
stop when time > 7.45e-07
save v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(en) v(clk) v(xdut.xanalog.vb)
* 10 Gohm from every node to ground, as in the command benches' calibration
* The trapezoidal rule holds the 8 GHz tank's amplitude where the configuration's
* gear method damps it at these steps (design note "Calibration transient on the
* plain card"). It runs undamped, at ngspice's xmu of 0.5, because xmu=0.45 read
* the tone 0.7 dB under the small-signal gain. ngspice reads xmu once, at the
* start of the transient, so the search runs undamped as well.
option rshunt=1e10 method=trap reltol=3e-4
* ngspice tightens trtol from SPICE's 7 to 1 for the whole circuit once it holds
* an XSPICE device, here the logic's bridges. The search runs at 7 and the
* comparator's decisions at 1, because the latch can stall near balance under the
* looser error control. From 745 ns trtol is 1 again, so that the tone window is
* sampled as before (design note "Cost of CI"). ngspice reports each stop as
* a transient interrupted without convergence, and resume goes on from there.
set xtrtol=7
tran 5n 754.5n
delete 1
set xtrtol=1
resume
delete 2
set xtrtol=7
resume
delete 3
set xtrtol=1
resume
delete 4
set xtrtol=7
resume
delete 5
set xtrtol=1
resume
delete 6
set xtrtol=7
resume
delete 7
set xtrtol=1
resume
delete 8
set xtrtol=7
resume
delete 9
set xtrtol=1
resume
delete 10
set xtrtol=7
resume

* tone only after a search that held a code inside the range
* At a railed code the undamped rule rang on the tank into 'Timestep too small'
* 0.4 ns into the tone, so the transient ends here. The post judges DONE and
* the code from the record in either case.
let last = length(time) - 1
let done_high = v(done)[last] gt half_supply
let bits_high = (v(code0)[last] gt half_supply) + (v(code1)[last] gt half_supply) + (v(code2)[last] gt half_supply) + (v(code3)[last] gt half_supply) + (v(code4)[last] gt half_supply)
if done_high and (bits_high gt 0) and (bits_high lt 5)
delete 11
set xtrtol=1
resume

* tone amplitude from 1.5 to 4.5 ns after the tone starts at 750 ns, 24 periods
* The output is projected on cos and sin of 8 GHz, each scaled by its own
* integral on the same time points. fourier would interpolate the record onto
* its own grid, which loses 0.3% linearly at 32 points a period and gave wild
* values at higher degrees (design note "Figures from ngspice's own analyses").
let vout = v(outp) - v(outn)
let tone_cos = cos(2 * pi * 8e9 * time)
let tone_sin = sin(2 * pi * 8e9 * time)
let vout_cos = vout * tone_cos
let vout_sin = vout * tone_sin
let cos_cos = tone_cos * tone_cos
let sin_sin = tone_sin * tone_sin
meas tran vout_cos_area integ vout_cos from=751.5n to=754.5n
meas tran vout_sin_area integ vout_sin from=751.5n to=754.5n
meas tran cos_cos_area integ cos_cos from=751.5n to=754.5n
meas tran sin_sin_area integ sin_sin from=751.5n to=754.5n
* signoff judges every value printed under a row's name, so these carry other
* names, and the post prints the gain only once the calibration has held
let tone_mv = 1e3 * sqrt((vout_cos_area / cos_cos_area)^2 + (vout_sin_area / sin_sin_area)^2)
let tone_gain_db = 20 * log10(2e-3 * tone_mv / emf)
print tone_mv
print tone_gain_db
else
echo "chain: DONE is low or the code is railed, so the tone is not run"
end

set wr_singlescale
set wr_vecnames
wrdata chain.dat v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(en) v(clk) v(xdut.xanalog.vb)
shell tclsh $ROOT/benches/cpu_time.tcl chain.cpu
.endc
.end

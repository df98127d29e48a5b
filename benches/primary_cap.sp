inabsorb gain stage: capacitance across the primary at 8 GHz

* pair current a side at tt
.param ipair=7m

Xdut dp dn xdp xdn outp outn vdd 0 gain_stage
Vdd vdd 0 {vdd}

* pair drains as ideal DC sinks, so the cascodes carry the pair's current
Idp dp 0 {ipair}
Idn dn 0 {ipair}

* primary ports at VDD through the sources that carry the differential drive
Vxp xdp 0 DC {vdd} AC 0.5
Vxn xdn 0 DC {vdd} AC 0.5 180

* secondary loaded as by the 100 ohm output
Rop outp 0 50
Ron outn 0 50

.control
* cascode sources, to show where the pair's drains would sit
op
let vsource_p = v(dp)
let vsource_n = v(dn)
echo "cascode sources at DC: dp $&vsource_p V, dn $&vsource_n V"
ac lin 1 8e9 8e9
* current into the block at each primary port; the drive is 1 V differential
let idiff = -(i(vxp) - i(vxn)) / 2
let vdiff = v(xdp) - v(xdn)
let ydiff = idiff / vdiff
let omega = 2 * pi * frequency
if length(frequency) = 1
  let cap_ff = real(1e15 * imag(ydiff) / omega)
  let g_us = 1e6 * real(ydiff)
  if cap_ff > 0
    echo "differential admittance at 8 GHz: G $&g_us uS"
    echo "primary_cap_ff = $&cap_ff"
  else
    echo "primary_cap: capacitance not positive ($&cap_ff fF), no figure"
  end
else
  echo "primary_cap: the AC point is missing, no figure"
end
.endc
.end

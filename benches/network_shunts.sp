inabsorb input network: the lossy shunts at the pins and at the ladder's middle nodes

* every node at VB, where the coils hold the shunt ports in the top
.param vbias=0.75

Xdut inp inn mp mn xp xn vb 0 input_network
Vinp inp 0 DC {vbias} AC 0
Vinn inn 0 DC {vbias} AC 0
Vmp mp 0 DC {vbias} AC 0
Vmn mn 0 DC {vbias} AC 0
Vxp xp 0 DC {vbias} AC 0
Vxn xn 0 DC {vbias} AC 0
Vvb vb 0 DC {vbias} AC 0

.control
* 1 V at one shunt port at a time, every other node at AC ground. Each shunt is
* read as the series resistance and capacitance of the port's impedance, so
* the port's wiring counts in both. Steps of 1 GHz put 8 and 40 GHz at
* indices 7 and 39.
let failed = 0

alter @vinp[acmag] = 1
ac lin 40 1e9 40e9
if length(frequency) = 40
  let z = -1 / i(vinp)
  let r = real(z)
  let c = -1e15 / (2 * pi * real(frequency) * imag(z))
  let inp_r8 = r[7]
  let inp_r40 = r[39]
  let inp_c8 = c[7]
  let inp_c40 = c[39]
  set inp_r8 = "$&inp_r8"
  set inp_r40 = "$&inp_r40"
  set inp_c8 = "$&inp_c8"
  set inp_c40 = "$&inp_c40"
else
  let failed = 1
end
alter @vinp[acmag] = 0

alter @vinn[acmag] = 1
ac lin 40 1e9 40e9
if length(frequency) = 40
  let z = -1 / i(vinn)
  let r = real(z)
  let c = -1e15 / (2 * pi * real(frequency) * imag(z))
  let inn_r8 = r[7]
  let inn_r40 = r[39]
  let inn_c8 = c[7]
  let inn_c40 = c[39]
  set inn_r8 = "$&inn_r8"
  set inn_r40 = "$&inn_r40"
  set inn_c8 = "$&inn_c8"
  set inn_c40 = "$&inn_c40"
else
  let failed = 1
end
alter @vinn[acmag] = 0

alter @vmp[acmag] = 1
ac lin 40 1e9 40e9
if length(frequency) = 40
  let z = -1 / i(vmp)
  let r = real(z)
  let c = -1e15 / (2 * pi * real(frequency) * imag(z))
  let mp_r8 = r[7]
  let mp_r40 = r[39]
  let mp_c8 = c[7]
  let mp_c40 = c[39]
  set mp_r8 = "$&mp_r8"
  set mp_r40 = "$&mp_r40"
  set mp_c8 = "$&mp_c8"
  set mp_c40 = "$&mp_c40"
else
  let failed = 1
end
alter @vmp[acmag] = 0

alter @vmn[acmag] = 1
ac lin 40 1e9 40e9
if length(frequency) = 40
  let z = -1 / i(vmn)
  let r = real(z)
  let c = -1e15 / (2 * pi * real(frequency) * imag(z))
  let mn_r8 = r[7]
  let mn_r40 = r[39]
  let mn_c8 = c[7]
  let mn_c40 = c[39]
  set mn_r8 = "$&mn_r8"
  set mn_r40 = "$&mn_r40"
  set mn_c8 = "$&mn_c8"
  set mn_c40 = "$&mn_c40"
else
  let failed = 1
end
alter @vmn[acmag] = 0

* Each sweep is a plot of its own, so the figures come back from variables
if failed = 0
  let inp_r8 = $inp_r8
  let inp_r40 = $inp_r40
  let inp_c8 = $inp_c8
  let inp_c40 = $inp_c40
  let inn_r8 = $inn_r8
  let inn_r40 = $inn_r40
  let inn_c8 = $inn_c8
  let inn_c40 = $inn_c40
  let mp_r8 = $mp_r8
  let mp_r40 = $mp_r40
  let mp_c8 = $mp_c8
  let mp_c40 = $mp_c40
  let mn_r8 = $mn_r8
  let mn_r40 = $mn_r40
  let mn_c8 = $mn_c8
  let mn_c40 = $mn_c40
  let positive = 1
  if inp_r8 <= 0 | inp_r40 <= 0 | inn_r8 <= 0 | inn_r40 <= 0 | mp_r8 <= 0 | mp_r40 <= 0 | mn_r8 <= 0 | mn_r40 <= 0
    let positive = 0
  end
  if inp_c8 <= 0 | inp_c40 <= 0 | inn_c8 <= 0 | inn_c40 <= 0 | mp_c8 <= 0 | mp_c40 <= 0 | mn_c8 <= 0 | mn_c40 <= 0
    let positive = 0
  end
  if positive = 1
    let pin_c8_mismatch = abs(inp_c8 - inn_c8)
    let pin_c40_mismatch = abs(inp_c40 - inn_c40)
    let pin_r8_mismatch = abs(inp_r8 - inn_r8)
    let pin_r40_mismatch = abs(inp_r40 - inn_r40)
    let mid_c8_mismatch = abs(mp_c8 - mn_c8)
    let mid_c40_mismatch = abs(mp_c40 - mn_c40)
    let mid_r8_mismatch = abs(mp_r8 - mn_r8)
    let mid_r40_mismatch = abs(mp_r40 - mn_r40)
    echo "shunts at 8 and 40 GHz (fF, ohm): inp $&inp_c8 $&inp_c40 $&inp_r8 $&inp_r40, inn $&inn_c8 $&inn_c40 $&inn_r8 $&inn_r40"
    echo "shunts at 8 and 40 GHz (fF, ohm): mp $&mp_c8 $&mp_c40 $&mp_r8 $&mp_r40, mn $&mn_c8 $&mn_c40 $&mn_r8 $&mn_r40"
    echo "inp_c8_ff = $&inp_c8"
    echo "inp_c40_ff = $&inp_c40"
    echo "inp_r8_ohm = $&inp_r8"
    echo "inp_r40_ohm = $&inp_r40"
    echo "inn_c8_ff = $&inn_c8"
    echo "inn_c40_ff = $&inn_c40"
    echo "inn_r8_ohm = $&inn_r8"
    echo "inn_r40_ohm = $&inn_r40"
    echo "mp_c8_ff = $&mp_c8"
    echo "mp_c40_ff = $&mp_c40"
    echo "mp_r8_ohm = $&mp_r8"
    echo "mp_r40_ohm = $&mp_r40"
    echo "mn_c8_ff = $&mn_c8"
    echo "mn_c40_ff = $&mn_c40"
    echo "mn_r8_ohm = $&mn_r8"
    echo "mn_r40_ohm = $&mn_r40"
    echo "pin_c8_mismatch_ff = $&pin_c8_mismatch"
    echo "pin_c40_mismatch_ff = $&pin_c40_mismatch"
    echo "pin_r8_mismatch_ohm = $&pin_r8_mismatch"
    echo "pin_r40_mismatch_ohm = $&pin_r40_mismatch"
    echo "mid_c8_mismatch_ff = $&mid_c8_mismatch"
    echo "mid_c40_mismatch_ff = $&mid_c40_mismatch"
    echo "mid_r8_mismatch_ohm = $&mid_r8_mismatch"
    echo "mid_r40_mismatch_ohm = $&mid_r40_mismatch"
  else
    echo "network_shunts: a shunt's resistance or capacitance is not positive, no figure"
  end
else
  echo "network_shunts: an AC sweep did not give its forty points, no figure"
end
.endc
.end

inabsorb input network: capacitance at the coil ports and at VB

* VB near the middle of its 0.65 to 0.85 V range; R_zl carries no DC, and the
* coils hold the shunt ports at VB in the top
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
* 1 V at one node at a time, every other node held at AC ground
let failed = 0

* ngspice 45 gives a single point for lin 2, so 1 GHz steps put both ends on the grid
alter @vxp[acmag] = 1
ac lin 8 1e9 8e9
if length(frequency) = 8
  let cap = real(imag(-i(vxp)) / (2 * pi * frequency) * 1e15)
  let port_p_1g = cap[0]
  let port_p_8g = cap[7]
  set port_p_1g = "$&port_p_1g"
  set port_p_8g = "$&port_p_8g"
else
  let failed = 1
end

alter @vxp[acmag] = 0
alter @vxn[acmag] = 1
ac lin 8 1e9 8e9
if length(frequency) = 8
  let cap = real(imag(-i(vxn)) / (2 * pi * frequency) * 1e15)
  let port_n_1g = cap[0]
  let port_n_8g = cap[7]
  set port_n_1g = "$&port_n_1g"
  set port_n_8g = "$&port_n_8g"
else
  let failed = 1
end

alter @vxn[acmag] = 0
alter @vvb[acmag] = 1
ac lin 8 1e9 8e9
if length(frequency) = 8
  let cap = real(imag(-i(vvb)) / (2 * pi * frequency) * 1e15)
  let vb_1g = cap[0]
  let vb_8g = cap[7]
  set vb_1g = "$&vb_1g"
  set vb_8g = "$&vb_8g"
else
  let failed = 1
end

if failed = 0
  let p = $port_p_8g
  let n = $port_n_8g
  let v = $vb_1g
  if p > 0 & n > 0 & v > 0
    let mismatch = abs(p - n)
    echo "capacitance at 1 GHz and 8 GHz (fF): xp $port_p_1g and $port_p_8g, xn $port_n_1g and $port_n_8g, vb $vb_1g and $vb_8g"
    echo "port_p_ff = $&p"
    echo "port_n_ff = $&n"
    echo "port_mismatch_ff = $&mismatch"
    echo "vb_ff = $&v"
  else
    echo "network_cap: a capacitance is not positive, no figure"
  end
else
  echo "network_cap: an AC sweep did not give its eight points, no figure"
end
.endc
.end

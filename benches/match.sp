inabsorb core: gm of the pair halves against replica R1

* units of M1a (and of M1b) over units of R1, as in the core's schematic
.param w_ratio={35/12}
* drains one cascode VGS below the supply, near where M1 sits under M2
.param vdrain={vdd-0.7}

* gates of the pair, the replicas and Mb on one node, sources at VSS, DAC off
Xdut g g dp dn 0 0 g r1d r2d 0 0 0 0 0 0 0 0 0 core
Vdp dp 0 {vdrain}
Vdn dn 0 {vdrain}
Vr1 r1d 0 {vdrain}
Vr2 r2d 0 {vdrain}
Vratio ratio 0 {w_ratio}

* Mb as a diode sets the gate voltage from the calibrated Mb current at tt (0.40 mA);
* the sweep steps it by 10 uA either side for a central difference
Ib 0 g 0.40m
.dc Ib 0.39m 0.41m 10u
* the central difference takes 0.1 mA out of 7 mA, so the currents are solved well below reltol=1e-3
.options reltol=1e-6 abstol=1e-15
* without it the operating point at ss_cold can settle with the gate node at 1e11 V
.nodeset v(g)=0.75

.control
run
let vg = v(g)
let ia = -i(vdp)
let ib = -i(vdn)
let ir = -i(vr1)
if length(vg) = 3
  let dv = vg[2] - vg[0]
  let gma = (ia[2] - ia[0]) / dv
  let gmb = (ib[2] - ib[0]) / dv
  let gmr = (ir[2] - ir[0]) / dv
  if dv > 0 & gma > 0 & gmb > 0 & gmr > 0
    let err = 100 * ((gma + gmb) / 2 / (v(ratio)[1] * gmr) - 1)
    let vmid = vg[1]
    echo "gate $&vmid V, gm M1a $&gma S, M1b $&gmb S, R1 $&gmr S"
    echo "gm_ratio_error_pct = $&err"
  else
    echo "match: a gm or the gate step is not positive, no figure"
  end
else
  echo "match: the sweep did not give its three points, no figure"
end
.endc
.end

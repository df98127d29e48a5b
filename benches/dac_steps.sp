inabsorb bias DAC: Mb's current at every code, into the core's units and Mb

* The DAC units and Mb come from the core's schematic, so their mismatch is drawn too
.include $ROOT/circuits/core.sp

Vdd vdd 0 {vdd}
Iref 0 iref 50u
Ven en 0 {vdd}
Venb en_b 0 0

* code bits as gains of 0 or 1 on VDD, which the loop below sets
Ec0 code0 0 vdd 0 0
Ec1 code1 0 vdd 0 0
Ec2 code2 0 vdd 0 0
Ec3 code3 0 vdd 0 0
Ec4 code4 0 vdd 0 0
Eb0 code0_b 0 vdd 0 1
Eb1 code1_b 0 vdd 0 1
Eb2 code2_b 0 vdd 0 1
Eb3 code3_b 0 vdd 0 1
Eb4 code4_b 0 vdd 0 1

* DONE low, so the bypass holds vb on vs as in a search
Xdac iref vs vb 0 dac_base dac0 dac1 dac2 dac3 dac4 code0 code1 code2 code3 code4
+ code0_b code1_b code2_b code3_b code4_b en en_b vdd 0 bias_dac
Cvb vb 0 1p

* Mb's current through a 0 V source; the pair and the replicas carry none
Vmb vs vbc 0
Xcore 0 0 0 0 0 0 vbc 0 0 0 iref dac_base dac0 dac1 dac2 dac3 dac4 0 core

* A step is 3% of the current at code 31, so the currents are solved well below
* reltol=1e-3 (at 1e-3 the least step at ss_hot moves by 2 points). KLU keeps the
* 32 operating points from reordering the matrix each time.
.options reltol=1e-5 klu

* Starting values near the operating point at every corner. From zero, the iref
* diode (long units in weak inversion) sends every point at -40 C into gmin
* stepping, which takes five times as long.
.nodeset v(iref)=0.37 v(vs)=0.7 v(vb)=0.7 v(xdac.sum)={vdd-0.45} v(xdac.vcas)=0.78 v(xdac.xb)={vdd-0.5}

.control
let imb = vector(32)
let found = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b4 = floor(c / 16)
  alter ec0 gain = $&b0
  alter ec1 gain = $&b1
  alter ec2 gain = $&b2
  alter ec3 gain = $&b3
  alter ec4 gain = $&b4
  let n0 = 1 - b0
  let n1 = 1 - b1
  let n2 = 1 - b2
  let n3 = 1 - b3
  let n4 = 1 - b4
  alter eb0 gain = $&n0
  alter eb1 gain = $&n1
  alter eb2 gain = $&n2
  alter eb3 gain = $&n3
  alter eb4 gain = $&n4
  op
  let imb[c] = i(vmb)
  let found = found + 1
  * the next code must find its own plot, so that a failed point cannot reuse this one
  destroy all
end

if found = 32
  let steps = vector(31)
  let k = 0
  repeat 31
    let steps[k] = imb[k + 1] - imb[k]
    let k = k + 1
  end
  let mean = (imb[31] - imb[0]) / 31
  let least = vecmin(steps)
  let i0 = imb[0] * 1e6
  let i31 = imb[31] * 1e6
  if mean > 0
    let pct = 100 * least / mean
    let k = 0
    repeat 31
      if steps[k] = least
        let at = k + 1
        echo "least step into code $&at"
      end
      let k = k + 1
    end
    echo "i_code0_ua = $&i0"
    echo "i_code31_ua = $&i31"
    echo "step_min_pct = $&pct"
  else
    echo "dac_steps: Mb's current does not rise from code 0 to 31 ($&i0 to $&i31 uA), no figure"
  end
else
  echo "dac_steps: $&found of 32 operating points, no figure"
end
.endc
.end

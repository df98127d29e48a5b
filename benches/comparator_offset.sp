inabsorb comparator: input offset of the StrongARM by a search of single decisions

* Common mode from a PMOS diode like one unit of the sensor's mirror diode, at its
* share of the sensor's 2.7 mA at ss_hot, so that it follows VDD less a PMOS VSG
Vdd vdd 0 {vdd}
XMcm cm cm vdd vdd sg13_lv_pmos w=6.4u l=0.14u
Icm cm 0 56.25u

* Differential input split evenly about the common mode, each side through the
* sensor's feed of about 1 kohm of rppd and 1 pF of MIM
Vhp srcp cm dc 0
Vhn cm srcn dc 0
Rfp srcp inp 1k
Rfn srcn inn 1k
Cfp inp 0 1p
Cfn inn 0 1p

* One evaluation from the reset state: the clock high for 25 ns as in the circuit,
* and the decision read just before it falls
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 25n 100n)
Xdut inp inn clk dec vdd 0 strongarm

* The SR latch starts in a definite state; left to the operating point it sits
* metastable and disturbs the first evaluation
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
* Starting guesses at the reset state spare the operating point its gmin stepping
.nodeset v(xdut.tail)=0.65 v(xdut.clkb)={vdd} v(xdut.q1)={vdd} v(xdut.qb1)={vdd} v(dec)=0 v(cm)=0.6
.options method=gear reltol=1e-4

.control
* The first decision is at zero input. The input then steps away from it, 0.4 mV
* and doubling up to 25.6 mV, until the decision changes, and the bracket is
* halved down to 0.1 mV. A decision counts only when the latch outputs are a
* rail apart and DEC agrees with them, so an evaluation that never ends leaves
* no figure.
save v(dec) v(xdut.outp) v(xdut.outn) v(vdd)
set vd = 0
set lo = 0
set hi = 0
set low_seen = 0
set high_seen = 0
set trial = 0
set done = 0
while $done eq 0
  let half = $vd / 2
  alter vhp dc = $&half
  alter vhn dc = $&half
  tran 1n 25.9n
  let last = length(v(dec)) - 1
  let sup = v(vdd)[last]
  let d_out = v(dec)[last] / sup
  let d_latch = (v(xdut.outn)[last] - v(xdut.outp)[last]) / sup
  set d_out = "$&d_out"
  set d_latch = "$&d_latch"
  destroy all
  let next = $trial + 1
  set trial = "$&next"

  set decision = 0
  if $d_latch gt 0.8
    if $d_out gt 0.9
      set decision = 1
    end
  end
  if $d_latch lt -0.8
    if $d_out lt 0.1
      set decision = -1
    end
  end
  if $decision eq 0
    echo "comparator_offset: no clean decision at $vd V (latch $d_latch, DEC $d_out of VDD), no figure"
    quit 1
  end
  echo "decision $decision at $vd V"
  if $decision eq 1
    set hi = $vd
    set high_seen = 1
  else
    set lo = $vd
    set low_seen = 1
  end

  let both = $high_seen * $low_seen
  if both eq 1
    let width = $hi - $lo
    if width lt 0.1001e-3
      set done = 1
    else
      let mid = ($lo + $hi) / 2
      set vd = "$&mid"
    end
  else
    let step = 2 * abs($vd)
    if $trial eq 1
      let step = 0.4e-3
    end
    if step gt 25.7e-3
      echo "comparator_offset: one decision from -25.6 mV to +25.6 mV, the trip point is not bracketed, no figure"
      quit 1
    end
    if $high_seen eq 1
      let step = -step
    end
    set vd = "$&step"
  end
  if $trial gt 30
    echo "comparator_offset: the search did not end in 30 decisions, no figure"
    quit 1
  end
end
let offset = 1000 * ($lo + $hi) / 2
echo "$trial decisions, trip point between $lo V and $hi V"
echo "offset_mv = $&offset"
.endc
.end

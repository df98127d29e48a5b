inabsorb gm sensor: mirror ratio I(r2d)/I(r1d) with the header on

* R1's share of the replica current, sunk from the diode side
.param i_replica=2.4m

Xdut r1d r2d r2s cmp_p cmp_n en en_b vdd 0 gm_sensor
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Ir1d r1d 0 {i_replica}
Vref ref 0 {i_replica}

* r2d is held at r1d's voltage, so both halves of the mirror see the same VSD
Er2d r2h 0 r1d 0 1
Vr2d r2d r2h 0

.control
op
let i_in = v(ref)
let i_out = i(vr2d)
let vd = v(r1d)
if vd > 0.05 & vd < v(vdd) - 0.05 & i_out > 0
  let err = 100 * (i_out / i_in - 1)
  echo "r1d at $&vd V, I(r1d) $&i_in A, I(r2d) $&i_out A"
  echo "error_pct = $&err"
else
  echo "sensor_mirror: r1d at $&vd V and I(r2d) $&i_out A, not an operating mirror, no figure"
end
.endc
.end

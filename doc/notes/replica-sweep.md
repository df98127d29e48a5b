# Replica gm sweep and DAC range

Calibration holds the replica R1 at the constant-gm point against Rs, and the pair follows R1 by W_M1/W_R1. Before sizing the bias DAC we swept R1 alone at each corner to find how much current it needs to hold that point, so that the DAC range could be set from data rather than from the review's estimate (Design review of the architecture, finding on DAC range).

## What was run

R1 is 8 core units (`sg13_lv_nmos w=4u l=0.13u ng=2`, each its own instance) with its drain held at the voltage it sees in the sensor, which is VDD less the sensor's PMOS diode and header drop. Its gate (VB) is swept from 0.55 to 0.90 V in 0.5 mV steps and gm is taken as the derivative of the drain current. The deck also holds Mb (2 units as a diode) to turn the VB found into the current the PMOS mirror must deliver, and one Rs (rppd, w=10u l=2.55u) read at a 0.13 V drop, close to its 1.8 mA operating point.

The target is the R1 gm at the typical balance point (12.565 mS at VDS = 0.617 V, where the pair has 52 mS per side at VDS = 0.45 V), scaled by Rs(tt)/Rs(corner). That is what calibration would hold if gm·Rs at balance did not move with process and temperature, and it includes the rppd spread (wcs at the ss corners, bcs at ff_cold) and the rppd temperature coefficient.

The deck, with the substitutions per corner below:

```
* replica gm sweep
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@MOS@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_@RES@
.temp @TEMP@

* R1: 8 core units, drain at the sensor's diode voltage
Vg vb 0 0.7
Vd d1 0 @VDS@
XR1_1 d1 vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XR1_2 d1 vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XR1_3 d1 vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XR1_4 d1 vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XR1_5 d1 vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XR1_6 d1 vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XR1_7 d1 vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XR1_8 d1 vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

* Mb: 2 units as a diode, to turn VB into the current the DAC must give
Vm mb 0 0.7
XMb_1 mb mb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XMb_2 mb mb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

* Rs at this corner, read at its operating drop
Vr rs 0 0.13
XRs rs 0 0 rppd w=10u l=2.55u

.control
op
let rs = 0.13/(-i(vr))
set rsval = $&rs
dc Vg 0.55 0.90 0.0005
let i1 = -i(vd)
let gm1 = deriv(i1)
let target = 12.565m*73.22/$rsval
meas dc vbt find v(vb) when gm1=$&target
meas dc i1t find i1 when gm1=$&target
echo "result @CORNER@ rs $rsval target $&target vb $&vbt ir1 $&i1t"
foreach v 0.60 0.65 0.70 0.75 0.80 0.85
  meas dc ia find i1 at=$v
  meas dc ga find gm1 at=$v
  echo "row @CORNER@ vb $v ir1 $&ia gm1 $&ga"
end
alter vm dc = $&vbt
op
echo "mb @CORNER@ imb $&i(vm)"
.endc
.end
```

| Corner | @MOS@ | @RES@ | @TEMP@ | @VDS@ (V) |
|---|---|---|---|---|
| tt | tt | typ | 27 | 0.617 |
| ss_hot | ss | wcs | 105 | 0.462 |
| ss_cold | ss | wcs | -40 | 0.424 |
| ff_cold | ff | bcs | -40 | 0.772 |

The VDS values are the R1 drain voltages that the block-level testbench later found at the balance code. A first pass used estimates (0.62, 0.47, 0.41, 0.78 V) and gave the same currents within 1%. Every measure found its point, and the runs printed no errors.

## R1 gm against current

| VB (V) | tt I (mA) / gm (mS) | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.60 | 0.68 / 6.85 | 0.51 / 5.19 | 0.19 / 3.11 | 0.92 / 8.96 |
| 0.65 | 1.08 / 9.29 | 0.82 / 7.00 | 0.39 / 5.15 | 1.45 / 11.99 |
| 0.70 | 1.61 / 11.85 | 1.21 / 8.85 | 0.71 / 7.56 | 2.13 / 15.18 |
| 0.75 | 2.27 / 14.39 | 1.70 / 10.60 | 1.15 / 10.16 | 2.97 / 18.41 |
| 0.80 | 3.05 / 16.78 | 2.27 / 12.17 | 1.72 / 12.77 | 3.96 / 21.53 |
| 0.85 | 3.94 / 18.92 | 2.91 / 13.51 | 2.42 / 15.23 | 5.11 / 24.42 |

## Current needed per corner

| Corner | Rs (ohm) | R1 gm target (mS) | VB (V) | R1 current (mA) | Mb current (mA) | Relative to tt | Expected code |
|---|---|---|---|---|---|---|---|
| tt | 73.2 | 12.56 | 0.714 | 1.78 | 0.462 | 1.00 | 16.5 |
| ss_hot | 80.5 | 11.43 | 0.776 | 1.98 | 0.556 | 1.20 | 25.4 |
| ss_cold | 79.6 | 11.56 | 0.777 | 1.44 | 0.411 | 0.89 | 16.6 |
| ff_cold | 66.5 | 13.84 | 0.679 | 1.82 | 0.442 | 0.96 | 13.6 |

The expected code is the Mb current less the DAC's output at code 0, divided by its step, both taken from the DC code sweep of the block-level testbench at that corner (step 13.7 uA at tt, 12.9 at ss_hot, 12.0 at ss_cold, 14.3 at ff_cold). The step moves with the corner because the 1:8 PMOS mirror sees VDD − VB and the DAC units sit at a lower VDS than the IREF diode.

## DAC setting

The need spans 0.89 to 1.20 of typical, inside the review's estimate of 0.7 to 1.2 and far from the 1.6 at ss_hot that it warned of. We kept a wide range anyway, because the replica budget allows 7.5% of gm at 3σ (about five codes) and the top level will shift the balance again. With I = Iu·(16 + code) the codes 3 to 28 cover 0.60 to 1.40 of the mid-range current, and one step is about 3% of the current (about 1.6% of gm). Iu is IREF/27 (1.85 uA nominal, 1.80 uA as built), and the PMOS mirror multiplies the DAC's sum by 8 into Mb. This puts typical at code 16.

## Check against the real balance

The sensor does not hold gm·Rs exactly constant. In the block-level testbench the pair's gm·Rs at the balance code is within −2% to +5% of typical, and the codes where DEC flips are 16 (tt), 20 (ss_hot), 15 (ss_cold) and 14 (ff_cold). The ss_hot code is lower than the 25.4 above because at 105 C R1 and R2 balance at a lower gm·Rs (0.87 against 0.92 at tt), so less current is needed than the scaled target suggests. Every corner lands inside codes 3 to 28 by both estimates.

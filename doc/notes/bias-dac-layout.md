# Bias DAC layout

The bias DAC is drawn by `layout/bias_dac.tcl` (`make build/layout/bias_dac.gds`) from the kit's generators, and `signoff/bias_dac.toml` judges it on its own. Its devices sit in six rows, NMOS at the bottom and PMOS in one n-well at the top, with Rb above them and a substrate ring round the block. The block is 85.04 by 60.43 um. `signoff run signoff/bias_dac.toml` gives `bias_dac.area_um2` = 5145.1 and `bias_dac.wiring_fF` = 386.0.

| Row | Contents, from the left |
|---|---|
| A | Mco, Mxe and Mvb, then each bit's Mo and Mtn (Mo0 and Mt0n for bit 0) under its cascode |
| B | Mcb and Mc_base, then Mc0 to Mc4 in bit order |
| C1 | Mref, 14 fingers |
| C2 | Mref, 13 fingers, and Mxn |
| D (n-well) | Mpx, Mpy and Mpu, then each bit's Mtp (Mt0p for bit 0) above its cascode |
| E (n-well) | a dummy of two fingers, Mpd and Mpm in one diffusion of 82 fingers, a dummy of two fingers |

Mref is the schematic's one device of 27 fingers, drawn in two rows that LVS merges.

## Columns and wiring

The bias devices take the left column. The base cascode and the five bit cascodes follow it, each in a column of its own with its three switches, so the bits sit beside each other in bit order with their switches next to them. Each column starts with the Metal3 verticals of its own nets (code, code_b, dac and cas for a bit), and those of the ports run down to the bottom edge.

Every device's strips drop on Metal1 to Metal2 tracks below its row, and its joined gate pads rise to Metal2 tracks above it. The script gives each net of a row one track, and packs nets whose spans do not overlap onto the same track. Each net has one Metal3 vertical, with a Via2 on every track of that net. vss strips run into the p-tie under their row, and every p-tie runs into the ring. vdd strips run into the 1 um n-ties under rows D and E, which are joined at both ends. The script stops with an error if two verticals would share Metal3.

| Port | Where |
|---|---|
| iref, dac_base, dac0 to dac4, code0 to code4, code0_b to code4_b, en_a, en_a_b | Metal3 at the bottom edge |
| vb | Metal3 (1 um) at the top edge |
| vdd | Metal4 at the right edge, over the mirror row's n-tie |
| vss | the substrate ring |

## Mirror into Mb

Mpd (6 fingers) and Mpm (76 fingers) are 6 um fingers at L = 0.5 um in one diffusion, sources on the even strips and drains on the 41 odd strips. Each drain strip serves two fingers, so Mpd takes three of them, strips 10, 20 and 30 counted from the left, and Mpm takes the other 38. Both centroids are then on strip 20, the centre of the row. The two-finger dummies at each end have every terminal on vdd, and LVS drops them. The extraction keeps their four fingers as devices.

## Rb

Rb is two straight segments of 47.37 um at w = 0.5 um, turned along x above the mirror row and joined at their right heads. The schematic now holds them as XRb_1 and XRb_2 with a new inner net rbm. A second segment adds two heads, about 140 ohm in the kit's model (rzspec/w at each end), so each segment is 0.13 um shorter than half of 95 um. The total then stays within 6 ohm (0.013%) of the 48 kohm of one 95 um resistor, and LVS merges the two in series.

## Currents

Mb's current reaches 0.96 mA at code 31 with IREF 10% high. The vb track of the mirror row is therefore 1.5 um (0.64 mA/um) and its vertical 1 um (0.96 mA/um), against the kit's 2 mA per um at 105 C. The mirror's vdd, about 1 mA, runs along the mirror row's n-tie with Metal2 to Metal4 over it, and then on a Metal4 strap to the port. Every other net carries less than 80 uA.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: four devices reach their nets only through the substrate or the well | each row's tie was a Metal1 island | the p-ties run into the ring, the n-ties are joined at both ends |
| DRC M2.d, V1.a and V1.c at Rb's heads | the generator's 0.36 um Metal2 pads on the heads, and a via of the script over its via array | Rb drawn with `vias 0` |
| LVS: cb open, DRC M1.d, M1.b and V1.c1 | with `vias 0` a head is 0.46 by 0.16 um of Metal1, and the script's via missed it | Metal1 pads of 0.46 by 0.4 um at the measured head centres |
| Review: vb's 0.96 mA on a 0.3 um track and vertical (3.2 mA/um), and the mirror's vdd along 1 um of Metal1 | one track width for every net | a track of three slots and a 1 um vertical for vb, Metal2 to Metal4 over the n-tie |
| Row: 726 s of CPU for the configuration, 14 s a run and up to 35 s at ss_cold_hv | from zero, the iref diode (long units in weak inversion) sent every operating point at −40 C into gmin stepping, 150 to 250 iterations a point | nodesets near the operating point, relative to VDD where it moves, and KLU for the 32 points |
| Row: the least step at ss_hot moved by 2 points with the default reltol | a step is 3% of the current at code 31 | reltol = 1e-5 |

## Monotonic row

The row `dac_monotonic` takes `dac_steps.step_min_pct` from `benches/dac_steps.sp`. The bench feeds the extracted DAC 50 uA into iref, turns EN on and takes the DAC units and Mb from the core's schematic. Its .control loop sets the code bits through all 32 codes with one operating point each, in one ngspice run. It measures Mb's current through a 0 V source between the DAC's vb and the core's vb, checks that 32 points were found and prints the least step as a share of the mean step. Over the 10 fixed seeds of `signoff run signoff/bias_dac.toml`:

| Corner | Least step, worst sample (%) | Into code | Greatest least step (%) | Code 0 (uA) | Code 31 (uA) |
|---|---|---|---|---|---|
| tt | 82.19 (sample 7) | 24 | 94.11 | 143.4 to 150.6 | 840.2 to 867.5 |
| ss_hot | 84.68 (sample 7) | 24 | 90.37 | 140.8 to 146.7 | 805.2 to 824.9 |
| ss_hot_bcs | 84.60 (sample 7) | 24 | 90.71 | 138.5 to 144.4 | 793.2 to 812.9 |
| ss_cold_hv | 78.44 (sample 7) | 24 | 93.85 | 138.1 to 146.5 | 809.6 to 840.7 |
| ff_cold_wcs | 78.13 (sample 7) | 24 | 93.84 | 151.4 to 160.5 | 888.6 to 922.7 |

The least step is the one into code 24 (bit 3 on, bits 0 to 2 off) in 23 of the 50 runs, and otherwise the one into code 16, 28, 30 or 31. No run needed gmin stepping.

## CPU time

The full `signoff run signoff/bias_dac.toml` took 366 s of user and 8 s of system time (`/usr/bin/time -v`, two cores, 3 min 15 s of wall time). Almost all of it is the row's 50 runs, about 6.7 s each. A run spends about 2 s reading the netlists and the kit's models. It spends about 3 s evaluating some 350 PSP devices (169 of them from the core's schematic, 70 on the RF card) over the 32 operating points, about 18 iterations each, and about 1.3 s setting each point up. A DC sweep through the codes with the bits from B sources took more iterations (28 a point, 55 in Gray-code order), so the loop of operating points stays.

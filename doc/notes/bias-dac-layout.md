# Bias DAC layout

The bias DAC is drawn by `layout/bias_dac.tcl` (`make build/layout/bias_dac.gds`) from the kit's generators, and `signoff/bias_dac.toml` judges it on its own. Its devices sit in seven rows, NMOS at the bottom and PMOS in one n-well at the top, with Riso and Rb above them and a substrate ring round the block. The block is 82.06 by 89.39 um. `signoff run signoff/bias_dac.toml` gives `bias_dac.area_um2` = 7342.8.

| Row | Contents, from the left |
|---|---|
| A | Mco, Mxe, Mvb, Mdn and Mbyn, then each bit's Mo and Mtn (Mo0 and Mt0n for bit 0) under its cascode |
| B | Mcb and Mc_base, then Mc0 to Mc4 in bit order, in 2 um fingers (Mc0 in one of 1 um) |
| C1 | Mref, 14 fingers |
| C2 | Mref, 13 fingers, and Mxn |
| D (n-well) | Mpx, Mpy and Mpu, then each bit's Mtp (Mt0p for bit 0) above its cascode |
| E (n-well) | a one-finger dummy, Mpm's left half (19 fingers), Mpd (3 fingers), Mpm's right half (19 fingers), a one-finger dummy |
| F (n-well) | Mbyp (2 fingers of 5 um) and Mdp |

Mref is the schematic's one device of 27 fingers, drawn in two rows that LVS merges, and Mpm is drawn the same way in two halves.

## Columns and wiring

The bias devices take the left column. The base cascode and the five bit cascodes follow it, each in a column of its own with its three switches, so the bits sit beside each other in bit order with their switches next to them. Each column starts with the Metal3 verticals of its own nets (code, code_b, dac and cas for a bit), and those of the ports run down to the bottom edge.

Every device's strips drop on Metal1 to Metal2 tracks below its row, and its joined gate pads rise to Metal2 tracks above it. The script gives each net of a row one track, and packs nets whose spans do not overlap onto the same track. Each net has one Metal3 vertical, with a Via2 on every track of that net. vss strips run into the p-tie under their row, and every p-tie runs into the ring. vdd strips run into the 1 um n-ties under rows D and E, which are joined at both ends. The script stops with an error if two verticals would share Metal3.

| Port | Where |
|---|---|
| iref, done, dac_base, dac0 to dac4, code0 to code4, code0_b to code4_b, en_a, en_a_b | Metal3 at the bottom edge |
| vs | Metal3 (1 um) at the top edge |
| vb | Metal3 at the top edge |
| vdd | Metal4 at the right edge, over the mirror row's n-tie |
| vss | the substrate ring |

## Mirror into Mb

Mpd (3 fingers) and Mpm (38 fingers) are 12 um fingers at L = 0.5 um, so the 6:76 ratio of the schematic is kept as 3:38 of the same finger. Mpd sits in the centre of the row in a diffusion of its own, with Mpm's two halves of 19 fingers either side of it as mirror images (drains on the strips nearest Mpd, sources at the outer ends), so both centroids are at the centre of the row. Mpd cannot share a diffusion with Mpm as before, because in a shared diffusion each drain strip serves two fingers and an odd count always leaves one of Mpd's drains serving a finger of Mpm. The gaps leave Mpd's fingers and the inner fingers of Mpm next to a diffusion edge, which the extraction does not model. The one-finger dummies at each end have every terminal on vdd, and LVS drops them. The extraction keeps their two fingers as devices.

## Finger counts

Every extracted finger is a device of its own in every whole-circuit run, and the calibration transients of the command benches pay for each of them. We therefore draw the wide devices in the widest fingers that keep their matching, with every W and L unchanged:

| Device | Before | Now |
|---|---|---|
| Mpd | 6 fingers of 6 um | 3 fingers of 12 um |
| Mpm | 76 fingers of 6 um | 38 fingers of 12 um |
| Mc_base, Mc1 to Mc4 | 6, 2, 4, 8 and 16 fingers of 1 um | 3, 1, 2, 4 and 8 fingers of 2 um |
| Mcb | 4 fingers of 1 um | 2 fingers of 2 um |
| Mirror-row dummies | 2 of two 6 um fingers | 2 of one 12 um finger |

Every cascode still carries one unit current per um, and Mcb, which sets their gate voltage, takes the same 2 um finger, so its VGS stays that of the cascodes. Mc0 stays one finger of 1 um. Mref (27 fingers of 2 um, matched to the core's DAC units), Mxn, Mpx, Mpy and the switches are unchanged. `signoff extract signoff/bias_dac.toml bias_dac` now gives 120 devices in the block's subcircuit (X lines of `build/extracted/bias_dac.spice`), against 183 before.

## Rb

Rb is two straight segments of 47.37 um at w = 0.5 um, turned along x above Riso and joined at their right heads. The schematic now holds them as XRb_1 and XRb_2 with a new inner net rbm. A second segment adds two heads, about 140 ohm in the kit's model (rzspec/w at each end), so each segment is 0.13 um shorter than half of 95 um. The total then stays within 6 ohm (0.013%) of the 48 kohm of one 95 um resistor, and LVS merges the two in series.

## VB isolation

Mb and the gm sensor's replicas sit on vs, which the mirror feeds, and the pair's gate bias vb is taken from vs through Riso. The replicas' charge at each switching in a tracking update is then spread over VB's time constant (1.8 pF with 100 kohm, about 180 ns) and no longer lands on the pair's bias as a step. During the search (DONE low) Mbyp and Mbyn short Riso, so VB follows every bit within its 50 ns. They are a transmission gate whose two channels release charge of opposite sign when DONE rises, so no dummy is needed (design note "VB kick from the gm sensor", section "The fix").

| Device | Size | Connection |
|---|---|---|
| Riso | rppd, w = 0.5 um, four straight segments of 49 um (196 um) | vs to vb, 100.1 kohm at tt with its eight heads (8 x 70 ohm) |
| Mbyp | PMOS 10/0.13 um, 2 fingers of 5 um, well at VDD | vs to vb, gate on done |
| Mbyn | NMOS 9/0.13 um, 3 fingers of 3 um | vs to vb, gate on done_b |
| Mdn, Mdp | NMOS 0.5/0.13 um, PMOS 1/0.13 um | the done_b inverter |

Mbyp and Mdp are placed in row F, the top row of the n-well, in the bias column, and Mbyn and Mdn in row A. Riso lies above the well, starting just right of vb's vertical, and its four segments snake from vs on the lowest to vb on the highest, both joined at their left heads. Rb is placed above Riso at the right. vb's vertical is the last one of the bias column, 4.2 um from vs's.

The bypass devices' drain and source strips alternate between vs and vb. A first cut with a PMOS of 40 um in 8 fingers and full-length contacts gave 9.47 fF straight across Riso, 5.73 fF of it between neighbouring strips (0.72 fF per 5 um finger) and most of the rest between the strips' drops to the tracks below the row. We therefore keep each bypass device's vs contacts in the lower 40% of each strip and its vb contacts in the upper 40%, and vb's strips in rows A and F rise on Metal2 over the gate bar to a line of their own above the row, which joins vb's vertical.

The figures below are from `make pex` on the tree committed with this section, whose post-layout netlist `signoff run signoff/bias_dac.toml` then passed with DRC and LVS clean:

| Figure | Before | Now |
|---|---|---|
| Block | 82.06 x 67.43 um (5539.8 um²) | 82.06 x 89.39 um (7342.8 um²) |
| Capacitance between vs and vb | one net | 0.72 fF |
| Riso at tt, bypass open | none | 100.09 kohm |

Riso was measured on the post-layout netlist of the first cut (the same resistor) with two DC operating points at tt, with done at VDD, vs held at 0.7 V and vb at 0.69 and then 0.71 V, taking the difference of vb's current so that the leakage cancels. vb's largest capacitance to another net is 8.4 fF to done_b, Mbyn's gate, which is held at a rail after DONE.

## Currents

Mb's current reaches 0.96 mA at code 31 with IREF 10% high. The vs track of the mirror row is therefore 1.5 um (0.64 mA/um) and its vertical 1 um (0.96 mA/um), against the kit's 2 mA per um at 105 C. The mirror's vdd, about 1 mA, runs along the mirror row's n-tie with Metal2 to Metal4 over it, and then on a Metal4 strap to the port. Every other net carries less than 80 uA.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: four devices reach their nets only through the substrate or the well | each row's tie was a Metal1 island | the p-ties run into the ring, the n-ties are joined at both ends |
| DRC M2.d, V1.a and V1.c at Rb's heads | the generator's 0.36 um Metal2 pads on the heads, and a via of the script over its via array | Rb drawn with `vias 0` |
| LVS: cb open, DRC M1.d, M1.b and V1.c1 | with `vias 0` a head is 0.46 by 0.16 um of Metal1, and the script's via missed it | Metal1 pads of 0.46 by 0.4 um at the measured head centres |
| Review: vb's 0.96 mA on a 0.3 um track and vertical (3.2 mA/um), and the mirror's vdd along 1 um of Metal1 | one track width for every net | a track of three slots and a 1 um vertical for vb, Metal2 to Metal4 over the n-tie |
| Row: 726 s of CPU for the configuration, 14 s a run and up to 35 s at ss_cold_hv | from zero, the iref diode (long units in weak inversion) sent every operating point at −40 C into gmin stepping, 150 to 250 iterations a point | nodesets near the operating point, relative to VDD where it moves, and KLU for the 32 points |
| Row: the least step at ss_hot moved by 2 points with the default reltol | a step is 3% of the current at code 31 | reltol = 1e-5 |
| Extraction: 9.47 fF between vs and vb, against 2 fF | the first bypass's interleaved strips with full-length contacts, and all of them dropping to the tracks below the row | contacts split between the lower and the upper part of each finger, vb's strips rising to a line above the row (0.72 fF with the final bypass pair) |

## Monotonic row

The row `dac_monotonic` takes `dac_steps.step_min_pct` from `benches/dac_steps.sp`. The bench feeds the extracted DAC 50 uA into iref, turns EN on and takes the DAC units and Mb from the core's schematic. Its .control loop sets the code bits through all 32 codes with one operating point each, in one ngspice run. It measures Mb's current through a 0 V source between the DAC's vs and the core's vb, with DONE tied low so that the bypass holds vb on vs, and 1 pF on vb, checks that 32 points were found and prints the least step as a share of the mean step. Over the 10 fixed seeds of `signoff run signoff/bias_dac.toml`:

| Corner | Least step, worst sample (%) | Greatest least step (%) |
|---|---|---|
| tt | 74.56 (sample 7) | 95.74 |
| ss_hot | 80.53 (sample 7) | 90.32 |
| ss_hot_bcs | 80.49 (sample 7) | 90.71 |
| ss_cold_hv | 68.95 (sample 7) | 95.98 |
| ff_cold_wcs | 68.34 (sample 7) | 95.38 |

Before the isolation devices were added the same run gave a least step of 72.65, 78.29, 78.15, 67.05 and 66.83% in the order above, all in sample 10 and into code 16. The new devices change the order in which ngspice draws the mismatch, so the samples are not the same draws as before.

## CPU time

The full `signoff run signoff/bias_dac.toml` took 330 s of user and 9 s of system time (`/usr/bin/time -v`, two cores, 3 min 10 s of wall time), against 367 s and 8 s with the earlier finger counts on the same machine. Almost all of it is the row's 50 runs, about 6 s each. With the earlier finger counts a run spent about 2 s reading the netlists and the kit's models, about 3 s evaluating some 350 PSP devices (169 of them from the core's schematic, 70 on the RF card) over the 32 operating points, about 18 iterations each, and about 1.3 s setting each point up. The DAC's own MOS devices are now 118 rather than 181, and a run takes about 0.7 s less. A DC sweep through the codes with the bits from B sources took more iterations (28 a point, 55 in Gray-code order), so the loop of operating points stays.

With the first cut of the isolation devices the same run took 201 s of user and 6 s of system time (106 s of wall time on two cores), against 145 s and 5 s (78 s) for the tree before them on the same machine. The row's 50 runs took 105 s of wall time against 77 s.

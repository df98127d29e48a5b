# Comparator layout

The comparator is drawn by `layout/strongarm.tcl` (`make build/layout/strongarm.gds`) from the kit's generators, and `signoff/strongarm.toml` judges it on its own. Like the core, the layout is point-symmetric. The script draws the lower half and then draws it again turned 180 degrees about the block centre. Its tracks are named by role (the half's own input, drain and latch output, and the other side's), so the second pass puts inp, xp, outp and q exactly where the first put inn, xn, outn and qb. We use a turn rather than a mirror because the interleaved groups have both nets on both sides of the centre line. Under a mirror, a net that crosses the axis meets its twin at the same point, while under a 180-degree turn a crossing at (0, y) maps to (0, −y) and the twins pass each other.

The block is 19.70 um wide and 24.90 um tall, with a substrate ring round it. signoff gives `strongarm.area_um2` = 493.21 and `strongarm.wiring_fF` = 112.75.

## Floor plan

From the bottom, the lower half holds:

| Row | Contents |
|---|---|
| NMOS row | NMOS latch units under the PMOS latch units, the resets of outn and xn and the NMOS clock inverter finger on the left, the NOR's NMOS and the buffer's NMOS on the right |
| channel B | Metal3 tracks of xp, tail, xn, outn, clkb, outp, clk, q, qb and dec, with the well edge |
| PMOS row | PMOS latch units, a tail finger and the PMOS clock inverter finger on the left, the NOR's series PMOS and the buffer's PMOS on the right |
| channel A | n+ well tie, and the Metal3 tracks of inn, xn, xp and tail |
| pair row | the input pair, centred on the middle of the block |

The upper half is the same turned over, except that the output buffer (on qb) sits in the lower half only. The NOR of the lower half takes outn and q and makes qb, and its twin above takes outp and qb.

## Matching

The input pair is one row of 18 fingers of 3 um by 0.5 um. Between a dummy finger at each end, groups of two fingers share a drain strip and neighbouring groups share a tail strip. The groups read A B B A B A A B from left to right (A is Minp, B is Minn), so both centroids are at the centre. The dummies have gate, source and drain on the tail, which LVS drops as shorted devices.

Each latch device is four unit fingers, 1 um by 0.3 um for the PMOS and 0.5 um by 0.3 um for the NMOS, in columns of a PMOS unit over an NMOS unit at a pitch of 1.6 um. The lower rows read Mlp_n, Mlp_p, Mlp_p, Mlp_n between two dummies tied to their rail, and the upper rows are the turned copy, so they read Mlp_p, Mlp_n, Mlp_n, Mlp_p. Both latch pairs are therefore in common centroid over the two rows.

The twins among the input, drain and latch nets extract to the same capacitance within 0.02 fF (`signoff extract signoff/strongarm.toml strongarm`, sums of the capacitors on each net):

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| inp, inn | 10.11, 10.10 | own drain 3.80, vdd 2.76, tail 2.24 |
| xp, xn | 21.85, 21.87 | tail 6.63, own gate 3.80, the other drain 3.69 |
| outp, outn | 21.51, 21.53 | clkb 5.06, the other output 4.53, vss 3.06 |
| q, qb | 11.00, 12.01 | the other 3.45, clk 2.49, clkb 2.14 |

q and qb differ by the output buffer on qb, which is after the latch. The SR latch's inputs load outp and outn equally.

## Wiring

Metal1 carries the device strips, the gate pad landings and the ties to the well strip and the ring. Every other connection is a Metal2 stub from a via on a strip or landing to a Metal3 track. Each drain strip of the pair has a stub to its track in both halves, so the two halves of xp and xn meet through the strips. Metal4 straps join channel A to channel B within a half (xn, xp and tail) and cross the centre for outn, outp, q, qb, clkb and clk. The ports are inp and inn on their gate tracks at the right and left edges, clk on the left edge and dec on the right edge (Metal3), vdd on Metal2 at the left edge and vss on the ring.

## Schematic changes

Only finger counts changed in `circuits/strongarm.sp`, so that the schematic says how the devices are drawn. LVS ignores ng and merges parallel fingers.

| Device | Before | Drawn |
|---|---|---|
| Mlp_p, Mlp_n | w=4u l=0.3u | ng=4, two fingers in each half |
| Mln_p, Mln_n | w=2u l=0.3u | ng=4, two fingers in each half |
| Mtail | w=2u l=0.5u | ng=2, one finger in each half |
| Mci_p, Mci_n | w=2u and w=1u, l=0.13u | ng=2, one finger in each half |

## Offset bench

`benches/comparator_offset.sp` drives the extracted comparator through the sensor's feed, 1 kohm and 1 pF at each input. The common mode comes from a diode-connected PMOS stand-in, one unit of the sensor's mirror diode (one finger of 6.4u/0.14u) fed 56.25 uA, its share of 2.7 mA over the 48 units at ss_hot. Each decision is one evaluation from the reset state, with the clock high for 25 ns as in the circuit, read just before the clock falls. A decision counts only when the latch outputs are a rail apart and DEC agrees with them.

The search starts at zero input, then steps out by 0.4 mV, doubling up to 25.6 mV, until the decision changes, and halves the bracket down to 0.1 mV. The figure is the middle of the last bracket. The 50 runs of the full sign-off took 5.6 decisions on average.

The SR latch is preset with `.ic`, because the operating point leaves it metastable (q and qb near 0.63 V). The two preset states give the same trip point within the search's 0.1 mV (at tt, seeds 2 and 6 read 0.95 and −1.75 mV with either, and seed 1 reads 0.35 and 0.45 mV, its trip point lying at 0.40 mV), so the latch's state does not load outp and outn measurably differently.

## Results

`signoff run signoff/strongarm.toml` ended SIGNOFF PASS. The offsets over the 10 fixed seeds were:

| Corner | Mean (mV) | σ (mV) | Mean − 3σ to mean + 3σ (mV) | Samples from (mV) |
|---|---|---|---|---|
| tt | 0.00 | 0.93 | −2.78 to 2.78 | −1.75 to 0.95 |
| ss_hot | −0.01 | 0.98 | −2.94 to 2.92 | −1.85 to 0.95 |
| ss_hot_bcs | −0.01 | 0.98 | −2.94 to 2.92 | −1.85 to 0.95 |
| ss_cold_hv | 0.03 | 0.91 | −2.70 to 2.76 | −1.65 to 0.85 |
| ff_cold_wcs | 0.01 | 0.94 | −2.80 to 2.82 | −1.75 to 0.95 |

The limit is ±6 mV. The bench's sources and feed are ideal, so the passives' corner does not reach it and ss_hot and ss_hot_bcs agree. On the schematic the same bench gives a mean of 0.47 mV and a σ of 1.08 mV at tt (`signoff sim signoff/strongarm.toml comparator_offset --corner tt --schematic`). The post-layout netlist holds each drawn device as one instance, as the schematic does, so each device draws its length once in both.

The decision is well inside the 25 ns strobe. From the clock's 50% crossing to the winning output's 50% crossing, sample 1 took 3.9 ns at tt, 5.1 ns at ss_hot and 3.2 ns at ss_cold_hv and ff_cold_wcs at 0.05 mV from its trip point, and 2.4 to 3.4 ns at 20 mV. These come from decks run by hand with ngspice on the run folders of that sign-off.

A full `taskset -c 4,5 signoff run signoff/strongarm.toml` took 152 s of user and 4 s of system CPU time (85 s wall), 32 s of it in DRC.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| First DRC: TGO.b, Gat.a3, Gat.a4, pSD.i, Cnt.b, Cnt.e, Cnt.f and M1.b at the NMOS latch dummies, and pSD.j at 19 NMOS gates | The dummies' bottom gate pads reached into the substrate ring, so the ring's p+ under their poly made gates, and the ring's pSD sat within 0.3 um of the NMOS gates | The ring moved 0.45 um further out (24.0 to 24.9 um tall), and the dummies' ties to it span both strips |
| M2.b, twice | The drain stub of the outn reset was 0.145 um from the clock inverter's gate column | The resets moved 0.15 and 0.3 um to the left |
| Seed 1 read 0.78 mV at tt against 0.41 mV from an earlier deck whose clock rose at 5 ns | The metastable SR latch was still settling from the operating point when the evaluation began at 1 ns | The SR latch is preset with `.ic` |
| Trip points that moved with the tolerance | Against reltol=1e-5 (0.45 and 0.95 mV on seeds 1 and 2 at tt), gear at 1e-3 moved them by 0.6 and 1.4 mV and at 3e-4 by 0.1 and 0.5 mV | reltol=1e-4, which gives the same two figures as 1e-5 |
| 32 s of CPU for one sample | A time step of 20 ps in the tran line capped every step at 20 ps, 1515 points and 2.9 s for each decision | A 1 ns step, about 100 points a decision, and node sets that spare the operating point its gmin stepping; a sample now takes about 2 s |

The bench figures in this table were run by hand with ngspice on copies of a tt run folder of the sign-off. LVS matched from the first layout.

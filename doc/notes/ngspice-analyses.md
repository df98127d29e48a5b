# Figures from ngspice's own analyses

The benches take their figures from ngspice's own analyses. The S-parameters come from the sp analysis, every figure read off a sweep or a transient comes from `meas`, and the arithmetic on top (dB, mu, the noise figure, power and the tone's amplitude) is done with `let` in the same control section. Tcl is left with the calibrate-then-hold sequence, reading the logic state from the pins, the operating points of the drift bench and the worst over separate ngspice runs. The headroom also stays as it was, the least of seven device margins that ngspice prints from the operating point, because the core's devices are found by name in the extracted netlist in Tcl anyway. It writes the control lines and reads what ngspice printed, strictly: a result that is missing, printed twice, not a plain number or reported as failed stops the bench (`meas::read`).

## Where each figure comes from

| Bench | Figures | Analysis |
|---|---|---|
| sparam, noabs | `gain_db`, `s11_band_db`, `s11_wide_db`, `s11_ultra_db` and the `_uncal` twins | `sp lin 79 0.5e9 20e9`, `let s11_db = db(s_1_1)`, `meas sp ... find s21_db at=8e9` and `meas sp ... max s11_db from= to=` |
| stab | `mu_min`, `mu_code0_min`, `mu_code31_min`, `mu_rg2_min`, `mu_code31_rg2_min`, each with its frequency (`_ghz`) | `sp lin 500 0.1e9 50e9` at the calibrated code and at codes 0 and 31, and `sp lin 61 6e9 12e9` with 44 ohm in each cascode's gate, mu by `let` from the four S-parameters, `meas sp ... min mu` (`stability::mu_lines`) and its `at=` (`meas::worst_point`) |
| noise | `nf_db`, `source_share_pct` and the `_uncal` twins | `.noise` from 0.5 to 16 GHz, `let` for the noise figure against 4kT₀R at 290 K (`noise::nf_lines`), then `meas ac ... find ... at=8e9` |
| power | `p_mw`, `p_uncal_mw`, and at code 31 `i_code31_ma` and `i_pair_code31_ma` with their `_iref55` twins | `meas tran done_at when v(done)=0.6 rise=1`, `meas tran supply_current avg i(vsupply)` from 50 ns after DONE, and `let` for the power; at code 31 `meas tran ... avg` from 50 to 100 ns of i(vsupply), the branch of each Ls and the temperature probe |
| drift | every held-code gain | `sp lin 3 7.9e9 8.1e9` and `meas sp gain_db find vdb(s_2_1) at=8e9` |
| chain | `vout_mv`, `gain_db` | `meas tran ... integ` of the output times cos and sin of 8 GHz, and `let` for the amplitude `tone_mv` and the gain `tone_gain_db` against the emf of `.csparam emf={vtone}` |

Both ports of the sp runs are port sources of `z0=100`, one floating between INP and INN and one between OUTP and OUTN (`bench::port_lines`). A port source carries its z0 in series in every analysis, so the operating point sees 100 ohm across the input with no path to ground, as the two 50 ohm resistors of the earlier AC runs gave, and VB keeps its DC. `bench::two_port` keeps its arguments and result for the benches that read S-parameters as lists. It runs sp and returns `frequency`, `s11`, `s21`, `s12` and `s22`, the last four as lists of `{re im}` pairs.

## What ngspice 45 does that a bench must allow for

- `meas` reads only tran, ac, dc and sp plots. It refuses the noise plot, so the noise bench runs an AC analysis of the same sweep after `.noise` and copies `nf_db` and `source_share_pct` into it (`noise::at_lines`). The extra AC run does not show in the CPU times below.
- A failed `find` or `when` prints "failed" and keeps an older vector of the same name, which the reader looks for. A `max` or `min` over a band that holds no point prints 0 at 0 with no failure, so `meas::worst` requires the printed `at=` inside the band. An `avg` over an empty window prints a window that ends before it starts, and an `integ` prints `from= nan`, and `meas::read` refuses both.
- The sp analysis steps a decade sweep by 10^(1/N) from its start and stops short of the stop frequency, where the AC analysis spreads the same number of points to end on it. `dec 40 0.1e9 50e9` therefore ends at 47.3 GHz under sp, where mu is 1.0100, and misses the band edge at 50 GHz, where mu is least. The stab bench sweeps 0.1 to 50 GHz in 0.1 GHz steps, which puts both edges on the grid and cost 2.4 s more than the decade sweep in a run of the stab deck alone.
- `fourier` interpolates the record onto its own grid. Linear interpolation (`polydegree=1`) read the chain's tone 0.33% low at its 32 points a period (37.983 mV against 38.108 mV from the same record), and higher degrees gave 1.6e8 V at degree 3 in a chain run and 34232 V at degree 2 on its record loaded back into ngspice, with no error, because the polynomial is fitted in absolute time near 750 ns. The chain deck projects the output on cos and sin of 8 GHz with `meas integ` on ngspice's own time points instead, each scaled by the integral of its own square over the same points, which read the same record as 38.095 mV.
- `meas` prints six decimals in exponent form, so a figure that the bench rounds again to three decimals can move by one step. S11 at 7 GHz is -19.4195029 dB in both runs at tt, which the earlier benches printed as -19.420 and `meas` prints as -1.941950e+01, which the bench now prints as -19.419.
- signoff judges every value that a deck prints under a row's name, whatever its post says. The chain deck therefore prints its tone as `tone_mv` and `tone_gain_db`, and the post prints them as `vout_mv` and `gain_db` only after it has read DONE and CODE from `chain.dat` and found the calibration held, as before. Under the planted fault swapped_comparator the search ends at code 0, and the deck printed `tone_gain_db = 6.76`, which would have met the function row's 6 dB. The row failed as it must, with no `gain_db` printed (the fault's own chain run at tt in `signoff run signoff/inabsorb.toml --only faults`, which was stopped after that run because the check goes on to run the whole clean configuration).
- A `.param` named `z0` is taken as the port keyword on a source line, so the pad deck of the tests names its resistance `r0`.

## Figures at tt before and after

Before: the benches of commit 5254536. sparam, noise, stab, drift and the chain's simulation ran in a working copy on that commit, and noabs and power in a copy of it (`git archive HEAD` into `build/orig`). The working copy's chain post had already changed when the chain run ended, so the earlier post was run again from the archived copy on the same run folder (`SIGNOFF_DIR=build/before/chain/spec/chain/tt SIGNOFF_VDD=1.2 tclsh benches/chain_post.tcl`). After: the benches of this change. Every run was

```
signoff sim signoff/inabsorb.toml BENCH --corner tt --samples 0 --out build/before/BENCH
signoff sim signoff/inabsorb.toml BENCH --corner tt --samples 0 --out build/after/BENCH
```

with at most three at a time on a machine shared with other work.

| Bench | Figure | Before | After |
|---|---|---|---|
| sparam | code | 16 | 16 |
| sparam | gain_db | 8.633 | 8.633 |
| sparam | s11_band_db | -19.420 | -19.419 |
| sparam | s11_wide_db | -19.420 | -19.419 |
| sparam | s11_ultra_db | -19.420 | -19.419 |
| sparam | headroom_mv | 125.0 | 125.0 |
| sparam | gain_uncal_db | 8.633 | 8.633 |
| sparam | s11_band_uncal_db | -19.420 | -19.419 |
| sparam | s11_wide_uncal_db | -19.420 | -19.419 |
| sparam | s11_ultra_uncal_db | -19.420 | -19.419 |
| noise | nf_db | 4.871 | 4.871 |
| noise | source_share_pct | 32.6 | 32.6 |
| noise | nf_uncal_db | 4.871 | 4.871 |
| noise | source_share_uncal_pct | 32.6 | 32.6 |
| stab | mu_min | 1.0079 | 1.0079 |
| noabs | gain_db | 11.644 | 11.644 |
| noabs | s11_band_db | -1.587 | -1.587 |
| noabs | s11_wide_db | -0.108 | -0.108 |
| power | p_mw | 20.292 | 20.292 |
| power | p_uncal_mw | 20.365 | 20.365 |
| drift | code, code_opposite | 16, 23 | 16, 23 |
| drift | gain_cal_db | 8.633 | 8.633 |
| drift | gain_cal_opposite_db | 7.704 | 7.704 |
| drift | gain_edge_min_db | 8.034 | 8.034 |
| drift | gain_edge_max_db | 9.026 | 9.026 |
| drift | gain_far_min_db | 7.507 | 7.507 |
| drift | gain_far_max_db | 9.598 | 9.598 |
| chain | done, code, done_ns | 1, 16, 711.5 | 1, 16, 711.5 |
| chain | vout_mv | 38.108 | 38.095 |
| chain | gain_db | 8.611 | 8.608 |

Every calibration at tt ends at the reset code 16, so the `_uncal` runs repeat the calibrated ones here. The 19 held-code gains that the drift bench printed agree to the last digit. The S11 figures moved by the rounding step described above. The chain's tone moved by 0.013 mV (0.003 dB) on the same simulated record, because the earlier least-squares fit solved for the offset, the cos and the sin together, where the projection scales cos and sin each on its own and leaves out their small overlap with each other and the offset on uneven steps. No other figure moved.

The port sources come after the held circuit in the sp decks, so the devices draw the same mismatch as before. Two samples of the sparam bench (`signoff sim signoff/inabsorb.toml sparam --corner tt --samples 2 -j 1`, from the copy of 5254536 and from this change) printed the same figures to the last digit in both: code 16 and 15, gain 8.670 and 8.631 dB, S11 -19.359 and -19.328 dB and headroom 117.1 and 131.6 mV.

CPU time (user and system) of each `signoff sim`, which includes the extraction of the core:

| Bench | Before (s) | After (s) |
|---|---|---|
| sparam | 102.8 | 95.6 |
| noise | 96.4 | 92.8 |
| stab | 88.6 | 74.2 |
| noabs | 85.7 | 78.5 |
| power | 106.9 | 99.2 |
| drift | 410.1 | 276.7 |
| chain | 520.9 | 419.9 |

The power and chain benches run the same simulations as before, with `meas` in place of the Tcl arithmetic, and still took 7% and 19% less, which is the spread between these runs on the shared machine. The before runs shared it with more of their own kind, and an earlier chain run of this change took 455.0 s. With one sp run of 500 points in place of two AC runs of 108 points, the stab bench as a whole still took less.

## Tables for the datasheet

Each run folder keeps these plain tables, one header line naming the columns and one row a point. `wrdata` writes the ones from ngspice, with frequency in Hz, time in s and voltages in V.

| File | Bench | Columns | Rows |
|---|---|---|---|
| `sparam_db.dat` | sparam, every corner and sample | `frequency s11_db s21_db` | calibrated code, 0.5 to 20 GHz in 0.25 GHz steps |
| `sparam_uncal_db.dat` | sparam, nominal draw only | `frequency s11_db s21_db` | reset code, as above |
| `noabs_db.dat` | noabs | `frequency s11_db s21_db` | 0.5 to 20 GHz in 0.25 GHz steps |
| `noise_nf.dat` | noise | `frequency nf_db source_share_pct` | calibrated code, 0.5 to 16 GHz in 0.25 GHz steps, 8 GHz on the grid |
| `noise_uncal_nf.dat` | noise | `frequency nf_db source_share_pct` | reset code, as above |
| `drift_gains.dat` | drift | `run code cal_temp_c cal_vdd_v temp_c vdd_v gain_db` | one row a held-code run, named as in the bench's log, gain at 8 GHz |
| `chain.dat` | chain | `time v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(en) v(clk) v(xdut.xanalog.vb)` | every time point of the chain run |

In `chain.dat`, EN and CLK are the pins behind their 50 ohm drivers and `v(xdut.xanalog.vb)` is the bias node VB inside the analog top.

## Library and tests

The Tcl arithmetic that these analyses replace is gone: the S-parameters from port voltages (`sparam::from_runs`, `sparam::s11_from_port`), `stability::mu` and `stability::mu_min`, complex sums, products and quotients, `band::worst`, `band::mean`, `noise::nf_db` and the tone fit with `tone::power_dbm`, with their tests. `table::read`, `band::at`, `complex::re`, `im`, `mag` and `db20` and `drift::*` stay with their tests, and so does the sampling check of the tone fit, now `tone::check_sampling` in the chain's post. `bench::two_port` stays, and its port lines, sp table and reader are tested on the 150 ohm load and the pad (`sparam-1.2`, `sparam-3.*`). The tests of the new code run its control lines in ngspice on networks of known answer (`tests/sparam.test`, `tests/noise.test`, `tests/tone.test`) and feed the readers hand-made logs (`tests/meas.test`).

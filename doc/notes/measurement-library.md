# Measurement library

The command benches take their figures from ngspice's own analyses (sp, noise, meas and let, design note "Figures from ngspice's own analyses"), and the Tcl procs in `benches/lib/` write the control lines for them and read what ngspice printed. Tables of vectors are written with `wrdata` after `set wr_singlescale` and `set wr_vecnames` and read back with `table::read`. Each file is one package (`inabsorb::table`, `inabsorb::meas` and so on), and `package require inabsorb::measure` loads them all once `benches/lib` is on `auto_path`.

Complex numbers are two-element lists `{re im}` throughout. Every proc raises a Tcl error with a message that names the proc (and the file, for `table::read`) rather than returning a doubtful figure, so a bench that catches nothing fails loudly.

## wrdata layout

With both variables set, ngspice 45 writes one header line and then one row per point. The scale (`frequency` or `time`) comes first and only once. A real vector takes one column. A complex vector takes two adjacent columns with the same name, real part first. For example, `wrdata load.dat v(p,n) mag(v(p,n))` after an AC run gives:

```
 frequency       v(p,n)          v(p,n)          mag(v(p,n))
 1.00000000e+09  5.79413118e-01 -1.09216800e-01  5.89616715e-01
```

The scale of an AC run is written as its real part only. Without `wr_singlescale` the scale is repeated before every vector, and without `wr_vecnames` there is no header, and `table::read` refuses both. Note that a real vector written twice in a row would look like a complex one, so benches must not do that. Numbers are written in exponent form with 8 decimals by default and 10 after `set numdgt=10`, and every row ends with a space and a line end.

## Procs

| Proc | Returns | Fails on |
|---|---|---|
| `table::read path columns` | dict of name to list, complex vectors as `{re im}` pairs | missing or empty file, missing column, non-numeric field (nan, inf, text), wrong field count, last row without a line end, blank line inside the data, repeated scale, no header, fewer than 2 rows |
| `meas::read log names` | dict of name to the value that meas or print gave | a failed meas, a name printed not exactly once, a value that is not a plain number, a window that ends before it starts |
| `meas::worst log name low high` | value of a max or min meas | as above, and a point found outside low to high (a band with no point gives 0 at 0) |
| `meas::worst_point log name low high` | the same value and the point where it was found, as `{value at}` | as for `meas::worst` |
| `stability::mu_lines name f_lo f_hi` | control lines that set `mu` from the sp plot's S-parameters and measure its least value as name | a reversed band, a name ngspice cannot take |
| `noise::nf_lines r_source` | control lines that set `nf_db` and `source_share_pct` in the noise plot | a resistance that is not positive |
| `noise::at_lines plot sweep measures f` | control lines that carry noise vectors into an AC plot of the same sweep and measure each at f | an empty or malformed list of measures |
| `complex::re`, `im`, `mag`, `db20` | number | a value that is not a pair, `db20` of zero |
| `band::at freqs values f` | value linearly interpolated at f | f outside the sweep, frequencies that do not rise |
| `tone::check_sampling times freq t_start t_stop` | nothing | fewer than 20 points per period in the window, any step longer than a tenth of a period, a window outside the record |
| `drift::far_end value low high` | the end of the range farther from value, the low end at a tie (1.2 V in 1.08 to 1.32 V gives 1.08 V) | value outside the range, a reversed range, text |
| `drift::edges value step low high` | value − step and value + step clipped to the range, without value itself | as above, and a step that is not positive |
| `drift::grid value step low high` | value and every whole step from it within the range, with both ends, rising | as for `drift::edges` |
| `im3::plan lo rf product`, `im3::case_plan case` | the IF (RF1 − LO) and the product line of a case, with the product given as its orders of LO, RF1 and RF2 (`{2 -1 0}` for 2·LO − RF); `case_plan` takes the three cases of the reference's Section III.D | a tone off the 50 MHz grid, no RF tone or more than two, an order of RF2 with one tone, a product at DC or on the IF line, text |
| `im3::check_window t_start t_stop` | nothing | a window that is not a whole number of 20 ns periods, or reversed |
| `im3::dbc product carrier`, `im3::dbc_from_log log if product` | the product's level against the carrier in dB, from two amplitudes or from two sets of `tone::projection_lines` in a log | an amplitude that is not positive, a projection missing from the log |
| `im3::improvement absorptive conventional` | conventional less absorptive, in dB, positive where the absorptive input lowers the product | a level that is no number |
| `im3::card card changes` | the `.model` line with the named fields set anew | a field that the line does not hold, a line that is no `.model` |
| `steps::control_lines windows tran` | the stops that must precede any save, and the lines in place of the tran line that run trtol 1 inside each window and 7 outside | no window, edges that do not rise or are no number |
| `steps::switches log`, `steps::check log windows` | the first trtol and each stop with the trtol after it, and nothing once the log matches the windows | overrides and stops that do not pair, a moved edge, a missing window |
| `cpu::fields text`, `cpu::seconds text ticks ?children?` | a /proc stat line's pid, name, parent and tick counts, and its CPU seconds with or without the children waited for | a line without its name in parentheses, too few fields, a count that is no number, a tick rate that is not positive |
| `cpu::ancestor name` | the stat line of the nearest process of that name above this one | no such process, a loop among the parents |
| `runs::figures text`, `runs::compare before after`, `runs::folder_seconds folder` | every printed figure, text lines by their numbers; the figures that moved past their tolerance, or that one run lacks; the CPU seconds of a run folder | a figure line without a number, a folder without a CPU time or with a garbled one |
| `clock_record::run_name name`, `clock_record::seconds period`, `clock_record::failure text`, `clock_record::summary rows enable` | a run folder's corner and CLK period; a period such as 25n in seconds; the line that a stopped run ended with, or none; the table's lines corner by corner from the slowest CLK up, with DONE in periods after EN and whether each code is the slowest CLK's | a folder of another record, a garbled, zero or negative period |

The records read their runs with packages of their own, `runs` for the cost record, `range` for the range record and the replica sweep, and `clock` for the clock record. Because no bench uses them, they sit in `records/lib/`, which the tests put on `auto_path` beside `benches/lib`.

## Conventions

The S-parameters come from ngspice's sp analysis, with one port source of `z0=100` between the two input pins and one between the two output pins (`bench::port_lines`). `bench::two_port` writes `s_1_1`, `s_2_1`, `s_1_2` and `s_2_2` with `wrdata` and returns them as complex lists under `s11`, `s21`, `s12` and `s22`, with `frequency`.

meas in ngspice 45 reads only tran, ac, dc and sp plots, so `noise::at_lines` runs an AC analysis of the same sweep and copies the noise plot's vectors into it. A max, min, avg or integ over a window that holds no point prints a value and no failure, which is why `meas::worst` checks where the value was found and `meas::read` checks the printed window.

`noise::nf_lines` computes F = inoise²/(4k·290 K·r_source). It is the standard noise figure only when the bench holds its source resistor at 290 K and its load is noiseless (`noisy=0`). The source resistor must be set with `dtemp`, not `temp` (see the note on resistor instance temperature). KLU must not be selected for `.noise`.

## Tests

`tclsh tests/all.tcl` from the project root runs every `tests/*.test` file in its own tclsh, prints the tcltest summary and ends with a line such as `85 passed, 0 failed`. It exits with 1 on any failed or skipped test or on a test file that stops with an error. The ngspice runs use the decks in `tests/cases/`, each in a fresh folder under the temporary directory with its own `.spiceinit` (one thread, and the r3_cmc OSDI model where needed), so neither HOME nor the checkout is touched. A missing ngspice, a non-zero exit or an error line in the log fails the test that asked for the run.

| Case | Known answer | Test |
|---|---|---|
| 150 ohm differential load on 100 ohm (`diff_load_150.sp`) | S11 = +0.2, −13.98 dB over the band | `sparam-1.*` |
| 150 ohm behind 0.5 nH and behind 0.5 pF (`reactive_loads.sp`) | worst S11 at the top of the band, worst S22 at its bottom | `sparam-2.*` |
| Pi pad of voltage ratio 1/2 on 100 ohm differential (`pad_6db.sp`) | S21 = S12 = −6.02 dB, S11 and S22 below −40 dB, μ = 4.00 | `sparam-3.*` |
| Bridged-T networks matched at every frequency (`bridged_t.sp`) | μ = \|1 + Z1/100\|², least at the start of the sweep (1 GHz) for one bridge and at its end (10 GHz) for the other | `sparam-4.*` |
| 3 dB pad at 105 C with its source at 290 K and at 105 C (`pad_3db_noise.sp`) | NF = 3.62 dB, and 3.01 dB for total over source noise with a hot source | `noise-1.*` |
| Hand-made meas and print lines, failed, missing, doubled and garbled | each value, or a refusal that names the result | `meas-1.*`, `meas-2.*` |
| 50 ohm rppd at 27 C (`rppd_noise.sp`) | open-circuit density² = 4kTR within 5%, R from its own operating point | `noise-2.*` |
| Records sampled at 12.5 and 40 points a period, and with one long step | refused, passed and refused | `tone-1.*`, `tone-2.*` |
| The chain deck's own tone lines on a differential 8 GHz tone of 0.3 V and 0.15 V from 750 ns (`chain_tone.sp`) | 300 mV and 15.56 dB, 150 mV and 9.54 dB against an emf of 0.1 V | `tone-3.*` |
| Lines 40 and 30.46 dB below an 8 GHz IF at 8.05 and 7.95 GHz beside a 16.05 GHz tone three times the IF, on uneven steps put on a 0.5 ps grid (`im3_tones.sp`), and the three cases' plans | −40.00 and −30.46 dBc within 0.02 dB; IF at 8 GHz and the products at 8.05, 8.05 and 7.95 GHz; improvements of ±6 dB in both orders | `im3-*` |
| Garbled wrdata files (`wrdata_*.dat`) | each refused with a message naming the file | `table-2.*` |
| Hand cases on the temperature and supply ranges | far end 105 C from 27 C, edges 7 and 47 C for ±20 K, 1.14 and 1.26 V for ±0.06 V | `drift-*` |
| A clocked RC behind an XSPICE bridge, run with trtol windows at 40 to 80 ns and from 120 ns, and moved 40 ns earlier | more than 1.1 times the points in each window than in the same stretch of the clock outside it | `steps-4.*` |
| A busy deck whose shell line writes its ngspice's CPU time, and a bench that burns CPU in itself and in a child and then fails | the written time within 0.1 s and 10% of what this process saw its children take | `cpu-4.*` |
| Hand-made figure lines, text lines and folders of CPU files | each figure and tolerance, every move past a tolerance in both orders, refusals | `runs-*` |
| Hand-made run names, command logs and records of two and three calibrations | each corner, period, stop line and code, DONE in CLK periods after EN (11.23 at 20 MHz from 711.41 ns), the same table from the runs in either order, a failed run counted and the table stopped on a missing record | `clock-*` |

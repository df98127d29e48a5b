# Measurement library

The command benches turn ngspice output into figures with the Tcl procs in `benches/lib/`. Every bench runs ngspice, writes its vectors with `wrdata` after `set wr_singlescale` and `set wr_vecnames`, reads them back with `table::read` and hands the lists to the procs below. Each file is one package (`inabsorb::table`, `inabsorb::sparam` and so on) and can be sourced on its own in any order, and `package require inabsorb::measure` loads them all once `benches/lib` is on `auto_path`.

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
| `sparam::from_runs v1a v2a v1b v2b` | dict `s11 s21 s12 s22` of complex lists | lists of different length, values that are not pairs |
| `sparam::s11_from_port v1` | list of complex S11 | empty list |
| `complex::add`, `sub`, `mul`, `div`, `conj`, `scale z k`, `re`, `im`, `mag`, `db20` | pair or number | a value that is not a pair, division by zero, `db20` of zero |
| `band::worst freqs values f_lo f_hi which` | largest (`max`) or least (`min`) value with f_lo ≤ f ≤ f_hi | no point in the band, lists of different length, `which` not max or min |
| `band::at freqs values f` | value linearly interpolated at f | f outside the sweep, frequencies that do not rise |
| `noise::nf_db inoise_density r_source` | noise figure in dB | a density or resistance that is not positive |
| `stability::mu s11 s12 s21 s22` | Edwards-Sinsky μ at one frequency | zero denominator |
| `stability::mu_min sdict freqs f_lo f_hi` | least μ in the band (other keys of sdict are ignored) | missing S-parameter, length mismatch, no point in the band |
| `tone::amplitude times values freq t_start t_stop` | peak amplitude of the tone | window outside the record or shorter than a period, fewer than 20 points per period, any step longer than a tenth of a period |
| `tone::power_dbm amplitude r_load` | power of a differential sine of that peak into r_load, in dBm | a value that is not positive |
| `drift::far_end value low high` | the end of the range farther from value, the low end at a tie (1.2 V in 1.08 to 1.32 V gives 1.08 V) | value outside the range, a reversed range, text |
| `drift::edges value step low high` | value − step and value + step clipped to the range, without value itself | as above, and a step that is not positive |
| `drift::grid value step low high` | value and every whole step from it within the range, with both ends, rising | as for `drift::edges` |

## Conventions

The S-parameter procs assume that each driven port sees an open-circuit source of 1 V behind R0 and every other port is terminated in R0, with the same R0 everywhere. The incident wave is then 1/2, so S11 = 2·v1 − 1 and S21 = 2·v2 from the port voltages. In our benches R0 is 100 ohm differential, driven by a floating source between two 50 ohm resistors, and run B zeroes the first source with `alter @vport1[acmag] = 0`.

`noise::nf_db` computes F = inoise²/(4k·290 K·r_source). It is the standard noise figure only when the bench holds its source resistor at 290 K and its load is noiseless (`noisy=0`). The source resistor must be set with `dtemp`, not `temp` (see the note on resistor instance temperature). KLU must not be selected for `.noise`.

`tone::amplitude` fits dc + a·cos + b·sin by least squares, with every product integrated by the trapezoid rule over the uneven steps of the record. The window runs from t_start over the largest whole number of periods that fits before t_stop, and its ends are interpolated. A transient for it should set its maximum step to a twentieth of a period or less inside the window.

## Tests

`tclsh tests/all.tcl` from the project root runs every `tests/*.test` file in its own tclsh, prints the tcltest summary and ends with a line such as `85 passed, 0 failed`. It exits with 1 on any failed or skipped test or on a test file that stops with an error. The ngspice runs use the decks in `tests/cases/`, each in a fresh folder under the temporary directory with its own `.spiceinit` (one thread, and the r3_cmc OSDI model where needed), so neither HOME nor the checkout is touched. A missing ngspice, a non-zero exit or an error line in the log fails the test that asked for the run.

| Case | Known answer | Test |
|---|---|---|
| 150 ohm differential load on 100 ohm (`diff_load_150.sp`) | S11 = +0.2, −13.98 dB over the band | `sparam-1.*` |
| Pi pad of voltage ratio 1/2 on 100 ohm differential, runs A and B (`pad_6db.sp`) | S21 = S12 = −6.02 dB, S11 and S22 below −40 dB, μ = 4.00 | `sparam-2.*` |
| Hand cases on `stability::mu` | 3.333 unilateral, 0.4 potentially unstable, 4 matched pad | `stability-1.*` |
| 3 dB pad at 105 C with its source at 290 K and at 105 C (`pad_3db_noise.sp`) | NF = 3.62 dB, and 3.01 dB for total over source noise with a hot source | `noise-1.*` |
| 50 ohm rppd at 27 C (`rppd_noise.sp`) | open-circuit density² = 4kTR within 5%, R from its own operating point | `noise-2.*` |
| 8 GHz tones on uneven steps, in Tcl and from a transient (`tone_tran.sp`) | 0.3 V and 0.15 V within 0.5% | `tone-1.*`, `tone-2.*` |
| Garbled wrdata files (`wrdata_*.dat`) | each refused with a message naming the file | `table-2.*` |
| Hand cases on the temperature and supply ranges | far end 105 C from 27 C, edges 7 and 47 C for ±20 K, 1.14 and 1.26 V for ±0.06 V | `drift-*` |

# Timestep too small on the supply ramp

In the first whole sign-off run on the extracted core, one of the 40 mismatch samples (tt, seed 9) stopped its calibration transient at 55 ns with `Timestep too small ... trouble with node "clk"`. VDD was near 0.66 V on its ramp, where the CLK input inverter sits at its switching point, and the row had no value at that sample, so gain_8g_mismatch and the spread goal could not be judged.

The same deck with `option itl4=100`, or with a gmin of 1e-11, stopped at the same place. It ran through with `method=trap`, with a 0.2 ns step limit (four times the points), with a looser abstol and vntol, or with `option rshunt=1e10`. We took the last: every calibration transient (the command benches' and the chain's) puts 10 Gohm from every node to ground, which carries 0.1 nA at 1 V and moves no figure. With it, `signoff sim signoff/inabsorb.toml sparam --corner tt --samples 10` ran the nominal run and all ten seeds without error, and every run but seed 9 gave the same code and gain as without it, to the last digit printed (seed 9 ends at code 14 and 8.48 dB). The supply ramp of each of the 44 sparam calibration decks of that sign-off run, run again to 130 ns with the change, gave no error.

# Model bench's bias sweep stopped on a singular matrix

## Failure

With the input ladder in the analog top, the model bench failed at ff_cold_wcs before it printed any figure. Its bias deck (`model_bias.sp`, one op at each fitted code) reported "Warning: singular matrix: check node xdac.net_58_68_79_135" at code 31, and `bench::run` treats every singular matrix as an error. The node lies between the two halves of Riso in the bias DAC's post-layout netlist. ngspice went on to dynamic gmin stepping, which converged, and the bias it printed at code 31 was sound. The same deck at eb6ad90, with the single series section, ran without the warning at every corner.

## Cause

Each op of the sweep starts Newton from the previous code's operating point. The ladder adds eight nodes at the input, and at code 31 at −40 C the first Newton step from code 24's point met a singular Jacobian at the floating middle of Riso, whose only DC paths are two 50 kohm halves.

## Fix

The bias deck sets `option noopiter`, so every op goes straight to gmin stepping, as the sp runs of every bench already do. The printed bias is unchanged at tt (gain_error_db 0.291 dB, p1db −9.76 dBm, before and after), and the bench ends at all five corners (signoff sim signoff/inabsorb.toml model --corner C --samples 0 on b5fd5a4).

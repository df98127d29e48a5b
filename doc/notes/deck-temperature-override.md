# A deck's own temperature and supply

## Failure

The drift bench runs decks away from its corner, for example a code found at 105 C held at -40 C. In a first try an `.options temp=105` was placed after the header's `.temp 27`. ngspice 45 then reported "Doing analysis at TEMP = 27.000000" and a probe resistor in the deck read 27 C, so every run would have given the corner's gain under another temperature's name.

## Cause

ngspice 45 takes the `.temp` line over the TEMP option, whatever their order.

## Fix

`bench::write_deck` writes a second `.temp` and `.param vdd=` right after the header include when a bench has set a point with `bench::set_point`, and the last of each line wins. Every such deck also carries a probe, a 1 kohm resistor with tc1 = 1e-3/K about 0 C fed from 1 mA, so it reads 1 V plus 1 mV/K at the temperature that the devices were given. The drift bench prints the probe's temperature and the supply node of every run and stops when either differs from the point asked for by more than 0.01 K or 0.1 mV.

## Check

`bench-5.1` and `bench-5.2` in `tests/bench.test` write decks at 105 C and 1.08 V and at -40 C and 1.32 V on a header at 27 C and 1.2 V, run them, and read both back. `bench-5.3` keeps the failing `.options temp=105` and requires the probe to read 27 C.

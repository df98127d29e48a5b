# A two-point AC sweep gives one point

## Failure

The first drift run stopped at its first held-code run with "table::read: ... 1 data rows, at least 2 are needed".

## Cause

ngspice 45 gives a single frequency, the start, for `ac lin 2 8e9 8.1e9`, and the table reader refuses a record of fewer than two rows.

## Fix

The held-code runs of the drift bench sweep `lin 3 7.9e9 8.1e9`, which puts a point on 8 GHz exactly, as the noise bench does. The third point costs little next to the operating point.

# Replica sweep's reader stopped on an inline table

## Failure

The unit test replica-7.6, which reads `signoff/inabsorb.toml` with the replica sweep's own TOML reader, failed with "cannot read the line 'at = {im3_case = [1]}'" once the im3 rows each took their own case.

## Cause

The reader takes strings, arrays and bare values, and the `at` key of a row is an inline table.

## Fix

The reader keeps an inline table as its text, as it keeps an array, and a test checks that and that an unclosed one still fails (replica-7.3.1).

# Plant parameter reader

## What failed

The first strict reader of the plant's parameter file loaded the good test file and printed the built-in typical values for tap_upper, offset_upper and delay_upper instead of the file's. vvp printed a "%cmp/u operand width mismatch" error for every scalar line and still exited 0, so only the test that compares the loaded values with the file caught it.

## Cause

The reader set each scalar in a `case (name)` statement with string items. Icarus 13 compares a string case expression with its items as vectors of unequal width, no item matches, and the statement falls through without setting anything. The default branch, which stops the run, was not taken either.

## Fix

The scalars are set in an if chain of string comparisons, which Icarus evaluates as strings. The reader also checks that each name is known, given once and present, that all 256 code currents and every point of the four curves are given once, that a line holds exactly a name and a finite number, and that an indexed name is written plainly (i_code.7x or i_code.007 is not taken for i_code.7). tests/test_plant_reader.py loads tests/cases/plant_params.txt, whose upper comparator and sink values differ from the typical set, and checks the loaded values, so a reader that skips lines again will fail there.

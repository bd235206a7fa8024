# Gate edges on the extracted array

## What failed

The gate edge of every group must stay within 8 ns at slow_cold with the extracted gate lines, because the dnl testbench reads each code a fixed time after its edge. The array testbench (`signoff sim` of benches/array.sp at slow_cold, 2026-12-23) on the extracted switch_array gave these rising edges (group turning off, 10% to 90% of vin_ctrl). The schematic column is the array without its estimated wire loads.

| Group | Units | Driver copies | Schematic | Extracted |
|---|---|---|---|---|
| 4 | 16 | 1 | 6.84 ns | 8.98 ns |
| 5 | 32 | 2 | 6.75 ns | 8.27 ns |
| 6 | 64 | 4 | 6.69 ns | 7.75 ns |
| 7 | 128 | 8 | 6.74 ns | 7.77 ns |

## Cause

In the first draw each row of the array carried all eight gate lines, so every line ran through the 16 rows whatever the size of its group. The extraction gave each line 0.43 pF to 0.62 pF of wire, including about 0.17 pF to each neighbouring line, where the schematic's estimate was 11 fF to 87 fF. The small groups gained the most in proportion, and group 4 carried about 1.2 pF, its units' gates included, on a single driver copy.

## Fix

power_stage now gives group 4 two driver copies and group 5 three. With the same testbench the slowest edge on the extracted array is 7.78 ns (gate7), with gate4 at 5.23 ns and gate5 at 5.98 ns, and the slowest on the schematic is 6.72 ns. Groups 6 and 7 keep about 0.2 ns of margin. The quiescent and efficiency benches were not rerun with the extra copies.

The gate lines were later cut short, which took the array's wiring from 4,029 fF to 2,707 fF (note on the switch array layout). The array testbench was not run again at slow_cold on that draw. The corner crossing at ss, 1.1 V and 0 C with res and cap low (`make crossings`, 2026-12-24, extracted array with the present driver copies) gives rising edges of 4.94 ns on gate4, 5.70 ns on gate5, 7.50 ns on gate6 and 7.56 ns on gate7.

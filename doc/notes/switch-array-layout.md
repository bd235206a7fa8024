# Switch array layout

The switch array is drawn by one short Magic script, layout/switch_array.tcl. It draws a live unit and a dummy once as subcells and places them, and `make layout` writes build/layout/switch_array.gds. The picture below comes from `make layout-plot`, which draws the same GDS with KLayout (nwell, diffusion, tap, poly, li1, met1 and met2 only).

![switch_array layout](../plots/switch_array_layout.png)

## Unit

Every place is 5 um by 5 um. The live unit is one p-diffusion strip 3.3 um wide and 2.61 um long, crossed by four pfet_01v8_lvt gates of 0.35 um at the minimum poly spacing of 0.21 um. The inner nodes have no contacts, so each is only 3.3 um by 0.21 um of diffusion (Magic gives 0.35 um2 of drain area on each, against 0.96 um2 at the contacted ends). vin is contacted at the left end of the strip and vout at the right end. The four gates are joined by a poly bar below the strip, and one poly contact on the bar is the unit's gate. Each device extracts as sky130_fd_pr__pfet_01v8_lvt with W 3.3 and L 0.35, as in the switch_unit schematic.

Along the bottom of every place runs an n-tap strip with its li1 and contacts, so each row has a continuous tap on vin. One n-well covers the whole array.

The dummy has the same outline, but its gates sit 0.64 um apart so that all five diffusion regions can be contacted. Every contact and the poly contact are tied in li1 to the row's tap, so each dummy device has its drain, gate, source and body on vin and LVS drops it. A dummy drawn like a live unit would leave four series devices with floating inner nodes, which stay in the extracted netlist and fail LVS.

## Placement

The 18 by 18 places hold a ring of 68 dummies around a 16 by 16 grid of 255 live units and one spare, which is drawn as a dummy. The script computes the group of each grid place (i, j). Group 7 takes the places where i + j is even, group 6 takes those of the rest where floor(i/2) + floor(j/2) is even, and so on with floor(i/4) and floor(i/8) down to group 4. Each of these parities is unchanged by the point reflection (i, j) to (15 - i, 15 - j), so every group is point-symmetric about the centre and a linear gradient cancels within it. The 16 places left over are shared out in symmetric pairs, farthest from the centre first: four pairs to group 3, two to group 2 and one to group 1. The innermost pair goes to group 0 and the spare (S). Rows are listed from the top, column 0 on the left:

```
3767576747675767
7376757674767576
6737675767476757
7673767576747675
5767276757674767
7576727675767476
6757671767576747
7675767076757674
47675767S7675767
7476757671767576
6747675767276757
7674767576727675
5767476757673767
7576747675767376
6757674767576737
7675767476757673
```

## Wiring

| Net | Along the rows | Across the rows | Port |
|---|---|---|---|
| vin | met1 rail 0.40 um wide over the tap of every row | met2 strap 1.9 um wide in every live column | met2 bus along the top edge |
| vout | met1 rail 0.38 um wide at the top of every live row | met2 strap 1.9 um wide in every live column | met2 bus along the bottom edge |
| gate0 to gate7 | met1 line 0.14 um wide, one per group, on a 0.50 um pitch | met2 trunk 0.30 um wide at the left edge | bottom end of each trunk |

Each unit drops to the line of its own group through an li1 riser from its poly contact and one mcon. Group 7 has the lowest line, next to the poly contacts, so its 128 drops are the shortest. A row's line stops at the last unit of its group in that row, and a row with no unit of a group carries no line for it. Every port is labelled on met2 in the top cell.

vin enters from the top edge and vout from the bottom edge, so a unit near the top has a short vin path and a long vout path and the sum is nearly the same for every unit. At 0.125 Ohm per square a strap is about 6 Ohm from end to end. At 2 mA each of the 16 columns carries 125 uA spread along its length, and the unit at mid-height sees the largest drop, 0.75 x 125 uA x 6 Ohm or about 0.6 mV across its vin and vout straps together. This is a hand estimate, because the extraction holds capacitance only. At 13 mA (fast_hot, full code) a strap carries 0.8 mA, or 0.43 mA per um of width.

## Results

From `signoff run signoff/switch_array.toml` on 2026-12-23, on the extracted layout:

| Item | Result |
|---|---|
| Size | 95.2 um x 94.6 um, 9,006 um2 (the array with its ring is 90 um x 90 um, and the trunks and buses add the rest) |
| DRC | no errors in KLayout and in Magic |
| LVS | match, 1,020 devices, with the 276 devices of the dummies and the spare dropped |
| Wiring | 2,707 fF in all, of which 472 fF on gate7 and 193 fF on gate4 |
| array_dnl, tt | 0.789 LSB |
| array_dnl, slow_cold | 12.65 LSB |
| array_dnl, fast_hot | 0.784 LSB |

The array_dnl figures are nominal runs at VIN 1.1 V with the dnl testbench as it stood at that run, which drives the array from the controller and the gate drivers without the ladder and comparators. The same testbench gave 1.41 LSB at tt and 1.36 LSB at fast_hot on the schematic, more than on the extraction, so at tt and fast_hot its figures say more about the testbench than about the layout.

The dnl testbench of commit 5cccf78, which still holds the ladder and comparators, was run on the same extraction and on the schematic with `signoff sim` from a scratch configuration on 2026-12-23:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 0.076 LSB | 0.226 LSB |
| slow_cold | 2.04 LSB | 9.62 LSB |

## Gate wiring load

### What failed

The first draw ran every gate line the full width of every row, 0.26 um wide at 0.14 um spacing. Its extraction (`signoff run signoff/switch_array.toml --only drc,lvs,pex`, 2026-12-23) held 4,029 fF of wiring, with 163 fF to 182 fF between neighbouring gate lines, 464 fF on gate4 and 617 fF on gate7. The schematic had carried 19.6 fF of estimated wiring on gate4, whose single driver is sized for the gates of its 16 units. A nominal dnl run at slow_cold and VIN 1.1 V (`signoff sim signoff/switch_array.toml dnl --corner slow_cold`, with the testbench as it stood that morning) gave 18.8 LSB on this extraction and 1.91 LSB on the schematic.

### Cause

A group of 2^k units needs its line only in the rows where it has a unit, and only as far as its last unit, but group 0 to group 4 have at most one unit in most rows. The full-width lines at minimum spacing made every line one long capacitor against its neighbours.

### Fix

The lines are now 0.14 um wide on a 0.50 um pitch, with a pad only under each mcon and via, and the vout rail moved to the top of the row to make room for the pitch. A row's line stops at the last unit of its group, and rows without that group carry no line for it. Group 7 takes the line next to the poly contacts.

| Draw | Wiring | gate4 | gate7 | dnl at slow_cold, same testbench as above | dnl at slow_cold, commit 5cccf78 testbench |
|---|---|---|---|---|---|
| full-width lines, 0.14 um apart | 4,029 fF | 464 fF | 617 fF | 18.8 LSB | |
| short lines, 0.36 um apart | 2,729 fF | 197 fF | 508 fF | 14.2 LSB | 10.9 LSB |
| and group 7 lowest | 2,707 fF | 193 fF | 472 fF | | 9.62 LSB |

## Gate edges at slow_cold

### What failed

array_dnl missed its 0.5 LSB at slow_cold, on the schematic (2.04 LSB) and more so on the extraction (9.62 LSB), both with the commit 5cccf78 testbench. The errors sit at the codes where group 5, 6 or 7 turns on (32, 64, 96, 128, 160, 192, 224), and the largest is at 128.

### Cause

We saved the code and gate waveforms around code 128 in both runs. On the schematic, code7 (the controller's output) takes from about 3 ns to 9 ns after the clock edge to rise, the drivers pull gate7 down from about 6 ns, and gate7 is still 25 mV above ground at 13.5 ns, where the sample window opens. On the extraction the code edges come about 1 ns later and the tail of gate7 is about 18% slower, so gate7 is still 88 mV up at 13.5 ns and gate6 reaches 1.08 V only at about 17 ns. With 128 units turning on, a few tens of millivolts on gate7 are several LSB. The slower tail is the gate wiring (472 fF on gate7, 368 fF on gate6) and the 110 fF between the lines of group 6 and group 7, which switch in opposite directions at code 128. We have not found why the code edges come later, since the array reaches the code lines only through the drivers.

A scratch copy of the power stage with twice the driver copies on groups 4 to 7 (`signoff sim` of a scratch configuration on the extraction, slow_cold, 2026-12-23) brought every step but one under 0.2 LSB. The step into code 128 grew to 20.7 LSB, because code7 then drives 16 inverters and rises about twice as slowly.

### Status

Most of the load is the lines themselves, about 0.3 fF per um over some 1,400 um of line for each large group, so a change of layout would gain little. The controller's output and the gate drivers together must settle every group within the sample window at slow_cold with the extracted lines, which is a change to the drive chain or to the testbench timing.

Both were changed later. power_stage gives group 4 two driver copies and group 5 three (note on gate edges on the extracted array), and the dnl testbench reads each code over the last 4 ns to 1 ns of its cycle, past the tail of the gate's settling (note on the dnl testbench). The CI run of commit fd2fb0d (`signoff run signoff/switch_array.toml`, extracted array) gives array_dnl 0.0277 LSB at tt, 0.0543 at slow_cold and 0.0184 at fast_hot, so the row is met at every corner. The layout itself is unchanged, and the same run gives DRC clean, LVS matching 1,020 devices and 9,005.9 um2.

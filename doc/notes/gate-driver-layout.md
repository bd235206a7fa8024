# Gate driver layout

The gate driver is drawn by layout/gate_driver.tcl, a short Magic script, and `make layout` writes build/layout/gate_driver.gds beside the array's GDS. The cell is one inverter, 2.2 um by 6.3 um (13.98 um2). The nfet (W 1 um) sits at the bottom and the pfet (W 3 um) above it, under one vertical poly gate of L 0.15 um. vss runs along the bottom in metal1 over a substrate tap, and vdd along the top over the well tap. The input and output are metal1 pads, at the same height between the two devices: the input on a poly contact left of the gate, the output on the li1 strip that joins both drains.

![gate_driver layout](../plots/gate_driver_layout.png)

The picture comes from `make layout-plot` (KLayout, drawing layers only), run on 2026-12-23 on the tree of commit 23b4fb9.

Each source and drain has 0.29 um of diffusion beyond the gate, the least that holds a contact. The extracted devices then have the junction areas and perimeters that the schematic's netlist assumes (ad 0.87 and pd 6.58 for the pfet, 0.29 and 2.58 for the nfet). A first cut with 0.44 um gave the pfet 1.32 um2 of drain area, against the 0.87 um2 that the schematic assumes.

The schematic used to carry two 0.5 fF capacitors as estimates of the cell's own wiring. LVS refuses ideal elements, and the extraction now gives that wiring, so the capacitors are gone. Every configuration gives the cell its layout and simulates signoff's own extraction of it: 2.4 fF of wiring, 1.4 fF of it between vdd and vss. The first commit that drew the cell (23b4fb9) also had `make extract` write the same netlist and pointed the regulator's configuration at it; that was a second extraction of the same cell, and the next commit dropped it.

## Failures on the way

- **licon.7 on both taps.** The contact rows were drawn 0.10 um inside the ends of the tap, and Magic's DRC in the sky130A tech file wants 0.12 um in one direction. Fix: the contact rows were shortened by 0.03 um at each end.
- **li.5 at the ends of every diffusion contact.** The li1 strips stopped flush with their contacts, and li1 must overlap a contact by 0.08 um in one direction. Fix: the drain strip and the free ends of the source strips now reach 0.08 um past their contacts.

With both fixed, signoff's drc check found no violation in the kit's KLayout deck or in Magic's full rules. Its lvs check matched 2 devices and 4 ports (`signoff run signoff/switch_array.toml --only drc,lvs,pex`, 2026-12-23). The CI run of commit 23b4fb9 gave the same, and with the cell drawn the array_dnl row of the drawn cells' configuration was judged on the extracted array and drivers: 0.027 LSB at tt, 0.051 at slow_cold and 0.018 at fast_hot (at most 0.5), ending that configuration with SIGNOFF PASS.

## Where the copies go

The driver copies (1, 1, 1, 1, 2, 3, 4 and 8 on groups 0 to 7) are instances of this one cell in power_stage. Their placement beside the array's gate trunks is not drawn: no top-level layout of the regulator exists yet. The trunks of the drawn array end at its lower left corner, so the copies belong in a column there, each group's copies beside its own trunk.

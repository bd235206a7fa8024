# gate_driver layout: one inverter, nfet W 1 um below and pfet W 3 um above a common gate
# Rails on metal1: vss along the bottom over a substrate tap, vdd along the top over a
# well tap. Input on the left and output on the right, each on a metal1 pad between
# the two devices. All units um.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set width 2.2
set height 6.3

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

load gate_driver

# Gate: one poly line over both devices, L 0.15, with 0.13 end caps past each diffusion
rect poly 1.00 0.62 1.15 5.58

# nfet W 1: 0.29 of diffusion each side of the gate, the least that holds a contact,
# and 0.34 clear of the substrate tap (tap rule 0.27)
rect ndiff 0.71 0.75 1.44 1.75
rect nfet 1.00 0.75 1.15 1.75
rect ndc 0.77 0.81 0.94 1.69
rect ndc 1.21 0.81 1.38 1.69

# pfet W 3: its well edge 0.35 from the nfet (rule 0.34) and 0.35 from its own diffusion
rect pdiff 0.71 2.45 1.44 5.45
rect pfet 1.00 2.45 1.15 5.45
rect pdc 0.77 2.51 0.94 5.39
rect pdc 1.21 2.51 1.38 5.39
rect nwell 0 2.10 $width $height

# Input: poly pad and contact left of the gate, halfway between the devices, to a metal1 pad
rect poly 0.62 1.92 1.15 2.25
rect pc 0.70 2.00 0.87 2.17
rect li 0.10 2.00 0.95 2.17
rect mcon 0.15 2.00 0.32 2.17
rect m1 0.05 1.94 0.50 2.23

# Output: both drains joined by one li strip, with a metal1 pad at the same height as the input
rect li 1.21 0.73 1.38 5.47
rect mcon 1.21 2.00 1.38 2.17
rect m1 1.15 1.94 1.60 2.23

# vss: substrate tap under the bottom rail, the nfet source strapped down to it
rect psd 0.20 0.07 2.00 0.41
rect psc 0.33 0.155 1.87 0.325
rect li 0.20 0.12 2.00 0.36
rect li 0.77 0.12 0.94 1.77
rect mcon 0.33 0.155 1.87 0.325
rect m1 0 0 $width 0.48

# vdd: well tap under the top rail, the pfet source strapped up to it
rect nsd 0.20 5.75 2.00 6.09
rect nsc 0.33 5.835 1.87 6.005
rect li 0.20 5.79 2.00 6.05
rect li 0.77 2.43 0.94 6.05
rect mcon 0.33 5.835 1.87 6.005
rect m1 0 5.68 $width 6.16

# Ports in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
pin in metal1 0.05 1.94 0.50 2.23 1
pin out metal1 1.15 1.94 1.60 2.23 2
pin vdd metal1 0 5.68 $width 6.16 3
pin vss metal1 0 0 $width 0.48 4

file mkdir $out
gds write $out/gate_driver.gds
quit -noprompt

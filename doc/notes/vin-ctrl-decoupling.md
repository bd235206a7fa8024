# Channel resistance of the vin_ctrl decoupling

## What failed

The first cut decoupled vin_ctrl with nfet_01v8 gates of W = L = 20 um: three devices for 10 pF, and thirty behind 5 Ohm of poly as the damping branch (see the note on the ringing of the supply). A MOS capacitor reaches its charge through the channel, and a 20 um channel is a distributed RC line. With source and drain both on vss its series resistance is about a twelfth of the channel's end-to-end resistance, some 490 Ohm per device at tt. The kit's BSIM4 models are quasi-static (trnqsmod and acnqsmod are 0), so they put the channel charge straight on the terminals and show only the 3 Ohm of the source and drain. Every simulation so far has therefore seen decoupling that the silicon would not give above about 100 MHz.

## How it was found

A device was modelled as ten 2 um segments in series along its length, with no junctions at the inner nodes, and its impedance taken at 1.2 V of gate bias at tt (plain ngspice on the kit library, scratch deck, 2026-12-24). The second pair of rows is the device that replaces it, a finger of which was split into two 1 um halves in the same way. The segmented model counts two gate overlaps per segment, which overstates the capacitance by about 3%.

| Device | Model | Series R at 10 MHz | C at 10 MHz | C at 100 MHz | C at 1 GHz |
|---|---|---|---|---|---|
| W = L = 20 um | quasi-static | 3.2 Ohm | 3.08 pF | 3.08 pF | 3.07 pF |
| W = L = 20 um | ten 2 um segments | 488 Ohm | 3.12 pF | 2.26 pF | 1.09 pF |
| 20 fingers of 5 um by 2 um | quasi-static | 0.66 Ohm | 1.57 pF | 1.57 pF | 1.57 pF |
| 20 fingers of 5 um by 2 um | each finger as two 1 um halves | 8.2 Ohm | 1.60 pF | 1.60 pF | 1.59 pF |

So the old 10 pF part sat behind about 160 Ohm and was worth about 3 pF at 1 GHz, and the damping branch had about 16 Ohm of channel in series with its 5 Ohm of poly.

## Fix

Both parts are now built from 2 um fingers with the same gate area as before, so their quasi-static capacitance is unchanged. The 9.4 pF part is six devices of 20 fingers of W 5 um and L 2 um, and the damping branch is sixty of them (94 pF) behind the same res_generic_po of W 10 um and L 1 um (4.8 Ohm). The channels now add about 1.4 Ohm to the 9.4 pF and 0.14 Ohm to the damping branch, and the split-finger model agrees with the quasi-static one to 1% in impedance (table below).

## The damping branch against the supply

benches/vin_ctrl.sp is a design deck outside CI. It holds the power stage at code 127 with VOUT at 0.9 V, on the board's battery path of 0.2 Ohm and 1 nH with vin and vin_ctrl joined. It gives the impedance of vin_ctrl to 1 A injected on chip and the transfer from the battery to vin_ctrl, both from 10 MHz to 10 GHz. Then the code steps from 127 to 128 at 20 ns and back at 70 ns through kit buf_2 cells, so every gate line switches, and the deck gives the lowest vin_ctrl after each edge (dip), its peak-to-peak from 5 ns after the edge, and the time after the edge until vin_ctrl stays within 0.1 mV of its final level. We run it with a copy of the regulator's configuration that adds the bench, `signoff sim COPY vin_ctrl --corner CORNER`.

The rows "before" are the same deck on the first cut's power stage, once as simulated so far and once with its devices segmented as above, that is, as built. All runs are of 2026-12-24, with the extracted array and gate driver.

| Corner | Decoupling | Impedance peak | Transfer peak | Dip, 127 to 128 | Dip, 128 to 127 | Within 0.1 mV after |
|---|---|---|---|---|---|---|
| tt | before, quasi-static | 4.95 Ohm at 912 MHz | 1.29 at 437 MHz | 1.80 mV | 4.19 mV | 6.3 ns, 4.6 ns |
| tt | before, as built | 7.73 Ohm at 1000 MHz | 1.40 at 759 MHz | 2.21 mV | 4.69 mV | 6.4 ns, 4.5 ns |
| tt | now | 4.94 Ohm at 912 MHz | 1.29 at 437 MHz | 1.81 mV | 4.20 mV | 6.3 ns, 4.6 ns |
| tt | now, split fingers | 4.90 Ohm at 912 MHz | 1.27 at 417 MHz | 1.79 mV | 4.16 mV | 6.3 ns, 4.6 ns |
| slow_cold | before, quasi-static | 5.40 Ohm at 1047 MHz | 1.26 at 437 MHz | 0.41 mV | 0.69 mV | 10.7 ns, 4.3 ns |
| slow_cold | before, as built | 7.95 Ohm at 1047 MHz | 1.39 at 759 MHz | 0.43 mV | 0.84 mV | 10.7 ns, 4.2 ns |
| slow_cold | now | 5.42 Ohm at 1047 MHz | 1.26 at 437 MHz | 0.42 mV | 0.69 mV | 10.7 ns, 4.3 ns |
| fast_hot | before, quasi-static | 4.66 Ohm at 794 MHz | 1.31 at 417 MHz | 4.50 mV | 10.41 mV | 4.8 ns, 4.5 ns |
| fast_hot | before, as built | 7.48 Ohm at 1000 MHz | 1.39 at 724 MHz | 5.77 mV | 12.85 mV | 5.0 ns, 4.3 ns |
| fast_hot | now | 4.64 Ohm at 759 MHz | 1.31 at 417 MHz | 4.54 mV | 10.43 mV | 4.8 ns, 4.5 ns |

The first cut was still damped as built, because the damping branch's 21 Ohm was enough to hold the tank, but its impedance peak was 50% higher and the code edges dipped vin_ctrl by up to 2.4 mV more at fast_hot. The new devices give what the simulations have assumed all along. At slow_cold the drivers' edges are slower, hence the small dips. The 10.7 ns after the 127 to 128 edge there is the same before and after the change, so it does not come from the decoupling, and it was not traced further.

The damping resistor was checked again by changing the length of the poly at tt (AC only, same deck):

| Damping resistor | Impedance peak | Transfer peak |
|---|---|---|
| 2.4 Ohm | 5.22 Ohm at 525 MHz | 1.72 |
| 3.6 Ohm | 4.63 Ohm at 631 MHz | 1.43 |
| 4.8 Ohm | 4.94 Ohm at 912 MHz | 1.29 |
| 6.0 Ohm | 5.74 Ohm at 1148 MHz | 1.22 |
| 7.2 Ohm | 6.63 Ohm at 1259 MHz | 1.18 |
| 9.6 Ohm | 8.40 Ohm at 1318 MHz | 1.20 |

Below about 4 Ohm the low resonance of the 1 nH against the whole 104 pF comes through, and above it the 9.4 pF's own resonance is less damped. 4.8 Ohm is within 7% of the lowest impedance peak and has a lower transfer peak than 3.6 Ohm, so it stays.

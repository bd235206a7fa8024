# Comparator windows of the model bench under a ladder slip

## What failed

The first check of the planted fault that takes vref_l two ladder segments lower (`signoff sim`, bench model, at tt, slow_cold and fast_hot, on a patched copy of the tree, 2026-12-23) gave no figure at any corner. The comparator deck of the model bench reported that neither the main nor the low comparator changed state during its ramp, and the parameter script stopped the bench as it should.

## Cause

Each comparator's window is centred on the tap's DC value from an operating point, so a slipped tap still lies inside it. The transient, however, started the taps from `.ic` values written as the nominal ratios of vtop (20/21 and 13/14). With vref_l at 0.832 V instead of 0.877 V, the ladder started far from its DC state, and because the taps are heavily decoupled (a time constant of tens of microseconds) they stayed away from it for the whole 3.85 us run. The mean of vref over the window was 908.8 mV and that of vref_l 857.4 mV, so both ramps ran beside their taps and never crossed them.

## Fix

The `.ic` of the taps takes the same DC values as the windows (vref, vref_l and vref_u since the deck gained the upper comparator). On the unpatched tree the trip points did not move (main 899.956 mV, low 877.259 mV at tt), and only the delays changed in the third digit. On the patched copy the low comparator tripped at 832.1 mV at tt, and the model's undershoot was 67.0 mV. The planted fault now labels vref_l on tap 111 of the 126-segment ladder, and in the fault check of the CI run of commit fd2fb0d the low comparator trips at 831.9 mV at tt, with a model undershoot of 66.8 mV at tt, 75.8 mV at slow_cold and 36.9 mV at fast_hot.

# False comparator decisions from a loose charge tolerance

## What failed

With chgtol raised to 1e-13 in the loop decks, the step bench at slow_cold never settled. Every 4 us the code fell from 255 to 0 while VOUT was near 884 mV, far below VREF_H, and the rail limit-cycled around VREF_L (dc_error 21.3 mV, ripple 11.8 mV). A run that saved the high comparator's nodes showed it deciding that VOUT was above vtop with 60 mV the other way. After the comparator was resized for offset, the same bench at tt settled and then dropped the code to 0 once at 18.55 us.

## Cause

The looser tolerance was not a property of the circuit. Charge truncation error is held to reltol times the larger of a node's charge and chgtol, so at 1e-13 the comparators' internal nodes of a few femtofarads were integrated with almost no error control. In the tt run the main comparator sat with both dp and dn between 0.3 V and 1.0 V, 40 ns after the clock edge, in 20 of 186 cycles, and three false over events came out. The same 18.6 us at the default chgtol gave no stuck cycle and no over event. The slow_cold failure of the first-cut comparator was not run again at the default chgtol, because that comparator was replaced for its offset.

## Fix

The loop decks run at the default chgtol. The speed that chgtol was meant to buy comes from the board model and the damping branch of vin_ctrl (see the note on the supply's ringing).

* lovdropreg switch array at the carries of its binary groups in test mode, VOUT held at 0.9 V

* Codes 0, 1, 2, 3, 4, 7, 8, 15, 16 ... 127, 128 and 255 from make stimulus. They hold
* every step class of a binary array (0 to 1, 1 to 2, 2 to 3, 3 to 4, 7 to 8 ... 127
* to 128) and both ends of the range for the LSB.
.include ../build/stimulus/dnl_carry_stimulus.inc
.include dnl.inc

.end

* lovdropreg switch array code sweep in test mode, all 256 codes, VOUT held at 0.9 V

* Clock and test code from make stimulus: 40 MHz for a code that turns on a group
* of 8 units or more, 67 MHz for the rest. test_code changes on a falling edge,
* 2.5 ns after a rising one, so every edge of a cycle falls in one burst of short
* steps ahead of the code's settling.
.include ../build/stimulus/dnl_stimulus.inc
.include dnl.inc

.end

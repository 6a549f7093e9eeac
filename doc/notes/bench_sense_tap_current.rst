Sense bench output off centre at other gain codes
=================================================

The sense bench replaces the servo by a fixed 21 uA sink at the tap, which puts the output near vdd/2 only at code 01. At code 00 the output sat at 0.45 V and the loop gain read 55.0 dB instead of 58.7 dB, and at code 11 the same sink would put the output at 1.1 V, against the rail. The tap current is now computed from the code's gain, 21 uA plus (20 - G) times the drop over 4.75 kohm, so the output sits near vdd/2 at every code (a source of 84 uA at code 11).

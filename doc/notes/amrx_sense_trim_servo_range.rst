Servo range at the high gain codes
==================================

With gain code 11 the ac bench at tt gave 45.7 dB at 25 mA but 24.1 dB at 35 mA, where the lower corner could not be found. The servo cancels the output's DC through Rf2, so its range at the output is its current limit times Rf2, while the lower corner is also proportional to Rf2. The tap stays 19 units below the output at every code, so Rf2 (4.75 kohm) and the 100 kHz corner are the same at every code, but the DC the servo must remove grows with the gain. With the 85 uA of the servo budget the DC is held up to about 33 mV at code 10 and about 24 mV at code 11 (vcm 0.54 V), and at 35 mA and 1 ohm code 11 needs 150 uA. At fast, 25 mA is 27 mV across the ammeter, and at code 11 the servo already runs near its limit there: the gain holds at 45.2 dB, but the lower corner falls to 47 kHz. At code 11 the tap also rises to 30.5 times the drop, about 0.8 V at 26 mV, so the servo's source runs short of headroom above that drop whatever its current.

Moving the tap down at codes 10 and 11 would hold the full 11 to 47 mV, but it multiplies Rf2 and the lower corner by about 1.9 and 2.6. A first-order highpass at 260 kHz lets the PRBS-7 Miller levels decay to 0.12 of the step instead of 0.26 at 100 kHz, which takes back all that code 11 adds at the slicer. The tap is therefore fixed, and the narrower DC range of codes 10 and 11 is a property of the servo's current limit.

At code 00 the tap cannot keep 0.15 V at 11 mV with any useful Rf2, since the tap voltage is at most the gain of 14.1 times the drop (0.155 V). The fixed tap sits at 10.8 times the drop, 0.118 V at 11 mV, where the servo would also have to sink 106 uA. Code 00 holds the DC from about 15 mV upward.

The fixed tap has since been replaced by a tap chosen by the gain code, with the servo's input transconductance scaled to hold the corner ("Servo tap and gain at every gain code").

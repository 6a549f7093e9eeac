Servo tap of gain code 11 at the fast corner
============================================

With the code 11 tap at 26 units (13 times the drop, Rf2 of 54 units) the
servo_range bench at fast held V_bq within 5 mV of its 25 mA value only up
to 46.6 mV. The servo needs (40 x drop - vcm)/Rf2, which is 90 uA at 47 mV
and vcm 0.66 V, 83 % of the fast corner's 108 uA limit. There the
voltage-to-current pair compresses, and V_bq rose by 0.3 mV per mV of drop
above 40 mV on top of its steady 0.2 mV per mV.

The tap moved to 22 units (11 times the drop, Rf2 of 58 units), which needs
84 uA at 47 mV, and R1C was lengthened from 1481 to 1905 um to hold the
corner. The fast corner then held up to 47.9 mV. The tap is 0.12 V at 11 mV,
where the sink carries only about 15 uA.

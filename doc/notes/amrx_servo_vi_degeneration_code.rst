Servo corner held by the voltage-to-current degeneration
=========================================================

The first way to hold the servo's corner as Rf2 grows with the gain code was
to add rppd segments to R3, the degeneration of the voltage-to-current pair
M15 and M16, shorted by NMOS switches at the lower codes. With the taps at
61, 43 and 30 units the dc sweep of the chain at code 11 and tt held V_bq
only up to 42.9 mV (89.9 uA into the tap), then V_bq rose to 31 mV at
44.9 mV and 149 mV at 46.9 mV. The integrator output a2 had climbed to
0.83 V and then 1.0 V against a1 at 0.36 V: at a fixed current the weaker
pair needs 2.6 times the integrator swing of code 01, and the integrator
saturates before the current limit is reached.

The gain now scales in the integrator's input degeneration R1 instead, which
leaves the integrator swing at a given current as it is at code 01
("Servo tap and gain at every gain code").

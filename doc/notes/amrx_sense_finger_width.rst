Wide single-finger devices
==========================

A 40 um PMOS drawn as one finger carried 2.7 uA where the same width in four 10 um fingers carried 71 uA at equal bias, and with the cascode M7 drawn that way M6 was pushed into triode. The sg13_lv models are not usable for fingers much wider than 10 to 15 um, and the NMOS current per micron also grows with finger width (5.4 uA/um at 1 um against 8.4 uA/um at 10 um in the same test bias). Every device in amrx_sense now uses fingers of at most 10 um, and devices that are mirrored share one finger width.

A redraw of the sense amplifier in fingers of 20 to 50 um (M1 and M2 in 6 x
50u, M3 in 3 x 45u, M4L and M4R in 4 x 40u, with ng set to match) was tried
to bring the extracted cell below 120 MOS devices. The sense_loop bench on
the schematic at tt (signoff sim signoff/amrx_sense.toml sense_loop --corner
tt --schematic) then stopped on a loop gain below one at its lowest
frequency. Alone, M3 in 3 x
45u cut the low-frequency loop gain from 52.97 to 21.92 dB, and M4L and M4R
in 4 x 40u cut it to 35.74 dB. A plain ngspice sweep of one sg13_lv_pmos
finger at tt, 1 um long, with V_SG = 0.6 V and V_SD = 1.0 V, gives the
current per micron in the table below.

============== =========== ===========
Finger width   PMOS, 1 um  PMOS, 0.5 um
(um)           (uA/um)     (uA/um)
============== =========== ===========
5              2.68        4.84
10             2.61        4.73
15             2.56        4.61
20             2.18        3.51
25             1.48        2.06
40             0.51        0.57
============== =========== ===========

The NMOS current per micron rises from 7.75 to 9.87 uA/um between 10 and
40 um fingers at 2 um length, so a 40 um finger of M4 carries 27 % more
than its 10 um reference diode MB14. The input pair and the mirrors keep
their 10 um and 5 um fingers. Counted finger by finger, the extracted cell
then keeps more than 230 MOS devices even with every switch and every
unmirrored device merged.

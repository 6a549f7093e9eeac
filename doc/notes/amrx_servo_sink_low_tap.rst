Servo sink at the low tap of gain code 00
=========================================

At code 00 the output is 14.1 times the drop, so the servo sinks current at
every PA current and its tap stands at 0.14 V (tt) to 0.16 V (fast) at
15 mA. There the sink cascode M36 has 46 mV across it and M35 94 mV
(operating point of the ac bench at tt, code 00, 15 mA), the stack's output
conductance is about 33 uS, and the gain rises to 38.02 dB at tt and
38.47 dB at fast, against 36.9 and 36.7 dB at 35 mA. Three changes were
tried with the ac bench at code 00, 15 and 35 mA.

===  ===================================  ======  ================  ==================  =======
No.  Change                               Corner  Gain 15, 35 mA    f_lower 15, 35 mA   Verdict
===  ===================================  ======  ================  ==================  =======
1    M36, M37, M38 and R8 removed, M35    tt      39.34, 38.56 dB   118.5, 152.3 kHz    dropped
     drives the output alone              fast    39.36, 38.47 dB   118.6, 149.1 kHz
2    R8 at 77 um, 40 mV for M35           tt      38.02, 36.91 dB   79.8, 109.5 kHz     dropped
                                          fast    38.12, 36.74 dB   85.6, 115.8 kHz
3    code 00 gain tap at g00m (6 units,   tt      37.86, 36.40 dB   102.3, 114.3 kHz    dropped
     36.5 dB by ratio)                    slow    37.55, 36.51 dB   92.8, 103.4 kHz
                                          fast    38.41, 36.22 dB   106.7, 120.8 kHz
===  ===================================  ======  ================  ==================  =======

M35 alone (attempt 1) is 1260u/2u and still has a large drain conductance
(11.8 uS at 15 uA), so the gain moves at every PA current. Less voltage for
M35 (attempt 2) shifts the headroom to M36, but M35 then leaves saturation,
the sink's mirror gain falls and the lower corner drops to 80 kHz at 15 mA.
Moving the gain tap (attempt 3) lowers the servo tap with it, so the spread
grows and fast at 15 mA stays above 38 dB. The cascode and R8 are kept as
they were, and code 00 at 15 mA stays 1.0 to 1.5 dB above 37 dB.

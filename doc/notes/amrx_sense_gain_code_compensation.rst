Sense pole at the high gain codes
=================================

With fixed Miller capacitors (0.556 pF from gp and from gn to out) the sense
loop's crossover is GBW over the noise gain, so it fell with the gain code: at
slow the sense bench gave 12.3, 8.9, 6.3 and 4.4 MHz for codes 00 to 11. The ac
bench at slow then gave 2.81 MHz at code 11 against the 4 MHz of the row
bandwidth_gain_codes. Part of that miss is the bench's operating point. At code
11 at slow, Newton iteration, gmin stepping and source stepping all fail on the
chain, and the transient fallback ends at V_bq = -133 mV with the servo still
moving (op drift 55 mV). A 60 us transient from that point settles at 1.5 mV,
and with its last point as a full nodeset Newton converges at once. From that
point the same deck gave 4.60 MHz at 46.08 dB, so the fixed compensation left
0.6 MHz of margin at code 11.

Each Miller capacitor is now a fixed 0.28 pF part (CC1, CC2) and two switched
segments. The 0.16 pF segment (CC1A, CC2A) is switched out by gain_trim1 at
codes 10 and 11, and the 0.115 pF segment (CC1B, CC2B) by sel11 at code 11.
Codes 10 and 11 keep 0.71 and 0.50 of the capacitance, close to 20/28.2 and
20/39.8, and codes 00 and 01 keep 0.556 pF within 0.1 fF. The switches are
transmission gates in series on the gp and gn side, whose swing is a few
millivolts, so their resistance and its nonlinearity only add a zero above the
crossover. gp and gn sit near mid-rail (0.50 to 0.59 V at slow), where a 2 um
NMOS alone has 475 kohm and a 2u/4u gate still 27 kohm. The gates are 10u NMOS
and 20u PMOS, 4.8 kohm at 0.55 V at slow, which puts the zero of the larger
segment near 200 MHz.

An idle segment has no DC path of its own. In the first cut its node was held
only by the leakage of its open gate, and the operating point at code 10 at slow
failed altogether (transient fallback stopped on a too-small time step). A
minimum NMOS now ties each idle segment to out, where it adds no load.

The table below gives the sense loop's crossover and phase margin in the sense
bench (`signoff sim signoff/amrx.toml sense`, schematic sense amplifier,
extracted biquad), with the fixed capacitors and with the switched segments.

====  ======  =================  =================
Code  Corner  Fixed (MHz, deg)   Switched (MHz, deg)
====  ======  =================  =================
00    tt      16.45, 59.7        16.33, 59.3
01    tt      11.84, 70.4        11.74, 70.1
10    tt      8.41, 77.2         11.48, 72.6
11    tt      5.96, 81.9         11.21, 75.0
00    slow    12.34, 60.9        12.27, 61.5
01    slow    8.86, 70.5         8.80, 71.1
10    slow    6.28, 77.0         8.57, 72.9
11    slow    4.44, 81.6         8.34, 74.6
00    fast    20.04, 56.7        19.85, 56.2
01    fast    14.56, 68.7        14.40, 68.3
10    fast    10.38, 76.4        14.10, 71.4
11    fast    7.35, 81.6         13.69, 74.0
====  ======  =================  =================

The chain figures with the switched segments are given in the next table, from
`signoff sim signoff/amrx.toml ac --corner slow`, `ac --corner fast --at
gain_code=0,1,2,3` and `loops --at gain_code=0,1,2,3` (schematic sense
amplifier, servo, bias and slicer, extracted biquad, 25 mA).

====  ===============  ================  ============================
Code  f_upper at slow  Attenuation at    pm_sense in loops (deg),
      (MHz)            fast (dB)         tt / slow / fast
====  ===============  ================  ============================
00    7.21             55.7              52.5 / 53.1 / 50.3
01    6.15             57.9              59.5 / 60.6 / 57.7
10    5.69             57.6              59.3 / 59.9 / 58.4
11    6.11 (settled)   57.2              59.4 / 57.7 (settled) / 59.3
====  ===============  ================  ============================

The switch junctions add capacitance at gp and gn, so the default code moves
slightly. At slow, code 01 keeps 40.055 dB, its upper corner falls from 6.18 to
6.15 MHz and its attenuation at 80 MHz rises from 69.1 to 69.5 dB. Code 00 keeps
every segment, as code 01 does, and has the lowest phase margin, 50.3 degrees
in loops at fast.

At code 11 at slow the ac and loops benches still take their point from the
transient fallback, which is no DC solution (op drift 49.5 mV in ac, 84.5 mV in
loops). The ac bench then reads 8.98 MHz and the loops bench 56.3 degrees of
sense margin and 14 degrees of servo margin, both from that wrong point. The
figures marked settled come from the same decks started from a full nodeset
taken at the end of a 60 us transient (op drift below 0.01 mV): 6.11 MHz at
46.10 dB, and 57.7 degrees of sense margin with 85.1 degrees of servo margin.
The op_point rows judge the default code only, so this stays unmet in the rows
at code 11 until the chain's point converges there.

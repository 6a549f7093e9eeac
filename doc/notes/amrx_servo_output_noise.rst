Servo output noise at the top of the PA range
=============================================

The noise row is judged at 25 mA, where the worst figure was 27.75 uVrms
(slow, 85 C). At 35 mA the same corner gave 30.46 uVrms against 30 uVrms.
The bench could not find that point itself ("Operating point of the noise
bench over the PA range"), so the figure comes from the same deck with its
point taken from a 200 us transient of the chain, from which a 5 us
transient moved V_bq by 8e-6 mV.

The .noise run lists each device's share of the output noise from 100 kHz
to 4 MHz. The table below gives the largest shares in uV2, referred to the
ammeter drop, at slow and 85 C (commit 68c3d38, schematic blocks, extracted
biquad). The last column is the servo of section 1 (commit 0b8579f), with
R31, R32 and their devices in the mirror's row.

=========================  ========  ========  ========  ==========
Device                     15 mA     25 mA     35 mA     35 mA, now
=========================  ========  ========  ========  ==========
servo, all devices         311       409       566       450
M31, M32, output mirror    27        81        165       61
M19 to M24, fold mirrors   171       206       255       251
R3                         29        33        35        35
sense amplifier            339       340       342       342
total                      672       770       928       810
total, uVrms               25.92     27.75     30.46     28.46
=========================  ========  ========  ========  ==========

The servo's share grows with the PA current, and the sense amplifier's does
not. The servo's output stage copies the current difference of the
voltage-to-current stage into the tap through the 10x mirror M31 and M32,
so every noise current ahead of M32 reaches the tap ten times larger and
works into Rf2 (25 units at code 01). At 35 mA the servo sources its
largest current of the three, and M31 and the fold mirror on the I_A side
(M21, M22, M23), whose currents rise with it, set the excess. M31 alone
grew sixfold from 15 to 35 mA.

1 Fix
-----

M31 and M32 now have rppd sources, R31 of 15 um and ten such units in
parallel for R32, so the 10x ratio is held by the resistors as well. A
resistor with a drop V_R adds 4kT I/V_R where the weakly inverted device
gave about 2qI, and the device's own noise falls by (1 + gm R)2. The cascode
M33 and its replica are unchanged, so the drop comes out of M32's own
headroom and not out of the servo's output range. At slow, 85 C and 35 mA
R31 drops 53 mV, and M32 keeps 0.229 V between source and drain.

R31 is as long as the servo_range row at fast and code 11 allows. There the
servo sources about 84 uA at 47 mV ("Servo tap of gain code 11 at the fast
corner"), and M33's gate follows the quiescent replica, not the current, so
M32 has the least room of any point. The attempts are listed in the table
below, with the noise bench's figure at slow, 85 C and 35 mA and the held
range from `signoff sim signoff/amrx.toml servo_range --corner fast --at
gain_code=3`. Attempts 2 and 3 were scratch runs of the servo_range deck
only.

===  ==========================================  ==========  ===========  =======
No.  Change                                      Noise       Held range   Verdict
===  ==========================================  ==========  ===========  =======
1    R31 30 um, R22 and R23 of 40 um under M22   26.35 uV    44.27 mV     dropped
     and M23 (commit 9928f22)
2    R22 and R23 of 40 um alone                  not run     46.9 mV      dropped
3    R31 15 um, R22 and R23 of 20 um             not run     46.9 mV      dropped
4    R31 15 um                                   28.46 uV    47.75 mV     kept
5    5x output mirror, tail, fold mirrors and    26.14 uV    47.75 mV     dropped
     M15, M16 doubled, R3 halved
===  ==========================================  ==========  ===========  =======

In attempt 1 R32 dropped 0.155 V at 46 mV and left M32 0.046 V between
source and drain. A degenerated fold mirror (attempts 2 and 3) cost that
point about 1 mV of range even with R31 short or absent. Attempt 5 keeps
the limit, about N times twice the tail, and halves the noise power that
the mirror brings to the tap, which goes with the ratio N at a fixed limit. It held
every row that was run (ac at slow, codes 00 and 11, 15 and 35 mA; loops at
fast; startup at slow; servo at tt; servo_range at fast), but the
servo_range sweep at slow lost its point at codes 01, 10 and 11, at code 01
near 38 mV, where the tap stands near 0.55 V and the tap gate's resistance
peaks ("Servo tap and gain at every gain code"). With gmin steps of 2 in
that deck codes 10 and 11 still failed. The 5x mirror is the stronger fix,
once the chain's benches find their points on it.

2 Results
---------

The noise bench gave the figures below in uVrms, before on commit 68c3d38
and now on commit 0b8579f (`signoff sim signoff/amrx.toml noise --corner
CORNER --at temp=-20,27,85 --at ipa_ma=15,25,35` at tt and slow, schematic
blocks, extracted biquad). The slow figure before at 85 C and 35 mA is the
one from the transient point of the first section, since the bench found
no point there.

======  ======  =============  =============  =============
Corner  Temp    15 mA          25 mA          35 mA
======  ======  =============  =============  =============
tt      -20 C   22.54, 22.52   22.35, 22.22   22.97, 22.44
tt      27 C    23.87, 23.79   24.07, 23.70   25.50, 24.50
tt      85 C    25.62, 25.36   26.62, 25.78   28.33, 26.72
slow    -20 C   22.62, 22.61   22.13, 21.94   24.67, 23.82
slow    27 C    23.97, 23.90   24.69, 24.15   27.62, 26.27
slow    85 C    25.92, 25.65   27.75, 26.70   30.46, 28.46
======  ======  =============  =============  =============

The worst point keeps 1.54 uVrms below the limit. The other rows of the
servo were run once on commit 0b8579f, schematic blocks and extracted
biquad, and hold as the table below shows.

===================================  =================================  =================================
Run                                  Figure now                         Figure before
===================================  =================================  =================================
servo at tt, 20 seeds                boost onset 140.6 mV               140.6 mV
servo_range at slow, four codes      8.09 to at least 51.92 mV          8.1 to at least 51.9 mV
servo_range at fast, code 11         up to 47.75 mV                     up to 47.97 mV
ac at slow, code 00, 15 and 35 mA    37.79, 37.00 dB; 93.1, 104.4 kHz   37.79, 37.00 dB; 93.1, 104.6 kHz
ac at slow, code 11, 15 and 35 mA    46.16, 45.84 dB; 110.3, 109.3 kHz  46.14, 45.81 dB; 110.4, 108.4 kHz
ac at slow, code 11, upper corner    5.87 MHz                           5.80 MHz
loops at fast, sense, servo, CMFB    55.0, 83.6, 81.1 deg               54.3, 83.8, 81.1 deg
startup at slow, 1 and 100 us ramps  0.66 us, 0                         0.67 us, 0
===================================  =================================  =================================

The figures before are those of the datasheet and, for the ac and
servo_range rows at slow, of "Servo tap and gain at every gain code".

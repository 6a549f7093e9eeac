Servo limit cycle at its current limit
======================================

1 What was seen
---------------

With the PA off the servo rests at its current limit, the sense output at its
lower limit and V_bq near -1 V. The carrier bench reads the move of V_bq
between its operating point and the transient at 1.0 to 1.2 us. The runs in
the table below are ``signoff sim signoff/amrx.toml carrier --corner C`` at
commit ad75153 (schematic servo, slicer and bias, extracted biquad and sense
amplifier).

======  ===========  ==============
Corner  op_drift_mv  first_bit_us
======  ===========  ==============
tt      0            3.5
slow    0.05         4.5
fast    2.52         2.5
======  ===========  ==============

The operating point is no resting state at any corner. The decks below are
plain ngspice runs built from the header and cells.spice of the fast run
above, with the model sections of each corner, no PA current, ``op`` and
then 6 us of transient at reltol 1e-3. The integrating nodes leave their
point after the time given and run a relaxation cycle of about 1.8 us.

======  =========  ==========  ======================  ======================
Corner  Leaves at  V_bq at op  a1 over 1 to 6 us       a2 over 1 to 6 us
======  =========  ==========  ======================  ======================
tt      3.5 us     -1.047 V    0.798 to 0.956 V        0.352 to 0.586 V
slow    1.0 us     -1.024 V    0.612 to 0.866 V        0.232 to 0.461 V
fast    0.6 us     -0.936 V    0.598 to 1.042 V        0.302 to 0.720 V
======  =========  ==========  ======================  ======================

The tt and slow corners pass their row only because the bench reads V_bq
before the cycle has grown.

2 Cause
-------

At the limit the slew boost and the anti-windup fight at both integrating
nodes. Zero-volt probes in the same decks gave the operating-point currents
of the table below. The boost carries 3.8 to 8.0 uA there, not the 4 uA ceiling
that the anti-windup's 6 uA was sized against, so the two are within a few
percent of each other. The input pair is fully steered and the tail carries
at most 0.11 uA.

======  ==============  ==============  ==============  ==============
Corner  boost into a1   MAV2 out of a1  MAW2 into a2    boost out of a2
======  ==============  ==============  ==============  ==============
tt      5.18 uA         5.12 uA         6.03 uA         5.93 uA
slow    3.76 uA         3.77 uA         4.16 uA         4.08 uA
fast    6.14 uA         6.01 uA         8.13 uA         8.01 uA
======  ==============  ==============  ==============  ==============

The anti-windup loop (a2 - a1, M15, qa, MSA2 and MSB2, sat2, MAW2 and MAV2)
is then a linear loop, and it is unstable. Its loop gain was taken by .ac
with a series source between qa and the gate of MSA2, the diode side driving
the gate, so the break is exact below a few MHz. The common-mode loop was
opened the same way at the gate of M13.

======  ===============  ==========================  ===================
Corner  Anti-windup, DC  Phase -180 deg at           Common-mode loop
======  ===============  ==========================  ===================
tt      33.3 dB          282 kHz, gain 17.8 dB       -56.1 dB at 1 kHz
slow    27.5 dB          112 kHz, gain 31.8 dB       -66.2 dB at 1 kHz
fast    46.6 dB          251 kHz, gain 32.6 dB       -71.6 dB at 1 kHz
======  ===============  ==========================  ===================

The anti-windup loop has three poles below its crossover: the integrator,
which MAV2 loads at 30 to 50 kHz because its source is a1, the diode node
qa at about 250 kHz (M19, M21 and MSA2 at the 0.25 uA trip current), and the
detector output sat2 near 1 MHz. The detector alone gives 36 to 39 dB, so
the loop is far too fast for the qa pole.

The common-mode loop is inert at the limit, because MAV2 holds a1 as a
follower at sat2 plus its gate voltage and the tail current only reaches a1.
MAV2 pulls a1 by an amount that sat2 sets, while MAW2 pushes the full
current of MAP2 into a2 until MAP2 leaves saturation, so in the transition
the anti-windup injects common-mode current that nothing removes. A single
node carries 4 pF to ground against about 30 pF differentially, so the cycle
is mostly common mode. With the common mode held by an ideal source
(diagnosis only), a1 still moved 1.029 to 1.111 V at fast, so the
differential loop alone is unstable too.

3 Attempts
----------

Each attempt edited the servo in the decks of section 1. A rest was judged
by a 0.5 uA, 100 ns current pulse into a2 at 0.5 us and the peak-to-peak of
a2 - a1 from 9 to 12 us.

===  ========================================  ==============================================
No.  Change                                    Result
===  ========================================  ==============================================
1    0.12 pF cap_cmim from sat1, sat2 to vdd   fast: cycle as before (a1 0.656 to 1.108 V)
2    0.02 pF cap_cmim from sat1 to qb, sat2    fast: cycle as before (a1 0.583 to 1.066 V)
     to qa
3    C2, C3 at 8 pF                            fast: cycle (a1 0.712 to 1.153 V)
4    cap_cmim feedforward a1 to sat1, a2 to    rests for 6 us without a pulse at tt and fast
     sat2 of 0.5, 1 and 2 pF                   (2 pF at slow too); with the pulse the 2 pF
                                               version grows at every corner (237, 101 and
                                               305 mV at fast, slow and tt)
5    MSB1, MSB2 at W 0.15 um, L 1.2 um         loop DC gain 33.3 to 44.8 dB, phase -180 deg
                                               at 71 to 282 kHz with 24 to 33 dB: unstable
6    PMOS diodes MSD1, MSD2 (W 0.5 um, L 4     rests at every corner: loop phase margin 92.1,
     um) at sat1, sat2, MAW copies them 1:1    102.0 and 80.7 deg (tt, slow, fast), a2 - a1
     (W 0.5 um, L 4 um), MSK1, MSK2 (W 20      0.25, 0.09 and 0.45 mV p-p; carrier, servo,
     um, L 0.5 um, ng=2) from vdd to q1, q2    step slow and loops fast met; model at slow
     turn the held side's boost off, MAP 1     fails, the biquad deck's DC sweep stops at
     uA, MAN 0.5 uA, MAV W 0.5 um, L 8 um      vin = 0.506 V (trouble at xbias.n1)
===  ========================================  ==============================================

4 Status
--------

The servo is unchanged and op_point_carrier stays open at fast. Attempt 6
removes the limit cycle, but with MSK in place the biquad deck of ``signoff
sim signoff/amrx.toml model --corner slow`` (schematic servo) falls to the
transient fallback at its first point and its DC sweep fails 18 mV below
vcm, so no model row gets a figure. The same deck converges without MSK, at
every MSK size tried (W 4 to 20 um, L 0.5 to 1 um). A cause not yet checked
is the common mode of a1 and a2: if it falls, both detectors trip, both
boosts are turned off and the common mode returns, which may leave no DC
solution.

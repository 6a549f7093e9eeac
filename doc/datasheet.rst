===============================================================================
datasheet.rst        amrx ammeter backscatter receiver, IHP SG13G2
===============================================================================

1 Description
=============

amrx is a DC-coupled receiver for the load-modulation backscatter of a neural
implant, placed in the head-worn reader that powers the implant through a
class E/Fodd PA. It senses the PA's ground-return current as the drop across
a 1 ohm rsil ammeter, amplifies the 0.5 mV steps of the implant's 2 Mb/s
Miller-coded data by 40 dB, rejects the 80 MHz ripple of the carrier, and
delivers the sliced baseband as 1.2 V logic.

The PA's DC current is removed by a Gm-C integrator servo that feeds a
current into a tap of the sense amplifier's feedback string, not by a
coupling capacitor. The chain therefore has no long time constant to
recharge, and it delivers correct bits within a few microseconds of
carrier-on or of a 10 mA load step.

The block diagram shows the five blocks and the ammeter.

::

    amm_p ─┬─ rsil 1 ohm ─ amm_n
           │
           └─► amrx_sense ──► amrx_biquad ──────────────┬──► amrx_slicer ──► rx_out
                 ▲ Rf tap       (Gm-C, two CMFB)         │
                 └──── amrx_servo (Gm-C integrator) ◄────┘
           amrx_bias: bias currents to every block, vcm = vdd/2

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Function
   * - amrx_sense
     - PMOS-input folded-cascode amplifier with rppd feedback, gain 20 at
       the default code, Miller capacitance switched with the gain code,
       servo tap on the feedback string chosen by the gain code
   * - amrx_biquad
     - fully differential two-integrator Gm-C lowpass of source-degenerated
       transconductors on cap_cmim, one CMFB loop per integrator, f0 trim
       by switched capacitor segments; drawn in Magic and extracted
   * - amrx_servo
     - Gm-C integrator on a floating cap_cmim with a class-AB output into
       the tap, input degeneration that grows with the gain code, slew boost
       beyond a dead zone set by its own Vgs/R reference, and an anti-windup
       clamp; sets the 100 kHz lower corner
   * - amrx_slicer
     - cascoded preamplifier with a gain of about 10 ahead of a
       positive-feedback hysteresis stage, CMOS output
   * - amrx_bias
     - constant-gm core with start-up, cascoded current outputs and a
       filtered vdd/2 reference

2 Pins
======

The pins of amrx are given in the following table. The trim pins are static
and must be tied to vdd (1) or vss (0). They have no pull, and a pin left
near mid-rail can select one code's servo tap and another code's servo
degeneration. A change of gain code moves the servo's tap, so the chain then
recovers as from a load step.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - receiver ground, joined to amm_n at one point
   * - amm_p
     - input
     - hot end of the ammeter, the PA's ground return
   * - amm_n
     - input
     - cold end of the ammeter, sensed separately
   * - rx_out
     - output
     - sliced Miller baseband, CMOS levels, up to 50 fF of load
   * - gain_trim1, gain_trim0
     - static input
     - chain gain code, default 01
   * - fc_trim1, fc_trim0
     - static input
     - f0 code of both integrators, default 01

The codes select the following nominal settings.

.. list-table::
   :header-rows: 1

   * - Code
     - gain_trim: chain gain
     - gain_trim: DC held by the servo
     - fc_trim: f0 step, schematic
     - fc_trim: f0 step, extracted
   * - 00
     - 37 dB
     - from about 15 mV of ammeter drop
     - -14.7 %
     - -7.8 %
   * - 01
     - 40 dB (default)
     - about 12 to 40 mV
     - 0 (default)
     - 0 (default)
   * - 10
     - 43 dB
     - up to about 33 mV
     - +15.5 %
     - +9.0 %
   * - 11
     - 46 dB
     - up to about 24 mV
     - +30.0 %
     - +15.2 %

The gain steps and the DC range of each gain code come from the ac bench at
tt on the schematic (doc/notes/amrx_sense_trim_servo_range.rst). The fc steps
come from the ac bench at tt on the schematic biquad (doc/notes/amrx_biquad_fc_trim.rst)
and from the tune bench on the extracted biquad
(doc/notes/amrx_biquad_trim_bottom_plate.rst).

3 Operating conditions
======================

Every figure of this datasheet holds over the conditions of the following
table unless its row says otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - PA DC current through the ammeter
     - 15 mA
     - 25 mA
     - 35 mA
   * - Data step across the ammeter
     - 
     - 0.5 mV
     - 
   * - Carrier ripple, 80 MHz, in the PA current
     - 
     - 2 mA
     - 
   * - Load on rx_out
     - 
     - 
     - 50 fF

The sign-off corners are tt (tt, 1.20 V, 27 C, typical passives), slow (ss,
1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Five
crossings of these ranges were run outside CI (doc/crossings.rst).

4 Electrical characteristics
============================

The figures below come from the `signoff run` of signoff/amrx.toml in one
run of .ci/run on a fresh clone of commit 88bc169 with an empty HOME, on 21
December 2026 (the CI run). In that run the biquad core is the extracted
layout (capacitance only), and the sense amplifier, servo, slicer and bias
are schematics with junction areas and estimated wire loads. The view column
says which: extracted marks a bench that holds the extracted biquad,
schematic a block simulated alone from its schematic, and model the
real-number model with parameters fitted in the same run. The sense bench
holds the sense amplifier with the extracted biquad as its load and the servo
replaced by a sink, and the slicer bench holds the slicer alone. Every figure
is at the default trim codes and 25 mA unless the conditions say otherwise. Typical is the tt
corner, and worst is the worst of tt, slow and fast, with the corner named.

The rows of the specification are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 20 12 10 20 12

   * - Parameter
     - Conditions
     - Limit
     - Typical
     - Worst
     - View
   * - Bit errors in one PRBS-7 sequence (127 bits)
     - 0.5 mV steps, 80 MHz ripple
     - 0
     - 0
     - 0 (every corner)
     - extracted
   * - Bit errors with the worst of 20 mismatch seeds
     - tt, two samples of 20 seeds
     - 0
     - 0
     - 0 (both samples)
     - extracted
   * - First correct bit after a 10 mA PA step
     - up and down, worse of the two
     - at most 15 us
     - 2.0 us
     - 3.5 us (fast)
     - extracted
   * - Passband gain at 1 MHz
     - PA 15, 25 and 35 mA
     - 37 to 43 dB
     - 39.93 dB
     - 39.60 dB (fast, 35 mA), 40.26 dB (slow, 15 mA)
     - extracted
   * - Upper -3 dB corner
     - 
     - at least 4 MHz
     - 7.10 MHz
     - 5.92 MHz (slow)
     - extracted
   * - Upper -3 dB corner, stretch
     - 
     - at least 6 MHz
     - 7.10 MHz
     - 5.92 MHz (slow), missed
     - extracted
   * - Attenuation at 80 MHz below the passband
     - 
     - at least 40 dB
     - 63.4 dB
     - 58.5 dB (fast)
     - extracted
   * - Input-referred noise, 100 kHz to 4 MHz
     - tt and slow, -20, 27 and 85 C
     - at most 30 uVrms
     - 21.1 uVrms
     - 24.7 uVrms (slow, 85 C)
     - extracted
   * - Supply current
     - tt, mean over the ber record
     - at most 2.2 mA
     - 1.14 mA
     - not a row at slow and fast
     - extracted
   * - Phase margin, sense loop in the chain
     - 
     - at least 45 deg
     - 59.5 deg
     - 57.7 deg (fast)
     - extracted
   * - Phase margin, CMFB loops in the chain
     - worse of the two
     - at least 45 deg
     - 72.7 deg
     - 72.3 deg (fast)
     - extracted
   * - Phase margin, CMFB loops, biquad alone
     - real loads
     - at least 45 deg
     - 82.8 deg
     - 81.8 deg (slow)
     - extracted
   * - Phase margin, servo loop
     - 
     - at least 45 deg
     - 83.4 deg
     - 83.3 deg (slow)
     - extracted
   * - Bias start-up
     - supply ramp of 1 and 100 us
     - at most 10 us
     - 1.04 us
     - 6.92 us (slow, 1 us ramp)
     - extracted
   * - Model against transistors, gain at 1 MHz
     - same corner
     - at most 1 dB
     - 0.43 dB
     - 0.45 dB (fast)
     - model
   * - Bit errors in 10,000 bits at 0.3 mV, stretch
     - noise injected, seed 1
     - 0
     - 0
     - 0 (every corner)
     - model

The project's own rows are given in the following table. They hold the
design to its budgets and show that each bench's operating point is a DC
solution.

.. list-table::
   :header-rows: 1
   :widths: 26 20 12 10 20 12

   * - Parameter
     - Conditions
     - Limit
     - Typical
     - Worst
     - View
   * - Lower -3 dB corner
     - PA 25 mA (15 and 35 mA printed)
     - 70 to 140 kHz
     - 112.8 kHz
     - 94.2 kHz (slow, 15 mA), 117.4 kHz (fast, 25 mA)
     - extracted
   * - First correct bit after carrier-on
     - 0 to 25 mA, servo from its limit
     - at most 15 us
     - 0.5 us
     - 3.5 us (slow)
     - extracted
   * - Noise at the slicer input, 1 kHz to 50 MHz
     - printed, no limit
     - 
     - 2.61 mVrms
     - 2.96 mVrms (fast)
     - extracted
   * - Sense loop gain at 1 kHz
     - servo replaced by a sink
     - at least 40 dB
     - 53.4 dB
     - 45.4 dB (fast)
     - extracted
   * - Sense loop phase margin, alone
     - every gain code
     - at least 45 deg
     - 70.1 deg
     - 56.2 deg (fast, code 00)
     - extracted
   * - Sense loop phase margin in the chain
     - every gain code
     - at least 45 deg
     - 59.5 deg
     - 50.3 deg (fast, code 00); no point at code 11 slow, open
     - extracted
   * - Output rise per current sunk from the tap
     - 
     - at least 3.5 kohm
     - 4.69 kohm
     - 4.26 kohm (fast)
     - extracted
   * - Upper corner at every gain code
     - slow
     - at least 4 MHz
     - 
     - 5.43 MHz (code 10); no point at code 11, open
     - extracted
   * - V_bq drift from each bench's point
     - ac, noise, loops, ber, step, carrier
     - at most 1 mV
     - 0.05 mV
     - 0.11 mV (fast, ber and step); no point at code 11 slow (ac, loops), open
     - extracted
   * - Slicer worse trip from zero
     - alone, 40 mismatch seeds
     - at most 4.5 mV
     - 
     - 2.76 mV (worst seed)
     - schematic
   * - Slicer hysteresis
     - alone, 40 mismatch seeds
     - at least 1 mV
     - 
     - 1.73 mV (smallest)
     - schematic
   * - Slicer delay
     - -20 to +20 mV steps, 50 fF
     - at most 30 ns
     - 15.4 ns
     - 18.5 ns (slow)
     - schematic
   * - Slicer output edges, slow ramp with ripple
     - 2 mV of 80 MHz ripple
     - 2
     - 2
     - 2 (every corner)
     - schematic
   * - Slicer supply current
     - tt, bias input excluded
     - at most 150 uA
     - 78.2 uA
     - 
     - schematic
   * - Model bit errors in 10,000 bits at 0.5 mV
     - noise injected, seed 1
     - 0
     - 0
     - 0 (every corner)
     - model
   * - Model first correct bit after a 10 mA step
     - 
     - at most 15 us
     - 2.5 us
     - 2.5 us (every corner)
     - model
   * - Biquad f0 after the corner search
     - from f0 at tt, code 01
     - at most 10 %
     - 0 %
     - 9.1 % (fast)
     - extracted

5 Decision margin over mismatch
===============================

The mismatch bench draws 20 seeds for each of two samples at tt, finds each
seed's DC point, and sweeps a probe in series with the slicer's positive
input up and down to find both trip points against the servo's residual
V_bq. The seed with the largest trip distance, max(V_up - V_bq, V_bq -
V_down), then runs the ber transient. The decision margin is the smallest
level of the 0.5 mV pattern at the slicer input over the decoder's sampling
instants of that transient, less the trip distance. The CI run gave the
following figures (extracted biquad, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Sample
     - Seeds
     - Worst seed
     - Trip distance
     - Decision margin
     - Bit errors
   * - 1
     - 1 to 20
     - 5
     - 3.45 mV
     - 9.31 mV
     - 0
   * - 2
     - 21 to 40
     - 31
     - 2.55 mV
     - 10.11 mV
     - 0

6 Supply current
================

The supply current is the mean of i(vdd) over the ber record, with the PA
at 25 mA, the ripple and the data pattern. It was 1.14 mA at tt, 0.74 mA
at slow and 1.68 mA at fast in the CI run (extracted biquad, other blocks
schematic). The specification bounds it at 2.2 mA at the typical corner. The
slicer alone draws 78.2 uA at tt, its bias input excluded.

7 Model
=======

The real-number model (model/, doc/notes/model_structure.rst) runs the chain
at a fixed 1 ns step in Icarus. The model bench simulates each block alone at
the corner of its run, fits the model's parameters, and compares the model's
gain at 1 MHz with the transistor chain's .ac in the same run
(doc/notes/bench_model_fits.rst). The transistors are silent in a
transient, so the noise of the model's long records is an estimate: seeded
Gaussian samples sized from the .noise densities of the sense amplifier and
the biquad at 1 MHz. The following table gives the model's figures from the CI
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Chain gain at 1 MHz, transistors (extracted)
     - 39.93 dB
     - 40.05 dB
     - 39.73 dB
   * - Model gain at 1 MHz
     - 39.50 dB
     - 39.66 dB
     - 39.28 dB
   * - Gain error (limit 1 dB)
     - 0.43 dB
     - 0.39 dB
     - 0.45 dB
   * - Bit errors in 10,000 bits at 0.3 mV, noise
     - 0
     - 0
     - 0
   * - Bit errors in 10,000 bits at 0.5 mV, noise
     - 0
     - 0
     - 0
   * - First correct bit after a 10 mA step
     - 2.5 us
     - 2.5 us
     - 2.5 us

At tt the model with noise made 46 errors in 2,000 bits at 0.1 mV, 1 at
0.2 mV and none at 0.3, 0.4 and 0.5 mV (Figure 3).

The model reads about 0.4 dB low at 1 MHz because its servo is a pure
integrator, while the servo's output stage has a pole near 2 MHz that peaks
the chain's gain there.

8 Corner tuning
===============

The tune bench searches the fc_trim codes at each corner for the one that
brings the extracted biquad's f0 closest to its f0 at tt and code 01, which
it simulates again in the same run. f0 is the frequency at which the
biquad's output lags its input by 90 degrees more than at 1 kHz. The CI run
chose the following codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at codes 00 / 01 / 10 / 11
     - Target
     - Code chosen
     - f0 error
   * - tt
     - 5.69 / 6.18 / 6.73 / 7.12 MHz
     - 6.18 MHz
     - 01
     - 0 %
   * - slow
     - 4.76 / 5.19 / 5.69 / 6.04 MHz
     - 6.18 MHz
     - 11
     - -2.2 %
   * - fast
     - 6.74 / 7.27 / 7.88 / 8.28 MHz
     - 6.18 MHz
     - 00
     - +9.1 %

On the extracted biquad the code steps are about half of the schematic's,
because the bottom-plate tracks of a switched-off segment keep part of it in
circuit (doc/notes/amrx_biquad_trim_bottom_plate.rst), so the fast corner
keeps less than 1 % of margin.

9 Area
======

The area of the drawn biquad comes from signoff's run of
signoff/amrx_biquad.toml in the CI run. The other blocks are not drawn. Their
figures are estimates: the sum of their device footprints from their
netlists (`make area`, tools/device_area.py), doubled to allow for spacing
and wiring. The doubling is an assumption, not a measurement.

.. list-table::
   :header-rows: 1

   * - Part
     - Device footprints
     - Area
     - Source
     - Budget
   * - amrx_biquad with its CMFB and capacitors
     - 0.0096 mm2
     - 0.0817 mm2
     - drawn, signoff
     - 0.025 mm2
   * - amrx_servo
     - 0.0239 mm2
     - 0.048 mm2
     - estimate
     - 0.020 mm2
   * - amrx_sense, amrx_slicer, amrx_bias, ammeter
     - 0.0120 mm2
     - 0.024 mm2
     - estimate
     - 0.025 mm2
   * - total
     - 
     - 0.154 mm2
     - drawn and estimate
     - 0.07 mm2

The drawn biquad is about three times its budget, because its device rows
and capacitor arrays were placed for matching and symmetry and have not been
compacted. The servo's 14.4 pF integrating capacitor and its 4 pF of
common-mode compensation account for most of the servo's estimate.

10 Curves
=========

The figures are drawn by tools/plots.py (`make plots`) from the records of
the CI run.

.. figure:: plot_gain.png

   Figure 1. Gain from the ammeter drop to the slicer input at 25 mA and the
   default codes, at tt, slow and fast (ac bench, extracted biquad).

.. figure:: plot_step.png

   Figure 2. V_bq and rx_out around the +10 mA and -10 mA PA steps at tt
   (step bench, extracted biquad).

.. figure:: plot_ber.png

   Figure 3. Bit errors in 2,000 bits against the data step, with the
   estimated noise injected, at tt (model bench, model).

.. figure:: amrx_biquad_layout.png

   Figure 4. Layout of the biquad core, drawn by layout/amrx_biquad.tcl
   (picture from layout/render.py, `make picture`).

11 Open items
=============

Rows and parts that are not met are listed in signoff/pending, which CI
prints. In the CI run they were the following.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Status
   * - Gain code 11 at slow
     - Newton finds no point in the ac and loops benches, so op_point_ac,
       op_point_loops, bandwidth_gain_codes and pm_sense_gain_codes have no
       figure there. A DC point exists; fourteen attempts are recorded in
       doc/notes/amrx_servo_range_code11.rst.
   * - Servo range at codes 00, 10 and 11
     - the DC is held up to about 33 and 24 mV at codes 10 and 11, and from
       about 15 mV at code 00
   * - Stretch upper corner
     - 5.92 MHz at slow against 6 MHz, because of the wiring of the drawn
       biquad and the slicer's input capacitance
   * - Crossings
     - f_lower leaves 70 to 140 kHz at three crossings, the loops bench
       finds no point at ff, -20 C, 1.32 V with bcs passives
       (doc/crossings.rst)
   * - Servo output conductance
     - 5.8 to 8.6 uS at the 15 mA tap, against a 5 uS budget
   * - Biquad area and wiring
     - 0.082 mm2 against 0.025 mm2, and 0.29 to 0.55 pF of wiring on the
       integrator nodes

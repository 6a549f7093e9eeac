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
current into a tap of the sense amplifier's feedback string, chosen by the
gain code, not by a coupling capacitor. The chain therefore has no long time constant to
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
     - PMOS-input folded-cascode amplifier with an 80-unit rppd feedback
       string, gain 14.1 to 40 in four codes (20 at the default code),
       Miller capacitance switched with the gain code, servo tap on the
       string chosen by the gain code, drawn in Magic and extracted
   * - amrx_biquad
     - fully differential two-integrator Gm-C lowpass of source-degenerated
       transconductors on cap_cmim, one CMFB loop per integrator, f0 trim
       by switched capacitor segments whose bottom plates are held at their
       top plates when switched out, drawn in Magic and extracted
   * - amrx_servo
     - Gm-C integrator on a floating cap_cmim with a class-AB output into
       the tap through a 10x mirror with rppd sources, input degeneration that grows with the gain code, slew boost
       beyond a dead zone set by its own Vgs/R reference, an anti-windup
       clamp and a cascoded bias with a start-up follower, setting the
       100 kHz lower corner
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

The gain code sets the sense amplifier's gain on its 80-unit feedback
string. The servo enters the same string at a tap that the code also
chooses, through a transmission gate in series with its high-impedance
output, and the servo's input degeneration grows with the string resistance
above the tap, so the lower corner stays put (Servo tap and gain at every
gain code, section 1). The gain codes select the settings of the following
table.

.. list-table::
   :header-rows: 1

   * - gain_trim
     - Chain gain, nominal
     - Servo tap, units below the output
     - Tap voltage over ammeter drop
     - Ammeter drop held by the servo
   * - 00
     - 37 dB
     - 25
     - 9.7
     - 8.0 to 52.0 mV
   * - 01
     - 40 dB (default)
     - 25
     - 13.75
     - 8.0 to 52.0 mV
   * - 10
     - 43 dB
     - 40
     - 14.1
     - 8.0 to 52.0 mV
   * - 11
     - 46 dB
     - 58
     - 11
     - 8.0 to 52.0 mV, 8.0 to 48.0 mV at fast

The held drop comes from the servo_range bench of the CI run (section 4),
with schematic blocks and the extracted biquad. The bench sweeps the PA
current at each code from 25 mA down and up and gives the lowest and highest
ammeter drop at which V_bq stays within 5 mV of its value at 25 mA. Its sweep
ends at 8 and 52 mV, and every code held the DC over the whole sweep at tt,
slow and fast, except code 11 at fast, which held it up to 48.0 mV. The
specification asks for 11 to 47 mV.

The f0 codes select the steps of the following table.

.. list-table::
   :header-rows: 1

   * - fc_trim
     - f0 step, schematic
     - f0 step, extracted
   * - 00
     - -14.7 %
     - -7.6 %
   * - 01
     - 0 (default)
     - 0 (default)
   * - 10
     - +15.5 %
     - +8.8 %
   * - 11
     - +30.0 %
     - +14.8 %

The schematic steps come from the ac bench at tt on the schematic biquad on
commit edf4b9f (fc trim segments). The extracted steps come from the tune
bench of the CI run at tt (section 8). They are about half as large, because
the wiring adds fixed capacitance and the bottom-plate tracks of a
switched-off segment keep it partly in circuit (fc trim range of the drawn
biquad).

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
crossings of these ranges were run outside CI at gain code 01 on commit
8bd37a9, with the compacted biquad extracted and the sense amplifier, servo,
slicer and bias as schematics (Block benches at the crossings of the
ranges). The sense amplifier's layout and its code 00 segment came later,
and the crossings were not run on them.

4 Electrical characteristics
============================

The figures below come from the `signoff run` of signoff/amrx.toml in one
run of .ci/run on a fresh clone of commit 3c0f413 with an empty HOME and a
copy of the shared specification beside it, on 21 December 2026 (the CI
run). In that run the biquad core is the extracted layout (capacitance
only), and the sense amplifier, servo, slicer and bias are schematics with
junction areas and estimated wire loads. The view column says which:
extracted marks a bench that holds the extracted biquad, schematic a block
simulated alone from its schematic, and model the real-number model with
parameters fitted in the same run. The sense bench holds the sense amplifier
with the extracted biquad as its load and the servo replaced by a sink. The
slicer bench holds the slicer alone, and the servo bench holds the servo
with its bias alone. Every figure is at the default trim codes and 25 mA
unless the conditions say otherwise. Typical is the tt corner, and worst is
the worst of tt, slow and fast, with the corner named.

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
     - 3.0 us (slow and fast)
     - extracted
   * - Passband gain at 1 MHz
     - PA 15, 25 and 35 mA
     - 37 to 43 dB
     - 39.92 dB
     - 39.60 dB (fast, 35 mA), 40.18 dB (slow, 15 mA)
     - extracted
   * - Upper -3 dB corner
     - 
     - at least 4 MHz
     - 7.59 MHz
     - 6.28 MHz (slow)
     - extracted
   * - Upper -3 dB corner, stretch
     - 
     - at least 6 MHz
     - 7.59 MHz
     - 6.28 MHz (slow)
     - extracted
   * - Attenuation at 80 MHz below the passband
     - 
     - at least 40 dB
     - 63.5 dB
     - 58.7 dB (fast)
     - extracted
   * - Input-referred noise, 100 kHz to 4 MHz
     - tt and slow, -20, 27 and 85 C
     - at most 30 uVrms
     - 24.1 uVrms
     - 27.8 uVrms (slow, 85 C)
     - extracted
   * - Supply current
     - tt, mean over the ber record
     - at most 2.2 mA
     - 1.15 mA
     - not a row at slow and fast
     - extracted
   * - Phase margin, sense loop in the chain
     - 
     - at least 45 deg
     - 56.1 deg
     - 54.3 deg (fast)
     - extracted
   * - Phase margin, CMFB loops in the chain
     - worse of the two
     - at least 45 deg
     - 80.8 deg
     - 80.3 deg (slow)
     - extracted
   * - Phase margin, CMFB loops, biquad alone
     - real loads, signoff/amrx_biquad.toml
     - at least 45 deg
     - 82.6 deg
     - 81.8 deg (slow)
     - extracted
   * - Phase margin, servo loop
     - 
     - at least 45 deg
     - 83.7 deg
     - 83.5 deg (slow)
     - extracted
   * - Bias start-up
     - supply ramp of 1 and 100 us
     - at most 10 us
     - 0.06 us (1 us ramp)
     - 0.67 us (slow, 1 us ramp), 0 at every corner with 100 us
     - extracted
   * - Model against transistors, gain at 1 MHz
     - same corner
     - at most 1 dB
     - 0.41 dB
     - 0.44 dB (fast)
     - model
   * - Bit errors in 10,000 bits at 0.3 mV, stretch
     - chain's noise, worst slicer seed, noise seed 1
     - 0
     - 12
     - 48 (fast), missed at every corner
     - model

The phase margins in the chain come from the loops deck, which opens the
CMFB loops in the netlist that signoff supplies, here the extracted biquad
(Loops deck on the extracted biquad). The margin of the biquad alone comes
from the run of signoff/amrx_biquad.toml, with the real servo and slicer as
its loads.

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
     - PA 25 mA
     - 70 to 140 kHz
     - 115.1 kHz
     - 104.5 kHz (slow), 120.9 kHz (fast)
     - extracted
   * - Lower -3 dB corner at every gain code
     - PA 15 and 35 mA
     - 70 to 140 kHz
     - 102.9 to 122.2 kHz
     - 93.1 kHz (slow, code 00, 15 mA), 130.2 kHz (fast, code 11, 15 mA)
     - extracted
   * - Gain at 1 MHz, code 00
     - PA 15 and 35 mA
     - 36 to 38 dB
     - 38.02 dB (15 mA), 36.88 dB (35 mA)
     - 38.47 dB (fast, 15 mA), missed at tt and fast
     - extracted
   * - Gain at 1 MHz, code 01
     - PA 15 and 35 mA
     - 39 to 41 dB
     - 40.10 dB (15 mA), 39.81 dB (35 mA)
     - 39.60 dB (fast, 35 mA)
     - extracted
   * - Gain at 1 MHz, code 10
     - PA 15 and 35 mA
     - 42 to 44 dB
     - 42.99 dB (15 mA), 42.71 dB (35 mA)
     - 42.49 dB (fast, 35 mA)
     - extracted
   * - Gain at 1 MHz, code 11
     - PA 15 and 35 mA
     - 45 to 47 dB
     - 46.18 dB (15 mA), 45.68 dB (35 mA)
     - 45.43 dB (fast, 35 mA)
     - extracted
   * - Lowest ammeter drop held by the servo
     - every gain code, V_bq within 5 mV
     - at most 11 mV
     - 8.08 mV
     - 8.09 mV (slow)
     - extracted
   * - Highest ammeter drop held by the servo
     - every gain code, V_bq within 5 mV
     - at least 47 mV
     - 51.89 mV (code 00)
     - 47.97 mV (fast, code 11)
     - extracted
   * - Bit errors in one PRBS-7 sequence, code 11
     - tt, PA 40 mA
     - 0
     - 0
     - 
     - extracted
   * - Bit errors in one PRBS-7 sequence, code 00
     - tt, PA 12 mA
     - 0
     - 0
     - 
     - extracted
   * - First correct bit after carrier-on
     - 0 to 25 mA, servo from its limit
     - at most 15 us
     - 3.5 us
     - 3.5 us (every corner)
     - extracted
   * - Noise at the slicer input, 1 kHz to 50 MHz
     - printed, no limit
     - 
     - 3.00 mVrms
     - 3.42 mVrms (fast)
     - extracted
   * - Sense loop gain at 1 kHz
     - servo replaced by a sink
     - at least 40 dB
     - 53.0 dB
     - 45.2 dB (fast)
     - extracted
   * - Sense loop phase margin, alone
     - servo replaced by a sink
     - at least 45 deg
     - 66.8 deg
     - 64.6 deg (fast)
     - extracted
   * - Sense loop phase margin, alone, every gain code
     - servo replaced by a sink
     - at least 45 deg
     - 54.8 deg (code 00) to 71.7 deg (code 11)
     - 51.4 deg (fast, code 00)
     - extracted
   * - Sense loop phase margin in the chain, every gain code
     - loops deck with that loop alone
     - at least 45 deg
     - 49.0 deg (code 00) to 58.5 deg (code 11)
     - 46.9 deg (fast, code 00)
     - extracted
   * - Output rise per current sunk from the tap
     - 
     - at least 3.5 kohm
     - 6.18 kohm
     - 5.62 kohm (fast)
     - extracted
   * - Upper corner at every gain code
     - slow
     - at least 4 MHz
     - 
     - 5.80 MHz (code 11)
     - extracted
   * - V_bq drift from each bench's point
     - ac, noise, loops, ber, step, carrier
     - at most 1 mV
     - 0.03 mV (step)
     - 0.17 mV (fast, step)
     - extracted
   * - Slew-boost onset
     - servo alone, worst of 20 mismatch seeds
     - at least 104 mV
     - 140.6 mV
     - 151.6 mV (slow), 143.9 mV (fast), see below
     - schematic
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
     - 1.72 mV (smallest)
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
   * - Model noise over the chain's noise at V_bq
     - 200 us quiet record, 1 kHz to 50 MHz
     - 0.9 to 1.1
     - 0.9996
     - 1.0006 (slow), 0.9992 (fast)
     - model
   * - Model bit errors in 10,000 bits at 0.5 mV
     - chain's noise, worst slicer seed, noise seed 1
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
     - 8.9 % (fast)
     - extracted

The slew-boost onset is the lowest V_bq, with the servo's integrator held at
zero, at which a boost switch carries 1 % of its largest current. Its limit
is 1.3 times the largest data peak at gain code 11 (Slew-boost threshold of
the servo, section 3). The dead zone is set by the servo's own Vgs/R
reference rather than by the constant-gm bias, so it follows neither the
bias current nor the resistor spread. The CI run ran its 20 seeds at tt
only. The row runs them at every corner from commit 2e0b11d, and
`signoff sim signoff/amrx.toml servo` on that commit gave the slow and fast
figures of the table (worst seed 5 at every corner).

Gain code 00 misses its row at 15 mA by 0.02 dB at tt and by 0.47 dB at fast.
Its tap stands at 0.14 to 0.16 V there, where the servo's sink cascode has
under 50 mV, and the sink's output conductance raises the gain (Servo sink
at the low tap of gain code 00). The stretch row at 0.3 mV is missed at every
corner (section 7). Both are open items (section 11).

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
     - 6
     - 3.75 mV
     - 8.46 mV
     - 0
   * - 2
     - 21 to 40
     - 22
     - 3.45 mV
     - 8.65 mV
     - 0

6 Supply current
================

The supply current is the mean of i(vdd) over the ber record, with the PA
at 25 mA, the ripple and the data pattern. It was 1.15 mA at tt, 0.75 mA at
slow and 1.69 mA at fast in the CI run (extracted biquad, other blocks
schematic). At tt it was 1.20 mA at code 11 with 40 mA and 1.16 mA at code
00 with 12 mA in the same run. The specification bounds it at 2.2 mA at the
typical corner. The slicer alone draws 78.2 uA at tt, its bias input
excluded.

The figures include the servo's slew-boost reference, which adds about 8 uA
at tt in an operating point of the schematic servo and bias (Slew-boost
threshold of the servo, section 2). The servo's start-up follower carries no
current once the bias runs, because its gate then sits below its source
(Servo bias that waited for leakage to start).

7 Model
=======

The real-number model (model/) runs the chain at a fixed 1 ns step in
Icarus (Real-number model of the chain, section 1). The model bench
simulates each block alone at the corner of its run, fits the model's
parameters, and compares the model's gain at 1 MHz with the transistor
chain's .ac in the same run (Model parameter fits, section 1). The
transistors are silent in a transient, so the model's long records carry a
noise of their own. A seeded generator at the slicer input follows the
chain's .noise density at V_bq from 1 kHz to 30 MHz, with the servo loop
and the sources of every block included (Real-number model of the chain,
section 4, and Model noise: white densities at 1 MHz, and the fit's scale).
The model's slicer takes the trip points of the worst of the slicer bench's
40 mismatch seeds, which was seed 39 at every corner of the CI run (+2.775
and +1.075 mV at tt). The following table gives the model's figures from the
CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Chain gain at 1 MHz, transistors (extracted)
     - 39.92 dB
     - 40.03 dB
     - 39.72 dB
   * - Model gain at 1 MHz
     - 39.51 dB
     - 39.67 dB
     - 39.29 dB
   * - Gain error (limit 1 dB)
     - 0.41 dB
     - 0.36 dB
     - 0.44 dB
   * - Chain noise at V_bq, 1 kHz to 50 MHz (extracted)
     - 3.00 mVrms
     - 2.62 mVrms
     - 3.42 mVrms
   * - Model noise at V_bq, 200 us quiet record
     - 3.00 mVrms
     - 2.63 mVrms
     - 3.42 mVrms
   * - Model noise over chain noise (limit 0.9 to 1.1)
     - 0.9996
     - 1.0006
     - 0.9992
   * - Bit errors in 10,000 bits at 0.3 mV, noise (stretch)
     - 12
     - 4
     - 48
   * - Bit errors in 10,000 bits at 0.5 mV, noise
     - 0
     - 0
     - 0
   * - First correct bit after a 10 mA step
     - 2.5 us
     - 2.5 us
     - 2.5 us

At tt the model with noise made 432 errors in 2,000 bits at 0.1 mV, 41 at
0.2 mV, 3 at 0.3 mV and none at 0.4 and 0.5 mV (Figure 3).

The stretch row at 0.3 mV is missed at every corner. Seed 39's offset of
about 1.9 mV brings one of its trip points closer to the short Miller level.
Trades on the model alone put the need at about 30 % less noise density at
V_bq, or 20 % less with a slicer of half the offset spread (Model bit errors
at 0.3 mV: noise against trip distance). They were run before the
code-selected servo tap lengthened the string above the tap and raised the
chain's noise at V_bq by about 14 %, and were not run again.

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
     - 5.70 / 6.17 / 6.71 / 7.08 MHz
     - 6.17 MHz
     - 01
     - 0 %
   * - slow
     - 4.78 / 5.21 / 5.70 / 6.04 MHz
     - 6.17 MHz
     - 11
     - -2.1 %
   * - fast
     - 6.71 / 7.22 / 7.81 / 8.21 MHz
     - 6.17 MHz
     - 00
     - +8.9 %

On the extracted biquad the code steps are about half of the schematic's,
because the bottom-plate tracks of a switched-off segment keep part of it in
circuit (fc trim range of the drawn biquad), so the fast corner keeps about
1 % of margin.

9 Area
======

The area of the drawn biquad comes from signoff's run of
signoff/amrx_biquad.toml in the CI run, in which its layout is DRC clean and
matches its schematic in LVS (120 devices and 10 ports). The other blocks are not drawn. Their figures
are estimates: the sum of their device footprints from the netlists of the
CI run (`make area`, tools/device_area.py), doubled to allow for spacing and
wiring. The doubling is an assumption, not a measurement.

.. list-table::
   :header-rows: 1

   * - Part
     - Device footprints
     - Area
     - Source
     - Budget
   * - amrx_biquad with its CMFB and capacitors
     - 0.0096 mm2
     - 0.091 mm2
     - drawn, signoff
     - 0.025 mm2
   * - amrx_servo
     - 0.0290 mm2
     - 0.058 mm2
     - estimate
     - 0.020 mm2
   * - amrx_sense, amrx_slicer, amrx_bias, ammeter
     - 0.0121 mm2
     - 0.024 mm2
     - estimate
     - 0.025 mm2
   * - total
     - 
     - 0.173 mm2
     - drawn and estimate
     - 0.07 mm2

The drawn biquad is more than three times its budget, because its device rows and
capacitor arrays were placed for matching and symmetry and have not been
compacted, and the 8 um fingers of its tails and pairs made its rows taller
(Finger count of the drawn biquad). The servo's 14.4 pF integrating
capacitor and its 4 pF of common-mode compensation make up about half of the
servo's footprints, and its long mirror devices and the rppd segments of its
input degeneration most of the rest.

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
   chain's noise injected, at tt (model bench, model).

.. figure:: amrx_biquad_layout.png

   Figure 4. Layout of the biquad core, 157.7 um x 152.9 um, drawn by
   layout/amrx_biquad.tcl (picture from layout/render.py, `make picture`).

.. figure:: amrx_sense_layout.png

   Figure 5. Layout of the sense amplifier, 161.9 um x 298.9 um, drawn by
   layout/amrx_sense.tcl (picture from layout/render.py, `make picture`).

11 Open items
=============

Rows and parts that are not met are listed in signoff/pending, which CI
prints. In the CI run they were the following.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Status
   * - Gain at code 00 and 15 mA
     - The gain is 38.02 dB at tt and 38.47 dB at fast against at most
       38 dB. It is the one failing row of the CI run, whose verdict on
       signoff/amrx.toml was SIGNOFF OPEN. The tap of
       code 00 stands at 0.14 to 0.16 V, where the servo's sink cascode has
       under 50 mV and about 33 uS of output conductance. A sink without its
       cascode (39.34 dB), a lower R8 (38.12 dB at fast, with f_lower at
       80 kHz) and a lower gain tap for code 00 (38.41 dB at fast) were
       tried in the ac bench at code 00 (Servo sink at the low tap of gain
       code 00).
   * - Model bit errors at 0.3 mV, stretch
     - The row is printed and gates nothing. With the chain's own noise the
       model makes 12, 4 and 48 errors in 10,000 bits at tt, slow and fast,
       where the chain's noise at the slicer input is 3.00, 2.62 and
       3.42 mVrms. At the worst seed's trips the row needs about 30 % less
       noise density, or 20 % less with a slicer of half the offset spread
       (Model bit errors at 0.3 mV: noise against trip distance).
   * - Lower corner at the crossings
     - The servo's lower corner follows the passives' RC and the
       temperature. It is 60.3 kHz at ss, 85 C, 1.08 V and 35 mA, up to
       179.0 kHz at ff, -20 C, 1.32 V with bcs passives and up to 143.9 kHz
       at tt with bcs passives, against 70 to 140 kHz. The row holds at the
       three CI corners. The crossings ran on the design of commit ff32ade
       and were not run again (Block benches at the crossings of the ranges).
   * - Stretch upper corner at the crossings
     - 5.52 MHz at ss, 85 C, 1.08 V on the extracted core, against 6 MHz,
       from the same crossing runs of commit ff32ade, not run again.
   * - Loops bench at ff, -20 C
     - The loops bench found no operating point at ff, -20 C, 1.32 V with
       bcs passives, where the ac bench converged, so there is no phase
       margin there. This is from the same crossing runs of commit ff32ade,
       not run again.
   * - Servo output conductance
     - 5.8 to 8.6 uS at the 15 mA tap (0.21 to 0.25 V) and up to 70 uS at
       0.15 V on the schematic servo, against a budget of 5 uS, because its
       sink cascode cannot saturate below about 0.27 V. No row reads it, and
       the gain rows at 15 mA are met at codes 01, 10 and 11.
   * - Biquad area
     - The drawn biquad covers 0.091 mm2 with its 8 um fingers (0.082 mm2
       before them) against the
       0.025 mm2 of the area budget. Its device rows and capacitor arrays are
       not compacted yet (Finger count of the drawn biquad).
   * - Biquad wiring
     - The extracted biquad carries 4.63 pF of wiring in all (4.86 pF before
       the 8 um fingers). The 0.29 to 0.55 pF on its integrator nodes,
       measured before that change, lowered the upper corner at tt from 9.2
       to 7.1 MHz (Wiring load of the drawn biquad).
   * - Sense amplifier layout
     - The sense amplifier is not drawn yet, so its own signoff
       configuration with locked limits and its sense_loop bench do not
       exist, and every chain row runs on its schematic with estimated wire
       loads.
   * - Sense amplifier layout fault
     - The planted fault in the sense amplifier's layout script is not
       built, because that script does not exist yet.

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
       Miller capacitance switched with the gain code (a third segment at
       code 00 only), servo tap on the string chosen by the gain code, drawn
       in Magic and extracted
   * - amrx_biquad
     - fully differential two-integrator Gm-C lowpass of source-degenerated
       transconductors on cap_cmim, one CMFB loop per integrator, f0 trim
       by switched capacitor segments whose bottom plates are held at their
       top plates when switched out, drawn in Magic and extracted
   * - amrx_servo
     - Gm-C integrator on a floating cap_cmim with a class-AB output into
       the tap through a 10x mirror with rppd sources, input degeneration
       that grows with the gain code, slew boost beyond a dead zone set by
       its own Vgs/R reference, an anti-windup clamp and a cascoded bias
       with a start-up follower, setting the 100 kHz lower corner
   * - amrx_slicer
     - cascoded preamplifier with a gain of about 10 ahead of a
       positive-feedback hysteresis stage, CMOS output
   * - amrx_bias
     - constant-gm core with start-up, cascoded current outputs and a
       filtered vdd/2 reference

2 Pins
======

Sections 2, 3 and 11 still give the figures of the earlier clean-clone CI
run of commit abd168a and have not yet been brought up to the CI run of
commit d67da1b that sections 4 to 10 cite.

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
     - 8.1 to 51.9 mV
   * - 01
     - 40 dB (default)
     - 25
     - 13.75
     - 8.1 to 52.0 mV at tt and fast, no figure at slow
   * - 10
     - 43 dB
     - 40
     - 14.1
     - 8.1 to 52.0 mV
   * - 11
     - 46 dB
     - 58
     - 11
     - 8.1 to 52.0 mV, 8.0 to 47.7 mV at fast

The held drop comes from the servo_range bench of the CI run (section 4),
with the extracted biquad and sense amplifier and the schematic servo,
slicer and bias. The bench sweeps the PA current at each code from 25 mA
down and up and gives the lowest and highest ammeter drop at which V_bq
stays within 5 mV of its value at 25 mA. Its sweep ends at about 8 and
52 mV. Every code held the DC over the whole sweep at tt, slow and fast,
except code 11 at fast, which held it up to 47.7 mV, and code 01 at slow,
where the sweep up lost its operating point after 38.3 mV and the bench gave
no figure. The specification asks for 11 to 47 mV.

The f0 codes select the steps of the following table.

.. list-table::
   :header-rows: 1

   * - fc_trim
     - f0 step, schematic
     - f0 step, extracted
   * - 00
     - -14.7 %
     - -13.8 %
   * - 01
     - 0 (default)
     - 0 (default)
   * - 10
     - +15.5 %
     - +14.4 %
   * - 11
     - +30.0 %
     - +27.7 %

The schematic steps come from the ac bench at tt on the schematic biquad on
commit edf4b9f, before the bottom-plate ties (fc trim segments). The ties
take less than one percent of f0 from them (Compaction of the drawn biquad).
The extracted steps come from the tune bench of the CI run at tt
(section 8). A switched-off segment drops out of circuit because its tie
holds its bottom plate at its own top plate, and its switch and tie sit
beside it, so its bottom plate runs beside no other segment.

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

The PA current must change in steps or slowly. The servo follows a change
spread over microseconds with an offset larger than the data, so bits are
lost while such a change lasts.

The sign-off corners are tt (tt, 1.20 V, 27 C, typical passives), slow (ss,
1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Five
crossings of these ranges were run outside CI at gain code 01 on commit
8bd37a9, with the compacted biquad extracted and the sense amplifier, servo,
slicer and bias as schematics (Block benches at the crossings of the
ranges). The sense amplifier's layout and its code 00 segment came later,
and the crossings were not run on them.

4 Electrical characteristics
============================

The figures below come from one run of .ci/run on a fresh clone of commit
d67da1b with an empty HOME and a copy of the shared specification beside it,
on 22 December 2026 (the CI run). The run passed with exit code 0 after 1721 s.
Its `signoff run` of signoff/amrx.toml took 1411 s for the rows and 282 s
for the two faults and ended with SIGNOFF OPEN, because two rows on the
pending list were missed. The runs of signoff/amrx_biquad.toml (26 s for
the rows, 38 s for the fault) and signoff/amrx_sense.toml (277 s for the
rows, 163 s for the fault) ran beside it and ended with SIGNOFF PASS.
In the chain benches of signoff/amrx.toml the biquad core and the sense
amplifier are extracted, capacitance only. The biquad is signoff's own
extraction, and the sense amplifier is the project's extraction of the same
GDS with its parallel fingers merged, 86 MOS and 3174 fF against 273 MOS and
3264 fF in signoff's (Sense amplifier's own extraction, fingers merged). The
servo, slicer and bias are schematics with junction areas and estimated wire
loads. The rows of signoff/amrx_biquad.toml and signoff/amrx_sense.toml are
on signoff's extraction of the drawn cell alone.

The view column says which netlist a figure comes from. Extracted marks a
chain bench that holds both drawn cells as above, block a drawn cell alone
on signoff's extraction, schematic a block simulated alone from its
schematic, and model the real-number model with parameters fitted in the
same run. The sense bench holds the extracted sense amplifier with the
extracted biquad as its load and the servo replaced by a sink, and the tune
bench holds the extracted biquad with the schematic servo, slicer and bias.
The slicer bench holds the slicer alone, and the servo bench holds the servo
with its bias alone. The ac and noise benches start their decks from the
point that a sweep of the PA current reaches from 25 mA in 1 mA steps
(Operating point of the ac bench at gain code 11, Operating point of the
noise bench over the PA range). Every figure is at the default trim codes
and 25 mA unless the conditions say otherwise. Typical is the tt corner, and
worst is the worst of tt, slow and fast, with the corner named.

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
     - 0 and 0 (samples 1 and 2)
     - extracted
   * - First correct bit after a 10 mA PA step
     - up and down, 20 ns edges, worse of the two
     - at most 15 us
     - 2.0 us
     - 4.5 us (slow)
     - extracted
   * - Passband gain at 1 MHz
     - PA 15, 25 and 35 mA
     - 37 to 43 dB
     - 40.03 dB
     - 39.74 dB (fast, 35 mA), 40.26 dB (slow, 15 mA)
     - extracted
   * - Upper -3 dB corner
     - 
     - at least 4 MHz
     - 9.16 MHz
     - 7.64 MHz (slow)
     - extracted
   * - Upper -3 dB corner, stretch
     - 
     - at least 6 MHz
     - 9.16 MHz
     - 7.64 MHz (slow)
     - extracted
   * - Attenuation at 80 MHz below the passband
     - 
     - at least 40 dB
     - 62.9 dB
     - 57.6 dB (fast)
     - extracted
   * - Input-referred noise, 100 kHz to 4 MHz
     - tt and slow, -20, 27 and 85 C
     - at most 30 uVrms
     - 23.7 uVrms
     - 26.7 uVrms (slow, 85 C)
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
     - 56.0 deg
     - 54.6 deg (fast)
     - extracted
   * - Phase margin, CMFB loops in the chain
     - worse of the two
     - at least 45 deg
     - 76.2 deg
     - 76.1 deg (fast)
     - extracted
   * - Phase margin, CMFB loops, biquad alone
     - real loads, signoff/amrx_biquad.toml
     - at least 45 deg
     - 77.5 deg
     - 77.2 deg (slow)
     - block
   * - Phase margin, sense loop, amplifier alone
     - string, biquad input, tap sink, signoff/amrx_sense.toml
     - at least 45 deg
     - 65.5 deg
     - 63.5 deg (fast)
     - block
   * - Phase margin, servo loop
     - 
     - at least 45 deg
     - 84.0 deg
     - 83.8 deg (slow)
     - extracted
   * - Bias start-up
     - supply ramp of 1 and 100 us
     - at most 10 us
     - 0.06 us (1 us ramp)
     - 0.66 us (slow, 1 us ramp), 0 at every corner with 100 us
     - extracted
   * - Model against transistors, gain at 1 MHz
     - same corner
     - at most 1 dB
     - 0.57 dB
     - 0.61 dB (fast)
     - model
   * - Bit errors in 10,000 bits at 0.3 mV, stretch
     - chain's noise, worst slicer seed, noise seed 1
     - 0
     - 18
     - 82 (fast), missed at every corner
     - model

The start-up row covers the bias currents alone. After power-up the chain's
bits are correct only once vcm and the servo have settled, which takes
longer.

The phase margins in the chain come from the loops deck, which opens the
CMFB loops in the netlist that signoff supplies (Loops deck on the extracted
biquad). The margins of the drawn cells alone come from
signoff/amrx_biquad.toml, with the real servo and slicer as the biquad's
loads, and from signoff/amrx_sense.toml, on the sense amplifier with its
string, the biquad's input as its load and the tap held by a sink.
signoff noted that an operating point of the sense_loop bench of
signoff/amrx_sense.toml came only from ngspice's transient fallback, so
that margin may rest on an unsettled node.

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
     - 117.3 kHz
     - 105.7 kHz (slow), 123.9 kHz (fast)
     - extracted
   * - Lower -3 dB corner at every gain code
     - PA 15 and 35 mA
     - 70 to 140 kHz
     - 105.5 to 124.7 kHz
     - 95.2 kHz (slow, code 00, 15 mA), 133.6 kHz (fast, code 11, 15 mA)
     - extracted
   * - Gain at 1 MHz, code 00
     - PA 15 and 35 mA
     - 36 to 38 dB
     - 38.13 dB (15 mA), 37.00 dB (35 mA)
     - 38.60 dB (fast, 15 mA), missed at tt and fast
     - extracted
   * - Gain at 1 MHz, code 01
     - PA 15 and 35 mA
     - 39 to 41 dB
     - 40.21 dB (15 mA), 39.93 dB (35 mA)
     - 39.74 dB (fast, 35 mA)
     - extracted
   * - Gain at 1 MHz, code 10
     - PA 15 and 35 mA
     - 42 to 44 dB
     - 43.10 dB (15 mA), 42.83 dB (35 mA)
     - 42.63 dB (fast, 35 mA)
     - extracted
   * - Gain at 1 MHz, code 11
     - PA 15 and 35 mA
     - 45 to 47 dB
     - 46.30 dB (15 mA), 45.79 dB (35 mA)
     - 45.57 dB (fast, 35 mA)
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
     - 47.75 mV (fast, code 11)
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
     - 0 to 25 mA, servo from its limit, carrier on at the first of the
       sequence's seven ones
     - at most 15 us
     - 3.5 us
     - 4.5 us (slow)
     - extracted
   * - Input-referred noise over the PA range
     - PA 15 and 35 mA, tt and slow, -20, 27 and 85 C
     - at most 30 uVrms
     - 23.8 uVrms (15 mA), 24.5 uVrms (35 mA)
     - 28.4 uVrms (slow, 85 C, 35 mA)
     - extracted
   * - Noise at the slicer input, 1 kHz to 50 MHz
     - printed, no limit, model bench
     - 
     - 3.21 mVrms
     - 3.62 mVrms (fast)
     - extracted
   * - Sense loop gain at 1 kHz
     - servo replaced by a sink
     - at least 40 dB
     - 53.0 dB
     - 45.2 dB (fast)
     - extracted
   * - Sense loop phase margin, sense bench
     - servo replaced by a sink
     - at least 45 deg
     - 65.6 deg
     - 63.6 deg (fast)
     - extracted
   * - Sense loop phase margin, sense bench, every gain code
     - servo replaced by a sink
     - at least 45 deg
     - 55.1 deg (code 00) to 70.7 deg (code 11)
     - 52.5 deg (fast, code 00)
     - extracted
   * - Sense loop phase margin in the chain, every gain code
     - loops deck with that loop alone
     - at least 45 deg
     - 49.4 deg (code 00) to 59.8 deg (code 11)
     - 48.1 deg (fast, code 00)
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
     - 7.14 MHz (code 11)
     - extracted
   * - V_bq drift from each bench's point
     - ac, noise, loops, ber, step, carrier
     - at most 1 mV
     - 0.15 (step)
     - 2.54 mV (fast, carrier), missed
     - extracted
   * - Slew-boost onset
     - servo alone, worst of 20 mismatch seeds
     - at least 104 mV
     - 140.6 mV
     - 151.6 mV (slow), 143.9 mV (fast)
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
     - 0.9999
     - 0.9998 (slow), 1.0000 (fast)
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
     - 0.0 %
     - 4.1 % (slow)
     - extracted
   * - Integrator node wiring, worst of v1p, v1n, outp, outn
     - biquad alone, signoff/amrx_biquad.toml
     - at most 150 fF
     - 136.4 fF
     - the same at every corner (geometry alone)
     - block
   * - Coupling between a p net and an n net, worst pair
     - biquad alone, signoff/amrx_biquad.toml
     - at most 10 fF
     - 7.06 fF
     - the same at every corner (geometry alone)
     - block

The carrier bench's seven ones are followed by six zeros, which decode
correctly while the chain is still settling, so its carrier-on figures are
optimistic, and they also depend on the phase of the servo's cycle at its
limit. With the carrier switched on elsewhere in the data, the first
correct bit came later at tt and fast.

The slew-boost onset is the lowest V_bq, with the servo's integrator held at
zero, at which a boost switch carries 1 % of its largest current. Its limit
is 1.3 times the largest data peak at gain code 11 (Slew-boost threshold of
the servo, section 3). The dead zone is set by the servo's own Vgs/R
reference rather than by the constant-gm bias, so it follows neither the
bias current nor the resistor spread. Seed 5 was the worst at every corner.

The noise over the PA range is highest at slow, 85 C and 35 mA, where the
servo sources its largest current into the tap. The sources of the servo's
10x output mirror are degenerated by rppd (R31, R32), which cuts the noise
that the mirror passes to the tap (Servo output noise at the top of the PA
range).

Gain code 00 misses its row at 15 mA by 0.13 dB at tt and by 0.60 dB at
fast. Its tap stands at 0.14 to 0.16 V there, where the servo's sink cascode
has under 50 mV, and the sink's output conductance raises the gain (Servo
sink at the low tap of gain code 00). The V_bq drift row is missed at fast,
where V_bq moved 2.54 mV in the carrier bench's transient from its operating
point, because the servo at its current limit runs a relaxation cycle
(Servo limit cycle at its current limit). The stretch row at 0.3 mV is
missed at every corner (section 7). All three are open items (section 11).
signoff noted that an operating point of the sense bench at slow, codes 01
and 10, came only from ngspice's transient fallback, so those two margins
may rest on an unsettled node.

5 Decision margin over mismatch
===============================

The mismatch bench draws 20 seeds for each of two samples at tt, finds each
seed's DC point, and sweeps a probe in series with the slicer's positive
input up and down to find both trip points against the servo's residual
V_bq. The seed with the largest trip distance, max(V_up - V_bq, V_bq -
V_down), then runs the ber transient. The decision margin is the smallest
level of the 0.5 mV pattern at the slicer input over the decoder's sampling
instants of that transient, less the trip distance. The CI run gave the
following figures (extracted biquad and sense amplifier, schematic servo,
slicer and bias).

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
     - 3.05 mV
     - 9.12 mV
     - 0
   * - 2
     - 21 to 40
     - 21
     - 3.95 mV
     - 8.01 mV
     - 0

6 Supply current
================

The supply current is the mean of i(vdd) over the ber record, with the PA
at 25 mA, the ripple and the data pattern. It was 1.15 mA at tt, 0.75 mA at
slow and 1.69 mA at fast in the CI run (extracted biquad and sense
amplifier, schematic servo, slicer and bias). At tt it was 1.20 mA at code
11 with 40 mA and 1.16 mA at code 00 with 12 mA in the same run. The
specification bounds it at 2.2 mA at the typical corner. The slicer alone
draws 78.2 uA at tt, its bias input excluded.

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
chain's .ac in the same run (Model parameter fits, section 1). Its dc sweeps
through the chain allow 500 iterations a point, and the servo's clamp point
is tried with source stepping and then with gmin steps of 2 where the usual
way ends in ngspice's transient fallback, which the bench refuses (Model
bench's servo sweep at slow). The transistors are silent in a transient, so
the model's long records carry a noise of their own. A seeded generator at
the slicer input follows the chain's .noise density at V_bq from 1 kHz to
30 MHz, with the servo loop and the sources of every block included
(Real-number model of the chain, section 4, and Model noise: white densities
at 1 MHz, and the fit's scale). The model's slicer takes the trip points of
the worst of the slicer bench's 40 mismatch seeds, which was seed 39 at
tt in the CI run (+2.775 and +1.075 mV). The following table gives the
model's figures from the CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Chain gain at 1 MHz, transistors (extracted)
     - 40.03 dB
     - 40.10 dB
     - 39.85 dB
   * - Model gain at 1 MHz
     - 39.46 dB
     - 39.61 dB
     - 39.25 dB
   * - Gain error (limit 1 dB)
     - 0.57 dB
     - 0.49 dB
     - 0.61 dB
   * - Chain noise at V_bq, 1 kHz to 50 MHz (extracted)
     - 3.21 mVrms
     - 2.82 mVrms
     - 3.62 mVrms
   * - Model noise at V_bq, 200 us quiet record
     - 3.20 mVrms
     - 2.82 mVrms
     - 3.62 mVrms
   * - Model noise over chain noise (limit 0.9 to 1.1)
     - 0.9999
     - 0.9998
     - 1.0000
   * - Bit errors in 10,000 bits at 0.3 mV, noise (stretch)
     - 18
     - 3
     - 82
   * - Bit errors in 10,000 bits at 0.5 mV, noise
     - 0
     - 0
     - 0
   * - First correct bit after a 10 mA step
     - 2.5 us
     - 2.5 us
     - 2.5 us
   * - Worst slicer seed, trip points
     - 39: +2.775 / +1.075 mV
     - 39: +2.725 / +1.125 mV
     - 39: +2.825 / +0.975 mV

Figure 3 gives the bit errors that the model with noise made in 2,000 bits
at tt for steps of 0.1 to 0.5 mV in the CI run. The run's counts were kept
only as that figure.

The stretch row at 0.3 mV is missed at every corner. Seed 39's offset of
about 1.9 mV brings one of its trip points closer to the short Miller level. Trades on the model alone put the need at about 30 % less noise
density at V_bq, or 20 % less with a slicer of half the offset spread
(Model bit errors at 0.3 mV: noise against trip distance). They were run
before the code-selected servo tap lengthened the string above the tap and
raised the chain's noise at V_bq by about 14 %, and were not run again.

The model reads about 0.6 dB low at 1 MHz because its servo is a pure
integrator, while the servo's output stage has a pole near 2 MHz that peaks
the chain's gain there.

8 Corner tuning
===============

The tune bench searches the fc_trim codes at each corner for the one that
brings the extracted biquad's f0 closest to its f0 at tt and code 01, which
it simulates again in the same run. f0 is the frequency at which the
biquad's output lags its input by 90 degrees more than at 1 kHz. The bench
holds the biquad on signoff's extraction with the schematic servo, slicer
and bias as its loads. The CI run chose the following codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at codes 00 / 01 / 10 / 11
     - Target
     - Code chosen
     - f0 error
   * - tt
     - 6.780 / 7.866 / 9.000 / 10.043 MHz
     - 7.866 MHz
     - 01
     - +0.0 %
   * - slow
     - 5.630 / 6.562 / 7.541 / 8.454 MHz
     - 7.866 MHz
     - 10
     - -4.1 %
   * - fast
     - 8.094 / 9.338 / 10.627 / 11.797 MHz
     - 7.866 MHz
     - 00
     - +2.9 %

The extracted code steps at tt are -13.8, +14.4 and +27.7 %, close to the
schematic's, because an off segment's bottom plate is held at its own top
plate and runs beside no other segment (Compaction of the drawn biquad).
The worst error, 4.1 % at slow, leaves 5.9 % to the row's limit.

9 Area
======

The areas of the drawn biquad and sense amplifier are signoff's
CELL.area_um2 from the runs of signoff/amrx_biquad.toml and
signoff/amrx_sense.toml in the CI run, which also passed their DRC and LVS.
The other blocks are not drawn. Their figures are estimates: the sum of
their device footprints from their netlists (`make area` on commit abd168a,
tools/device_area.py; the schematics have not changed since), doubled to
allow for spacing and wiring. The doubling is an assumption, not a
measurement. The budgets are those of the architecture (amrx architecture,
section 4).

.. list-table::
   :header-rows: 1

   * - Part
     - Device footprints
     - Area
     - Source
     - Budget
   * - amrx_biquad with its CMFB and capacitors
     - 
     - 0.0241 mm2
     - drawn, signoff/amrx_biquad.toml
     - 0.025 mm2
   * - amrx_servo
     - 0.0292 mm2
     - 0.058 mm2
     - estimate
     - 0.020 mm2
   * - amrx_sense
     - 
     - 0.0484 mm2
     - drawn, signoff/amrx_sense.toml
     - 
   * - amrx_slicer
     - 0.0009 mm2
     - 0.0018 mm2
     - estimate
     - 
   * - amrx_bias
     - 0.0065 mm2
     - 0.0129 mm2
     - estimate
     - 
   * - ammeter
     - 0.00005 mm2
     - 0.0001 mm2
     - estimate
     - 
   * - amrx_sense, amrx_slicer, amrx_bias, ammeter
     - 
     - 0.0632 mm2
     - drawn and estimate
     - 0.025 mm2
   * - total
     - 
     - 0.145 mm2
     - drawn and estimate
     - 0.07 mm2

The receiver is about twice its area budget. The servo's estimate alone is
nearly three times its budget. Its 14.4 pF integrating capacitor and its
4 pF of common-mode compensation make up about half of its footprints, and
its long mirror devices and the rppd segments of its input degeneration and
output mirror most of the rest. The drawn sense amplifier alone is about
twice the share it has with the slicer, bias and ammeter. It keeps every
finger at 10 um or less, because the kit's PMOS model gives under half the
current per micron above about 15 um a finger, so its wide input pairs, tail
and fold sinks are drawn in many fingers (Wide single-finger devices).

10 Curves
=========

The plots are drawn by tools/plots.py (`make plots`) from the records of
the CI run's signoff/amrx.toml, and the layout pictures by layout/render.py
(`make picture`) from the GDS that `make layout` writes. The layouts have
not changed since the pictures were drawn.

.. figure:: plot_gain.png

   Figure 1. Gain from the ammeter drop to the slicer input at 25 mA and the
   default codes, at tt, slow and fast (CI run, ac bench, extracted biquad
   and sense amplifier).

.. figure:: plot_step.png

   Figure 2. V_bq and rx_out around the +10 mA and -10 mA PA steps at tt
   (CI run, step bench, extracted biquad and sense amplifier).

.. figure:: plot_ber.png

   Figure 3. Bit errors in 2,000 bits against the data step, with the
   chain's noise injected, at tt (CI run, model bench, model).

.. figure:: amrx_biquad_layout.png

   Figure 4. Layout of the biquad core, drawn by layout/amrx_biquad.tcl.

.. figure:: amrx_sense_layout.png

   Figure 5. Layout of the sense amplifier, drawn by layout/amrx_sense.tcl.

11 Open items
=============

Sections 2, 3 and 11 still give the figures of the earlier clean-clone CI
run of commit abd168a and have not yet been brought up to the CI run of
commit d67da1b that sections 4 to 10 cite.

Rows and parts that are not met are listed in signoff/pending, which CI
prints. On commit abd168a they are the following, with the CI run's figures
where it gave them.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Status
   * - Gain at code 00 and 15 mA
     - The gain is 38.13 dB at tt and 38.61 dB at fast in the CI run,
       against at most 38 dB. The tap of code 00 stands at 0.14 to 0.16 V,
       where the servo's sink cascode has under 50 mV and about 33 uS of
       output conductance. A sink without its cascode (39.34 dB), a lower
       R8 (38.12 dB at fast, with f_lower at 80 kHz) and a lower gain tap
       for code 00 (38.41 dB at fast) were tried in the ac bench at code 00
       (Servo sink at the low tap of gain code 00).
   * - Model bit errors at 0.3 mV, stretch
     - The row is printed and gates nothing. With the chain's own noise the
       model makes 18 and 82 errors in 10,000 bits at tt and fast in the CI
       run, where the chain's noise at the slicer input is 3.21 and
       3.63 mVrms, and gives no figure at slow. At the worst seed's trips
       the row needs about 30 % less noise density, or 20 % less with a
       slicer of half the offset spread (Model bit errors at 0.3 mV: noise
       against trip distance).
   * - Lower corner at the crossings
     - The servo's lower corner follows the passives' RC and the
       temperature. It is 69.8 kHz at ss, 85 C, 1.08 V and 35 mA, up to
       179.2 kHz at ff, -20 C, 1.32 V with bcs passives and up to 148.5 kHz
       at tt with bcs passives, against 70 to 140 kHz. The row holds at the
       three CI corners. The crossings ran on commit 8bd37a9, with the
       extracted biquad and the sense amplifier, servo, slicer and bias as
       schematics (Block benches at the crossings of the ranges).
   * - Loops bench at ss, 85 C
     - The loops bench lost its operating point at ss, 85 C, 1.08 V with
       wcs passives in its later ac runs, where dynamic and true gmin
       stepping failed, so the chain's loop margins have no figure there.
       At ff, -20 C, 1.32 V, where it found no point before, it gives 54.8,
       73.2 and 83.4 deg for the sense, CMFB and servo loops. These figures
       come from the same crossing runs of commit 8bd37a9.
   * - Servo output conductance
     - 5.8 to 8.6 uS at the 15 mA tap (0.21 to 0.25 V) and up to 70 uS at
       0.15 V on the schematic servo, against a budget of 5 uS, because its
       sink cascode cannot saturate below about 0.27 V. No row reads it, and
       the gain rows at 15 mA are met at codes 01, 10 and 11.
   * - Servo area
     - The servo is not drawn. Its device footprints are 0.0292 mm2, about
       0.058 mm2 with spacing and wiring, against the 0.020 mm2 of the area
       budget (section 9). The receiver's total has no figure from the CI
       run, because the areas of the drawn cells come from runs that it did
       not reach.
   * - Sense amplifier area
     - The drawn sense amplifier and the slicer, bias and ammeter share
       0.025 mm2 of the area budget, of which the slicer, bias and ammeter
       are estimated to take 0.0148 mm2. The kit's PMOS model gives under
       half the current per micron above about 15 um a finger, so every
       finger stays at 10 um or less, and the 300 um input pairs, the 135 um
       tail and the 160 um fold sinks take most of the cell's transistors
       (Wide single-finger devices, Sense amplifier layout). The CI run
       gives no drawn area (section 9).

The CI run also failed on the following items, which the pending list of
commit abd168a did not hold.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Status
   * - V_bq drift in the carrier bench
     - V_bq moved 2.53 mV at fast in the transient from the carrier bench's
       operating point, against at most 1 mV (row op_point_carrier).
   * - Servo range at slow and code 01
     - The servo_range deck lost its operating point in the sweep up after
       41.7 mA (38.3 mV), where Newton, gmin and source stepping failed, so
       signoff gave servo_range_low and servo_range_high an error.
   * - Model at slow
     - The model bench's servo_dc deck found its operating point at slow
       only through ngspice's transient fallback, which the bench refuses,
       so signoff gave model_gain, model_noise, model_ber_05 and
       model_recovery an error and left the stretch row unmeasured. The
       deck now steps gmin by factors of 2 (Model bench's servo sweep at
       slow), a change that came after the CI run.
   * - Planted fault servo_pair_finger_width
     - signoff failed the fault, because its row model_ber_05 fails without
       it too (no figure at slow), so it can catch nothing. The other fault
       of signoff/amrx.toml, sense_miller_decimal, was caught.
   * - Drawn biquad and sense amplifier
     - signoff/amrx_biquad.toml and signoff/amrx_sense.toml were not run,
       because `make test` stops at the first configuration that fails. Their
       DRC, LVS, area, loop margins, wiring rows and the planted faults
       biquad_cmfb_gate and sense_miller_caps have no result from the CI
       run.

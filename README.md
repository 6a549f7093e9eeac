# amrx: DC-coupled ammeter backscatter receiver

amrx is a hard IP block in IHP SG13G2 for a head-worn reader that powers a neural implant through a class E/Fodd PA. It
reads the implant's 2 Mb/s Miller-coded backscatter as a 0.5 mV step across a 1 ohm rsil ammeter in the PA's ground
return and delivers the sliced baseband as 1.2 V logic. A Gm-C integrator servo, not a coupling capacitor, removes the
PA's DC current, so the chain recovers from carrier-on and from load steps in microseconds.

## 1 Block diagram

    amm_p ─┬─ rsil 1 ohm ─ amm_n
           │
           └─► amrx_sense ──► amrx_biquad (Gm-C, two CMFB) ──┬──► amrx_slicer ──► rx_out
                 ▲ Rf tap        ▲ vcm                       │
                 └──── amrx_servo (Gm-C integrator) ◄────────┘
           amrx_bias: 10 uA to every block, vcm = vdd/2

| Block | Source | Function |
|---|---|---|
| amrx_sense | xschem/amrx_sense.sch | PMOS-input folded cascode with a Miller-compensated class-AB output, gain 14 to 40 in four codes set by rppd Rf/Rg (20 at code 01), Miller capacitance switched with the code, servo tap three quarters up Rf |
| amrx_biquad | spice/amrx_biquad.spice, layout/amrx_biquad.tcl | two-integrator Gm-C lowpass of amrx_gm units (xschem/amrx_gm.sch) with one amrx_cmfb (xschem/amrx_cmfb.sch) per integrator, fc trim by switched capacitor segments; drawn in Magic (doc/amrx_biquad_layout.png) |
| amrx_servo | xschem/amrx_servo.sch | Gm-C integrator on 20 pF cap_cmim, class-AB V-to-I output into the Rf tap, slew boost by a hard dead zone |
| amrx_slicer | xschem/amrx_slicer.sch | cascoded preamplifier (gain 10) ahead of a positive-feedback hysteresis stage, CMOS output |
| amrx_bias | xschem/amrx_bias.sch | constant-gm core with start-up, cascoded current outputs, filtered vdd/2 |
| amrx | spice/amrx.spice | top level: ammeter and the five blocks |

The ports of the top level are given in the following table. The top level ties the gain code of amrx_sense to 01, and
its own trim pins are not built yet.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | receiver ground, joined to amm_n at one point |
| amm_p | input | hot end of the ammeter, the PA's ground return |
| amm_n | input | cold end of the ammeter, sensed separately |
| rx_out | output | sliced Miller baseband, 1.2 V logic |

## 2 Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, no
extracted layout), from the `signoff run` of signoff/amrx.toml in the CI run of 20 December 2026 on a fresh clone of
commit 069b488. A dash marks a run that gave no figure; the reason stands in signoff/pending.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| ber, ber_typical: bit errors in 127 bits at 0.5 mV | 0 | 0 | 0 | 0 |
| recovery: first correct bit after a 10 mA step (us) | at most 15 | 3.0 | 3.5 | 2.0 |
| carrier_on (own): first correct bit after carrier-on (us) | at most 15 | 2.0 | 3.5 | 3.5 |
| gain at 1 MHz, PA 15 / 25 / 35 mA (dB) | 37 to 43 | 40.08 / 39.92 / 39.80 | 40.25 / - / - | 39.90 / 39.73 / 39.60 |
| bandwidth: upper -3 dB corner (MHz) | at least 4 (6 stretch) | 9.26 | - | 11.16 |
| attenuation at 80 MHz (dB) | at least 40 | 59.3 | - | 53.8 |
| f_lower (own), PA 15 / 25 / 35 mA (kHz) | 70 to 140 | 96.2 / 108.3 / 108.7 | 90.0 / - / - | 99.1 / 112.9 / 108.4 |
| noise, 100 kHz to 4 MHz at -20 / 27 / 85 C (uVrms) | at most 30 | 19.5 / 21.0 / 23.3 | - / 21.5 / 24.5 | not a row |
| supply_current (mA) | at most 2.2 | 1.10 | 0.71 | 1.63 |
| pm_sense (deg) | at least 45 | 60.3 | - | 58.7 |
| pm_cmfb (deg) | at least 45 | 72.0 | - | 71.7 |
| pm_servo (deg) | at least 45 | 84.4 | - | 84.7 |
| startup after a 1 / 100 us ramp (us) | at most 10 | 1.03 / 0 | 6.93 / 0 | 0.18 / 0 |
| sense_loop_gain (own, dB) | at least 40 | 53.4 | 54.4 | 45.4 |
| sense_tap_gain (own, kohm) | at least 3.5 | 4.69 | 5.09 | 4.26 |
| sense_pm (own, sense amplifier alone, deg) | at least 45 | 71.5 | 71.5 | 70.0 |
| ber_mismatch: worst of 20 seeds, two samples | 0 | - | | |
| model_gain, ber_model_stretch | | not built | | |

The supply current at slow and fast is printed by the ber bench; the row holds it at tt only. The planted fault
(tests/faults/sense_miller_decimal.patch, a tenth of the sense amplifier's Miller capacitance) turns sense_pm into a
failure (1.4 deg at tt in a `signoff sim` run of a patched copy); the faults check reruns that row at every corner in
each signoff run. The sense_pm row was added after the CI run named above, from figures that its sense bench printed there.

### 2.1 Gain codes

amrx_sense takes the gain code on gain_trim1 and gain_trim0 (1 = vdd). A one-hot NMOS switch connects one node of
the feedback string to the inverting input, so no signal current flows in a switch. The servo tap stays 19 units
(Rf2 = 4.75 kohm) below the output at every code, so the servo's lower corner does not move. The following table gives
the string at each code.

| Code | Units below the input | Sense gain | Chain gain, nominal | Tap voltage / drop | Tap at 11 mV |
|---|---|---|---|---|---|
| 00 | 17/3 | 14.1 (23.0 dB) | 37 dB | 10.8 | 0.118 V |
| 01 | 4 | 20 (26.0 dB) | 40 dB | 15.3 | 0.168 V |
| 10 | 17/6 | 28.2 (29.0 dB) | 43 dB | 21.5 | 0.237 V |
| 11 | 2 | 40 (32.0 dB) | 46 dB | 30.5 | 0.336 V |

With the 85 uA servo budget the DC is held from about 15 mV at code 00, and up to about 33 mV at code 10 and 24 mV
at code 11 (doc/notes/amrx_sense_trim_servo_range.rst). The figures below come from the schematic in `signoff sim`
runs of signoff/amrx.toml on commit 7e2f226, at 25 mA unless noted. The sense bench holds the amplifier with its
loads and a fixed tap current, and the loops bench holds the whole chain. The slow corner of the chain benches has
no operating point yet.

| Figure | Corner | 00 | 01 | 10 | 11 |
|---|---|---|---|---|---|
| chain gain at 1 MHz (dB), ac | tt / fast | 36.97 / 36.79 | 39.93 / 39.73 | 42.80 / 42.58 | 45.65 / 45.23 |
| chain gain at 15 / 35 mA (dB), ac | tt | 37.58 / 36.89 | 40.08 / 39.81 | 42.96 / 42.67 | 45.87 / 24.1 |
| chain gain at 15 / 35 mA (dB), ac | fast | 37.69 / 36.71 | 39.90 / 39.60 | 42.76 / 42.29 | 45.65 / - |
| upper corner (MHz), ac | tt / fast | 10.93 / 13.09 | 9.32 / 11.25 | 7.80 / 9.50 | 6.27 / 7.94 |
| attenuation at 80 MHz (dB), ac | tt / fast | 57.3 / 51.8 | 59.5 / 54.0 | 61.8 / 56.4 | 64.3 / 58.7 |
| lower corner (kHz), ac | tt / fast | 100.6 / 105.5 | 108.4 / 113.0 | 108.0 / 107.2 | 89.1 / 47.2 |
| sense phase margin (deg), sense | tt / slow / fast | 60.2 / 61.3 / 57.3 | 70.7 / 70.9 / 69.1 | 77.6 / 77.4 / 76.8 | 82.2 / 81.9 / 81.9 |
| sense loop gain at 1 kHz (dB), sense | tt / slow / fast | 58.7 / 59.3 / 49.2 | 53.4 / 54.4 / 45.4 | 47.7 / 48.6 / 41.5 | 42.4 / 45.2 / 37.7 |
| sense crossover (MHz), sense | tt / slow / fast | 16.5 / 12.4 / 20.1 | 11.9 / 8.9 / 14.6 | 8.4 / 6.3 / 10.4 | 6.0 / 4.5 / 7.4 |
| tap transresistance (kohm), sense | tt / slow / fast | 4.70 / 5.11 / 4.28 | 4.69 / 5.09 / 4.26 | 4.67 / 5.07 / 4.23 | 4.63 / 5.05 / 4.18 |
| pm_sense in the chain (deg), loops | tt / fast | 52.7 / 50.6 | 59.7 / 58.0 | 65.3 / 64.0 | 72.5 / 70.5 |

At code 11 the servo nears its limit at 25 mA at fast (27 mV across the ammeter), where the lower corner falls to
47 kHz, and at 35 mA it is at its limit and the lower corner is not found.

The table above predates the switched Miller capacitance. Codes 10 and 11 now switch out part of it, so the sense
crossover stays within 6 % of its code 01 value at every corner, and the slow upper corner is 5.69 MHz at code 10.
doc/notes/amrx_sense_gain_code_compensation.rst gives the figures and the operating point that the chain benches
still miss at code 11 at slow.

## 3 Use

Two commands set the project up and check it, from the project's root:

    make sim     # the ber bench at typical: bit errors, supply current and the applied step
    make test    # what CI runs: netlists, stimuli, measurement tests, then signoff on signoff/amrx.toml

The project needs ngspice 45, xschem, Icarus Verilog, Python 3 (standard library only), GNU make, the IHP SG13G2 PDK
under `$PDK_ROOT` and the sign-off command `signoff`. `signoff` judges every row of the specification at the tt, slow
and fast corners; its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. Rows that are not
met yet and parts that are not built yet are listed in signoff/pending, which `make test` prints.

## 4 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, the reason for each size beside the device |
| spice/ | the biquad and the top level as hand-written SPICE |
| layout/ | the Magic script of the biquad core and its GDS fix-up; `make layout` writes build/layout/amrx_biquad.gds |
| benches/ | ngspice decks of every bench and their post scripts |
| rtl/ | PRBS-7 source, Miller coder and the decoder miller_check (SystemVerilog) |
| tb/ | Icarus benches that write the stimulus and decode a sampled rx_out |
| tools/ | loop-gain and settling measurements |
| tests/ | tests of every measurement the project writes, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |

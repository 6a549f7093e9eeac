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
| amrx_sense | xschem/amrx_sense.sch, layout/amrx_sense.tcl | PMOS-input folded cascode with a Miller-compensated class-AB output, gain 14 to 40 in four codes set by rppd Rf/Rg (20 at code 01), Miller capacitance switched with the code (a third segment at code 00 only), servo tap on Rf picked by the code; drawn in Magic (doc/amrx_sense_layout.png) |
| amrx_biquad | spice/amrx_biquad.spice, layout/amrx_biquad.tcl | two-integrator Gm-C lowpass of amrx_gm units (xschem/amrx_gm.sch) with one amrx_cmfb (xschem/amrx_cmfb.sch) per integrator, fc trim by switched capacitor segments whose bottom plates PMOS ties hold at their top plates when switched out; drawn in Magic (doc/amrx_biquad_layout.png) |
| amrx_servo | xschem/amrx_servo.sch | Gm-C integrator on cap_cmim with its input pair degenerated source to source by a resistance that grows with the gain code, class-AB V-to-I output into the Rf tap through a 10x mirror with rppd sources, slew boost beyond a dead zone set by its own Vgs/R reference |
| amrx_slicer | xschem/amrx_slicer.sch | cascoded preamplifier (gain 10) ahead of a positive-feedback hysteresis stage, CMOS output |
| amrx_bias | xschem/amrx_bias.sch | constant-gm core with start-up, cascoded current outputs, filtered vdd/2 |
| amrx | spice/amrx.spice | top level: ammeter and the five blocks |

The ports of the top level are given in the following table. The trim pins are static, 1 is vdd, and every figure of
the specification is taken at the default codes.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | receiver ground, joined to amm_n at one point |
| amm_p | input | hot end of the ammeter, the PA's ground return |
| amm_n | input | cold end of the ammeter, sensed separately |
| rx_out | output | sliced Miller baseband, 1.2 V logic |
| gain_trim1, gain_trim0 | static input | chain gain 37, 40 (default, 01), 43, 46 dB |
| fc_trim1, fc_trim0 | static input | f0 of both integrators -14.7, 0 (default, 01), +15.5, +30.0 % |

## 2 Results

The figures below come from a run of .ci/run on a fresh clone of commit d67da1b with an empty HOME and a copy of the
shared specification beside it, on 22 December 2026 (the CI run). The run passed with exit code 0 after 1721 s. Its `signoff run` of signoff/amrx.toml took 1411 s for the
rows and 282 s for the two faults and ended with SIGNOFF OPEN, and the runs of signoff/amrx_biquad.toml (26 s for the
rows, 38 s for the fault) and signoff/amrx_sense.toml (277 s for the rows, 163 s for the fault) ran beside it and
ended with SIGNOFF PASS.

In the chain benches of signoff/amrx.toml the biquad and the sense amplifier are extracted, capacitance only: the
biquad from signoff's own extraction, the sense amplifier from the project's extraction of the same GDS with its
parallel fingers merged (layout/extract.tcl, doc/notes/amrx_sense_merged_extraction.rst). The servo, slicer and bias
are schematics with junction areas and estimated wire loads. cmfb_phase_margin and the wiring rows are on signoff's
extraction of the biquad alone, and sense_loop_phase_margin on signoff's extraction of the sense amplifier alone.
Model rows come from the real-number model with its parameters fitted in the same run. Every figure is at the default
trim codes and 25 mA unless the row says otherwise. doc/datasheet.rst gives the same figures as a datasheet.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| ber, ber_typical: bit errors in 127 bits at 0.5 mV | 0 | 0 | 0 | 0 |
| recovery: first correct bit after a 10 mA step, up and down, 20 ns edges (us) | at most 15 | 2.0 | 4.5 | 2.0 |
| carrier_on (own): first correct bit after carrier-on, carrier bench's pattern, optimistic (datasheet section 4) (us) | at most 15 | 3.5 | 4.5 | 2.5 |
| gain at 1 MHz, PA 15 / 25 / 35 mA (dB) | 37 to 43 | 40.21 / 40.03 / 39.93 | 40.26 / 40.10 / 40.03 | 40.17 / 39.85 / 39.74 |
| bandwidth: upper -3 dB corner (MHz) | at least 4 (6 stretch) | 9.16 | 7.64 | 10.91 |
| attenuation at 80 MHz (dB) | at least 40 | 62.9 | 70.6 | 57.6 |
| f_lower (own, 25 mA) (kHz) | 70 to 140 | 117.3 | 105.7 | 123.9 |
| noise, 100 kHz to 4 MHz at 27 / 85 C (uVrms) | at most 30 | 23.7 / 25.7 | 24.1 / 26.7 | not a row |
| noise_pa_range (own): noise at 15 mA, 27 / 85 C (uVrms) | at most 30 | 23.8 / 25.3 | 23.9 / 25.6 | not a row |
| noise_pa_range (own): noise at 35 mA, 27 / 85 C (uVrms) | at most 30 | 24.5 / 26.7 | 26.2 / 28.4 | not a row |
| noise at the slicer input, 1 kHz to 50 MHz, model bench (mVrms) | printed | 3.21 | 2.82 | 3.62 |
| supply_current (mA) | at most 2.2 | 1.15 | 0.75 | 1.69 |
| pm_sense / pm_cmfb / pm_servo, loops deck (deg) | at least 45 | 56.0 / 76.2 / 84.0 | 56.0 / 76.1 / 83.8 | 54.6 / 76.1 / 84.1 |
| startup: bias currents alone, after a 1 / 100 us ramp (us) | at most 10 | 0.06 / 0 | 0.66 / 0 | 0.17 / 0 |
| model_gain: model against transistors at 1 MHz (dB) | at most 1 | 0.57 | 0.49 | 0.61 |
| model_noise (own): model's rms noise over the chain's .noise at V_bq | 0.9 to 1.1 | 0.9999 | 0.9998 | 1.0000 |
| ber_model_stretch: model, 10,000 bits at 0.3 mV with the chain's noise | 0 (stretch) | 18 | 3 | 82 |
| model_ber_05 (own): model, 10,000 bits at 0.5 mV with the chain's noise | 0 | 0 | 0 | 0 |
| model_recovery (own): model, first correct bit after a 10 mA step (us) | at most 15 | 2.5 | 2.5 | 2.5 |
| tuned_f0 (own): biquad f0 error at the code the search picks (%) | at most 10 | 0.0 | 4.1 | 2.9 |
| boost_onset_mv (own): servo alone, lowest V_bq where a boost path conducts, 20 seeds (mV) | at least 104 | 140.6 | 151.6 | 143.9 |
| sense_loop_gain (own, dB) | at least 40 | 53.0 | 54.0 | 45.2 |
| sense_tap_gain (own, kohm) | at least 3.5 | 6.18 | 6.71 | 5.62 |
| sense_pm (own, sense amplifier in the chain's sense bench, deg) | at least 45 | 65.6 | 65.3 | 63.6 |
| op_point rows (own): V_bq move from the point, worst bench at the default codes (mV) | at most 1 | 0.15 (step) | 0.17 (ber) | 2.54 (carrier) |
| slicer_delay / slicer_current (own) | 30 ns / 150 uA | 15.4 ns / 78.2 uA | 18.5 ns | 13.6 ns |
| slicer_trip / slicer_hysteresis (own, 40 seeds at tt) | at most 4.5 / at least 1 mV | worst 2.76 / smallest 1.72 | | |
| ber_mismatch: worst of 20 seeds, two samples | 0 | 0 and 0 | | |
| cmfb_phase_margin: biquad alone, signoff/amrx_biquad.toml (deg) | at least 45 | 77.5 | 77.2 | 77.7 |
| integrator_wiring / pn_coupling (own): biquad alone, signoff/amrx_biquad.toml (fF) | at most 150 / 10 | 136.4 / 7.06 | | |
| sense_loop_phase_margin: sense amplifier alone, signoff/amrx_sense.toml (deg) | at least 45 | 65.5 | 65.2 | 63.5 |

signoff/amrx.toml met 46 of its 48 rows and caught both of its faults. The two rows that it missed are on the pending
list, so its verdict was SIGNOFF OPEN. Its noise and noise_pa_range rows were met at -20 C too, at tt and slow, but
the run's figures at -20 C are not on record, so the table gives 27 and 85 C alone.

- gain_code_00 at 15 mA: 38.13 dB at tt and 38.60 dB at fast against at most 38 dB.
- op_point_carrier at fast: V_bq moved 2.54 mV in the transient from the carrier bench's operating point, against at
  most 1 mV. With the PA off the servo rests at its current limit, where its anti-windup loop is unstable and runs a
  relaxation cycle at every corner (doc/notes/amrx_servo_limit_cycle_rest.rst). carrier_on is met.

signoff/amrx_biquad.toml and signoff/amrx_sense.toml passed DRC, LVS, PEX and every row. The stretch upper corner
was met at every corner. The stretch model row at 0.3 mV was missed at every corner. signoff noted that an
operating point of the chain's sense bench at slow, codes 01 and 10, and one of the sense_loop bench of
signoff/amrx_sense.toml came only from ngspice's transient fallback, so those margins may rest on an unsettled node.

The mismatch bench ranked all 40 seeds by their trip distance, max(V_up - V_bq, V_bq - V_down), with the trips from
dc sweeps of a probe at the slicer input. The worst seeds were 6 (3.05 mV) and 21 (3.95 mV), and their ber
transients made 0 and 0 bit errors. The decision margin of the worst seed, the smallest level of the 0.5 mV pattern at the
slicer input over the decoder's sampling instants less its trip distance (margin_mv), was 9.12 mV for seed 6 and
8.01 mV for seed 21.

Four faults are planted, two in each of the chain and the drawn blocks. In signoff/amrx.toml,
tests/faults/servo_cint_count.patch enters the servo's integrating capacitor C1 with a count of 1 for 4, aimed at
f_lower, and tests/faults/servo_pair_finger_width.patch draws one servo input device 10 um wide instead of 20 um,
aimed at the model's model_ber_05. tests/faults/biquad_cmfb_gate.patch puts a CMFB mirror gate on the wrong net in
the biquad's layout script, aimed at cmfb_phase_margin in signoff/amrx_biquad.toml, and
tests/faults/sense_miller_caps.patch draws four of the sense amplifier's Miller capacitors with their top plates on
out, aimed at sense_loop_phase_margin in signoff/amrx_sense.toml. In the CI run every fault was caught: servo_cint_count and servo_pair_finger_width by
signoff/amrx.toml, biquad_cmfb_gate by cmfb_phase_margin (1.67 deg at slow) and sense_miller_caps by
sense_loop_phase_margin (23.08 deg at fast).

The drawn biquad and sense amplifier take their areas from signoff's CELL.area_um2 in the CI run: 0.0241 mm2 for
amrx_biquad and 0.0484 mm2 for amrx_sense. The blocks that are not drawn are estimated from their device footprints
(`make area` on commit abd168a, schematics unchanged since) doubled: about 0.058 mm2 for the servo and 0.015 mm2 for
the slicer, bias and ammeter together. The receiver then covers about 0.145 mm2 against the 0.07 mm2 of the area
budget (doc/datasheet.rst, section 9).

### 2.1 Gain codes

amrx_sense takes the gain code on gain_trim1 and gain_trim0 (1 = vdd). A one-hot NMOS switch connects one node of
the feedback string to the inverting input, so no signal current flows in a switch. The servo enters the string at a
tap that the code also picks, through a transmission gate in series with its high-impedance output, and the
servo's input degeneration grows with the code so that its lower corner stays put (doc/notes/amrx_servo_tap_select.rst).
The following table gives the string at each code.

| Code | Units below the input | Sense gain | Chain gain, nominal | Servo tap, units below the output | Tap voltage / drop |
|---|---|---|---|---|---|
| 00 | 17/3 | 14.1 (23.0 dB) | 37 dB | 25 | 9.7 |
| 01 | 4 | 20 (26.0 dB) | 40 dB | 25 | 13.75 |
| 10 | 17/6 | 28.2 (29.0 dB) | 43 dB | 40 | 14.1 |
| 11 | 2 | 40 (32.0 dB) | 46 dB | 58 | 11 |

The servo_range bench sweeps the PA current at each code from 25 mA down and up and gives the lowest and highest
ammeter drop at which V_bq stays within 5 mV of its value at 25 mA. Its sweep ends at about 8 and 52 mV, so a
figure at those ends means that the servo held the DC over the whole sweep. The following table gives the drop held
at each code and corner in the CI run, against 11 to 47 mV asked.

| Code | tt (mV) | slow (mV) | fast (mV) |
|---|---|---|---|
| 00 | 8.1 to 51.9 | 8.1 to 51.9 | 8.0 to 51.9 |
| 01 | 8.1 to 52.0 | 8.1 to 51.9 | 8.0 to 52.0 |
| 10 | 8.1 to 52.0 | 8.1 to 52.0 | 8.0 to 52.0 |
| 11 | 8.1 to 52.0 | 8.1 to 52.0 | 8.0 to 47.7 |

The own rows on the gain codes gave the following figures in the same run. The margins in the chain come from the
loops deck with the sense loop alone (bench loops_codes).

| Figure | Corner | 00 | 01 | 10 | 11 |
|---|---|---|---|---|---|
| chain gain at 1 MHz, 15 / 35 mA (dB), ac | tt | 38.13 / 37.00 | 40.21 / 39.93 | 43.10 / 42.83 | 46.30 / 45.79 |
| | slow | 37.90 / 37.10 | 40.26 / 40.03 | 43.10 / 42.93 | 46.22 / 45.89 |
| | fast | 38.60 / 36.83 | 40.17 / 39.74 | 43.05 / 42.63 | 46.38 / 45.57 |
| f_lower, 15 / 35 mA (kHz), ac | tt | 105.5 / 117.4 | 109.6 / 117.9 | 119.9 / 117.1 | 124.7 / 113.0 |
| | slow | 95.2 / 106.2 | 97.6 / 112.1 | 105.0 / 113.6 | 111.5 / 110.2 |
| | fast | 111.6 / 124.2 | 117.4 / 120.3 | 129.7 / 115.4 | 133.6 / 104.3 |
| upper corner at slow (MHz), ac | slow | 8.79 | 7.64 | 7.48 | 7.14 |
| pm_sense in the chain (deg), loops_codes | tt / slow / fast | 49.4 / 49.6 / 48.1 | 56.0 / 56.0 / 54.6 | 57.6 / 57.0 / 56.7 | 59.8 / 59.5 / 59.4 |
| sense phase margin (deg), sense | tt / slow / fast | 55.1 / 57.1 / 52.5 | 65.6 / 65.3 / 63.6 | 69.7 / 68.9 / 68.3 | 70.7 / 70.7 / 69.9 |

Code 00 at 15 mA misses its own row by 0.13 dB at tt and 0.60 dB at fast: its tap stands at 0.14 to 0.16 V, where
the servo's sink cascode has under 50 mV (doc/notes/amrx_servo_sink_low_tap.rst, signoff/pending). At code 11 with 40 mA and at code 00 with 12 mA the ber bench made 0 and 0 bit errors in 127 bits at tt.
Codes 10 and 11 switch out part of the Miller capacitance through transmission gates, so the sense loop's crossover
stays near its code 01 value (doc/notes/amrx_sense_gain_code_compensation.rst). Code 00, whose noise gain is the
lowest, switches in a third segment of 0.115 pF a side, because on the drawn cell its higher crossover lost phase to
the fold nodes and the wiring (doc/notes/amrx_sense_code00_margin.rst).

### 2.2 Corner codes

fc_trim switches capacitor segments of both integrators to vss through 2u/0.13u NMOS switches from a thermometer
decode, and a 2u/0.13u PMOS tie driven by the same enable holds a switched-off segment's bottom plate at its own top
plate. The following f0 figures come from the schematic biquad, before the ties, at tt in the ac bench on commit
edf4b9f (doc/notes/amrx_biquad_fc_trim.rst).

| Code | Units per side, integrator 1 / 2 | f0 (MHz) | Step |
|---|---|---|---|
| 00 | 28 / 23 | 6.98 | -14.7 % |
| 01 | 23 / 19 | 8.19 | 0 |
| 10 | 19 / 16 | 9.46 | +15.5 % |
| 11 | 17 / 13 | 10.65 | +30.0 % |

The ties take less than one percent of f0 from these steps (doc/notes/amrx_biquad_compaction.rst). On the extracted
biquad the tune bench of the CI run gave steps of -13.8, +14.4 and +27.7 % at tt. A switched-off segment drops out
because both of its plates sit at one node, and its switch and tie sit beside it, so its bottom plate runs beside no
other segment.

### 2.3 Corner tuning

The tune bench searches the fc_trim codes at each corner for the one that brings the biquad's f0 closest to its f0 at
tt and code 01, with ties going to code 01. f0 is the frequency at which the biquad's output lags its input pins by
90 degrees more than at 1 kHz. The biquad is simulated alone, driven from vcm through 0.5 kohm of rppd (the sense
amplifier's output resistance), with the servo and slicer inputs as its load. The target is simulated again in every
run, from a copy of the corner's header with the typical models, temperature and supply. The following figures come
from the CI run (biquad on signoff's extraction, schematic servo, slicer and bias).

| Corner | f0, code 00 / 01 / 10 / 11 (MHz) | Target (MHz) | Code | f0 error |
|---|---|---|---|---|
| tt | 6.780 / 7.866 / 9.000 / 10.043 | 7.866 | 01 | +0.0 % |
| slow | 5.630 / 6.562 / 7.541 / 8.454 | 7.866 | 10 | -4.1 % |
| fast | 8.094 / 9.338 / 10.627 / 11.797 | 7.866 | 00 | +2.9 % |

The project's row tuned_f0 holds the error within 10 % at every corner.

### 2.4 Plots

The datasheet's plots are written by tools/plots.py from the records of a signoff run (`make plots RUN=path`); the
committed PNGs were drawn from the CI run's folder of signoff/amrx.toml. Figure 1 (doc/plot_gain.png) is the chain's
gain from the ammeter drop to the slicer input at 25 mA and the default codes at tt, slow and fast (ac bench,
extracted biquad and sense amplifier). Figure 2 (doc/plot_step.png) is V_bq and rx_out around the two 10 mA steps at
tt (step bench, extracted biquad and sense amplifier). Figure 3 (doc/plot_ber.png) is the model's bit errors in
2,000 bits against the step size at tt with noise injected (model bench).

![Figure 1: chain gain at tt, slow and fast](doc/plot_gain.png)

![Figure 2: step recovery at tt](doc/plot_step.png)

![Figure 3: model bit errors against step size](doc/plot_ber.png)

## 3 Use

Two commands set the project up and check it, from the project's root:

    make sim     # the ber bench at typical: bit errors, supply current and the applied step
    make test    # what CI runs: netlists, layout, stimuli, measurement tests, then signoff on each configuration

`make crossings` runs the short benches once at the crossings of the ranges (doc/crossings.rst); it is not part of CI.
`make area` prints the device footprints of every block from its netlist (tools/device_area.py), which the datasheet's
area table doubles for the blocks that are not drawn. `make plots` draws the datasheet's plots from the signoff run in build/signoff/amrx, or from another run given as
`RUN=path`. It fails, naming the file, where a record it needs is missing or garbled.

The project needs ngspice 45, xschem, Magic, Icarus Verilog, Python 3 (standard library only, except `make plots`, which installs matplotlib from PyPI into a venv under build/) and a Python with the
klayout module (`$PYTHON_EXE`), GNU make, the IHP SG13G2 PDK under `$PDK_ROOT` and the sign-off command `signoff`.
`make test` runs the three configurations side by side and prints the blocks' logs after the chain's. `signoff` judges every row of the specification at the tt, slow and fast corners, and DRC, LVS and the extracted loops
of the drawn biquad and sense amplifier; its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. Rows that
are not met yet and parts that are not built yet are listed in signoff/pending, which `make test` prints.

## 4 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, the reason for each size beside the device |
| spice/ | the biquad and the top level as hand-written SPICE |
| layout/ | the Magic scripts of the biquad core and the sense amplifier, their drawing primitives (draw.tcl), the GDS fix-up and the picture script; `make layout` writes build/layout/amrx_biquad.gds and amrx_sense.gds, and `make picture` writes doc/amrx_biquad_layout.png and doc/amrx_sense_layout.png from them |
| benches/ | ngspice decks of every bench, their post scripts and the commands of the command benches |
| rtl/ | PRBS-7 source, Miller coder and the decoder miller_check (SystemVerilog) |
| tb/ | Icarus benches that write the stimulus and decode a sampled rx_out |
| model/ | the real-number model of the chain and its runner (doc/notes/model_structure.rst); `make model` writes build/sim/amrx_model.vvp |
| tools/ | loop-gain and settling measurements, the loop break of an extracted biquad, the wiring figures of the extracted biquad, device footprints, and the datasheet's plots |
| tests/ | tests of every measurement the project writes, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configurations of the chain, the drawn biquad and the drawn sense amplifier, the locked limits and the pending list |
| crossings/ | the configuration that adds the crossing corners for `make crossings` |
| doc/ | the datasheet (doc/datasheet.rst), design review table, crossings, design notes, the layout pictures and the plots |

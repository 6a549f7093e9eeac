===============================================================================
design_review.rst    review findings on the amrx architecture
===============================================================================

1 Findings
==========

The architecture was reviewed twice before any circuit was drawn, by reading
and by arithmetic on the kit's model values. Every finding of those two reviews was
checked against the architecture, and the design carries its fix. The table gives the failing case,
its severity, the fix, and the row, test or run that covers it. Rows named in
the last column are signoff rows of signoff/amrx.toml or its locked limits.
Rows D1 to D3 come from the review of the first cut of the whole chain.
Rows C1 to C3 come from a review of the later changes to the servo's input
stage, the trim pins and the slicer by a reviewer who had no part in them,
who worked by reading and by scratch simulations of single cases.
Rows E1 to E5 come from a review of the receiver away from its default point
(every gain code over the PA's range, the slew boost, the model's noise, the
loop margins and the crossings), made by reading and by whole-chain runs on
patterns that the benches do not use. Row E6 comes from reading the
extracted netlist of the drawn biquad and the tune bench's steps on it.
Rows F1 to F9 come from a review of the code-selected servo tap (the fix of
E1) by a reviewer who had no part in it, made by reading, by arithmetic on
the kit's model values, by scratch runs of single switches at four corners
and by one run of the noise bench at tt and three PA currents. Where the
fix column of a later row gives none, the finding is open.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Servo current injected at the inverting input, which sits at 11 to
       47 mV, cannot be sunk in saturation. At ff, -20 C and bcs passives the
       sink works as a conductance across Rg and lifts the gain to 43.6 to
       45.1 dB. With no PA current the sink is impossible.
     - serious
     - Inject at a tap three quarters up Rf (0.17 to 0.72 V), output
       conductance at most 5 uS, DC held from 12 to 40 mA.
     - row gain at ipa_ma 15, 25 and 35 mA, every corner; the ff cold
       crossing run (not run yet)
   * - R2
     - With only a lower bound on the sense amplifier's closed-loop pole, a
       noise-sized input pair puts it at 50 to 66 MHz, and the fast corner
       reaches only 38.9 to 39.6 dB of attenuation at 80 MHz.
     - serious
     - Pole at 15 to 25 MHz at every corner, set by a cap_cmim Miller
       capacitor and the first stage's gm from the constant-gm bias, so it
       follows the biquad's RC.
     - row attenuation, fast corner
   * - R3
     - With both steps in one record, the first step's recovery figure
       included the second step's burst.
     - serious
     - Each step is scored up to the next step, in windows of 17.5 us,
       longer than the 15 us limit; a step after which no bit is right
       scores its whole window.
     - row recovery; tests/test_miller_check.py, windows in both orders
   * - R4
     - A closed-loop operating point latches the slicer, and adding two
       offsets read at one node ranks +3/+3 mV (no net offset) above
       +3/-3 mV (6 mV). Hysteresis spread was ignored.
     - serious
     - 0 V probe in series with the slicer input in both mismatch decks,
       swept up and down; rank by max(V_up - V_bq, V_bq - V_down); the two
       decks must agree on V_bq within 1 %.
     - row ber_mismatch; tests/test_mismatch_rank.py, both orders
   * - R5
     - A dead band of 60 mV is reached by the data itself, and a dead band
       made of offset pairs still conducts at zero input, so the lower
       corner moves to about 1.2 MHz.
     - serious
     - Hard dead zone by current subtraction above about 150 mV.
     - row gain; own rows f_lower (70 to 140 kHz, every corner) and
       boost_onset_mv (at least 104 mV, every corner, 20 seeds)
   * - R6
     - settle_us from the ramp start never meets 10 us after a 100 us ramp,
       and a dead bias read against its own final value passes.
     - serious
     - Time from the end of the ramp, 0 where settled already, 1000 us where
       the final current is below half its nominal; PA at DC in that deck.
     - row startup at 1 and 100 us ramps; tests/test_settle.py with a record
       that never starts
   * - R7
     - The noise budget was misadded and had no flicker term; at slow and
       85 C the total is about 24 uV.
     - moderate
     - Sense amplifier 7.5 nV/rtHz white with a flicker corner below
       0.5 MHz; the worst case is carried as 24 uV.
     - row noise at tt and slow, -20, 27 and 85 C
   * - R8
     - The gain trim codes were never simulated: code 00 raises the sense
       loop's crossover 1.42 times, code 11 lowers the slow corner's upper
       corner to about 6 MHz.
     - moderate
     - loops, and ac at the slow corner, at all four gain codes.
     - row sense_pm_gain_codes at every corner; the loops and slow ac rows
       at four codes wait for the top-level trim pins (signoff/pending)
   * - R9
     - CPU: a startup record with the 80 MHz ripple takes about 15 minutes a
       corner, and the step record was too short to show 15 us.
     - moderate
     - PA at DC in the startup deck, faults aimed at short benches, a 53 us
       step record.
     - CI wall time, in the closing record of each run
   * - S1
     - With the PA off the servo winds up to its largest sink. If the sense
       amplifier cannot source more than that at carrier-on, its output
       stays below vcm, the servo keeps sinking and the chain never
       recovers. Every other transient starts with a settled servo.
     - serious
     - The servo's output is bounded by a local tail reference (108 to
       137 uA over corners and tap voltage), and the sense amplifier's
       class-AB output sources and sinks 200 uA at every corner.
     - own row carrier_on (PA from 0 to 25 mA, every corner)
   * - S2
     - A single-stage folded cascode driving the 20 kohm string has a loop
       gain of about gm x Rg = 3, so the gain follows gm, and a current sunk
       at the tap moves the output by -0.25 kohm instead of +4.75 kohm.
     - serious
     - Two stages: folded cascode and a Miller-compensated class-AB output
       stage with a loop gain of at least 40 dB.
     - own rows sense_loop_gain, sense_tap_gain and sense_pm, every corner
   * - D1
     - At ss, 1.08 V and -20 C Newton, gmin and source stepping all failed
       on the whole chain, so the benches took their point from ngspice's
       transient fallback or found none, and nine rows had no figure at
       slow.
     - serious
     - The servo's input pair is degenerated source to source with a tail
       device on each side, which keeps the kit's resistor model in its
       range during Newton's first steps
       (doc/notes/bench_operating_point_slow.rst). The benches set no
       optran.
     - every locked row at slow; own rows op_point_ac, op_point_noise,
       op_point_loops, op_point_ber, op_point_step and op_point_carrier
       (V_bq moves by less than 1 mV from each bench's point)
   * - D2
     - The mismatch decks took their point from the transient fallback:
       one seed started 85 mV off its DC solution, and two seeds stopped
       on a too-small step where the slicer switched.
     - serious
     - Each seed's point comes from a plain op, handed to its sweep and to
       the ber transient as a full nodeset; a point from the fallback
       fails the bench, and the sweep runs at a 5 ns step at most.
     - row ber_mismatch with all 40 seeds ranked; tests/test_margin.py
   * - D3
     - The slicer's trip distance (6 mV of hysteresis plus offsets, 8.6 to
       12.1 mV over the seeds) took most of the 13 mV that the smallest
       Miller level leaves at the slicer.
     - serious
     - A cascoded preamplifier ahead of the hysteresis stage and a smaller
       hysteresis (doc/notes/amrx_slicer_preamplifier.rst).
     - own rows slicer_trip, slicer_hysteresis, slicer_delay and
       slicer_chatter; margin_mv of the mismatch bench
   * - C1
     - The new slicer loads each biquad output with 190 to 234 fF instead of
       77 fF. At slow with the extracted core the upper corner falls from
       6.15 to 5.92 MHz, below the 6 MHz stretch row; the binding 4 MHz row
       keeps 1.9 MHz.
     - minor
     - None yet. Trimming the second integrator's core by two units a side
       in the schematic and the layout would give the capacitance back.
     - row bandwidth_stretch at slow, printed as unmet where it misses
   * - C2
     - A review copy of build/netlist/amrx_sense.spice was older than its
       schematic, so a stored run still showed the fixed compensation.
     - minor
     - None needed in the design: make rebuilds every netlist from its
       schematic, and CI starts from a clean clone.
     - clean-clone CI run
   * - C3
     - The slicer's hysteresis window (2 mV) is below the noise at its input
       (2.67 mVrms from 1 kHz to 50 MHz at tt, noise_out_mv), so the idle
       output will toggle on noise. A transient with silent devices cannot
       show it.
     - moderate
     - To be judged by the model's noise runs, which inject the noise that
       .noise estimates.
     - the model's 10,000-bit runs at 0.5 and 0.3 mV (not built yet)
   * - E1
     - The servo's tap stood 19 units below the sense output, so at gain
       codes 10 and 11 the servo held the DC only up to about 33 and 24 mV
       of ammeter drop, code 11 at 35 mA sat saturated, code 00 at 12 mA ran
       the sink in triode, and at code 11 and slow Newton found no point.
     - serious
     - The servo enters the feedback string at a tap chosen by the gain
       code (55, 40 and 22 units of 80), and its input degeneration grows
       with the code so that the lower corner stays put
       (doc/notes/amrx_servo_tap_select.rst).
     - own rows servo_range_low and servo_range_high (11 to 47 mV, every
       code and corner), f_lower_gain_codes, gain_code_00 to gain_code_11,
       ber_gain_code_11 and ber_gain_code_00; op_point_ac and
       bandwidth_gain_codes at code 11 and slow
   * - E2
     - The slew-boost dead zone (94, 120 and 156 mV at slow, tt and fast in
       the model's fits) follows the bias current and rests on the
       difference of two mirrors, so at slow the boost conducts on the
       code-11 data peaks (about 80 mV) within about 1.5 sigma.
     - serious
     - The dead zone comes from a Vgs/R reference of its own, with the
       resistor matched to the servo's, and a 1.22 to 1 ratio of cascoded
       mirror units (doc/notes/amrx_servo_boost_threshold.rst).
     - own row boost_onset_mv (at least 104 mV, 1.3 times the code-11
       peak, every corner, 20 seeds)
   * - E3
     - The model's noise was 26 % low at every corner: two white densities
       fitted at 1 MHz, without the biquad's noise near f0, the servo's
       noise and flicker, and with the slicer's nominal trips.
     - serious
     - Shaped noise at the slicer input that follows the chain's .noise at
       V_bq from 1 kHz to 50 MHz, and the slicer's trips of the worst of 40
       seeds (doc/notes/model_noise_shape.rst). At 0.3 mV the model counts
       errors at every corner (doc/notes/model_ber_low_step.rst).
     - own row model_noise (ratio 0.9 to 1.1, every corner); rows
       ber_model_stretch and model_ber_05
   * - E4
     - The loops deck included a copy of the schematic biquad, so the loop
       margins marked extracted were the schematic's.
     - moderate
     - The loops benches open the CMFB loops in the netlist that signoff
       supplies (doc/notes/bench_loops_extracted.rst).
     - rows pm_sense, pm_cmfb, pm_servo and pm_sense_gain_codes;
       tests/test_loops_open.py
   * - E5
     - The lower corner spreads from 60 to 179 kHz over the crossings of
       doc/crossings.rst, against 70 to 140 kHz, and the loops deck finds no
       point at ff, -20 C, 1.32 V with bcs passives.
     - moderate
     - None yet. The crossings were rerun on commit 8bd37a9 at code 01
       (doc/crossings.rst): the lower corner spans 69.8 to 179.2 kHz, the
       loops deck now finds its point at ff, -20 C, 1.32 V and loses it at
       ss, 85 C, 1.08 V in a later ac run.
     - signoff/pending rows crossing_f_lower and crossing_loops_ss_hot
   * - E6
     - With its switch off, a trim segment's bottom plate floated on the
       switch's leakage, and its track ran beside the other segments' tracks
       to a switch row below the arrays: 30 to 82 fF to vss, up to 80 fF to
       another segment and 70 fF from b1p3 across the sides to b1n1. An off
       segment stayed partly in circuit, so on the extracted core the fc
       trim steps at tt shrank to -7.8, +9.0 and +15.2 % (schematic -15.1,
       +16.0 and +31.1 %) and the tuned f0 error at fast reached 8.85 %
       against the 10 % row.
     - moderate
     - Each switch sits beside its own segment, with a bottom-plate stub of
       under 5 um that runs beside no other segment, and a PMOS tie driven by
       the segment's enable holds an off segment's bottom plate at its own
       top plate (doc/notes/amrx_biquad_compaction.rst). The plates see 3.7
       to 7.4 fF to vss, at most 2.7 fF to another segment and under 0.1 fF
       across the sides; the extracted steps at tt are -13.8, +14.4 and
       +27.7 %, and the tuned error is at most 4.12 % (slow).
     - locked row tuned_f0 (tune bench, every corner, extracted core); own
       rows pn_coupling (at most 10 fF between any p net and any n net) and
       integrator_wiring in signoff/amrx_biquad.toml, read by
       tools/wiring.py (tests/test_wiring.py)
   * - F1
     - At gain code 00 and 15 mA the gain is 38.02 dB at tt and 38.47 dB at
       fast against 38 dB. The code-00 tap fell from 10.8 to 9.7 times the
       drop and Rf2 grew from 4.75 to 6.25 kohm, so the sink's 33 uS adds
       about 1.2 dB.
     - serious
     - None yet; three attempts are recorded in
       doc/notes/amrx_servo_sink_low_tap.rst. A sink that stays below
       5 uS at 0.1 V is needed.
     - own row gain_code_00, listed in signoff/pending
   * - F2
     - The crossings ran before the change. At code 01 the tap at 11 mV
       fell from 0.168 to 0.151 V, where the sink reaches 70 uS, which at
       ff, -20 C with bcs passives could add about 2.3 dB to the gain.
     - moderate
     - None yet: the crossings were rerun at code 01 only (doc/crossings.rst,
       commit 8bd37a9, 40.28 to 40.64 dB at ff, -20 C, 1.32 V); the other
       codes were not run there.
     - signoff/pending rows crossing_f_lower and crossing_loops_ss_hot
   * - F3
     - Noise is judged at 25 mA only. The noise bench at tt and 85 C gave
       25.6, 26.6 and 28.3 uVrms at 15, 25 and 35 mA, so slow, 85 C and
       35 mA may come near 30 uVrms. The servo's output noise current into
       the longer Rf2 is the cause, not the larger degeneration.
     - moderate
     - M31 and M32, the servo's 10x output mirror, have 15 um rppd
       sources (R31, and R32 of ten such units), which cut the noise that
       the mirror passes to the tap at slow, 85 C and 35 mA from 165 to
       61 uV2 without taking from the servo's output range
       (doc/notes/amrx_servo_output_noise.rst). The noise bench sweeps the
       PA current from 25 mA to its point and starts its deck from every
       node there, so it finds its point at 15, 25 and 35 mA without the
       transient fallback (doc/notes/bench_noise_operating_point_pa.rst).
       At slow and 85 C the noise is 25.65, 26.70 and 28.46 uVrms at 15,
       25 and 35 mA. A 5x output mirror gave 26.14 uVrms but lost the
       servo_range sweep at slow, and is not taken.
     - own row noise_pa_range (15 and 35 mA, tt and slow, -20, 27 and
       85 C) and row noise at 25 mA; `signoff sim signoff/amrx.toml noise`
       at tt, slow and fast over those points on commit 0b8579f (schematic
       blocks, extracted biquad)
   * - F4
     - The sense loop's margin fell about 3 deg at every code (46.9 deg at
       code 00 and fast), the tap node now sees 4.0 to 5.0 kohm of string
       against 3.6 kohm, and the sense bench drives the tap from an ideal
       current source.
     - moderate
     - None needed while the rows hold; code 10's figure is printed by
       pm_sense_gain_codes.
     - rows pm_sense_gain_codes and sense_pm_gain_codes, every code and
       corner
   * - F5
     - The tap switch's on-resistance peaks at 3.3 kohm at ss, -20 C and
       1.08 V, not below 0.3 kohm as the design note said. In series with
       the servo's high-impedance output it adds no gain error, offset or
       noise, but takes up to 0.15 V of the servo's headroom at codes 10
       and 11.
     - minor
     - Note corrected; servo_range holds 52 mV at slow at every code.
     - own rows servo_range_low and servo_range_high at slow
   * - F6
     - The larger degeneration raises the servo's offset from tail
       mismatch, from about 0.16 to 0.32 mV sigma at code 01 and about
       1.2 mV at code 11.
     - minor
     - None needed at code 01: the mismatch bench runs there.
     - row ber_mismatch (code 01, 40 seeds); code 11 has no mismatch run
   * - F7
     - The trim pins have no default, and the sense amplifier and the servo
       decode them separately with different thresholds, so a pin near
       mid-rail can pick one code's tap and another code's degeneration,
       moving the lower corner by about 1.6 times. A code change throws the
       sense output like a load step.
     - minor
     - None yet: one decoder whose selects drive both blocks. The
       datasheet says the pins must be tied and that a code change is
       followed by a recovery.
     - none
   * - F8
     - servo_range measures what it says, but its 5 mV band is not derived
       from the slicer's trip distance, it checks DC only, and walking out
       from 25 mA cannot find a second state reached from a cold start.
     - moderate
     - None yet.
     - own rows servo_range_low and servo_range_high; ber_gain_code_00
       and ber_gain_code_11 at tt
   * - F9
     - The architecture's description of the tap (three quarters up Rf,
       0.17 to 0.72 V) and the datasheet's and README's tap text no longer
       match the design.
     - moderate
     - README and datasheet rewritten with this change; the architecture
       document is the specification's and is not edited here.
     - README section 2.1, datasheet
   * - G1
     - Chain runs off the benches' conditions: carrier-on figures hold for
       one pattern; slow PA current changes and power-up delay data; eleven
       fields were empty.
     - minor
     - Stated in README and datasheet.
     - README section 2; datasheet sections 3, 4, 7

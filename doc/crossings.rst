===============================================================================
crossings.rst        block benches at the crossings of the ranges
===============================================================================

1 Runs
======

The short benches were run once, outside CI, at the five crossings of the
specification's ranges that the CI corners leave out. Each crossing is a
corner of crossings/amrx_crossings.toml, which includes signoff/amrx.toml,
and `make crossings` repeats every run. All runs are at the default trim
codes, with the sense amplifier, servo, slicer and bias as schematics and the
biquad extracted from its compacted layout.

The following table gives the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -20
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - tt_wcs
     - tt
     - 1.2
     - 27
     - wcs
   * - tt_bcs
     - tt
     - 1.2
     - 27
     - bcs

Every bench ran on commit 8bd37a9 (the compacted biquad and the servo with
degenerated output mirrors), each with `signoff sim -j 4
crossings/amrx_crossings.toml BENCH` at the five crossings.

2 Results
=========

The figures below are `signoff sim` figures of those runs. The PA's DC
current is 25 mA unless a range over 15, 25 and 35 mA is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_low
     - tt_wcs
     - tt_bcs
   * - gain at 1 MHz, 15 to 35 mA (dB)
     - 37 to 43
     - 39.50 to 39.74
     - 40.28 to 40.64
     - 39.49 to 39.90
     - 39.82 to 40.06
     - 40.05 to 40.37
   * - upper corner, 25 mA / worst of 15 to 35 mA (MHz)
     - at least 4 (6 stretch)
     - 7.09 / 6.63
     - 12.24 / 12.05
     - 10.21 / 10.20
     - 7.87 / 7.76
     - 11.10 / 11.06
   * - attenuation at 80 MHz (dB)
     - at least 40
     - 66.7
     - 54.7
     - 56.8
     - 64.6
     - 56.4
   * - lower corner, 15 to 35 mA (kHz)
     - 70 to 140
     - 69.8 to 75.1
     - 154.7 to 179.2
     - 102.7 to 111.7
     - 89.9 to 95.8
     - 135.9 to 148.5
   * - sense phase margin, amplifier alone (deg)
     - at least 45
     - 68.7
     - 63.6
     - 65.2
     - 68.7
     - 65.0
   * - sense loop gain at 1 kHz (dB)
     - at least 40
     - 48.1
     - 53.9
     - 45.0
     - 53.8
     - 52.1
   * - pm_sense / pm_cmfb / pm_servo in the chain (deg)
     - at least 45
     - 57.0 / 85.6 / 85.3 (see section 3)
     - 54.8 / 73.2 / 83.4
     - 55.3 / 93.2 / 84.6
     - 57.8 / 78.2 / 84.7
     - 55.5 / 74.0 / 83.4

The slicer alone and the bias start-up gave the following figures, without
mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_low
     - tt_wcs
     - tt_bcs
   * - slicer trip points (mV)
     - 
     - +1.25 / -1.26
     - +0.82 / -0.82
     - +1.23 / -1.23
     - +0.97 / -0.97
     - +1.05 / -1.05
   * - slicer delay (ns)
     - at most 30
     - 18.0
     - 13.3
     - 15.1
     - 16.3
     - 14.3
   * - slicer output edges, ramp / 80 MHz ripple
     - 2 / 2
     - 2 / 2
     - 2 / 2
     - 2 / 2
     - 2 / 2
     - 2 / 2
   * - slicer current (uA)
     - at most 150
     - 74.4
     - 82.9
     - 101.0
     - 71.6
     - 86.2
   * - start-up after a 1 / 100 us ramp (us)
     - at most 10
     - 0.62 / 0
     - 0.31 / 0
     - 0.12 / 0
     - 0.13 / 0
     - 0.25 / 0

3 Findings
==========

The gain holds at every crossing, including ff, -20 C and 1.32 V with bcs
passives, where the servo sinks at a low tap voltage (the architecture
review's finding R1): 40.28 to 40.64 dB against the 43 dB limit.

The lower corner set by the servo follows the passives' RC and the
temperature. It leaves the 70 to 140 kHz of the project's row at ss_hot
(69.8 kHz at 35 mA), at ff_cold (up to 179.2 kHz) and at tt_bcs (up to
148.5 kHz). The row holds at the three CI corners, and signoff/pending lists
the crossings.

The upper corner is at least 6.63 MHz at every crossing and PA current, so
the stretch row holds there too. Before the biquad's compaction it was
5.52 MHz at ss_hot.

At ff_cold the loops bench now finds its point, where it found none before.
At ss_hot, on commit 8bd37a9, it found its first point and lost it in a
later ac run of the same deck (dynamic and true gmin stepping failed). With
the sense amplifier's merged extraction (doc/notes/amrx_sense_merged_extraction.rst)
the deck converges there: `signoff sim crossings/amrx_crossings.toml loops
--corner ss_hot --at gain_code=1` on commit 404be24 gave 56.97, 85.56 and
85.3 deg for pm_sense, pm_cmfb and pm_servo. The other columns of that
table are from commit 8bd37a9 and were not rerun.

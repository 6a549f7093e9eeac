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
biquad extracted from its layout.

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

The ac, sense and loops benches ran on commit 08918eb, before the new slicer
was merged. The startup and slicer benches ran on commit a54ffb3.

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
     - 39.38 to 39.61
     - 40.30 to 40.50
     - 39.33 to 39.66
     - 39.72 to 39.97
     - 39.96 to 40.21
   * - upper corner (MHz)
     - at least 4 (6 stretch)
     - 5.52
     - 9.94
     - 8.17
     - 6.31
     - 8.84
   * - attenuation at 80 MHz (dB)
     - at least 40
     - 67.9
     - 57.1
     - 58.8
     - 66.1
     - 58.7
   * - lower corner, 15 to 35 mA (kHz)
     - 70 to 140
     - 60.3 to 70.4
     - 130.9 to 179.0
     - 91.7 to 105.7
     - 83.3 to 92.8
     - 123.5 to 143.9
   * - sense phase margin, amplifier alone (deg)
     - at least 45
     - 71.6
     - 67.5
     - 69.1
     - 71.9
     - 68.6
   * - sense loop gain at 1 kHz (dB)
     - at least 40
     - 48.5
     - 54.3
     - 45.3
     - 54.3
     - 52.5
   * - pm_sense / pm_cmfb / pm_servo in the chain (deg)
     - at least 45
     - 60.0 / 79.9 / 85.3
     - no point
     - 57.7 / 85.6 / 84.3
     - 60.6 / 74.8 / 84.1
     - 58.6 / 70.4 / 82.7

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
     - +1.26 / -1.26
     - +0.83 / -0.83
     - +1.23 / -1.23
     - +0.98 / -0.98
     - +1.05 / -1.06
   * - slicer delay (ns)
     - at most 30
     - 18.1
     - 13.3
     - 15.3
     - 16.4
     - 14.5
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
     - 82.8
     - 101.0
     - 71.6
     - 86.1
   * - start-up after a 1 / 100 us ramp (us)
     - at most 10
     - 1.42 / 0
     - 0.54 / 0
     - 0.11 / 0
     - 1.20 / 0
     - 0.88 / 0

3 Findings
==========

The gain holds at every crossing, including ff, -20 C and 1.32 V with bcs
passives, where the servo sinks at a low tap voltage (the architecture
review's finding R1): 40.30 to 40.50 dB against the 43 dB limit.

The lower corner set by the servo follows the passives' RC and the
temperature. It leaves the 70 to 140 kHz of the project's row at ss_hot
(60.3 kHz at 35 mA), at ff_cold (up to 179 kHz) and at tt_bcs (up to
143.9 kHz). The row holds at the three CI corners, and signoff/pending lists
the crossings.

At ss_hot the upper corner is 5.52 MHz, above the 4 MHz row and below the
6 MHz stretch row.

At ff_cold the loops bench found no operating point: Newton, gmin and source
stepping failed and ngspice's transient fallback stopped on a too-small
step, while the ac bench at the same crossing converged. The run was stopped
after its first failed point. The loops bench opens the CMFB loops in a
schematic copy of the biquad, so this case is listed in signoff/pending.

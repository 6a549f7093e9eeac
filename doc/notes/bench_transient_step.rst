Step limit of the chain transients
==================================

The ber, step, carrier and mismatch transients of the whole chain ran at a
0.5 ns step limit with reltol 1e-4, and each took 45 to 55 minutes in a
sign-off run with the other benches beside it. Most of the time is device
evaluation: on 3 us of the ber record at slow, 2.8 Newton iterations per time
point and 87 % of the analysis time in loading the matrix (ngspice's rusage),
1547 equations.

The slow-corner ber deck of the clean-clone run of commit 74517c4 (extracted
biquad, other blocks schematic) was cut to 12 us and rerun as plain ngspice
runs on a lightly loaded machine, with the following results against the
0.5 ns, 1e-4 run. The level column is the largest change of V_bq at the
decoder's sampling instants; the smallest level there was 17.8 mV.

===============  ==========  =========  ===========  =============
Step limit       reltol      Time       Time points  Largest change
===============  ==========  =========  ===========  =============
0.5 ns           1e-4        182 s      24534        (reference)
1 ns             1e-4        123 s      12668        0.18 mV
2 ns             1e-4        161 s      12177        0.75 mV
none (10 ns)     1e-4        162 s      12158        0.69 mV
1 ns             1e-3        102 s      12378        0.13 mV
2 ns             1e-3        54 s       6420         0.79 mV
===============  ==========  =========  ===========  =============

No decision of rx_out changed in any of them, and the supply current moved
by less than 0.01 %. At 2 ns and reltol 1e-4 the error control rejects many
steps, which is why it is slower than 1 ns. The chain transients now find the
operating point at reltol 1e-4 and set reltol 1e-3 and a 2 ns step limit for
the transient only. In `signoff sim` runs of commit 6752e83 the ber bench at
slow and fast again decoded 127 bits with no error, the step bench at tt gave
2 us for both steps, and the carrier bench at slow gave 3.5 us, the same
figures as before.

The whole chain still costs about 10 s of CPU per simulated microsecond on an
idle core, and several times that when eight runs share the machine, so the
ber and mismatch benches stay the longest runs of CI.

CI time after the step limit
----------------------------

The clean-clone CI run of commit 493aac8 took 1882 s. Its 1588 s of rows
were the machine's eight cores kept busy to the end, so only less work
shortens it. The ac and loops runs at gain code 11 and slow no longer wait on
the transient fallback (bench_operating_point_slow.rst), the model bench runs
its decks and model runs up to four at a time, which took its fault run from
242 to 206 s, and two benches were cut as follows.

The loops bench computes the operating point nine times in a run, once for
itself and once for each of its eight .ac analyses, and each point costs
about 13 s of gmin stepping out of the run's 119 s (ngspice's rusage, tt).
The gain-code rows read only the sense loop's margin and the point, so they
use the same deck with ``all_loops = 0``, which measures the sense loop alone
(bench loops_codes, three points a run). The margins at tt matched the full
deck's to 0.01 deg. The step bench steps the PA current at bits 0 and 35
instead of 0 and 50, so each step has a 17.5 us window against the 15 us
limit, and its record is 38.2 us instead of 53.2 us. At tt the first step
still took 2 us. The second took 0.5 us against 2 us before, as it now falls
on another stretch of the data, and the worse of the two is the row's figure.

With these changes the clean-clone CI run of commit 88bc169 took 1581 s,
with 1250 s for the rows of signoff/amrx.toml and 244 s for its faults. Every
figure it shares with the run of 493aac8 is the same, except the recovery at
fast, 3.5 us against 3.0 us, where the second step now falls on other data.

The clean-clone CI run of commit 06d007d, which differs from 88bc169 in its
documents alone, took 1966 s on the same machine with the same figures. Its
ber runs took 876 to 964 s against 598 to 642 s, so the machine ran about
1.4 times slower than in the run of 88bc169, and CI needs room for that. Two
more cuts were made that leave the figures where they were. The slicer bench
runs at a 10 ns step limit and lets the error control resolve its edges and
its 80 MHz ripple: against 2 ns the trips at tt moved by at most 0.007 mV,
the delay by less than 0.01 ns, and the edge counts and the supply current
not at all, in 9.2 s against 20.7 s. The mismatch trips are swept over 10 mV
each side instead of 20 mV (bench_mismatch_point.rst).

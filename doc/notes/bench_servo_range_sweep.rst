Servo range sweeps
==================

The servo_range deck first computed its sweep ends with ``let`` after the
``op`` and named them in both ``dc`` lines. The second sweep failed with
"no such variable", because those vectors belong to the op plot, and its
``wrdata`` wrote the first sweep's plot again. The ends are now copied into
shell variables with ``set``, and the range script rejects an up sweep that
does not raise the drop.

At code 01 and tt the up sweep then stopped at 41.1 mV: the point took more
than the 50 iterations that ngspice allows a dc sweep point by default, and
gmin and source stepping from scratch failed. The same sweep with a probe
source added converged to 52 mV. With ``itl2=200`` every code converged at
tt, slow and fast, until the code 11 tap moved and the up sweep at code 10
and slow stopped at 27.6 mV in the same way. The deck now takes 0.1 mA steps
with ``itl2=500``, and all twelve runs (four codes at tt, slow and fast)
converge over the whole sweep.

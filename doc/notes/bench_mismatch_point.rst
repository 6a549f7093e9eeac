Mismatch decks without the transient fallback
=============================================

With mismatch drawn, the chain's transient operating point failed for some
seeds even where a plain op converged: seed 1 at tt converged by source
stepping in an op but fell to ngspice's transient fallback inside the
sweep's tran, which ended 92 mV away from the DC solution. Nodesets on the
signal nodes or the servo's integrating nodes did not help; a full nodeset
from the seed's own op made the tran's point converge at once.

The mismatch bench now runs each seed in two decks. mismatch_op.sp solves
the op, starting from the previous seed's point, and dumps every circuit
node. mismatch_dc.sp and, for the worst seed, mismatch_ber.sp include that
dump as .nodeset lines. A log that shows the transient fallback fails the
bench, and the sweep's V_bq must agree with the op's within 1 %.

Two seeds then stopped on a too-small time step at the instant the slicer
switched during the sweep, with a 25 ns step limit. A 5 ns limit ran every
seed, at about 40 s a seed on an idle machine and four minutes under the
load of a whole sign-off run.

The trip points now come from two dc sweeps of the probe in 0.1 mV steps,
up from -20 mV and down from +20 mV, each point starting from the one before,
so the slicer holds its state up to the fold. For seed 5 of sample 1 at tt
(the worst seed of the clean-clone run of commit 74517c4, extracted biquad) sweeps
in 0.05 mV steps gave trips of 3.475 and 1.825 mV against 3.704 and 1.604 mV from the
ramp, whose 4 mV/us slope added the slicer's delay to each side, in 35 s
against 77 s for the ramp on the same loaded machine.

In the first run of the sweeps on both samples at tt (`signoff sim
signoff/amrx.toml mismatch --corner tt --samples 2` on commit 6752e83), seed 21
stopped at the fold of its down sweep: Newton did not converge within the
default 50 iterations of a dc point, and ngspice's recovery from scratch
failed there. With itl2 = 400 the same deck crossed the fold and gave trips of
0.45 and -0.95 mV. The sweep sets itl2 = 400.

The 40 seeds of the clean-clone CI run of commit 06d007d tripped between
-2.25 and +3.45 mV of probe voltage, so the sweeps now run from -10 mV up and
from +10 mV down. For seed 2 of sample 1 of that run the narrower sweeps gave
the same trips (2.05 and 0.05 mV) in 30 s against 86 s on an idle machine. A
seed that trips beyond 10 mV fails its meas, and with it the bench.

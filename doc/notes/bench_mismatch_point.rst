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
switched during the sweep, with a 25 ns step limit. A 5 ns limit runs every
seed, at about 40 s a seed, so the sweeps run three at a time.

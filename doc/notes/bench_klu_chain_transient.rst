KLU in the chain transients
===========================

ngspice 45 offers the KLU sparse solver as an option. On the startup deck
KLU with a 100 ns step limit put settle_us at 6.909 us against 6.916 us with
Sparse and a 20 ns limit (slow, 1 us ramp) in 0.7 of the time. In the
clean-clone CI run of commit 814938d the same setting stopped the deck at tt
and a 1 us ramp on a too-small step at amm_p. Sparse at 100 ns passed there
(settle_us 0.961 us against 0.959 us) but stopped the same way at slow and a
100 us ramp. The startup deck now runs KLU at a 20 ns limit, and all six of
its points ran to the end in the clean-clone CI run of commit b8d7817, once
the servo's bias had its start-up follower (doc/notes/amrx_servo_bias_startup.rst).

The same option in the ber, step and carrier decks failed in a clean-clone CI
run of commit 63ba495: ngspice reported a singular matrix in the transient's
own operating point and stopped with no figure, where Sparse with its pivoting
finds the point on the same netlist. KLU also stopped on the mismatch decks
that start from a .nodeset. The chain transients are back on Sparse (commit
3ececaf).

The mismatch trip sweeps run at reltol 1e-3 after the point is found. The
trips of seeds 1, 5, 13, 19, 21, 24, 29, 31 and 34 were unchanged against
reltol 1e-4 at tt, and Newton needed about half the iterations near the fold.

The mismatch bench checks that its DC and transient decks hold one V_bq for a
seed. The check was 1 % of V_bq, and a clean-clone run failed on seed 13 with
0.458 uV against 0.451 uV, two solutions of one draw that differ by 7 nV. The
decks must now agree within 1 % or 10 uV, whichever is larger, because a
different draw moves V_bq by tenths of a millivolt.

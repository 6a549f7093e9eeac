Start-up transient at the slow corner
=====================================

With the servo's tap chosen by the gain code and its longer input
degeneration, the startup deck at slow with a 1 us supply ramp stopped at
7.29 us on a too small time step at amm_p, while the servo's integrator
nodes swung from near 0 V through their start-up. The same deck ran to its
end with the step limit at 20 ns instead of 100 ns, and the base circuit
passes with either. The deck now uses KLU with a 20 ns limit. It gave
settle_us of 6.638 us at slow (6.639 us before the change), 0.183 us at fast
and 0.96 us at tt with the 1 us ramp, and 0 with the 100 us ramp.

The late swing of the integrator nodes was the servo's bias waking by
leakage. It is gone with the servo's start-up follower
(doc/notes/amrx_servo_bias_startup.rst), and the deck keeps KLU at 20 ns.

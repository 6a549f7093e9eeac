Start-up deck stopped on a collapsed step
=========================================

With the biquad drawn in wider fingers (commit 63ba495) the startup deck
stopped on a too-small step at one of its six points in each of two
clean-clone CI runs. With KLU and a 100 ns step limit (commit 814938d) it
stopped at tt and a 1 us ramp at 4.73 us. With Sparse and a 20 ns limit, the
deck that passed at every point before the layout change (commit 5c3c8ec),
it stopped at tt and a 100 us ramp at 62.9 us. Both times ngspice named
amm_p, the ammeter's upper end, where the sense amplifier's feedback string
returns.

The record at slow and a 1 us ramp shows why the deck is fragile. The sense
amplifier's reference current is at 7.2 uA by 1.4 us, then jumps to 8.2 uA at
7.4 us and settles again by 7.6 us, so something in the chain switches
abruptly some microseconds after the bias is up. The step collapses where
such a switch lands, and the instant moves with the netlist and the solver.

Plain ngspice runs of the failing deck (tt, 100 us ramp) were made with these
changes.

==========================  ===========================================
Change                      Result
==========================  ===========================================
100 pF at amm_p             stopped at 62.9 us
itl4 = 50                   stopped at 62.9 us
trtol = 10                  passed
method = trap               passed
rshunt = 1e12               passed at tt; at slow settle_us 21.8 us
                            (1 us ramp) and 7.6 us (100 us ramp)
reltol = 1e-3               passed at tt; at slow stopped at 22.6 us of
                            the 1 us ramp, and 7.97 us at 100 us
==========================  ===========================================

The 1 Tohm shunts and the looser tolerance both moved the slow corner's
settling by microseconds, which said that the start-up at slow rested on
very small currents until the abrupt switch. None of those settings was
applied. The cause was the servo's bias, which had a zero-current state and
left it only by leakage, so the chain's late jump came when the servo woke
(doc/notes/amrx_servo_bias_startup.rst). With the servo's start-up follower
the deck, at KLU and a 20 ns limit, ran to its end at all six points of the
clean-clone CI run of commit b8d7817, with settle_us of 0.056, 0.668 and
0.171 us at tt, slow and fast with the 1 us ramp and 0 with the 100 us ramp.

Servo bias that waited for leakage to start
===========================================

The servo's bias has a loop with a zero-current state. Its input diode MB0
and the pb mirror MB1 are cascoded by MB0C and MB1C, whose gate vct is made
by MB7, a copy of the pb current. With no current, pb sits near vdd, MB7 is
off, vct is at ground, the cascodes are off and no current can pull pb
down. Only leakage left that state.

The startup bench showed it after the slew-boost reference was added, which
loads pb with more gates and drains. At slow and a 1 us ramp the sense
amplifier's reference current was up at 1.65 us, but the servo's pb fell
from 0.96 V to 0.62 V only over the next 22 us while vct stayed at 0.01 V,
the integrator nodes a1 and a2 stayed at 20 to 90 mV and V_bq sat at
-0.56 V. At 23.5 us the loop closed at once, and the jump of the chain
pulled the sense amplifier's reference current from 7.17 to 8.21 uA, so
settle_us read 22.8 us against 10 us (`signoff sim signoff/amrx.toml startup
--corner slow` on commit 053f1c8, plain ngspice runs of that deck with the
servo's nodes saved). Before the boost change the same jump came at 7.4 us
and settle_us read 6.6 us, inside the limit only because the leakage was
larger.

A start-up follower MSU (NMOS 1u/1u, drain vdd, gate ib, source vct) now
breaks the state. While the cascodes are off, the current from the bias
block has nowhere to go and ib rises toward vdd, so MSU lifts vct and the
cascodes turn on. Once running, ib sits at the diode voltage of MB0 (0.22
to 0.31 V over corners), below vct (0.31 to 0.40 V), so MSU is off with a
negative gate-source voltage. At slow the startup bench now reads 0.668 us
at a 1 us ramp and 0 at 100 us.

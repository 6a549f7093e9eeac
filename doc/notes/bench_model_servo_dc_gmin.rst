Model bench's servo sweep at slow
=================================

In the clean-clone CI run of commit abd168a the model bench failed at slow:
its servo_dc deck (benches/model_servo_dc.sp) swept the held integrator
voltage up and then down from the chain's point, and the first point of the
falling sweep was found only by ngspice's transient fallback, which
benches/model.py refuses. Dynamic and true gmin stepping had failed there.
The rising sweep and the tt and fast decks converged. The change that
exposed it is the servo's degenerated output mirror
(amrx_servo_output_noise.rst), which no run of the model bench had covered.

The deck now steps gmin by factors of 2 rather than 10, as the noise and ac
benches' point deck does. Rerun by hand on that run's slow, tt and fast
folders, each deck found every point without the fallback, and the slow
deck's sweeps agree with the fallback run's within 0.73 mV on the tap and
0.18 uA on the tap current.

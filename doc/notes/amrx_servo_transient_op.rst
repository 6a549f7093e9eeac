Chain operating point from an unfinished transient
==================================================

At slow the whole-chain operating point showed -132 mV at the biquad output with the servo far from its limits. Newton iteration, gmin stepping and source stepping all fail in that deck, and ngspice falls back to a 10 us transient that ends while the integrator is still leaving the boost dead zone. The reported point is therefore no DC solution, and KCL at the integrating nodes is off by about 30 nA. A transient started from it settles to -0.5 mV within 20 us. Every chain bench now runs optran for 300 us with a 20 us supply ramp, so the fallback transient ends with the servo settled; without the ramp the fallback itself stopped on a too-small time step in the ber bench at slow. The carrier bench, whose fallback starts with the PA off, reads a replica of the ammeter instead.

The benches have since dropped that optran setting: the servo's input
degeneration was redrawn so that Newton finds the point itself
(bench_operating_point_slow.rst).

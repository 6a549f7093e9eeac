Operating point lost with the boost cascodes on vct
===================================================

With the boost tails and their diode cascoded from vct, the servo deck found no operating point for 5 of 20 mismatch seeds at slow (``signoff sim signoff/amrx.toml servo --corner slow --samples 20``, schematic). At some seeds only the first point of the dc sweep failed while the op command converged by gmin stepping, and at others the op command failed too, with gmin and source stepping. The circuit before the change converged at all 20 seeds. The cascodes now take their gate from the tail diode's own node nt, as a self-biased cascode, and the tails and the diode are W = 8 um, L = 16 um, so their drains still sit at 0.11 V. The deck also starts its sweeps from a nodeset of its own op point. All 20 seeds at each of the three corners then converge.

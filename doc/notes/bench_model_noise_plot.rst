Model decks: noise spectrum plot and swept records
==================================================

The biquad deck read its noise spectrum with ``setplot noise1`` after an op,
an .ac and a second op. ngspice had named the spectrum noise2 in that run, so
the deck failed with "no such plot named noise1" and wrote no record. Both
noise decks now step back from the integrated-noise plot with
``setplot previous``, which holds the spectrum whatever number it was given.

In the same deck, ``wrdata`` of the expression ``v(bq_p) - v(bq_n)`` wrote a
header of three words over rows of two values, which the record reader
refuses as garbled. The deck now writes a named vector, v_bq.

At the slow corner the servo's DC sweep of the held integrator voltage
started at -1.2 V, where Newton, gmin and source stepping failed and the
first point came from the transient fallback, which fails the bench. A
second sweep that started again at 0 V after a sweep to +0.8 V failed the
same way at the fast corner. Both servo sweeps (integrator voltage and V_bq)
now walk out from zero to one end and back across to the other, so every
point starts from its neighbour, and the servo's op and .ac come before them.

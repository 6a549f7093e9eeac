Model decks: noise plot, swept records and the transient fallback
=================================================================

The biquad deck read its noise spectrum with ``setplot noise1`` after an op,
an .ac and a second op. ngspice had named the spectrum noise2 in that run, so
the deck failed with "no such plot named noise1" and wrote no record. Both
noise decks now step back from the integrated-noise plot with
``setplot previous``, which holds the spectrum whatever number it was given.

In the same deck, ``wrdata`` of the expression ``v(bq_p) - v(bq_n)`` wrote a
header of three words over rows of two values, which the record reader
refuses as garbled. The deck now writes a named vector, v_bq.

The decks that hold the servo's integrator voltage with a bench source found
no operating point at the first point of their sweeps, and ngspice's
transient fallback, which fails the bench, stood in. A sweep from -1.2 V
failed at slow, a sweep from 0 V at tt and fast, and a second sweep that
started at the chain's own value after a first one had run to +0.8 V failed
again, as did one point at -0.64 V at slow where the tap current reached its
limit. Options of 1 Tohm from every node helped at tt and not at slow. The
bench now runs the transistor chain's op first and gives its node voltages to
the held decks as a nodeset. Each sweep starts at the chain's point and runs
out one way only (the integrator voltage by 0.25 V, which covers the tap
currents near the point), and the fits join the two halves. The biquad's DC
transfer runs out from vcm both ways for the same reason, after a sweep from
vcm - 0.4 V failed at slow.

Wiring load of the drawn biquad
===============================

The chain's ac bench on the extracted biquad (signoff sim signoff/amrx.toml ac
--corner tt) gives an upper corner of 7.18 MHz, against 9.24 MHz on the
schematic with its estimated wire loads. The extraction puts 548 fF of wiring
on v1p, 505 fF on v1n, 338 fF on outp and 290 fF on outn, about a quarter of
the integrating capacitance, where the schematic estimated 20 fF per node. The
bulk of it is the metal5 top-plate tracks under the arrays and the v1p and v1n
tracks that run along every transconductor row to the left channel. The
bandwidth row (4 MHz) is still met at tt, and fc_trim code 10 restores about
15 % of f0. Shorter output tracks and a smaller array footprint are the fix,
made in the compaction of the layout (amrx_biquad_compaction.rst).

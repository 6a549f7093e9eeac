Boost tail cascodes too short
=============================

The boost tails and their diode were first cascoded by L = 0.5 um devices on vct, at the density of MT0C. The tails run at about 0.1 V in weak inversion, where a millivolt of drain voltage moves their current by about 0.5 %, and the DIBL of the short cascodes passed part of the pair's source swing (0.28 V at slow to 0.52 V at fast) down to the tail drains. The tails ran 1.2 % below the diode at slow and 2.3 % above it at fast, and the onset was 174, 160 and 161 mV at slow, tt and fast (``signoff sim signoff/amrx.toml servo`` at each corner, schematic). L = 1 um cascodes of twice the width brought it to 168, 167 and 170 mV.

Weak-inversion Vgs as the boost reference
=========================================

With the tails cascoded, the dead zone followed the Vgs of the reference device. A W = 4 um, L = 4 um device at 1 uA, as in the tail reference, is in weak inversion, and its Vgs fell from 0.296 V at slow to 0.209 V at fast. The onset was 203, 159 and 137 mV at slow, tt and fast (``signoff sim signoff/amrx.toml servo`` at each corner, schematic). The reference device is now W = 0.5 um, L = 8 um. At the pb current of the corner (0.72 to 1.42 uA) its Vgs stays between 0.50 and 0.55 V, because the higher overdrive at fast makes up for the lower threshold voltage, and RB was lengthened to the geometry of R4 to keep the same current.

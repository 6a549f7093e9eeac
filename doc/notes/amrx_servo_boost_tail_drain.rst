Boost tails at another drain voltage than their diode
=====================================================

The first dead zone taken from the boost's own Vgs/R reference had uncascoded W = 16 um, L = 8 um tails copied from a diode. The diode sat at its own Vgs (0.32 V at slow, 0.20 V at fast), while the tails sat at the pair's sources, 0.29 V at slow and 0.50 V at fast at the onset. At fast the tail ran 9.6 % above the diode, and because the threshold current is the small difference between the PMOS source and the tail, it fell from the intended 0.78 uA to 0.35 uA. The onset was 203, 142 and 95 mV at slow, tt and fast (``signoff sim signoff/amrx.toml servo`` at each corner, schematic). The tails and the diode are now cascoded to the same drain voltage.

Bottom-plate vias next to the MiM
=================================

The first capacitor arrays dropped each unit's bottom plate to its Metal4 line
through a Via4 in the plate's 0.6 um margin. Magic flags 111 of them (MIM.i):
a Via4 must stay 0.81 um away from the MiM. Each unit now has a Metal5 tab on
its left side with the Via4 0.95 um from the MiM, and the column pitch grew
from 9 um to 10 um to leave the tab 1 um from the next plate.

Width of the bottom-plate ties
==============================

The ties that hold an off trim segment's bottom plate at its own top plate
went into the schematic at 0.5u/0.13u, the smallest device that the kit draws
with contacts. The layout script puts a device's drain and source straps a
quarter of the width either side of its centre, so at 0.5 um the two metal3
straps overlap and the source strap comes within 0.1 um of the bulk strap.
The script drew the ties at 2u/0.13u instead, and the match of `signoff
extract signoff/amrx_biquad.toml amrx_biquad` failed on all twelve of them
(XT1p1 is sg13_lv_pmos W=0.5 L=0.13 in the schematic and W=2 L=0.13 in the
layout).

The ties are now 2u/0.13u in the schematic as well, the size of the switches
beside them. A tie only sets the DC level of its plate, so its width does not
matter for the trim, and `signoff sim signoff/amrx.toml tune --corner
tt,slow,fast --schematic` gives the same steps with either width (table in
amrx_biquad_compaction.rst).

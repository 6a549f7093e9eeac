The sense amplifier's own extraction, fingers merged
====================================================

Failure
-------
With the sense amplifier drawn, the clean-clone CI run of commit abd168a spent
3430 s in the spec phase of signoff/amrx.toml (the spec phase before the
sense amplifier was drawn took 960 s), against the 30 minutes that the
whole CI aims at. Signoff's extraction writes one MOS a finger: 273 devices
for the sense amplifier against 86 in its schematic. Summed over the run
folders of that CI run (first to last file time of each), the spec phase
took about 26,400 s of run time over 8 workers; the ber runs 6,785 s, ac
4,813 s, mismatch 2,542 s, step 2,405 s, servo_range 2,150 s, noise 1,852 s.
In each ac run, the chain's point at 25 mA took 250 to 300 s of its 310 s:
Newton, then both gmin stepping methods failed on a singular matrix at two
nodes of the extracted string, and source stepping found the point.

Cause
-----
Device evaluation, not the wiring capacitors. A plain ngspice run of the
first 10 us of the ber deck at tt of that CI run took 152.5 s with
signoff's extraction.

Fix
---
The chain simulates the project's own extraction of the same GDS
(layout/extract.tcl, `extracted` of amrx_sense in signoff/amrx.toml): Magic
with the settings of the sign-off extraction (capacitance only, cthresh 0),
plus ext2spice's conservative merge, which writes the fingers of one device
as one instance with M= (passed to the PSP model's mult). layout/extracted.py
gives it the schematic's name and ports, adds pre_layout=0 to each MOS,
leaves out the two shorted dummies (all four terminals on vdd) and every
capacitor of 0 F or on a floating node (102 nodes, 93 fF in all: pieces with
no device and no DC path, which make the matrix singular at DC). It keeps
86 MOS, 102 resistors, 8 MIM capacitors and 3174 fF of capacitors, against
3264 fF in signoff's extraction; signoff's lvs check matched it to the
schematic (190 devices, 10 ports) and its pex check read 3174 fF.

Same decks, same CI run's files, plain ngspice, one core each:

======================================  ============  ============
Run                                     signoff's     merged
======================================  ============  ============
ber deck at tt, first 10 us             152.5 s       72.8 s
ac point at fast, 25 mA                 250.8 s       23.7 s
======================================  ============  ============

The ber deck gave op_drift_mv 0.1010 and 0.1007 and a supply current of
1.148544 and 1.148543 mA; the four points at fast agree within 10 uV on
bq_p, bq_n, sense_out, tap and the servo's integrator. With the merged
netlist, dynamic gmin stepping finds the point at once.

Consequences
------------
- signoff/amrx_sense.toml keeps signoff's own extraction. A layout fault
  there draws a layout that no longer matches the schematic, and signoff
  does not simulate a project's extraction that fails to match (it stops
  the run with "is not an extraction of this cell"), while it does simulate
  its own. sense_loop_phase_margin on the merged netlist
  (`signoff run signoff/amrx_sense.toml` with `extracted` set, not kept):
  63.71 to 65.65 deg against 63.52 to 65.47 deg on signoff's.
- For the same reason the chain fault sense_miller_decimal, a layout slip
  in the sense amplifier's Miller capacitors aimed at the sense bench, can
  no longer run in signoff/amrx.toml (a run with it stopped on XCC1's area,
  27.2 in the layout against 184.96 in the schematic). The sense amplifier's
  layout fault stays in signoff/amrx_sense.toml (sense_miller_caps), and the
  chain's second circuit fault is now servo_cint_count, the servo's
  integrating capacitor entered with a count of 1 for 4, aimed at f_lower
  (379 to 436 kHz with it, tt, slow and fast, `signoff sim` of ac on a
  patched copy).
- Two sweeps of the model bench at slow and -20 C (model_sense_dc,
  model_servo_dc) met a point that the default 50 iterations did not solve
  and fell to ngspice's transient fallback, which the bench refuses; both
  model decks with dc sweeps through the chain now allow 500 (itl2). With
  them `signoff sim signoff/amrx.toml model --corner slow` gave every model
  row a figure.

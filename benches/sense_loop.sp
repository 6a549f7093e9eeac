* amrx sense_loop: loop gain of the sense amplifier alone with its chain loads
* ============================================================================
* sense_loop.sp      sense loop margin at the default gain code
* ============================================================================

.include "$ROOT/benches/pa.inc"
.include "$ROOT/build/netlist/amrx_bias.spice"
.include "$ROOT/build/netlist/amrx_biquad.spice"

.param ipa_ma = 25

* tap current that puts the output near 0.6 V at 1 ohm: gain 20, 25 units of 250 ohm
.param itap = {(0.6 - 20*ipa_ma*1e-3)/(25*250)}

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k
xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1

* The biquad's schematic is the load on the output: its input pairs' gates are
* what the amplifier drives, and its own layout is judged in amrx_biquad.toml.
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n tap b_sense a_sense 0 vdd amrx_sense
xbiquad  vdd 0 ib_biquad vcm b_sense vcm bq_p bq_n 0 vdd amrx_biquad
xmservo  ib_servo ib_servo 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xmslicer ib_slicer ib_slicer 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* servo held by a sink at the tap, loop broken at the output pin
itap     tap      0  {itap}
vz_sense b_sense a_sense dc 0 ac 0
iz_sense 0 b_sense dc 0 ac 0

.control
set num_threads=1
op

alter vz_sense acmag = 1
ac dec 20 1k 1g
wrdata tv_sense v(a_sense) v(b_sense)
alter vz_sense acmag = 0
alter iz_sense acmag = 1
ac dec 20 1k 1g
wrdata ti_sense i(vz_sense)
.endc
.end

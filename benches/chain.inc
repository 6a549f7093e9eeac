* ============================================================================
* chain.inc           top level with probe points brought out
* ============================================================================

* Same cells, same order and same draws as amrx; the deck joins each pair,
* through a 0 V probe where it reads or sweeps one.
.subckt amrx_probed vdd vss amm_p amm_n rx_out
+ bq_p bq_n slicer_p ib_sense_bias ib_sense gain_trim1 gain_trim0 fc_trim1 fc_trim0

xammeter  amm_p amm_n vss rsil w=20u l=1.57u b=0 m=1
xbias     vdd vss vcm ib_sense_bias ib_biquad ib_servo ib_slicer amrx_bias
xsense    vdd vss ib_sense amm_p amm_n tap sense_out sense_out gain_trim1 gain_trim0 amrx_sense
xbiquad   vdd vss ib_biquad vcm sense_out vcm bq_p bq_n fc_trim1 fc_trim0 amrx_biquad
xservo    vdd vss ib_servo vcm bq_p bq_n tap gain_trim1 gain_trim0 amrx_servo
xslicer   vdd vss ib_slicer slicer_p bq_n rx_out amrx_slicer

.ends amrx_probed

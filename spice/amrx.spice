* ============================================================================
* amrx.spice          receiver top level: ammeter and five blocks
* ============================================================================

.subckt amrx vdd vss amm_p amm_n rx_out gain_trim1 gain_trim0 fc_trim1 fc_trim0

* ammeter, 1.00 ohm at tt and 27 C; 20 um wide for 40 mA
xammeter  amm_p amm_n vss rsil w=20u l=1.57u b=0 m=1

* bias and mid-rail reference
xbias     vdd vss vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias

* sense amplifier, output and feedback string joined here
xsense    vdd vss ib_sense amm_p amm_n tap sense_out sense_out gain_trim1 gain_trim0 amrx_sense

* lowpass against vcm
xbiquad   vdd vss ib_biquad vcm sense_out vcm bq_p bq_n fc_trim1 fc_trim0 amrx_biquad

* DC servo into the feedback tap
xservo    vdd vss ib_servo vcm bq_p bq_n tap gain_trim1 gain_trim0 amrx_servo

* slicer
xslicer   vdd vss ib_slicer bq_p bq_n rx_out amrx_slicer

.ends amrx

* amrx model ammeter: rsil resistance at the run's temperature, 27 C and 85 C
* ============================================================================
* model_ammeter.sp   ammeter alone at the chain's 25 mA
* ============================================================================

.include "header.spice"
.include "cells.spice"

.param ipa_ma = 25

xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
vammeter amm_n 0  0
ipa      0 amm_p  {ipa_ma*1e-3}

.control
set num_threads=1

* the header's temperature first
op
let r_run_ohm = v(amm_p) / i(vammeter)
option temp=27
op
let r_27_ohm = v(amm_p) / i(vammeter)
option temp=85
op
let r_85_ohm = v(amm_p) / i(vammeter)
print op1.r_run_ohm op2.r_27_ohm r_85_ohm
.endc
.end

* sections of a corner library, for the header rewrite
.LIB mos_tt
.param mismatch = 0
.ENDL mos_tt

.LIB mos_tt_mismatch
.param mismatch = 1
.ENDL mos_tt_mismatch

.LIB dio_tt
.ENDL dio_tt

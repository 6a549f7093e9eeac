* a device without its length
.subckt broken a b
XM1 a b b b sg13_lv_pmos w=2u ng=1 m=1
.ends broken

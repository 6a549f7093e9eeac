* known footprints for test_device_area.py
.subckt unit a b
XM1 a b b b sg13_lv_nmos w=2u l=1u ng=2 m=3
XR1 a b b rppd w=0.5e-6 l=10e-6 m=1 b=0
XCW1 a b cparasitic C=20f
.ends unit

.subckt pair a b
XU1 a b unit m=2
XC1 a b cap_cmim w=10e-6 l=10e-6 m=2
.ends pair

* ring unit 1 without its PMOS
.subckt ring vring start tap0 tap1 tap2 vss
X2 tap1 tap0 vss vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
.ends

* ring unit 1 with its tap wiring, as an extraction writes it
.subckt ring vring start tap0 tap1 tap2 vss
X2 tap1 tap0 vss vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X5 tap1 tap0 vring vring sg13_lv_pmos ad=0.765p pd=5.18u as=0.765p ps=5.18u w=2.25u l=0.13u pre_layout=0
X57 tap2 tap1 vring vring sg13_lv_pmos ad=0.765p pd=5.18u as=0.765p ps=5.18u w=2.25u l=0.13u pre_layout=0
Cw1 tap1 vss 1.5e-15
Cw2 tap0 tap1 2e-16
Cw3 tap2 vss 1e-15
.ends

* grey-ring analog core: the five blocks wired as on the chip

.subckt grey_ring_core vsense vforce test ibias clk start t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ck0 ck1 ck2 ck3 vring vring_ring vring_chain vdd vdd_taps vdd_ck vss

* input and ring supply
xmux vsense vforce test vin vdd vss input_mux
xbuffer vin vring ibias vdd vss ring_buffer

* ring
xring vring_ring start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 vss ring

* tap shifters, each on two neighbouring taps
xshift0 tap0 tap1 t0 start vring vdd_taps vss level_shifter
xshift1 tap1 tap2 t1 start vring vdd_taps vss level_shifter
xshift2 tap2 tap3 t2 start vring vdd_taps vss level_shifter
xshift3 tap3 tap4 t3 start vring vdd_taps vss level_shifter
xshift4 tap4 tap5 t4 start vring vdd_taps vss level_shifter
xshift5 tap5 tap6 t5 start vring vdd_taps vss level_shifter
xshift6 tap6 tap7 t6 start vring vdd_taps vss level_shifter
xshift7 tap7 tap8 t7 start vring vdd_taps vss level_shifter
xshift8 tap8 tap9 t8 start vring vdd_taps vss level_shifter
xshift9 tap9 tap10 t9 start vring vdd_taps vss level_shifter
xshift10 tap10 tap11 t10 start vring vdd_taps vss level_shifter
xshift11 tap11 tap12 t11 start vring vdd_taps vss level_shifter
xshift12 tap12 tap13 t12 start vring vdd_taps vss level_shifter
xshift13 tap13 tap14 t13 start vring vdd_taps vss level_shifter
xshift14 tap14 tap15 t14 start vring vdd_taps vss level_shifter
xshift15 tap15 tap16 t15 start vring vdd_taps vss level_shifter
xshift16 tap16 tap17 t16 start vring vdd_taps vss level_shifter
xshift17 tap17 tap18 t17 start vring vdd_taps vss level_shifter
xshift18 tap18 tap19 t18 start vring vdd_taps vss level_shifter
xshift19 tap19 tap20 t19 start vring vdd_taps vss level_shifter
xshift20 tap20 tap21 t20 start vring vdd_taps vss level_shifter
xshift21 tap21 tap22 t21 start vring vdd_taps vss level_shifter
xshift22 tap22 tap23 t22 start vring vdd_taps vss level_shifter
xshift23 tap23 tap24 t23 start vring vdd_taps vss level_shifter
xshift24 tap24 tap25 t24 start vring vdd_taps vss level_shifter
xshift25 tap25 tap26 t25 start vring vdd_taps vss level_shifter
xshift26 tap26 tap27 t26 start vring vdd_taps vss level_shifter
xshift27 tap27 tap28 t27 start vring vdd_taps vss level_shifter
xshift28 tap28 tap29 t28 start vring vdd_taps vss level_shifter
xshift29 tap29 tap30 t29 start vring vdd_taps vss level_shifter
xshift30 tap30 tap0 t30 start vring vdd_taps vss level_shifter

* edge-shift chain and its shifters
xchain clk vring_chain a0 a1 a2 a3 b0 b1 b2 b3 vss edge_chain
xck0 a0 b0 ck0 start vring_chain vdd_ck vss level_shifter fingers=12 drive=1
xck1 a1 b1 ck1 start vring_chain vdd_ck vss level_shifter fingers=12 drive=1
xck2 a2 b2 ck2 start vring_chain vdd_ck vss level_shifter fingers=12 drive=1
xck3 a3 b3 ck3 start vring_chain vdd_ck vss level_shifter fingers=12 drive=1

.ends grey_ring_core

grey-ring model tables: the edge chain's bank offsets against the ring's own phase

* The buffer feeds the ring, its tap shifters, the edge chain and the ck shifters, as on the chip, at 0.80 V.
* The bench sink holds about the ring's current on vring until start at 2 ns. clk rises at 14 ns, falls at
* 50 ns and rises at 54 ns (the converter's 4 ns low time), and the banks' offsets are read at that rise.

.param stop_ns = 60
.csparam stop = {stop_ns * 1e-9}

* A 1 GOhm shunt on every node lets the operating point converge at the slow corner, where it otherwise
* fails by every method with the chain and the ring on one buffer. It draws about 1 nA a node.
.option itl1=300 itl2=200 rshunt=1e9

* supplies and bias
vsupply vdd 0 {vdd}
vshift vdd_shift 0 dc 0 pwl(0 0 1n {vdd})
vss vss 0 0
ibias vdd ibias 10u

* input behind 10 kOhm, test pin low
vsense sense_source 0 0.80
rsense sense_source vsense 10k
vforce force_source 0 0.80
rforce force_source vforce 10k
rtest test vss 1k

* start at 2 ns, clk through 200 Ohm with 100 ps edges
vstart start_source 0 pwl(0 0 2n 0 2.1n {vdd})
rstart start_source start 1k
vclk clk_source 0 pwl(0 0 14n 0 14.1n {vdd} 50n {vdd} 50.1n 0 54n 0 54.1n {vdd})
rclk clk_source clk 200

xmux vsense vforce test vin vdd vss input_mux
xbuffer vin vring ibias vdd vss ring_buffer

* ring current held by the bench until start
.param isink_slow = 45u
.param isink_typ = 77u
.param isink_fast = 127u
bsink vring vss i = (temper < 0 ? {isink_slow} : (temper > 100 ? {isink_fast} : {isink_typ})) * max(v(vring), 0) / 0.8 * 0.5 * (1 - tanh((v(start) - 0.6) / 0.03))

* ring and tap shifters, t nets at their bank load
xring vring start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 vss ring
xshift0 tap0 tap1 t0 start vring vdd_shift vss level_shifter
xshift1 tap1 tap2 t1 start vring vdd_shift vss level_shifter
xshift2 tap2 tap3 t2 start vring vdd_shift vss level_shifter
xshift3 tap3 tap4 t3 start vring vdd_shift vss level_shifter
xshift4 tap4 tap5 t4 start vring vdd_shift vss level_shifter
xshift5 tap5 tap6 t5 start vring vdd_shift vss level_shifter
xshift6 tap6 tap7 t6 start vring vdd_shift vss level_shifter
xshift7 tap7 tap8 t7 start vring vdd_shift vss level_shifter
xshift8 tap8 tap9 t8 start vring vdd_shift vss level_shifter
xshift9 tap9 tap10 t9 start vring vdd_shift vss level_shifter
xshift10 tap10 tap11 t10 start vring vdd_shift vss level_shifter
xshift11 tap11 tap12 t11 start vring vdd_shift vss level_shifter
xshift12 tap12 tap13 t12 start vring vdd_shift vss level_shifter
xshift13 tap13 tap14 t13 start vring vdd_shift vss level_shifter
xshift14 tap14 tap15 t14 start vring vdd_shift vss level_shifter
xshift15 tap15 tap16 t15 start vring vdd_shift vss level_shifter
xshift16 tap16 tap17 t16 start vring vdd_shift vss level_shifter
xshift17 tap17 tap18 t17 start vring vdd_shift vss level_shifter
xshift18 tap18 tap19 t18 start vring vdd_shift vss level_shifter
xshift19 tap19 tap20 t19 start vring vdd_shift vss level_shifter
xshift20 tap20 tap21 t20 start vring vdd_shift vss level_shifter
xshift21 tap21 tap22 t21 start vring vdd_shift vss level_shifter
xshift22 tap22 tap23 t22 start vring vdd_shift vss level_shifter
xshift23 tap23 tap24 t23 start vring vdd_shift vss level_shifter
xshift24 tap24 tap25 t24 start vring vdd_shift vss level_shifter
xshift25 tap25 tap26 t25 start vring vdd_shift vss level_shifter
xshift26 tap26 tap27 t26 start vring vdd_shift vss level_shifter
xshift27 tap27 tap28 t27 start vring vdd_shift vss level_shifter
xshift28 tap28 tap29 t28 start vring vdd_shift vss level_shifter
xshift29 tap29 tap30 t29 start vring vdd_shift vss level_shifter
xshift30 tap30 tap0 t30 start vring vdd_shift vss level_shifter
ct0 t0 0 15f
ct1 t1 0 15f
ct2 t2 0 15f
ct3 t3 0 15f
ct4 t4 0 15f
ct5 t5 0 15f
ct6 t6 0 15f
ct7 t7 0 15f
ct8 t8 0 15f
ct9 t9 0 15f
ct10 t10 0 15f
ct11 t11 0 15f
ct12 t12 0 15f
ct13 t13 0 15f
ct14 t14 0 15f
ct15 t15 0 15f
ct16 t16 0 15f
ct17 t17 0 15f
ct18 t18 0 15f
ct19 t19 0 15f
ct20 t20 0 15f
ct21 t21 0 15f
ct22 t22 0 15f
ct23 t23 0 15f
ct24 t24 0 15f
ct25 t25 0 15f
ct26 t26 0 15f
ct27 t27 0 15f
ct28 t28 0 15f
ct29 t29 0 15f
ct30 t30 0 15f

* edge chain and ck shifters, ck nets at a bank's 31 clock pins
xchain clk vring a0 a1 a2 a3 b0 b1 b2 b3 vss edge_chain
xck0 a0 b0 ck0 start vring vdd_shift vss level_shifter fingers=12 drive=1
xck1 a1 b1 ck1 start vring vdd_shift vss level_shifter fingers=12 drive=1
xck2 a2 b2 ck2 start vring vdd_shift vss level_shifter fingers=12 drive=1
xck3 a3 b3 ck3 start vring vdd_shift vss level_shifter fingers=12 drive=1
cck0 ck0 0 120f
cck1 ck1 0 120f
cck2 ck2 0 120f
cck3 ck3 0 120f

* stopped pattern and the chain's clk-low state
.nodeset v(tap0)=0.8 v(tap1)=0 v(tap2)=0.8 v(tap3)=0 v(tap4)=0.8 v(tap5)=0 v(tap6)=0.8 v(tap7)=0 v(tap8)=0.8 v(tap9)=0 v(tap10)=0.8 v(tap11)=0 v(tap12)=0.8 v(tap13)=0 v(tap14)=0.8 v(tap15)=0 v(tap16)=0.8 v(tap17)=0 v(tap18)=0.8 v(tap19)=0 v(tap20)=0.8 v(tap21)=0 v(tap22)=0.8 v(tap23)=0 v(tap24)=0.8 v(tap25)=0 v(tap26)=0.8 v(tap27)=0 v(tap28)=0.8 v(tap29)=0 v(tap30)=0.8
.nodeset v(xchain.e0)=0.8 v(xchain.e1)=0 v(xchain.e2)=0.8 v(xchain.e3)=0 v(xchain.e4)=0.8 v(a0)=0 v(b0)=0.8 v(a2)=0 v(b2)=0.8 v(a1)=0 v(b1)=0.8 v(a3)=0 v(b3)=0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A plain op first, which converges by source stepping at slow where the transient's own op does not.
op
save v(vring) v(clk) v(ck0) v(ck1) v(ck2) v(ck3) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30)
tran 10p $&stop 0 40p
rusage time
wrdata chain.dump v(vring) v(clk) v(ck0) v(ck1) v(ck2) v(ck3) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30)
.endc

.end

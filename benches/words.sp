grey-ring bank words and rise/fall skew of the tap shifters at 0.80 V

* The shifters' supply is zero at the operating point and rises in the first nanosecond, before start, as in
* the ring bench, because the operating point with the shifters powered does not converge at the slow corner.

* supplies and bias
vsupply vdd 0 {vdd}
vshift vdd_shift 0 dc 0 pwl(0 0 1n {vdd})
vss vss 0 0
ibias vdd ibias 10u

* input at 0.80 V behind 10 kOhm, test pin low
vsense sense_source 0 0.80
rsense sense_source vsense 10k
vforce force_source 0 0.80
rforce force_source vforce 10k
rtest test vss 1k

* start through a real source impedance, released at 2 ns
vstart start_source 0 pwl(0 0 2n 0 2.1n {vdd})
rstart start_source start 1k

* ring supply
xmux vsense vforce test vin vdd vss input_mux
xbuffer vin vring ibias vdd vss ring_buffer

* ring current held by the bench until start, as measured at 0.80 V on the ring with its tap shifters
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
cload0 t0 vss 15f
cload1 t1 vss 15f
cload2 t2 vss 15f
cload3 t3 vss 15f
cload4 t4 vss 15f
cload5 t5 vss 15f
cload6 t6 vss 15f
cload7 t7 vss 15f
cload8 t8 vss 15f
cload9 t9 vss 15f
cload10 t10 vss 15f
cload11 t11 vss 15f
cload12 t12 vss 15f
cload13 t13 vss 15f
cload14 t14 vss 15f
cload15 t15 vss 15f
cload16 t16 vss 15f
cload17 t17 vss 15f
cload18 t18 vss 15f
cload19 t19 vss 15f
cload20 t20 vss 15f
cload21 t21 vss 15f
cload22 t22 vss 15f
cload23 t23 vss 15f
cload24 t24 vss 15f
cload25 t25 vss 15f
cload26 t26 vss 15f
cload27 t27 vss 15f
cload28 t28 vss 15f
cload29 t29 vss 15f
cload30 t30 vss 15f

* operating point iterations
* At ss, 125 C and 1.32 V the transient's own operating point ran out of gmin steps. More iterations a step
* let it converge by source stepping.
.option itl1=300 itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vdd_shift t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vshift#branch

* The lap period at the slow corner is steady to 0.1% from about 35 ns. Words and skew come from the last
* whole lap, power from the lap after 35 ns.
tran 10p 70n 0 20p
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
set level = $&half
meas tran lap_first when v(t0)=$level rise=1 from=35n
meas tran lap_last when v(t0)=$level rise=2 from=35n
meas tran shift_current avg vshift#branch from=lap_first to=lap_last
let freq_mhz = 1e-6 / (lap_last - lap_first)
let shift_uw = -1e6 * vdd_level * shift_current - 31 * 15e-3 * vdd_level * vdd_level * freq_mhz
echo "freq_mhz = $&freq_mhz"
echo "shift_uw = $&shift_uw"
wrdata words_words.txt v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
rusage time
.endc

.end

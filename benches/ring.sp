grey-ring ring frequency, bank words and shifter power

* The ring runs from the input mux and ring buffer at 0.85 V, with its tap shifters on a supply source of
* their own that rises in the first nanosecond, before start.

* supplies and bias
vsupply vdd 0 {vdd}
vshift vdd_shift 0 dc 0 pwl(0 0 1n {vdd})
vss vss 0 0
ibias vdd ibias 10u

* input at 0.85 V behind 10 kOhm, test pin low
vsense sense_source 0 0.85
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

* starting state
* The transient starts from stated voltages (uic) rather than an operating point, which at slow converges
* by no method with the shifters' supply swept. vring, the buffer input and the capacitor plates behind the
* kit's series resistors start at the input level, and the ring in its stopped pattern.
.ic v(vring)=0.85 v(vin)=0.85 v(xbuffer.xfilter.1)=0.85
.ic v(xbuffer.xdecap1.xmim.1)=0.85 v(xbuffer.xdecap2.xmim.1)=0.85 v(xbuffer.xdecap3.xmim.1)=0.85 v(xbuffer.xdecap4.xmim.1)=0.85 v(xbuffer.xdecap5.xmim.1)=0.85 v(xbuffer.xdecap6.xmim.1)=0.85 v(xbuffer.xdecap7.xmim.1)=0.85 v(xbuffer.xdecap8.xmim.1)=0.85
.ic v(xbuffer.xdecap9.xmim.1)=0.85 v(xbuffer.xdecap10.xmim.1)=0.85 v(xbuffer.xdecap11.xmim.1)=0.85 v(xbuffer.xdecap12.xmim.1)=0.85 v(xbuffer.xdecap13.xmim.1)=0.85 v(xbuffer.xdecap14.xmim.1)=0.85 v(xbuffer.xdecap15.xmim.1)=0.85 v(xbuffer.xdecap16.xmim.1)=0.85
.ic v(xbuffer.xdecap17.xmim.1)=0.85 v(xbuffer.xdecap18.xmim.1)=0.85 v(xbuffer.xdecap19.xmim.1)=0.85 v(xbuffer.xdecap20.xmim.1)=0.85 v(xbuffer.xdecap21.xmim.1)=0.85 v(xbuffer.xdecap22.xmim.1)=0.85 v(xbuffer.xdecap23.xmim.1)=0.85 v(xbuffer.xdecap24.xmim.1)=0.85
.ic v(xbuffer.xdecap25.xmim.1)=0.85 v(xbuffer.xdecap26.xmim.1)=0.85 v(xbuffer.xdecap27.xmim.1)=0.85 v(xbuffer.xdecap28.xmim.1)=0.85 v(xbuffer.xdecap29.xmim.1)=0.85 v(xbuffer.xdecap30.xmim.1)=0.85 v(xbuffer.xdecap31.xmim.1)=0.85 v(xbuffer.xdecap32.xmim.1)=0.85
.ic v(xbuffer.xdecap33.xmim.1)=0.85 v(xbuffer.xdecap34.xmim.1)=0.85 v(xbuffer.xdecap35.xmim.1)=0.85 v(xbuffer.xdecap36.xmim.1)=0.85 v(xbuffer.xdecap37.xmim.1)=0.85 v(xbuffer.xdecap38.xmim.1)=0.85 v(xbuffer.xdecap39.xmim.1)=0.85 v(xbuffer.xdecap40.xmim.1)=0.85
.ic v(tap0)=0.85 v(tap1)=0 v(tap2)=0.85 v(tap3)=0 v(tap4)=0.85 v(tap5)=0 v(tap6)=0.85 v(tap7)=0 v(tap8)=0.85 v(tap9)=0 v(tap10)=0.85 v(tap11)=0 v(tap12)=0.85 v(tap13)=0 v(tap14)=0.85 v(tap15)=0 v(tap16)=0.85 v(tap17)=0 v(tap18)=0.85 v(tap19)=0 v(tap20)=0.85 v(tap21)=0 v(tap22)=0.85 v(tap23)=0 v(tap24)=0.85 v(tap25)=0 v(tap26)=0.85 v(tap27)=0 v(tap28)=0.85 v(tap29)=0 v(tap30)=0.85

* integration
* With the trapezoidal rule the last step onto the stop time (and a step onto a PWL corner) failed to
* converge at tt and at slow, trouble at a supply source's branch, after every lap was measured. Gear
* integration ran through; it reads the slow ring 0.6% slower than the trapezoidal rule.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vdd_shift vring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vshift#branch

tran 10p 290n 0 40p uic
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
set level = $&half

* three laps once the buffer has settled
meas tran lap_first when v(t0)=$level rise=1 from=200n
meas tran lap_last when v(t0)=$level rise=4 from=200n
let freq_mhz = 3e-6 / (lap_last - lap_first)
echo "freq_mhz = $&freq_mhz"

* shifters' own power over those laps, without the charge of their 15 fF t loads
meas tran shift_current avg vshift#branch from=lap_first to=lap_last
let shift_uw = -1e6 * vdd_level * shift_current - 31 * 15e-3 * vdd_level * vdd_level * freq_mhz
echo "shift_uw = $&shift_uw"
wrdata ring_words.txt v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
.endc

.end

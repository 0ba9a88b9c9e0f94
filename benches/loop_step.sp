grey-ring ring supply loop: small input step with the ring running

* The ring runs on vring from the input mux and ring buffer at 0.80 V with its tap shifters as load. Once
* the loop has settled, the sense source steps up by step_mv and later back down. Only the supplies, the bias
* current and the sense source behind its 10 kOhm are ideal. The input path (pad, mux and the buffer's 2 pF
* filter) is slower than the loop, so the post script reads the loop from vin to vring, not from the pad.

.param sense = 0.80
.param step_mv = 2
.param step_up_ns = 80
.param step_down_ns = 240
.param stop_ns = 400
.csparam stop = {stop_ns * 1e-9}

* supplies and bias
* The shifters' supply is zero at the operating point and rises in the first nanosecond, as in the mismatch
* bench, so that the operating point holds the buffer and the stopped ring alone.
vsupply vdd 0 {vdd}
vshift vdd_shift 0 dc 0 pwl(0 0 1n {vdd})
vss vss 0 0
ibias vdd ibias 10u

* input behind 10 kOhm, test pin low
* Each step is a smooth function of time rather than a PWL corner, as in the ring bench: PWL corners stopped
* transients with a running ring at 'timestep too small'. Their 0.2 ns edges are fast against the input path.
* The step is small because the pass device's current, and with it its gm, follows the charge into the
* decap: a 5 mV rise read 2.3 degrees less margin than a 5 mV fall at tt.
bsense sense_source 0 v = {sense} + {step_mv} * 0.5e-3 * (tanh((time - {step_up_ns} * 1e-9) / 0.1n) - tanh((time - {step_down_ns} * 1e-9) / 0.1n))
rsense sense_source vsense 10k
vforce force_source 0 {sense}
rforce force_source vforce 10k
rtest test vss 1k

* start through a real source impedance, released at 2 ns
vstart start_source 0 pwl(0 0 2n 0 2.1n {vdd})
rstart start_source start 1k

* ring supply
xmux vsense vforce test vin vdd vss input_mux
xbuffer vin vring ibias vdd vss ring_buffer

* ring current held by the bench until start, as in the ring bench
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

* operating point
* The MOS decap needs more iterations than the default at slow, and the drawn ring has no .nodeset of its
* own, so its stopped pattern is given here.
.option itl1=300 itl2=200
.nodeset v(tap0)=0.8 v(tap1)=0 v(tap2)=0.8 v(tap3)=0 v(tap4)=0.8 v(tap5)=0 v(tap6)=0.8 v(tap7)=0 v(tap8)=0.8 v(tap9)=0 v(tap10)=0.8 v(tap11)=0 v(tap12)=0.8 v(tap13)=0 v(tap14)=0.8 v(tap15)=0 v(tap16)=0.8 v(tap17)=0 v(tap18)=0.8 v(tap19)=0 v(tap20)=0.8 v(tap21)=0 v(tap22)=0.8 v(tap23)=0 v(tap24)=0.8 v(tap25)=0 v(tap26)=0.8 v(tap27)=0 v(tap28)=0.8 v(tap29)=0 v(tap30)=0.8 v(vring)=0.8 v(vin)=0.8

* integration
* Gear, as in the ring bench. With reltol at 1e-4 the figures moved by under 0.1 degree at tt for three
* times the CPU time, and the operating point at slow converged by no method.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sense_source vin vring tap0 tap8 tap16 tap24
tran 10p $&stop 0 40p
rusage time
wrdata loop_step.txt v(sense_source) v(vin) v(vring) v(tap0) v(tap8) v(tap16) v(tap24)
.endc

.end

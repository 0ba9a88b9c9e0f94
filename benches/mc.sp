grey-ring edge-shift chain and unit delay under mismatch

* The ring, the chain and their shifters run on vring from the real input mux and ring buffer at 0.80 V.
* The shifters' supply rises in the first nanosecond. Until start the bench sink holds the ring's running
* current on vring, and the first clk edge comes once the loop has settled.

.param clk_ns = 80
.csparam clk_time = {clk_ns * 1e-9}
.csparam stop = {clk_ns * 1e-9 + 6e-9}
.csparam lap_from = {clk_ns * 1e-9 - 30e-9}

* Transient from stated node voltages rather than an operating point, which one mismatch sample found by
* no method: the buffer and the pads at their mean levels with the ring running at tt, the cap_cmim plates
* at their nodes' levels, and the stopped ring's pattern.
.param tap_high = 0.8
.ic v(vring)=0.8006 v(vin)=0.7998 v(xbuffer.xfilter.1)=0.7998 v(vsense)=0.7998 v(vforce)=0.8
.ic v(xbuffer.gate)=0.7295 v(xbuffer.mirror)=0.7196 v(xbuffer.tail)=0.5029 v(xbuffer.sense)=0.8006 v(ibias)=0.4716
.ic v(tap0)={tap_high} v(tap1)=0 v(tap2)={tap_high} v(tap3)=0 v(tap4)={tap_high} v(tap5)=0 v(tap6)={tap_high} v(tap7)=0 v(tap8)={tap_high} v(tap9)=0 v(tap10)={tap_high} v(tap11)=0 v(tap12)={tap_high} v(tap13)=0 v(tap14)={tap_high} v(tap15)=0 v(tap16)={tap_high} v(tap17)=0 v(tap18)={tap_high} v(tap19)=0 v(tap20)={tap_high} v(tap21)=0 v(tap22)={tap_high} v(tap23)=0 v(tap24)={tap_high} v(tap25)=0 v(tap26)={tap_high} v(tap27)=0 v(tap28)={tap_high} v(tap29)=0 v(tap30)={tap_high}
.ic v(xbuffer.xdecap1.xmim.1)=0.8006 v(xbuffer.xdecap2.xmim.1)=0.8006 v(xbuffer.xdecap3.xmim.1)=0.8006 v(xbuffer.xdecap4.xmim.1)=0.8006 v(xbuffer.xdecap5.xmim.1)=0.8006 v(xbuffer.xdecap6.xmim.1)=0.8006 v(xbuffer.xdecap7.xmim.1)=0.8006 v(xbuffer.xdecap8.xmim.1)=0.8006
.ic v(xbuffer.xdecap9.xmim.1)=0.8006 v(xbuffer.xdecap10.xmim.1)=0.8006 v(xbuffer.xdecap11.xmim.1)=0.8006 v(xbuffer.xdecap12.xmim.1)=0.8006 v(xbuffer.xdecap13.xmim.1)=0.8006 v(xbuffer.xdecap14.xmim.1)=0.8006 v(xbuffer.xdecap15.xmim.1)=0.8006 v(xbuffer.xdecap16.xmim.1)=0.8006
.ic v(xbuffer.xdecap17.xmim.1)=0.8006 v(xbuffer.xdecap18.xmim.1)=0.8006 v(xbuffer.xdecap19.xmim.1)=0.8006 v(xbuffer.xdecap20.xmim.1)=0.8006 v(xbuffer.xdecap21.xmim.1)=0.8006 v(xbuffer.xdecap22.xmim.1)=0.8006 v(xbuffer.xdecap23.xmim.1)=0.8006 v(xbuffer.xdecap24.xmim.1)=0.8006
.ic v(xbuffer.xdecap25.xmim.1)=0.8006 v(xbuffer.xdecap26.xmim.1)=0.8006 v(xbuffer.xdecap27.xmim.1)=0.8006 v(xbuffer.xdecap28.xmim.1)=0.8006 v(xbuffer.xdecap29.xmim.1)=0.8006 v(xbuffer.xdecap30.xmim.1)=0.8006 v(xbuffer.xdecap31.xmim.1)=0.8006 v(xbuffer.xdecap32.xmim.1)=0.8006
.ic v(xbuffer.xdecap33.xmim.1)=0.8006 v(xbuffer.xdecap34.xmim.1)=0.8006 v(xbuffer.xdecap35.xmim.1)=0.8006 v(xbuffer.xdecap36.xmim.1)=0.8006 v(xbuffer.xdecap37.xmim.1)=0.8006 v(xbuffer.xdecap38.xmim.1)=0.8006 v(xbuffer.xdecap39.xmim.1)=0.8006 v(xbuffer.xdecap40.xmim.1)=0.8006

* supplies and bias
vdd vdd 0 {vdd}
vshift vdd_shift 0 dc 0 pwl(0 0 1n {vdd})
vss vss 0 0
ibias vdd ibias 10u

* input at 0.80 V behind 10 kOhm, test pin low
vsense sense_source 0 0.80
rsense sense_source vsense 10k

* The first time step from stated voltages throws about 40 mV onto vin, and behind the pad's 10 kOhm the
* 2 pF input filter takes some 20 ns a time constant to recover, so vring was still 2 mV low at the
* measured edge. The bench holds the sense pin at its source until 30 ns, as the sink holds the ring current.
bhold sense_source vsense i = v(sense_source, vsense) * 0.05 * (1 - tanh((time - 30n) / 2n))
vforce force_source 0 0.80
rforce force_source vforce 10k
rtest test vss 1k
xmux vsense vforce test vin vdd vss input_mux
xbuffer vin vring ibias vdd vss ring_buffer

* ring current held by the bench until start, as in the converter decks
.param isink_slow = 38u
.param isink_typ = 65u
.param isink_fast = 109u
bsink vring vss i = (temper < 0 ? {isink_slow} : (temper > 100 ? {isink_fast} : {isink_typ})) * max(v(vring), 0) / 0.8 * 0.5 * (1 - tanh((v(start) - 0.6) / 0.03))

* start and clk through real source impedances, clk with 100 ps edges
* clk has the converter's waveform around the measured edge: high from 40 ns before it, low for the last 4 ns
* before it rises again. The ck edges move by about 0.1 unit between this and a clk held low for a long time.
vstart start_source 0 pwl(0 0 2n 0 2.1n {vdd})
rstart start_source start 1k
vclk clk_source 0 pwl(0 0 {clk_ns*1e-9-40n} 0 {clk_ns*1e-9-39.9n} {vdd} {clk_ns*1e-9-4n} {vdd} {clk_ns*1e-9-3.9n} 0 {clk_ns*1e-9} 0 {clk_ns*1e-9+0.1n} {vdd})
rclk clk_source clk 200

* ring and its tap shifters, t nets at their bank load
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

* edge-shift chain and ck shifters, ck nets at a bank's 31 clock pins
xchain clk vring a0 a1 a2 a3 b0 b1 b2 b3 vss edge_chain
xck0 a0 b0 ck0 start vring vdd_shift vss level_shifter fingers=12 drive=1
xck1 a1 b1 ck1 start vring vdd_shift vss level_shifter fingers=12 drive=1
xck2 a2 b2 ck2 start vring vdd_shift vss level_shifter fingers=12 drive=1
xck3 a3 b3 ck3 start vring vdd_shift vss level_shifter fingers=12 drive=1
cck0 ck0 0 120f
cck1 ck1 0 120f
cck2 ck2 0 120f
cck3 ck3 0 120f

* linear solver, faster than the default here with the same waveforms (see benches/converter.cir)
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vring tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 ck0 ck1 ck2 ck3
tran 10p $&stop 0 40p uic

* unit delay from a lap of the ring just before the clk edge
meas tran period_start when v(tap0)=0.4 rise=1 td=$&lap_from
meas tran period_end when v(tap0)=0.4 rise=2 td=$&lap_from
let unit_delay = (period_end-period_start)/62

* one unit of the ring, tap15 to tap16, both transitions within that period
meas tran up when v(tap15)=0.4 rise=1 td=$&period_start
meas tran down when v(tap16)=0.4 fall=1 td=$&up
meas tran fall when v(tap15)=0.4 fall=1 td=$&period_start
meas tran rise when v(tap16)=0.4 rise=1 td=$&fall
let unit_delay_ps = 1e12*(down-up+rise-fall)/2

* ck rising edges after clk rises, in unit delays from ck0, against their quarters
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
meas tran ck0_rise when v(ck0)=$&half rise=1 td=$&clk_time
meas tran ck1_rise when v(ck1)=$&half rise=1 td=$&clk_time
meas tran ck2_rise when v(ck2)=$&half rise=1 td=$&clk_time
meas tran ck3_rise when v(ck3)=$&half rise=1 td=$&clk_time
meas tran vring_low min v(vring) from=$&ck0_rise to=$&ck3_rise
meas tran vring_high max v(vring) from=$&ck0_rise to=$&ck3_rise
let window_move_mv = 1e3*(vring_high-vring_low)
let offset1 = (ck1_rise-ck0_rise)/unit_delay-0.25
let error1 = abs(offset1-floor(offset1+0.5))
let offset2 = (ck2_rise-ck0_rise)/unit_delay-0.5
let error2 = abs(offset2-floor(offset2+0.5))
let offset3 = (ck3_rise-ck0_rise)/unit_delay-0.75
let error3 = abs(offset3-floor(offset3+0.5))
let larger = (error1+error2+abs(error1-error2))/2
let mean_edge_error = (larger+error3+abs(larger-error3))/2
let ring_freq_mhz = 1e-6/(62*unit_delay)
print offset1 offset2 offset3 ring_freq_mhz window_move_mv
print unit_delay_ps mean_edge_error

* The ring slows in the dip that the chain puts on vring, so the figure that the row judges is read against
* the ring's own phase at each ck edge by the post script, as in the converter benches. The offsets above use
* the lap's mean unit delay.
wrdata mc_ring.txt v(vdd) v(vring) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(ck0) v(ck1) v(ck2) v(ck3)
echo "$&clk_time" > mc_clk_time.txt
.endc

.end

* grey-ring whole converter with its logic, shared by the convert, transfer and supply decks.
* A deck includes this file after the core and the logic model, then sets the parameters below.

* Converter runs are counted from the ring's start. Until start rises, a bench sink of about the ring's
* running current loads vring and then lets go, so the buffer starts near its running state instead of
* slewing from leakage.

.param vin = 0.80
.param vin_second = vin
.param vin_step_ns = 1e4
.param vin_third = vin_second
.param vin_third_ns = 2e4
.param vforce = 0.80
.param vforce_second = vforce
.param vforce_step_ns = 1e4
.param testmode = 0
.param test_second = testmode
.param test_step_ns = 1e4
.param test_third = test_second
.param test_third_ns = 2e4
.param vdd_first = vdd
.param vdd_second = vdd
.param vdd_step_ns = 1e4
.param stop_ns = 720
.csparam stop = {stop_ns * 1e-9}
* power-up: the supply ramps from vdd_initial, and reset is released at reset_ns
.param vdd_initial = vdd_first
.param vdd_ramp_ns = 0.01
.param reset_ns = 2
* later resets, each rst_n low for 5 ns from its time, beyond the run unless a deck sets them
.param reset_second_ns = 1e5
.param reset_third_ns = 2e5
.param reset_fourth_ns = 3e5
* the bench sink on vring until start (1) or none (0), and the starting vring
.param sink = 1
.param vring_initial = vin
.param tap_high = vin

* supplies and bias
vdd vdd 0 pwl(0 {vdd_initial} {vdd_ramp_ns * 1e-9} {vdd_first} {vdd_step_ns * 1e-9} {vdd_first} {vdd_step_ns * 1e-9 + 2e-9} {vdd_second})
vss vss 0 0
ibias vdd ibias 10u

* sense and force pads, each behind 10 kOhm
vsense sense_source 0 pwl(0 {vin} {vin_step_ns * 1e-9} {vin} {vin_step_ns * 1e-9 + 1e-9} {vin_second}
+ {vin_third_ns * 1e-9} {vin_second} {vin_third_ns * 1e-9 + 1e-9} {vin_third})
rsense sense_source vsense 10k
vforce force_source 0 pwl(0 {vforce} {vforce_step_ns * 1e-9} {vforce} {vforce_step_ns * 1e-9 + 1e-9} {vforce_second})
rforce force_source vforce 10k
* The test pin's schedule is a function of time inside the B source, which adds no node, so a deck that
* holds test constant solves the same matrix as with a constant source.
btest test_source 0 v = pwl(time, 0, {testmode}, {test_step_ns * 1e-9}, {testmode}, {test_step_ns * 1e-9 + 0.1e-9},
+ {test_second}, {test_third_ns * 1e-9}, {test_second}, {test_third_ns * 1e-9 + 0.1e-9}, {test_third}, 1, {test_third}) * v(vdd)
rtest test_source test 1k

* clk at 25 MHz with 100 ps edges, low for 4 ns of each period, from the logic supply
* Every ck follows clk through the edge-shift chain, so the banks' masters are open while clk is low.
vclock clock_shape 0 pulse(0 1 10n 100p 100p 35.8n 40n)
bclock clock_source 0 v = v(clock_shape) * v(vdd)
rclock clock_source clk 200
* rst_n falls at 1 ns, so that the logic sees an edge, and rises at reset_ns
vreset reset_source 0 pwl(0 1.2 1n 1.2 1.1n 0 {reset_ns * 1e-9} 0 {reset_ns * 1e-9 + 0.1e-9} 1.2
+ {reset_second_ns * 1e-9} 1.2 {reset_second_ns * 1e-9 + 0.1e-9} 0 {reset_second_ns * 1e-9 + 5e-9} 0 {reset_second_ns * 1e-9 + 5.1e-9} 1.2
+ {reset_third_ns * 1e-9} 1.2 {reset_third_ns * 1e-9 + 0.1e-9} 0 {reset_third_ns * 1e-9 + 5e-9} 0 {reset_third_ns * 1e-9 + 5.1e-9} 1.2
+ {reset_fourth_ns * 1e-9} 1.2 {reset_fourth_ns * 1e-9 + 0.1e-9} 0 {reset_fourth_ns * 1e-9 + 5e-9} 0 {reset_fourth_ns * 1e-9 + 5.1e-9} 1.2)

* analog core
* The tap and ck shifters take vdd through zero-volt meters, so that a deck can split the supply current by
* block. The ring and the chain sit on vring itself, with no element between them and the buffer.
xcore vsense vforce test ibias clk start t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ck0 ck1 ck2 ck3 vring vring vring vdd vdd_taps vdd_ck vss grey_ring_core
vmeter_taps vdd vdd_taps 0
vmeter_ck vdd vdd_ck 0

* The t and ck nets' routed loads come from benches/routed_loads.cir, which each deck includes beside this file.

* ring current held by the bench until start
* It scales with vring, as the ring's own current does, which also lets source stepping find the
* operating point.
* Running current of the ring and its shifters' inputs at 0.80 V by corner (slow is cold, fast is hot),
* rounded from the loop bench's ring_current_ua (62 uA at tt with the present shifter).
.param isink_slow = 38u
.param isink_typ = 65u
.param isink_fast = 109u
bsink vring 0 i = {sink} * (temper < 0 ? {isink_slow} : (temper > 100 ? {isink_fast} : {isink_typ})) * max(v(vring), 0) / 0.8 * 0.5 * (1 - tanh((v(start) - 0.6) / 0.03))

* starting state
* The whole converter's operating point does not converge at the slow corner, so every run starts from
* stated node voltages (uic): vring and the buffer input at the input level and the stopped ring's pattern.
* The other nodes settle during the 90 ns of reset before start. A power-up deck states them at 0 V.
.ic v(vring)={vring_initial} v(xcore.vin)={vring_initial}
.ic v(xcore.tap0)={tap_high} v(xcore.tap1)=0 v(xcore.tap2)={tap_high} v(xcore.tap3)=0 v(xcore.tap4)={tap_high} v(xcore.tap5)=0 v(xcore.tap6)={tap_high} v(xcore.tap7)=0 v(xcore.tap8)={tap_high} v(xcore.tap9)=0 v(xcore.tap10)={tap_high} v(xcore.tap11)=0 v(xcore.tap12)={tap_high} v(xcore.tap13)=0 v(xcore.tap14)={tap_high} v(xcore.tap15)=0 v(xcore.tap16)={tap_high} v(xcore.tap17)=0 v(xcore.tap18)={tap_high} v(xcore.tap19)=0 v(xcore.tap20)={tap_high} v(xcore.tap21)=0 v(xcore.tap22)={tap_high} v(xcore.tap23)=0 v(xcore.tap24)={tap_high} v(xcore.tap25)=0 v(xcore.tap26)={tap_high} v(xcore.tap27)=0 v(xcore.tap28)={tap_high} v(xcore.tap29)=0 v(xcore.tap30)={tap_high}

* A cap_cmim's plate sits behind the kit's series resistor, on a node of its own that uic would start at
* 0 V. Left there, the decap and the input filter would share their charge with it at the first step and
* drop vring and vin by 0.1 V and more before start.
.ic v(xcore.xbuffer.xfilter.1)={vring_initial}
.ic v(xcore.xbuffer.xdecap1.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap2.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap3.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap4.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap5.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap6.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap7.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap8.xmim.1)={vring_initial}
.ic v(xcore.xbuffer.xdecap9.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap10.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap11.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap12.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap13.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap14.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap15.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap16.xmim.1)={vring_initial}
.ic v(xcore.xbuffer.xdecap17.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap18.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap19.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap20.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap21.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap22.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap23.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap24.xmim.1)={vring_initial}
.ic v(xcore.xbuffer.xdecap25.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap26.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap27.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap28.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap29.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap30.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap31.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap32.xmim.1)={vring_initial}
.ic v(xcore.xbuffer.xdecap33.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap34.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap35.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap36.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap37.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap38.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap39.xmim.1)={vring_initial} v(xcore.xbuffer.xdecap40.xmim.1)={vring_initial}

* linear solver
* KLU solves this netlist about a tenth faster than the default sparse solver, with the same waveforms to
* well under a picosecond. No converter deck runs .noise, where KLU is wrong in this ngspice.
.option klu

* conversion logic
* The bridges switch at 0.6 V and drive 1.2 V, the middle of the supply range that the supply deck steps through.
aadc [clk reset_source test ck3 ck2 ck1 ck0 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] [dclk drst dtest dck3 dck2 dck1 dck0 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] to_logic
alogic [dclk drst dtest dck3 dck2 dck1 dck0 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dtest_clk dstart] logic
adac [dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dtest_clk dstart] [code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid test_clk start_drive] from_logic
rstart start_drive start 1k
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_undef=0 out_low=0 out_high=1.2 t_rise=50e-12 t_fall=50e-12)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vmeter_taps) i(vmeter_ck) v(clk) v(vdd) v(sense_source) v(start) v(vring) v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15) v(xcore.tap16) v(xcore.tap17) v(xcore.tap18) v(xcore.tap19) v(xcore.tap20) v(xcore.tap21) v(xcore.tap22) v(xcore.tap23) v(xcore.tap24) v(xcore.tap25) v(xcore.tap26) v(xcore.tap27) v(xcore.tap28) v(xcore.tap29) v(xcore.tap30) v(ck0) v(ck1) v(ck2) v(ck3) v(valid) v(test_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
tran 10p $&stop 0 40p uic
rusage time
wrdata convert.dump v(clk) v(vdd) v(sense_source) v(start) v(vring) v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15) v(xcore.tap16) v(xcore.tap17) v(xcore.tap18) v(xcore.tap19) v(xcore.tap20) v(xcore.tap21) v(xcore.tap22) v(xcore.tap23) v(xcore.tap24) v(xcore.tap25) v(xcore.tap26) v(xcore.tap27) v(xcore.tap28) v(xcore.tap29) v(xcore.tap30) v(ck0) v(ck1) v(ck2) v(ck3) v(valid) v(test_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc

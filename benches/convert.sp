grey-ring whole converter at one input level

* Converter runs are counted from the ring's start. The operating point is taken with the ring stopped
* and a bench sink of about the ring's running current on vring, which lets go as start rises, so the
* buffer starts near its running state instead of slewing from leakage.

.param vin = 0.80
.param vforce = 0.80
.param testmode = 0

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* sense and force pads, each behind 10 kOhm
vsense sense_source 0 {vin}
rsense sense_source vsense 10k
vforce force_source 0 {vforce}
rforce force_source vforce 10k
vtest test_source 0 {testmode * vdd}
rtest test_source test 1k

* clk at 25 MHz, 100 ps edges, low for 4 ns of each period
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 35.8n 40n)
rclk clk_source clk 200
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})

* analog core
.include $ROOT/spice/grey_ring_core.spice
xcore vsense vforce test ibias clk start t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ck0 ck1 ck2 ck3 vring vdd vss grey_ring_core

* pins and routing of the t and ck nets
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
cck0 ck0 0 120f
cck1 ck1 0 120f
cck2 ck2 0 120f
cck3 ck3 0 120f

* ring current held by the bench until start
* Estimates of the running current at 0.80 V, from the loop bench at each corner (slow, typical, fast).
.param isink_slow = 100u
.param isink_typ = 200u
.param isink_fast = 300u
bsink vring 0 i = (temper < 0 ? {isink_slow} : (temper > 100 ? {isink_fast} : {isink_typ})) * 0.5 * (1 - tanh((v(start) - {vdd / 2}) / 0.03))

* conversion logic
aadc [clk reset_source test ck3 ck2 ck1 ck0 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] [dclk drst dtest dck3 dck2 dck1 dck0 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] to_logic
alogic [dclk drst dtest dck3 dck2 dck1 dck0 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dtest_clk dstart] logic
adac [dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dtest_clk dstart] [code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid test_clk start_drive] from_logic
rstart start_drive start 1k
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"] delay=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(start) v(vring) v(t0) v(ck0) v(ck1) v(ck2) v(ck3) v(valid) v(test_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
tran 10p 700n 0 20p
wrdata convert.dump v(clk) v(start) v(vring) v(t0) v(ck0) v(ck1) v(ck2) v(ck3) v(valid) v(test_clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc

.end

* grey-ring ring supply loop gain against the running ring

.param vdd=1.2
.param vstep_time=85n

vdd vdd 0 {vdd}

* running ring on an ideal supply, stepped by 10 mV for its conductance
* The probe and its shifters are unpowered at the operating points (dc 0), so that the operating point holds
* the buffer and the stopped ring alone. The probe powers up at time zero with start low, and starts at 12 ns,
* once its stopped pattern has settled: 31 units take about 9 ns at the slow corner (0.29 ns a unit at 0.8 V).
vprobe probe_vring 0 dc 0 pwl(0 0.8 {vstep_time} 0.8 {vstep_time+0.2n} 0.81)
vprobe_vdd probe_vdd 0 dc 0 pwl(0 {vdd} 1 {vdd})
vprobe_start probe_start 0 pwl(0 0 12n 0 12.1n {vdd})
xprobe probe_vring probe_start probe0 probe1 probe2 probe3 probe4 probe5 probe6 probe7 probe8 probe9 probe10 probe11 probe12 probe13 probe14 probe15 probe16 probe17 probe18 probe19 probe20 probe21 probe22 probe23 probe24 probe25 probe26 probe27 probe28 probe29 probe30 0 ring

* tap shifters as the ring's load, t nets at their bank load
xprobe_shift0 probe0 probe1 probe_t0 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift1 probe1 probe2 probe_t1 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift2 probe2 probe3 probe_t2 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift3 probe3 probe4 probe_t3 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift4 probe4 probe5 probe_t4 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift5 probe5 probe6 probe_t5 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift6 probe6 probe7 probe_t6 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift7 probe7 probe8 probe_t7 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift8 probe8 probe9 probe_t8 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift9 probe9 probe10 probe_t9 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift10 probe10 probe11 probe_t10 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift11 probe11 probe12 probe_t11 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift12 probe12 probe13 probe_t12 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift13 probe13 probe14 probe_t13 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift14 probe14 probe15 probe_t14 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift15 probe15 probe16 probe_t15 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift16 probe16 probe17 probe_t16 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift17 probe17 probe18 probe_t17 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift18 probe18 probe19 probe_t18 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift19 probe19 probe20 probe_t19 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift20 probe20 probe21 probe_t20 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift21 probe21 probe22 probe_t21 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift22 probe22 probe23 probe_t22 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift23 probe23 probe24 probe_t23 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift24 probe24 probe25 probe_t24 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift25 probe25 probe26 probe_t25 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift26 probe26 probe27 probe_t26 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift27 probe27 probe28 probe_t27 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift28 probe28 probe29 probe_t28 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift29 probe29 probe30 probe_t29 probe_start probe_vring probe_vdd 0 level_shifter
xprobe_shift30 probe30 probe0 probe_t30 probe_start probe_vring probe_vdd 0 level_shifter
cprobe_t0 probe_t0 0 15f
cprobe_t1 probe_t1 0 15f
cprobe_t2 probe_t2 0 15f
cprobe_t3 probe_t3 0 15f
cprobe_t4 probe_t4 0 15f
cprobe_t5 probe_t5 0 15f
cprobe_t6 probe_t6 0 15f
cprobe_t7 probe_t7 0 15f
cprobe_t8 probe_t8 0 15f
cprobe_t9 probe_t9 0 15f
cprobe_t10 probe_t10 0 15f
cprobe_t11 probe_t11 0 15f
cprobe_t12 probe_t12 0 15f
cprobe_t13 probe_t13 0 15f
cprobe_t14 probe_t14 0 15f
cprobe_t15 probe_t15 0 15f
cprobe_t16 probe_t16 0 15f
cprobe_t17 probe_t17 0 15f
cprobe_t18 probe_t18 0 15f
cprobe_t19 probe_t19 0 15f
cprobe_t20 probe_t20 0 15f
cprobe_t21 probe_t21 0 15f
cprobe_t22 probe_t22 0 15f
cprobe_t23 probe_t23 0 15f
cprobe_t24 probe_t24 0 15f
cprobe_t25 probe_t25 0 15f
cprobe_t26 probe_t26 0 15f
cprobe_t27 probe_t27 0 15f
cprobe_t28 probe_t28 0 15f
cprobe_t29 probe_t29 0 15f
cprobe_t30 probe_t30 0 15f

* sense path
vsense sense_source 0 0.8
rsense sense_source vsense 10k
vforce vforce 0 0.75
vtest test 0 0
ibias vdd ibias 10u
xmux vsense vforce test vin vdd 0 input_mux
xbuffer vin vring ibias vdd 0 ring_buffer

* stopped ring on the buffer
vstart start 0 0
xring vring start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 0 ring

* linearised running ring, off until the probe has been measured
* The sink current and conductance are applied as their Thevenin equivalent, which converges more reliably.
rload vring load_reference 1e12
vload load_reference 0 0

* loop break at the OTA feedback gate
* The injection source sits across the kit resistor from vring to the OTA gate, so that resistor carries no
* signal current in either injection run.
vinject xbuffer.sense vring dc 0 ac 0
iinject 0 xbuffer.sense dc 0 ac 0

* stopped pattern of the buffer's ring, even taps high
.nodeset v(tap0)=0.8 v(tap1)=0 v(tap2)=0.8 v(tap3)=0 v(tap4)=0.8 v(tap5)=0 v(tap6)=0.8 v(tap7)=0 v(tap8)=0.8 v(tap9)=0 v(tap10)=0.8 v(tap11)=0 v(tap12)=0.8 v(tap13)=0 v(tap14)=0.8 v(tap15)=0 v(tap16)=0.8 v(tap17)=0 v(tap18)=0.8 v(tap19)=0 v(tap20)=0.8 v(tap21)=0 v(tap22)=0.8 v(tap23)=0 v(tap24)=0.8 v(tap25)=0 v(tap26)=0.8 v(tap27)=0 v(tap28)=0.8 v(tap29)=0 v(tap30)=0.8 v(vring)=0.8 v(xring.stack)=0
* The drawn ring carries no .nodeset of its own, so the probe ring's stopped pattern is given here too,
* as the schematic ring's own .nodeset gave it.
.nodeset v(probe0)=0.8 v(probe1)=0 v(probe2)=0.8 v(probe3)=0 v(probe4)=0.8 v(probe5)=0 v(probe6)=0.8 v(probe7)=0 v(probe8)=0.8 v(probe9)=0 v(probe10)=0.8 v(probe11)=0 v(probe12)=0.8 v(probe13)=0 v(probe14)=0.8 v(probe15)=0 v(probe16)=0.8 v(probe17)=0 v(probe18)=0.8 v(probe19)=0 v(probe20)=0.8 v(probe21)=0 v(probe22)=0.8 v(probe23)=0 v(probe24)=0.8 v(probe25)=0 v(probe26)=0.8 v(probe27)=0 v(probe28)=0.8 v(probe29)=0 v(probe30)=0.8 v(xprobe.stack)=0

* operating point iterations
* With the decap's MOS devices on vring, source stepping at slow ran out of iterations and the operating
* points fell back to ngspice's transient solution. More iterations a step keep all of them on source stepping.
.option itl1=300 itl2=200

.control
set num_threads=1
save vprobe#branch probe0

* ring current and conductance, each over the whole laps that fit in its window
* The transient starts from zero (uic) because its own operating point failed at slow, whatever op came
* before it. Only the probe is measured here, and it powers up and settles stopped within 12 ns.
tran 20p 180n uic
meas tran first_low when v(probe0)=0.4 rise=1 td=16n
meas tran second_low when v(probe0)=0.4 rise=2 td=16n
let laps = floor((75n-first_low)/(second_low-first_low))
let lap_count = laps+1
meas tran lap_start_low when v(probe0)=0.4 rise=1 td=16n
meas tran lap_end_low when v(probe0)=0.4 rise=$&lap_count td=16n
meas tran charge_low integ vprobe#branch from=$&lap_start_low to=$&lap_end_low
meas tran lap_start_high when v(probe0)=0.4 rise=1 td=95n
meas tran lap_end_high when v(probe0)=0.4 rise=$&lap_count td=95n
meas tran charge_high integ vprobe#branch from=$&lap_start_high to=$&lap_end_high
let current_low = -charge_low/(lap_end_low-lap_start_low)
let current_high = -charge_high/(lap_end_high-lap_start_high)
let conductance = (current_high-current_low)/0.01
let ring_freq_mhz = 1e-6*laps/(lap_end_low-lap_start_low)
let ring_current_ua = current_low*1e6
let ring_conductance_us = conductance*1e6
print ring_freq_mhz ring_current_ua ring_conductance_us
let load_resistance = 1/conductance
let load_level = 0.8-current_low/conductance
set load_resistance = $&load_resistance
set load_level = $&load_level

* loop gain with the ring's current and conductance on vring
save all
alter rload = $load_resistance
alter vload dc = $load_level
op
let vring_offset_mv = 1000*(v(vring)-v(vin))
print vring_offset_mv
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 10 1g
set voltage_run = $curplot
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 1g
* Middlebrook's combination of the voltage and current loop gains
let tv = -{$voltage_run}.v(vring)/{$voltage_run}.v(xbuffer.sense)
let ti = i(vinject)/(1-i(vinject))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0
meas ac phase find loop_phase at=$&crossover
meas ac dc_gain_db find loop_db at=10
let phase_margin_deg = 180+phase
let crossover_mhz = crossover/1e6
let loop_tau_ns = 1e9/(2*pi*crossover)
print dc_gain_db crossover_mhz phase_margin_deg loop_tau_ns

* OTA gain from sense to the pass gate, and its pole there
* The pole is read as the single pole that gives the OTA's phase lag at the crossover.
let ota = {$voltage_run}.v(xbuffer.gate)/{$voltage_run}.v(xbuffer.sense)
let ota_db = db(ota)
let ota_lag = -180/pi*cph(ota)
meas ac ota_gain_db find ota_db at=1e4
meas ac ota_lag_deg find ota_lag at=$&crossover
let ota_pole_ratio = 1/tan(ota_lag_deg*pi/180)
let ota_pole_mhz = crossover_mhz*ota_pole_ratio
print ota_gain_db ota_pole_mhz ota_pole_ratio

* loop gain with the stopped ring alone
alter rload = 1e12
alter vload dc = 0
op
let vring_offset_noload_mv = 1000*(v(vring)-v(vin))
print vring_offset_noload_mv
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 10 1g
set voltage_run = $curplot
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 1g
* Middlebrook's combination of the voltage and current loop gains
let tv = -{$voltage_run}.v(vring)/{$voltage_run}.v(xbuffer.sense)
let ti = i(vinject)/(1-i(vinject))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_noload when loop_db=0
meas ac phase_noload find loop_phase at=$&crossover_noload
let phase_margin_noload_deg = 180+phase_noload
let crossover_noload_mhz = crossover_noload/1e6
print crossover_noload_mhz phase_margin_noload_deg
.endc

.end

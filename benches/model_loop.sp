grey-ring model tables: the buffer's closed-loop response and noise, and a ring unit's noise at its trip point

* The buffer is loaded as in the loop bench: the stopped ring, and the running ring's current and
* conductance as a Thevenin load (load_resistance, load_level) set by the model bench. A second mux and
* buffer feed a ring unit held at its trip point by a self-biased replica, with its next unit and the two
* shifter inputs of its tap as load, for the jitter estimate. The sense sources' 10 kOhm is noiseless here,
* so that the noise is the IP's own.

.param load_resistance = 1e12
.param load_level = 0

* KLU gives wrong .noise results in this ngspice, so the sparse solver is used.
.option sparse
.option itl1=300 itl2=200

* supplies and bias
vsupply vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
ibias_unit vdd ibias_unit 10u

* sense path to the loaded ring buffer
vsense sense_source 0 dc 0.80 ac 1
rsense sense_source vsense 10k noisy=0
vforce force_source 0 0.80
rforce force_source vforce 10k noisy=0
rtest test vss 1k noisy=0
xmux vsense vforce test vin vdd vss input_mux
xbuffer vin vring ibias vdd vss ring_buffer

* stopped ring, and the running ring as its current and conductance
vstart start vss 0
xring vring start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 vss ring
rload vring load_reference {load_resistance} noisy=0
vload load_reference 0 {load_level}

* ring unit at its trip point on a buffer of its own
vsense_unit sense_unit_source 0 0.80
rsense_unit sense_unit_source vsense_unit 10k noisy=0
xmux_unit vsense_unit force_source test vin_unit vdd vss input_mux
xbuffer_unit vin_unit vring_unit ibias_unit vdd vss ring_buffer
xreplica trip trip vring_unit vss ring_unit
xunit trip node vring_unit vss ring_unit
xnext node next vring_unit vss ring_unit
vstart_shift start_shift 0 {vdd}
xshift_in node next shift_in start_shift vring_unit vdd vss level_shifter
xshift_inb trip node shift_inb start_shift vring_unit vdd vss level_shifter
cshift_in shift_in 0 15f
cshift_inb shift_inb 0 15f

.nodeset v(tap0)=0.8 v(tap1)=0 v(tap2)=0.8 v(tap3)=0 v(tap4)=0.8 v(tap5)=0 v(tap6)=0.8 v(tap7)=0 v(tap8)=0.8 v(tap9)=0 v(tap10)=0.8 v(tap11)=0 v(tap12)=0.8 v(tap13)=0 v(tap14)=0.8 v(tap15)=0 v(tap16)=0.8 v(tap17)=0 v(tap18)=0.8 v(tap19)=0 v(tap20)=0.8 v(tap21)=0 v(tap22)=0.8 v(tap23)=0 v(tap24)=0.8 v(tap25)=0 v(tap26)=0.8 v(tap27)=0 v(tap28)=0.8 v(tap29)=0 v(tap30)=0.8 v(vring)=0.8 v(xring.stack)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vring_op = v(vring)
let vsense_op = v(sense_source)
let vring_unit_op = v(vring_unit)
let trip_op = v(trip)
print vring_op vsense_op vring_unit_op trip_op

ac dec 20 1k 1g
let gain = v(vring) / v(sense_source)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata response.dump gain_re gain_im

noise v(vring) vsense dec 20 1k 1g
setplot noise1
wrdata buffer_noise.dump inoise_spectrum onoise_spectrum

noise v(node) vsense_unit dec 10 1k 100g 1
setplot noise2
let unit_noise_v = sqrt(onoise_total^2)
print unit_noise_v
rusage time
.endc

.end

grey-ring model tables: the buffer's closed-loop response and noise

* The buffer is loaded as in the loop bench: the stopped ring, and the running ring's current and
* conductance as a Thevenin load (load_resistance, load_level) set by the model bench. The sense source's
* 10 kOhm is noiseless here, so that the noise is the IP's own.

.param load_resistance = 1e12
.param load_level = 0

* KLU gives wrong .noise results in this ngspice, so the sparse solver is used.
.option sparse
.option itl1=300 itl2=200

* supplies and bias
vsupply vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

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

.nodeset v(tap0)=0.8 v(tap1)=0 v(tap2)=0.8 v(tap3)=0 v(tap4)=0.8 v(tap5)=0 v(tap6)=0.8 v(tap7)=0 v(tap8)=0.8 v(tap9)=0 v(tap10)=0.8 v(tap11)=0 v(tap12)=0.8 v(tap13)=0 v(tap14)=0.8 v(tap15)=0 v(tap16)=0.8 v(tap17)=0 v(tap18)=0.8 v(tap19)=0 v(tap20)=0.8 v(tap21)=0 v(tap22)=0.8 v(tap23)=0 v(tap24)=0.8 v(tap25)=0 v(tap26)=0.8 v(tap27)=0 v(tap28)=0.8 v(tap29)=0 v(tap30)=0.8 v(vring)=0.8 v(xring.stack)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vring_op = v(vring)
let vsense_op = v(sense_source)
print vring_op vsense_op

ac dec 20 1k 1g
let gain = v(vring) / v(sense_source)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata response.dump gain_re gain_im

noise v(vring) vsense dec 20 1k 1g
setplot noise1
wrdata buffer_noise.dump inoise_spectrum onoise_spectrum
rusage time
.endc

.end

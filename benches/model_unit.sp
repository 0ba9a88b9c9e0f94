grey-ring model tables: a ring unit's noise at its trip point, for the jitter estimate

* The mux and buffer feed a ring unit (ring_unit, written by the model bench from the ring's unit 1) held
* at its trip point by a self-biased replica, with the next unit and the two shifter inputs of its tap as
* load. The shifters are unpowered, as in the ring bench's operating point, where powered shifters at a
* mid-rail input find no operating point. The replica's own noise reaches the unit's input, so the
* estimate is high by up to the square root of two.

* KLU gives wrong .noise results in this ngspice, so the sparse solver is used.
.option sparse
.option itl1=300 itl2=200

vsupply vdd 0 {vdd}
vss vss 0 0
vshift vdd_shift 0 0
ibias vdd ibias 10u

vsense sense_source 0 dc 0.80 ac 1
rsense sense_source vsense 10k noisy=0
vforce force_source 0 0.80
rforce force_source vforce 10k noisy=0
rtest test vss 1k noisy=0
xmux vsense vforce test vin vdd vss input_mux
xbuffer vin vring ibias vdd vss ring_buffer

xreplica trip trip vring vss ring_unit
xunit trip node vring vss ring_unit
xnext node next vring vss ring_unit
vstart start 0 0
xshift_in node next shift_in start vring vdd_shift vss level_shifter
xshift_inb trip node shift_inb start vring vdd_shift vss level_shifter
cshift_in shift_in 0 15f
cshift_inb shift_inb 0 15f

.control
set num_threads=1
op
let vring_op = v(vring)
let trip_op = v(trip)
print vring_op trip_op
noise v(node) vsense dec 10 1k 100g 1
setplot noise2
let unit_noise_v = sqrt(onoise_total^2)
print unit_noise_v
rusage time
.endc

.end

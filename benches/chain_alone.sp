grey-ring edge-shift chain alone: chain units against their replicas

* The MOS decap on vring needs more operating-point iterations than ngspice's default at slow.
.option itl1=300 itl2=200

* supplies and bias
vsupply vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* input at 0.80 V behind 10 kOhm, test pin low, shifters enabled
vsense sense_source 0 0.80
rsense sense_source vsense 10k
vforce force_source 0 0.80
rforce force_source vforce 10k
rtest test vss 1k
vstart start_source 0 {vdd}
rstart start_source start 1k

* clk at 25 MHz through 200 Ohm with 100 ps edges, low for 4 ns of each period
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 35.9n 40n)
rclk clk_source clk 200

.include $ROOT/spice/input_mux.spice
.include $ROOT/spice/ring_buffer.spice
.include $ROOT/spice/level_shifter.spice

xmux vsense vforce test vin vdd vss input_mux
xbuffer vin vring ibias vdd vss ring_buffer

* chain and ck shifters, ck nets at a bank's 31 clock pins
xchain clk vring a0 a1 a2 a3 b0 b1 b2 b3 vss edge_chain
xck0 a0 b0 ck0 start vring vdd vss level_shifter fingers=12 drive=1
xck1 a1 b1 ck1 start vring vdd vss level_shifter fingers=12 drive=1
xck2 a2 b2 ck2 start vring vdd vss level_shifter fingers=12 drive=1
xck3 a3 b3 ck3 start vring vdd vss level_shifter fingers=12 drive=1
cck0 ck0 vss 120f
cck1 ck1 vss 120f
cck2 ck2 vss 120f
cck3 ck3 vss 120f

* clk-low state as a hint for the slow corner
.nodeset v(xchain.e0)=0.8 v(xchain.e1)=0 v(xchain.e2)=0.8 v(xchain.e3)=0 v(xchain.e4)=0.8 v(a0)=0 v(b0)=0.8 v(a2)=0 v(b2)=0.8 v(a1)=0 v(b1)=0.8 v(a3)=0 v(b3)=0.8

.control
set num_threads=1
save vring xchain.e1 xchain.e2 xchain.e3 xchain.e4 b0 a2 b2
* A plain op first, which converges by source stepping at slow where the transient's own op does not.
op
tran 5p 48n 0 20p

* the second clk rise, once the chain has seen a full period on the buffered supply
meas tran level find v(vring) at=41.9n
let half = level / 2
meas tran e1 when v(xchain.e1)=$&half rise=1 td=42n
meas tran e2 when v(xchain.e2)=$&half fall=1 td=42n
meas tran e3 when v(xchain.e3)=$&half rise=1 td=42n
meas tran e4 when v(xchain.e4)=$&half fall=1 td=42n
meas tran b0 when v(b0)=$&half fall=1 td=42n
meas tran a2 when v(a2)=$&half rise=1 td=42n
meas tran b2 when v(b2)=$&half fall=1 td=42n

* Each chain unit is timed against the replica driven by the same node in the same instant, so that both
* see the same droop of vring at the clk edge.
let ratio2 = (e2 - e1) / (b0 - e1)
let ratio3 = (e3 - e2) / (a2 - e2)
let ratio4 = (e4 - e3) / (b2 - e3)
let chain_ratio = (ratio2 + ratio3 + ratio4) / 3
let replica_ps = 1e12 * (b0 - e1 + a2 - e2 + b2 - e3) / 3
let vring_mv = 1e3 * level
print vring_mv replica_ps ratio2 ratio3 ratio4 chain_ratio
.endc

.end

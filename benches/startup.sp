grey-ring power-up with reset held

* Supplies ramp from zero in 100 ns with rst_n low, and no bench sink loads vring. Every node starts at 0 V,
* so the ring settles into its stopped pattern as vring comes up. Reset is released at 200 ns and the
* ring then starts on the buffer alone, which is the largest load step the loop sees.

.include $ROOT/spice/grey_ring_core.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"] delay=1e-12
.include $ROOT/benches/converter.cir
.include $ROOT/benches/routed_loads.cir

.param vdd_initial = 0
.param vdd_ramp_ns = 100
.param reset_ns = 200
.param sink = 0
.param vring_initial = 0
.param tap_high = 0
.param stop_ns = 940

.end

grey-ring power-up with reset released before vring is up

* As the startup deck, but rst_n rises 40 ns into the 100 ns supply ramp, so the ring starts while the
* buffer is still bringing vring up from zero.

.include $ROOT/spice/grey_ring_core.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"] delay=1e-12
.include $ROOT/benches/converter.cir
.include $ROOT/benches/routed_loads.cir

.param vdd_initial = 0
.param vdd_ramp_ns = 100
.param reset_ns = 40
.param sink = 0
.param vring_initial = 0
.param tap_high = 0
.param stop_ns = 780

.end

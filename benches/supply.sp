grey-ring code shift for a supply step at 0.80 V

* vdd steps from 1.08 to 1.32 V once the loop has settled, then the input steps by 10 mV for the local
* gain that refers the shift to the input. vring settles within about 50 ns of start and of either step, so
* each level gets six or seven samples, of which the last four after settling are counted.

.include $ROOT/spice/grey_ring_core.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"] delay=1e-12
.include $ROOT/benches/converter.cir
.include $ROOT/benches/routed_loads.cir

.param vdd_first = 1.08
.param vdd_second = 1.32
.param vdd_step_ns = 370
.param vin_second = 0.81
.param vin_step_ns = 600
.param stop_ns = 940

.end

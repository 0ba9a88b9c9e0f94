grey-ring code shift for a supply step at 0.80 V

* vdd steps from 1.08 to 1.32 V once the loop has settled, then the input steps by 10 mV for the local
* gain that refers the shift to the input. After the 2 ns supply step, vring takes about 150 ns at typical
* to come back within 0.5 mV, so the step gets 400 ns before the input moves.

.include $ROOT/spice/grey_ring_core.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"] delay=1e-12
.include $ROOT/benches/converter.cir

.param vdd_first = 1.08
.param vdd_second = 1.32
.param vdd_step_ns = 450
.param vin_second = 0.81
.param vin_step_ns = 850
.param stop_ns = 1170

.end

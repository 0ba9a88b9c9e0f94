grey-ring resets at three ring phases

* The converter runs at 0.80 V and rst_n is pulsed low for 5 ns three times. The pulses sit a third of a
* lap apart against clk (the lap is about 10 ns at typical), so the ring stops at three different points
* of its lap, and the restart that follows each must give codes within 2 of the ring's own count.

.include $ROOT/spice/grey_ring_core.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"] delay=1e-12
.include $ROOT/benches/converter.cir
.include $ROOT/benches/routed_loads.cir

.param reset_second_ns = 415
.param reset_third_ns = 778.3
.param reset_fourth_ns = 1141.7
.param stop_ns = 1500

.end

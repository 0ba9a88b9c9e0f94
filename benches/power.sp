grey-ring analog power at 0.80 V

* Every current that the analog core draws comes through vdd: the bias, the buffer and pass device,
* the shifters and the t and ck nets' load. The clk driver and the logic are booked with the logic.
* The ring and the edge chain draw through the pass device, so their share is booked at vdd with the buffer's.

.include $ROOT/spice/grey_ring_core.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"] delay=1e-12
.include $ROOT/benches/converter.cir
.include $ROOT/benches/routed_loads.cir

.param stop_ns = 400
.csparam supply = {vdd}

.control
meas tran supply_current avg i(vdd) from=240n to=400n
meas tran taps_current avg i(vmeter_taps) from=240n to=400n
meas tran ck_current avg i(vmeter_ck) from=240n to=400n
let analog_mw = -supply_current * supply * 1e3
let taps_uw = taps_current * supply * 1e6
let ck_uw = ck_current * supply * 1e6
* the rest comes through the pass device and the bias: buffer, bleed, ring and edge chain
let vring_uw = analog_mw * 1e3 - taps_uw - ck_uw
echo "analog_mw = $&analog_mw"
echo "vring_uw = $&vring_uw"
echo "taps_uw = $&taps_uw"
echo "ck_uw = $&ck_uw"
.endc

.end

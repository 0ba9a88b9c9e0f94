grey-ring analog power at 0.80 V

* Every current that the analog core draws comes through vdd: the bias, the buffer and pass device,
* the shifters and the t and ck nets' load. The clk driver and the logic are booked with the logic.

.include $ROOT/spice/grey_ring_core.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"] delay=1e-12
.include $ROOT/benches/converter.cir

.param stop_ns = 560
.csparam supply = {vdd}

.control
meas tran supply_current avg i(vdd) from=400n to=560n
let analog_mw = -supply_current * supply * 1e3
echo "analog_mw = $&analog_mw"
.endc

.end

# Converter model

The model in `model/` is real-number SystemVerilog that Icarus runs around the converter's own RTL
(`rtl/grey_ring_logic.sv`, `rtl/ring_encoder.sv` and `rtl/lap_counter.sv`, unchanged). It follows the
converter's equations rather than its transistors, so it can run the long tones and level sweeps that the
transistor benches can't afford. Every table in it comes from transistor runs at the corner that the model
runs at, made by the model bench itself each time. Nothing is cached or shared with another bench.

## How it works

The sense input reaches vring through the buffer's closed-loop response. The ring steps one position a
unit delay, where the unit delay is read from a table against the present vring and scaled by the mismatch
of the unit that switches. The edge chain turns each clk edge into four ck edges, 1.25 unit delays apart
plus each bank's measured offset error, and the RTL latches the taps at those edges as on the chip.

| Module | Ports | What it does |
|---|---|---|
| `buffer_model` | vsense (real) in, vring (real) out | Discrete state-space form of the fitted closed-loop response, stepped every 0.5 ns, plus the DC offset and an input-referred noise sequence |
| `delay_table` | vring in, unit_delay (real, ns) out | Linear interpolation in a 0.5 mV grid of the fitted unit delay |
| `ring_model` | unit_delay, start in, t[30:0] out | Holds 31'h5555_5555 (position 30) while start is low, then one position per unit delay in the order the encoder reads (31, 32, ..., 61, 0, ..., 30), t[0] rising at position 0 |
| `edge_chain_model` | clk, unit_delay in, ck[3:0] out | ck[k] follows both clk edges after the base delay plus (1.25 k + error k) unit delays |
| `converter_model` | none (top) | Input levels and tone, clk at 25 MHz low for 4 ns a period, reset, and one code a period to a file |

The ring places every edge on an absolute real-valued time, so the 1 ps rounding of each wait never adds
up to a frequency error. Each transition of unit u takes unit_delay x (1 + mismatch[u]) plus a Gaussian
jitter draw. Unit u drives tap u, so the step from position p to p + 1 is made by unit (p + 1) mod 31. The
ring checks its 62 words against `ring_encoder` at time zero and stops on any disagreement.

| Plusarg | Read by | Content |
|---|---|---|
| `+buffer=FILE` | buffer_model | order, step, A, B, C, D, output offset, steady state for 1 V |
| `+buffer_noise=FILE` | buffer_model | one input noise value (V) a 0.5 ns step |
| `+delay_table=FILE` | delay_table | rows of vring (V) and unit delay (ns), rising in vring |
| `+ring_mismatch=FILE` | ring_model | 31 fractions, unit 0 (the start gate) first (default zero) |
| `+ring_jitter=NS`, `+ring_seed=N` | ring_model | sigma of each transition's jitter (default zero) |
| `+chain_base=NS` | edge_chain_model | clk to ck0 delay (default 0.735 ns, tt at 0.80 V) |
| `+chain_error=FILE` | edge_chain_model | four bank offset errors in unit delays (default zero) |
| `+levels=FILE`, `+tone_hz`, `+tone_volts`, `+stop_ns`, `+codes=FILE` | converter_model | input levels from given times, the tone, the run length and the code file |

`ring_model` and `edge_chain_model` also serve the Icarus bench of the logic, where a table module upstream
can make the unit delay follow vring.

## Where the tables come from

The model bench (`python3 -m greyring.model`, bench `model`) simulates the blocks through the corner's
header and netlist, always with the drawn ring and chain where the configuration has them, and feeds each
block from the block that feeds it on the chip.

| Deck | Circuit | Read from it |
|---|---|---|
| `benches/model_ring.sp` | mux, buffer, ring and tap shifters, the kit's MOS mismatch on at seed 7 | Unit delay against vring from every lap while vring climbs from 0.73 V to above 0.85 V (cubic fit), each unit's delay at 0.73 V, the running ring's current |
| `benches/model_chain.sp` | mux, buffer, ring, tap shifters, edge chain and ck shifters, no mismatch | Each bank's ck edge against the ring's own phase at a clk rise with the converter's 4 ns low time, and the clk to ck0 delay |
| `benches/model_loop.sp` | mux and buffer with the stopped ring and the running ring's current and conductance as a Thevenin load | Closed-loop response from the sense source to vring (.ac), input-referred noise (.noise) |
| `benches/model_unit.sp` | mux and buffer feeding a ring unit held at its trip point by a replica, loaded by the next unit and two shifter inputs | The unit's output noise (.noise) |

The table is read against the measured vring, so the buffer's lag during the climb does not matter. vsense
only ever rises in the ring deck, because vring falls only as fast as the ring's current discharges the
decap. Beyond the laps the fit goes on as a straight line with its end slope, and the own rows
`model_table_low` and `model_table_high` check that the laps span 0.745 to 0.85 V. The table and the unit
delays come from the same mismatched run, so the model stands for one die (seed 7). The ring current is
read at 0.73 V and carried to 0.80 V as I x (V / 0.73 V) x (t_d(0.73 V) / t_d(V)), since the ring's charge
per lap goes with vring. Its slope there gives the conductance.

The chain deck's operating point converges at the slow corner only with a 1 GOhm shunt on every node
(`rshunt`), which draws about 1 nA a node.

The closed-loop response is fitted with the fewest poles (two to four) that follow the .ac within 1% up to
200 MHz, and held over 0.5 ns steps. The fit includes the sense pad's 10 kOhm and the input filter.

### Noise and jitter are estimates

ngspice has no periodic noise analysis and its devices are silent in transient, so both noise sources are
estimates from .noise and enter the model as seeded random sequences:

- Buffer and mux noise is the input-referred density of the loop deck (the sense source's 10 kOhm made
  noiseless), synthesised at 0.5 ns steps with seed 11 and added to the buffer's input.
- Ring jitter is the unit's rms output noise at its trip point divided by the tap's slope through half of
  vring, a fresh Gaussian draw (seed 13) for every transition. The replica that biases the unit adds its
  own noise, so this reads high by up to the square root of two, and the slope is read at 0.73 V.

KLU gives wrong .noise results in this ngspice, so both noise decks use the sparse solver.

## Figures

Each run prints, besides the rows' figures, the tables it used. The SNDR is taken without a window over
4000 samples of a coherent 250 kHz tone of 20 mVpp at 0.80 V, in the bins up to 1 MHz. The 2 MHz figure is
the amplitude of a 2 MHz tone of the same size (1000 samples) over that of the 250 kHz tone. The levels run
steps 0.75 to 0.85 V in 10 mV, counting 40 samples after 10 at each.

| Figure | tt | slow | fast |
|---|---|---|---|
| SNDR, 250 kHz, 20 mVpp, 1 MHz band (dB) | 44.3 | 45.5 | 43.4 |
| 2 MHz tone against 250 kHz (dB) | -0.50 | -0.64 | -0.38 |
| Smallest step of the eleven levels (codes) | 36.8 | 30.7 | 39.8 |
| Sensitivity over the eleven levels (uV/LSB) | 246 | 284 | 238 |
| Ring at 0.80 V from the table (MHz) | 97.9 | 59.1 | 154.1 |
| Buffer closed-loop -3 dB, sense source to vring (MHz) | 6.3 | 5.6 | 7.9 |
| Buffer and mux noise at vring in 1 MHz, estimate (uV rms) | 32.1 | 27.6 | 39.0 |
| Ring jitter per transition, estimate (fs rms) | 792 | 1286 | 582 |
| Unit mismatch, sigma over mean, seed 7 (%) | 3.34 | 3.86 | 3.00 |
| Largest bank offset error (unit delays) | 0.025 | 0.126 | 0.132 |
| clk to ck0 (ns) | 0.750 | 1.250 | 0.484 |
| Table range of vring (V) | 0.736 to 0.936 | 0.735 to 0.875 | 0.735 to 0.943 |
| CPU time of the whole bench (s) | 281 | 270 | 314 |

The figures come from the model bench in the clean-clone run of `.ci/run` on commit d53e1e5 (the sign-off
run of `make check`), on the final buffer (mirror at 10u, tail at 40 uA) and the chain trimmed on the ring's
phase. The fast corner reads the lowest SNDR, so `make model-sndr` runs there. The stretch row (48 dB) is
missed at every corner. Buffer noise alone would allow about 47 dB at tt (7.07 mV rms against 32 uV), and
the estimate of the mux and buffer noise is above the plan's 30 uV budget at tt and fast. The bank offset
errors at slow and fast are the same spacing fault that the converter's `sampling_spacing` row reports.
About two thirds of each run's CPU time
is ngspice (the ring and chain decks, run side by side) and the rest is Icarus.

## Agreement with the transistors

The transfer bench runs the whole converter on transistors at 0.75, 0.80 and 0.85 V, one level after
another in a single run. It must not rerun the model bench's simulations, so `greyring.agreement` builds the
model from those three levels alone: the unit delay against vring from every lap of tap 0 once vring has
settled in each level (at most its last 200 ns), and vring against the input as a straight line through the
three levels' mean vring. The model then runs at 0.75 and 0.85 V with a static
buffer and no mismatch, noise or jitter, and `transfer.model_error_pct` is the model's sensitivity against
the transistors', in percent (the specification allows 3%).

In the clean-clone check of commit 92180d2 the transfer bench read model_error_pct = 0.05% at tt, 0.31% at
slow and 0.04% at fast, against transistor sensitivities of 246.6, 292.2 and 237.8 uV/LSB. The model
bench's own tables give 245.9, 284.2 and 238.6 uV/LSB over its eleven levels at the same corners.

## Planted fault

`tests/faults/input_filter_long.patch` draws the buffer's input filter capacitor 370 um long instead of
37 um, which moves the input pole from 5 to 7 MHz to below 1 MHz. The loop's phase margin and the DC
transfer do not move, so the model's 2 MHz response is the row that catches it. The own row
`model_input_bandwidth` holds the 2 MHz response within 3 dB of the 250 kHz one. Under the fault vring also
climbs too slowly in the ring deck for the table to reach 0.85 V, which `model_table_high` reports.

With the patch applied to a copy of the project, `signoff sim signoff/grey_ring.toml model --corner tt`
read a 2 MHz response of -10.0 dB, a buffer bandwidth of 0.63 MHz and a table up to 0.781 V (the SNDR fell
to 32.8 dB, partly because the tone then lies beyond the laps). The fault has not been run through
signoff's own fault check, nor at slow or fast.

## What the model leaves out

- The chain's dip on vring at each clk edge. Its effect on the banks at 0.80 V is in the measured offset
  errors, which are read against the ring's own phase.
- vdd, temperature and process moves within a run, the test mode and the ring's start from reset.
- The buffer's large-signal behaviour. The model's buffer is linear, so a falling input settles faster in
  the model than on transistors.

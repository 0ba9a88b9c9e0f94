# grey-ring

grey-ring is a time-domain error ADC for the digital control loop of a buck controller on IHP SG13G2. It
converts a 0.75 to 0.85 V sense voltage to a 13-bit code at 25 MS/s with first-order noise shaping. The sense
voltage is buffered onto the supply of a 31-stage inverter ring, so the ring runs faster as the input rises.
Four latch banks read the ring at four edges a quarter of a unit delay apart, and each code is the number of
quarter unit delays that the ring advanced in one 40 ns sample. A test pin puts the ring on a tester force pad
and brings the lap clock, divided by 8, out to a pin that a frequency counter can read.

```
 vsense --+                      ibias 10 uA
          +- input_mux -- vin -- ring_buffer --------- vring (0.75-0.85 V, cap_cmim) -----+
 vforce --+     ^ test               (5T OTA, PMOS pass)      |                          |
                                                        ring: NAND start + 30 inverters   edge_chain: clk in, units of 1.25 t_d
                                        start (logic) ---->   tap[30:0]                   a[3:0], b[3:0]
                                                              |                          |
                                                   31 x level_shifter (1.2 V)   4 x level_shifter (1.2 V)
                                                              | t[30:0]                  | ck[3:0]
 clk 25 MHz --> edge_chain input                              v                          v
                                 grey_ring_logic (SystemVerilog, 1.2 V)
                      4 latch banks, 4 encoders of 62 states, 10-bit lap counter, lap guard, subtractor, /8 divider
                                                              |
                                               code[12:0], valid, test_clk
```

## Results

The ring and the edge-shift chain are drawn (`make layout`), and every transistor bench simulates their
extracted netlists, with the input mux, ring buffer and level shifters as schematics. The model rows come
from the real-number model, whose tables the model bench simulates at the same corner. Every figure below
comes from the sign-off runs in `make check` of the clean-clone check of commit 92180d2 (`.ci/run`); the
datasheet (doc/datasheet.md) holds those runs' whole table. Rows that are not met stand in
`signoff/pending` with their figure and reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Code against the ring's own count, 0.80 V (convert, transfer) | at most 2 codes | 0.216, 0.150 | 0.215 | 0.093 | met, extracted |
| Sensitivity, 0.75 to 0.85 V (transfer) | at most 350 uV/LSB | 246.6 | 292.2 | 237.8 | met, extracted; stretch 200 missed |
| Smaller rise of the mean code (transfer) | at least 1 code | 197.3 | 164.8 | 209.3 | met, extracted |
| Ring frequency at 0.85 V (ring) | at most 500 MHz | 119.2 | 78.8 | 175.1 | met, extracted |
| Loop phase margin, running / stopped ring (loop) | at least 50 deg | 69.5 / 83.7 | 71.1 / 81.8 | 68.2 / 87.5 | met, extracted ring |
| Loop crossover, running ring (loop) | at least 10 MHz | 11.9 | 11.4 | 11.8 | met |
| Code shift for vdd 1.08 to 1.32 V, input-referred (supply) | at most 5 mV | 1.93 | 1.57 | 3.07 | met, extracted |
| Test mode prediction (transfer) | at most 1% | 0.15 | 0.32 | 0.03 | met, extracted |
| SNDR, 20 mVpp 250 kHz tone, 1 MHz band (model) | at least 42 dB | 44.4 | 45.7 | 43.5 | met, model; stretch 48 missed |
| Model against transistor sensitivity (transfer) | at most 3% | 0.05 | 0.31 | 0.04 | met |
| Edge spacing, 20 mismatch samples, quarters at the banks' mean (mc) | at most 0.125 unit | 0.179 | | | pending, extracted chain (sample 8; 19 of 20 within 0.123) |
| Bank spacing in the whole converter, quarters at the banks' mean (transfer) | at most 0.125 unit | 0.039 | 0.093 | 0.088 | met, extracted |
| Single samples after start, twelve (convert) | at most 1 code | 0.53 | 1.06 | | tt met, slow pending, extracted |
| Power-up with reset held (startup) | at most 2 codes | | 0.13 | 1.41 | met, extracted |
| Reset 40 ns into the supply ramp (startup_early) | at most 2 codes | | | 1.15 | met, extracted |
| Restarts at three ring phases (reset_phases) | at most 2 codes | 0.53 | | | met, extracted |
| Tap shifters' current with the ring stopped (stopped) | at most 0.1 uA | 0.0035 | | | met, schematic shifters |
| Words, bubbles and shifter skew at the four supply and temperature crossings (words) | 62, 0, within 0.25 unit | 62, 0, -0.160 | 62, 0, -0.210 | 62, 0, +0.127 | met, extracted |
| Logic bench and reset test (Icarus) | 0 failures, 0 unknowns | 0, 0 | | | met |
| Setup / hold slack after routing, 5% derate (flow) | at least 0 ns | | 0.156 / 0.291 | 0.662 / 0.123 | met |
| Lap word settling after routing, at the fast ring (flow) | at least 0 ns | | 0.186 | | met |
| Routing violations (flow) | 0 | 0 | | | met |
| Power at 0.80 V, analog plus logic (power) | at most 0.8 mW | 1.31 | | | pending, out of reach (analog 0.50, logic 0.81) |

The loop's transient step with the ring running (`make loop-step`) reads 67.0, 68.7 and 65.7 degrees at tt, slow
and fast, 2.4 to 2.5 degrees under the .ac, within the 5 degrees that the step script allows (a tolerance set here,
not by the specification), and the copy without the decap fails both (doc/loop_step.md). The ck nets'
delays in the routed logic spread by 0.24 ps at fast (make flow), against 0.01 unit (0.6 ps). The vring
decap is 200 pF, forty units of a 22 um cap_cmim over a 176 um / 2 um PMOS, about 23,000 um2 (0.023 mm2).
The drawn ring is 47.9 um x 10.0 um and the drawn chain 233.7 um x 18.2 um (`make layout`). The crossings outside CI are in
doc/corners.md. There the loop's crossover misses 10 MHz at 125 C and 1.08 V (5.74 MHz at ss, 8.38 MHz at
ff, `signoff sim benches/crossings.toml loop --corner slow_hot`, and `fast_low_supply`), which stands in
`signoff/pending` with the buffer change that meets it.

## Using it

Two commands set up and check a fresh machine:

    make typ      # the whole converter at 0.80 V, typical corner
    make check    # the measurement tests, then the sign-off runs of every configuration in signoff/

| Target | What it runs | Time on the machine of the bf236c6 check |
|---|---|---|
| `make typ` | the convert bench at tt | about 15 min |
| `make corners` | transfer, ring, words, loop and supply at slow, tt and fast | about 1.5 h on 3 cores |
| `make mc` | 20 mismatch samples of the ring, chain and ck shifters on the real buffer | about 4 min on 8 cores |
| `make loop-step` | the loop's 2 mV input step with the ring running against the loop bench's .ac at slow, tt and fast, and both on a copy without the decap (doc/loop_step.md) | about 27 min on 2 cores |
| `make testmode` | the transfer bench at tt, whose one run holds the forced-pin levels at 0.75 and 0.85 V beside the three sense levels | about 55 min on the 2.0 GHz cores (3230 CPU-seconds in the 92180d2 check) |
| `make layout`, `make lvs`, `make pex` | draw the ring and the chain, match and extract them | under a minute |
| `make model-sndr` | the model bench at the fast corner | about 5 min |
| `make logic` | the Icarus bench and reset test of the logic around the model | about 1 min |
| `make flow` | the stock OpenROAD flow of the logic, and `benches/routed_loads.cir` | about 6 min |
| `make datasheet` | doc/datasheet.md and its plots from the last `make check` | seconds |
| `make crossings` | loop, words and nominal mc at six crossings of benches/crossings.toml | about 1 h |
| `make check` | pytest beside `signoff run` on signoff/grey_ring.toml and signoff/sequences.toml, then signoff/ring.toml and signoff/edge_chain.toml | about 66 min on 8 cores there and 101 min on the 2.0 GHz cores of the 92180d2 check, over the 60 allowed (see below) |

The times above were measured on the machine of the bf236c6 check unless a row names the 2.0 GHz Xeon
cores. On those cores, in the clean-clone check of 92180d2 with eight runs in flight, a converter deck takes
about 2.2 s a nanosecond: convert 720 ns in 1544 s at tt, the transfer run (1650 ns at ss, 1492 ns at tt and
ff) in 3159 to 3756 s, supply 940 ns in 1895 to 2214 s, startup 940 ns in 1669 to 2001 s, startup_early
780 ns in 1938 s, reset_phases 1500 ns in 2872 s and power 400 ns in 819 s. One mismatch sample takes about
190 s, a words run 170 to 235 s, the ring bench 323 to 499 s, the loop bench 339 s at tt and 770 s at slow
(its operating points need source stepping there), the model bench 440 to 484 s on two threads, the logic
bench about 140 s and the flow about 12 min on 4 threads.

`make check` keeps the runs in flight near the core count and starts the longest first. The main
configuration runs six at a time, signoff/sequences.toml runs two at a time beside it, and
signoff/ring.toml and signoff/edge_chain.toml follow the sequences, while the main configuration's planted
faults leave cores free. The clean-clone check of bf236c6 took 65 min 39 s in `make check` with 29,330
CPU-seconds. On the 2.0 GHz cores, with every time-out doubled (`patience = 2`), that of c0d9aa1 took 119 min
56 s with 52,506 CPU-seconds, and that of 92180d2, with the transfer bench in one run a corner, 100 min 33 s
with 44,959. All are over the 60 minutes allowed, which stands in `signoff/pending` as ci_time.
doc/failures.md has the history and the next changes.

The project needs `signoff`, the sign-off command installed on the design machine, besides ngspice with
XSPICE, Icarus Verilog, Yosys with its built-in slang reader, OpenROAD with OpenSTA and the OpenROAD flow
scripts under `$FLOW_HOME`, KLayout with its Python module, Magic and netgen, and the IHP SG13G2 PDK under
`$PDK_ROOT`. `signoff run signoff/grey_ring.toml` simulates every bench at every corner and holds each
figure to the specification's rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. A
row that is not met yet stands in `signoff/pending` with its figure and the reason. `.ci/run` installs what
the checks use and calls `make check`, which prints `signoff/pending` and its own elapsed time at the end.

## Files

| Path | Contents |
|---|---|
| spice/ | The five blocks, one subcircuit each, and `grey_ring_core.spice`, which wires them as on the chip |
| layout/ | The KLayout script that draws the ring and the chain, its picture script and make fragment |
| rtl/ | The conversion logic in SystemVerilog |
| model/ | The real-number model of the converter, run by Icarus around the same RTL |
| tb/ | The Icarus bench and reset test of the logic |
| flow/ | The script, configuration and constraints of the logic's OpenROAD flow |
| benches/ | ngspice decks; `converter.cir` is the whole converter that the convert, transfer, supply, power and start-up decks include |
| greyring/ | Measurement code that reads the runs and prints their figures |
| tests/ | pytest cases for the measurement code, with their inputs in `tests/cases/`, and the planted faults |
| signoff/ | The sign-off configurations (the main one, the start-up and restart sequences, the drawn ring and chain alone), the locked limits and the pending list |
| doc/ | The datasheet, the design review table, the crossing runs, the loop step, the design failures, the model, logic and flow notes, and the layout pictures |

## Clock and ports

| Port | Direction | Description |
|---|---|---|
| vsense | analog in | Sense voltage, 0.75 to 0.85 V |
| vforce | analog in | Tester force pad, used while test is high |
| test | in | Selects vforce and runs the divided lap clock |
| ibias | analog in | 10 uA bias current into the pin |
| clk | in | 25 MHz sampling clock, low for at most 4 ns of each period |
| rst_n | in | Asynchronous reset, active low; the ring is held stopped |
| code[12:0] | out | Quarter unit delays counted in the last sample, saturating at 8191 |
| valid | out | High when code holds a complete sample |
| test_clk | out | Lap clock divided by 8, in test mode |

The banks sample on the rising edge of their ck, and their masters are open while ck is low. Each ck follows
clk through the edge-shift chain, about a nanosecond later, with the same duty cycle. clk must therefore be
low for at most 4 ns of its 40 ns period, which keeps the masters closed nine tenths of the time. Every bench
uses that waveform.

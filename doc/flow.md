# Logic flow

The conversion logic (`rtl/*.sv`, top `grey_ring_logic`) goes through the stock OpenROAD flow scripts on
ihp-sg13g2, driven by `flow/run.sh`. The script reads the SystemVerilog with Yosys's built-in slang front
end (`SYNTH_HDL_FRONTEND = slang`), runs ORFS to the final stage with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners on 2 threads, times the routed design with each corner in a session of its
own, and prints the figures below. Everything goes to `build/flow`, which the script empties first, so
every run starts from the RTL.

`make flow` runs the script and writes `benches/routed_loads.cir`. The sign-off bench `flow` runs the
same script and turns its figures into the rows setup_slack, hold_slack and routing.

## Floorplan

The t and ck nets belong to the analog timing, so they go from their pins to the cells with no buffer and
stay out of clock-tree synthesis. The hook `flow/bank_columns.tcl` runs after the floorplan and does the
following:

- t[0] drives the lap counter through one `sg13g2_buf_1` at its pin. The clock pins of the counter, its
  clock gates, the gap watch and the test-mode synchroniser move to the buffer's output (`lap_clk`), the
  half-lap parity copy is clocked through an inverter of its own on that net, and the lap clock is
  defined at the buffer, so t[0] itself carries data only.
- Each of t[1] to t[30] gets the same cell as a dummy load, placed at its pin.
- Each t net also drives its window gate (`sg13g2_and2_1`), placed beside the buffer in the same row. The
  gate's output runs along the row to the four bank registers of that tap. Column 0 stands as far from
  the gates as the columns stand from each other, so that the window net along the gates does not load
  ck[0] (doc/failures.md).
- Each bank is a locked column of flip-flops: row i holds bank k's register of t[i], and the bank's share
  of the lap word (three bits, two in bank 3) sits above them. The t pins are on the west edge, one per row, and each ck
  pin is on the south edge under its column, so the four ck nets have the same shape.
- The t and ck nets, the window gates and their outputs are marked do-not-touch, so that neither repair
  nor port buffering adds a buffer.

Only clk and `lap_clk` get clock trees. The tree builder is limited to buf_2 and buf_4 with clusters of
8, because the kit's Liberty allows a fanout of 8. The routing tracks follow the cells' grid (0.48 um in
x and 0.42 um in y on Metal1 to Metal5), with a global-routing layer adjustment of 0.3.

## Constraints

`flow/constraint.sdc` holds the clocks and exceptions, with a derate of 0.95 early and 1.05 late.

| Clock | Source | Period | Waveform |
|---|---|---|---|
| clk | port clk | 40 ns | rises at 10 ns, low for 4 ns |
| ck0 to ck3 | ports ck[3:0] | 40 ns | rises 1 ns after clk, low for 4 ns |
| lap | `lap_clk_buffer/X` | 2 ns (500 MHz) | |

The lap clock is asynchronous to the others. The Gray count and its parity copy enter the banks at any
phase, and the lap guard works out from bank 0's position which lap they give. The clk rise reaches the ck
domains only through the reset's release, which comes while the ring is stopped, so each bank register
already holds its reset value at that edge, and those paths are false. The clk fall opens the sampling
window (window_open into the window gates and window_shut) and is timed against the ck rise 5 ns later.
The taps are asynchronous to every ck by design. rst_n and test enter through two-stage synchronisers,
and test_clk is a divided lap clock for a frequency counter, so all of those are false paths. code, valid and start have 8 ns of output delay against clk.

After the clock trees are built, `flow/post_cts.tcl` reads the constraints again with propagated clocks and
repairs timing at both corners, in place of the flow's own repair in CTS.

## Results

From `make flow` on the RTL with the sampling window, 7 min of wall time on 3 cores while other jobs
shared the machine:

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | 0.192 ns | 0.680 ns | at least 0 |
| Worst hold slack | 0.166 ns | 0.071 ns | at least 0 |
| Routing violations | 0 | | 0 |
| Antenna violations | 0 | 0 | 0 |

The worst setup path at slow runs from the lap parity into the gated count bit 9, and at fast from the
parity into its half-lap copy, which has half a lap clock period (1 ns) from the rising to the falling
edge. The worst hold path at fast is the epoch synchroniser of the gap watch into a flag. The window's own
paths have room: window_open reaches the bank D pins 2.37 ns before the ck edge at slow, and window_shut
closes the window 0.53 ns after ck[3] at fast, which is bank 3's hold.

The ck nets are compared at the fast corner, where a unit delay is about 60 ps at 0.85 V. Each delay is
the wire delay from the pin to the farthest clock pin of the bank.

| Net | Delay at fast | Routed load at typical |
|---|---|---|
| ck[0] | 3.43 ps | 116.4 fF |
| ck[1] | 3.43 ps | 116.4 fF |
| ck[2] | 3.45 ps | 117.0 fF |
| ck[3] | 3.49 ps | 117.6 fF |
| Spread | 0.06 ps (limit 0.01 unit, 0.6 ps) | |

Every column holds 34 clocked registers, since window_shut sits in column 3 beside its two lap bits.

Every t net now ends at its pin, on the window gate and the buffer (lap or dummy), and its routed load is
6.74 fF on t[0] and 6.83 to 6.84 fF on the others, where it was 15.3 to 21.9 fF while each t net ran
through the four columns. `benches/routed_loads.cir` holds every net's value, and the converter decks
include it in place of the earlier estimates (15 fF for each t net, 120 fF for each ck net). The
mismatch, ring and words benches keep the estimates.

## Lap word settling

The lap guard needs every count bit settled at the bank that samples it within 16 unit delays of the t[0]
rise, and the copy within 19.75 unit delays of the t[0] fall (doc/logic.md). STA leaves these paths out,
because the lap and ck domains are asynchronous. `flow/lap_settling.tcl` therefore times them in a
session of its own at each Liberty corner, with the 5% derate. It defines the lap clock at the t[0] pin
and no ck clock, so every path runs from the pin through the lap buffer, the lap clock tree, the clock
gates or the copy's inverter, and clock-to-q into the D pin of the bank register, and is reported as an
unconstrained path. `greyring/flow.py` takes the worst count bit and the copy from the two corners and
holds them to 16 and 19.75 unit delays of the fastest ring that the converter makes, which is 175.3 MHz at
the fast corner and 0.85 V (row ring_frequency), so the limits are 1.47 ns and 1.82 ns. The margin left
is the row lap_settling.

From the same `make flow`:

| Path | Slow | Fast | Limit |
|---|---|---|---|
| Worst count bit to its bank D pin | 1.232 ns (bit 0) | 0.519 ns (bit 0) | 1.472 ns |
| Copy to its bank D pin | 0.982 ns | 0.414 ns | 1.817 ns |
| Margin (row lap_settling) | 0.240 ns | | at least 0 |

`make flow` with the same scripts on a copy of the project at the RTL before the sampling window gave
1.288 ns for the worst count bit (bit 1) at slow, 0.545 ns at fast and 0.966 ns for the copy, so the row
was already met there with 0.184 ns to spare.

The gated bits reach their bank D pins within 3 ps of their Q pins, and their clock-to-q after the clock
gate sets their figure. Bit 0 also feeds the counter's own logic, so the placer gave it a buffer, which
adds 0.21 ns at slow and makes it the latest bit although it has no clock gate.

The logic bench's fastest case, a unit delay of 0.032 ns (504 MHz a lap), is beyond this. There 16 unit
delays are 0.51 ns, which the routed count misses at both Liberty corners (0.519 ns at fast). The
converter never runs its ring that fast, so the bench's pass at that unit delay holds for an ideal lap
word only.

## Power

The logic half of the power row comes from OpenSTA's `report_power` at the typical Liberty
(1.2 V, 25 C). The activity is taken from a gate-level Icarus run (`flow/activity_bench.sv`) with the ring
running at 150 MHz a lap, so that each t net switches twice a lap, with clk at 25 MHz and test low. We
record 50 samples after start. OpenSTA's own propagation of input activity is not used, because through
the encoders and the subtractor it sums to several GHz on some nets. OpenSTA books no switching power on a
net driven by a port, so the t and ck nets stay in the analog half, which simulates them with their loads.

The power bench's post script (`greyring/power.py`) synthesises the RTL with Yosys at the typical Liberty
(with SYNTHESIS defined, so the clock gates are the kit's sg13g2_lgcp_1), runs the same activity bench on
that netlist, and adds the result to the deck's analog_mw. It takes a few seconds. The flow prints the same
figure for the routed netlist with its extracted wiring and clock trees.

We checked the activity behind these figures. The Icarus run has no delays, but its VCD holds no net that
changes twice in one time step (none in 324609 changes on the present RTL), so no zero-delay glitch is
booked as a toggle. Real glitches in the encoders and the sum are missing instead, so the combinational
figure is a lower bound. Each t net carries 3e8 transitions a second (twice a lap), clk and the ck nets 5e7
from their clocks, and the gated lap clocks take their rates from the VCD (1.2e8 for the gap watch). The
t, ck and clk nets are driven by ports, so OpenSTA books neither their wire nor their pin loads, and the
Liberty's internal power leaves out the pin capacitance, so nothing is counted in both halves. The window
gates' outputs, which carry the taps to the banks, are driven by cells and are booked in the logic half.
In the synthesised netlist clk drives its flip-flops directly and t[0] the lap counter, so those two nets
are booked nowhere by the post script (about 10 uW). In the routed netlist they are buffered and booked.

### Attempts

| Logic power at typical | First | Second | Third, post script | Third, flow |
|---|---|---|---|---|
| Sequential | 1.013 mW | 0.577 mW | 0.480 mW | 0.485 mW |
| Combinational | 0.278 mW | 0.210 mW | 0.243 mW | 0.503 mW |
| Clock | 0.011 mW | 0.025 mW | 0.026 mW | 0.129 mW |
| Total | 1.302 mW | 0.811 mW | 0.749 mW | 1.117 mW |
| Row (power bench, analog plus post script) | 1.81 mW | 1.31 mW | 1.19 mW | |

The first attempt had four lap samples, a binary lap counter and its ten-bit copy. The second read the
lap count once and split it over the banks, made the counter Gray with a one-bit copy, and put clock
gates on the counter, the gap watch and the test divider. The third puts the sampling window on the taps
(doc/logic.md), so that the bank registers see a few tap edges per sample rather than two every lap, and
moves the column wiring off the level shifters. The post-script columns come from the power bench's
post script on each RTL (for the first, through `python3 -c 'from greyring import power;
power.logic_power_mw(...)'` at the same settings), and the flow column from `make flow`, which read
1.91 mW on the first RTL and 1.17 mW on the second.

The power bench (`signoff sim signoff/grey_ring.toml power --corner tt --out build/sim_power`, 9 min of
CPU) on the third attempt gave analog_mw = 0.445 (vring 275 uW, taps 125 uW, ck 45 uW) and logic_mw =
0.749, so total_mw = 1.194 against the row's 0.8 mW. The row is not met. The taps fell from 177 to
125 uW because each t net now carries 6.8 fF instead of 15 to 22 fF. The routed logic reads 1.117 mW in
`make flow`, which would make the row about 1.56 mW.

`signoff sim signoff/grey_ring.toml convert --corner tt --out build/sim_convert` on the same RTL and
routed loads met converts_typ (0.001 codes), startup_count (0.56 codes) and startup_samples (12), with a
mean code of 977.5 and a bank spacing (spacing_units) of 0.039 unit. At slow (`signoff sim
signoff/grey_ring.toml convert --corner slow --out build/x_convert_slow`) it read 0.18 codes, 0.83 codes
(0.95 before) and 12 samples. The other converter benches have not been run on these loads yet
(signoff/pending, sampling_window).

Instance by instance (OpenSTA `report_power -instances` on the same netlists and activity):

| Part | Second, post script | Third, post script | Third, flow |
|---|---|---|---|
| Bank word registers (124, ck) | 321 uW | 220 uW | 222 uW |
| Window gates (31) and window registers | | 27 uW | 42 uW |
| Lap samples in the banks (11) | 20 uW | 20 uW | 22 uW |
| Lap counter and copy, with clock gates | 69 uW | 69 uW | 69 uW |
| Gap watch, with its clock gate | 83 uW | 83 uW | 84 uW |
| Test synchroniser and divider, with clock gate | 19 uW | 19 uW | 18 uW |
| clk domain (second rank, output, fill, reset) | | 81 uW | 90 uW |
| Combinational, less the window gates | 210 uW | 221 uW | 416 uW |
| Lap clock tree, buffer and copy inverter | | | 75 uW |
| clk tree | | | 29 uW |
| Dummy t loads (30 buf_1) | | | 51 uW |

A bank register now takes about 1.8 uW, nearly all of it on the clock pin at 25 MHz, where it took
about 2.6 uW when its D pin saw every tap edge.

### What the row needs

Analog alone is 0.445 mW, so the logic must come to 0.355 mW for the row, and it reads 0.749 mW in the
post script. The parts that the architecture fixes already exceed that:
- The 124 bank registers must be clocked on every sample, and take 0.22 mW, nearly all of it on their
  clock pins.
- The registers clocked every lap (the lap parity, bit 0, the copy, the four epoch synchroniser stages and
  the two test synchroniser stages) take about 0.10 mW at 150 MHz.
- The 11 lap samples in the banks take 0.02 mW.

That is 0.34 mW before any encoder, sum, gap watch tick or output register, which take the other
0.41 mW. The kit has no cheaper flip-flop than sg13g2_dfrbpq_1. A latch bank on sg13g2_dllrq_1 takes
about a fifth less energy on its gate pin than the flip-flop on its clock pin (first entries of the
typical Liberty's power tables), but a latch that is open while ck is low is open across the clk rise
that reads it, so it would need a further rank of registers. With four banks of 31 taps read at
25 MS/s and a lap counter on the ring, the row is therefore out of reach on this kit. The routed figure
is higher still, by the wiring, the clock trees and the dummy loads that keep the taps matched.

## Open points

- The bank words used to reset to the stopped pattern, and every bit that reset to 1 became a reset
  flip-flop with an inverter on its D and Q, because sg13g2 has no flip-flop with a set only. Those taps
  reached their banks one inverter later and carried about half the load of the others. The words now
  reset to zero (the first ck edge after reset loads the stopped ring before any clk edge reads them).
- The die is sized by a core utilisation of 40% and the placer packs the cells to the lower left. The area
  has not been trimmed.
- ORFS's `make lvs` fails as installed and is not run.
- The placement figure above was drawn before the window gates were added and has not been redrawn.

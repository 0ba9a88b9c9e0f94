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

- t[0] drives the lap counter through one `sg13g2_buf_1` at its pin. The clock pins of the counter and the
  test-mode divider move to the buffer's output (`lap_clk`), the half-lap copy is clocked through an
  inverter of its own on that net, and the lap clock is defined at the buffer, so t[0] itself carries
  data only.
- Each of t[1] to t[30] gets the same cell as a dummy load, placed at its pin.
- Each bank is a locked column of flip-flops: row i holds bank k's register of t[i], and the bank's ten
  count and ten copy registers sit above them. The t pins are on the west edge, one per row, and each ck
  pin is on the south edge under its column, so the four ck nets have the same shape.
- The t and ck nets are marked do-not-touch, so that neither repair nor port buffering adds a buffer.

Only clk and `lap_clk` get clock trees. The tree builder is limited to buf_2 and buf_4 with clusters of
8, because the kit's Liberty allows a fanout of 8. The routing tracks follow the cells' grid (0.48 um in
x and 0.42 um in y on Metal1 to Metal5), with a global-routing layer adjustment of 0.3.

![Placement of the routed logic, banks at the lower left](logic_placement.png)

## Constraints

`flow/constraint.sdc` holds the clocks and exceptions, with a derate of 0.95 early and 1.05 late.

| Clock | Source | Period | Waveform |
|---|---|---|---|
| clk | port clk | 40 ns | rises at 10 ns, low for 4 ns |
| ck0 to ck3 | ports ck[3:0] | 40 ns | rises 1 ns after clk, low for 4 ns |
| lap | `lap_clk_buffer/X` | 2 ns (500 MHz) | |

The lap clock is asynchronous to the others. Counts enter the banks at any phase, and the lap guard takes
the count or the half-lap copy that had settled when the bank sampled. The only paths from clk to a ck are
the reset's release, which comes while the ring is stopped, so each bank register already holds its reset
value at that edge. The taps are asynchronous to every ck by design. rst_n and test enter through
two-stage synchronisers, and test_clk is a divided lap clock for a frequency counter, so all of those are
false paths. code, valid and start have 8 ns of output delay against clk.

After the clock trees are built, `flow/post_cts.tcl` reads the constraints again with propagated clocks and
repairs timing at both corners, in place of the flow's own repair in CTS.

## Results

From `make flow` on the RTL with the gap watch and with bank words that reset to zero, 13 min of wall
time on 2 threads while other jobs shared the machine:

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | 0.179 ns | 0.673 ns | at least 0 |
| Worst hold slack | 0.268 ns | 0.113 ns | at least 0 |
| Routing violations | 0 | | 0 |
| Antenna violations | 0 | 0 | 0 |

The worst setup path at both corners is the count into the half-lap copy, which has half a lap clock
period (1 ns) from the rising to the falling edge. The worst hold paths are the synchronisers of rst_n and
test at fast.

The ck nets are compared at the fast corner, where a unit delay is about 60 ps at 0.85 V. Each delay is
the wire delay from the pin to the farthest clock pin of the bank.

| Net | Delay at fast | Routed load at typical |
|---|---|---|
| ck[0] | 7.24 ps | 175.5 fF |
| ck[1] | 7.15 ps | 175.0 fF |
| ck[2] | 7.12 ps | 174.6 fF |
| ck[3] | 7.44 ps | 180.7 fF |
| Spread | 0.32 ps (limit 0.01 unit, 0.6 ps) | |

Within one column the delay grows from about 1.1 ps at the bottom row to 7.2 ps at the top, so the
registers of t[0] and t[30] sample about 4 ps (0.07 unit at fast) apart. This is the same in every bank.

Every t net now runs through the four columns to four D pins and the dummy buffer at its pin, and its routed
load is 16.0 to 21.1 fF. `benches/routed_loads.cir` holds every net's value, and the converter decks include
it in place of the earlier estimates (15 fF for each t net, 120 fF for each ck net). The mismatch, ring and
words benches keep the estimates.

## Power

The logic half of the power row comes from OpenSTA's `report_power` at the typical Liberty
(1.2 V, 25 C). The activity is taken from a gate-level Icarus run (`flow/activity_bench.sv`) with the ring
running at 150 MHz a lap, so that each t net switches twice a lap, with clk at 25 MHz and test low. We
record 50 samples after start. OpenSTA's own propagation of input activity is not used, because through
the encoders and the subtractor it sums to several GHz on some nets. OpenSTA books no switching power on a
net driven by a port, so the t and ck nets stay in the analog half, which simulates them with their loads.

The power bench's post script (`greyring/power.py`) synthesises the RTL with Yosys at the typical Liberty,
runs the same activity bench on that netlist, and adds the result to the deck's analog_mw. It takes a few
seconds. The flow prints the same figure for the routed netlist with its extracted wiring and clock trees.

| Logic power at typical | Post script (synthesis, no wires) | Flow (routed) |
|---|---|---|
| Sequential | 0.86 mW | 0.87 mW |
| Combinational | 0.32 mW | 0.64 mW |
| Clock | 0.01 mW | 0.15 mW |
| Total | 1.19 mW | 1.65 mW |

The power bench (`signoff sim signoff/grey_ring.toml power --corner tt --out build/p`, 9.8 min of CPU, on
the RTL before the gap watch) gave analog_mw = 0.459 from the deck and logic_mw = 1.188 from the post
script, so total_mw = 1.646 against the row's 0.8 mW. The routed logic with the gap watch reads 1.91 mW in
the flow. The row is not met.

The post script reads low by about 0.46 mW, which is the routed wiring (0.32 mW) and the two clock trees
(0.13 mW). Both are far
above the 0.25 mW that the logic was given. The flip-flops clocked by ck take 0.46 mW (the 124 bank
registers see a data toggle 300 million times a second), the lap counter and its copy about 0.25 mW, and
the sum and saturation logic most of the rest.

## Open points

- The bank words used to reset to the stopped pattern, and every bit that reset to 1 became a reset
  flip-flop with an inverter on its D and Q, because sg13g2 has no flip-flop with a set only. Those taps
  reached their banks one inverter later and carried about half the load of the others. The words now
  reset to zero (the first ck edge after reset loads the stopped ring before any clk edge reads them).
- The die is sized by a core utilisation of 40% and the placer packs the cells to the lower left. The area
  has not been trimmed.
- ORFS's `make lvs` fails as installed and is not run.

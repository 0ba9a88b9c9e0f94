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
- Each bank is a locked column of flip-flops: row i holds bank k's register of t[i], and the bank's share
  of the lap word (three bits, two in bank 3) sits above them. The t pins are on the west edge, one per row, and each ck
  pin is on the south edge under its column, so the four ck nets have the same shape.
- The t and ck nets are marked do-not-touch, so that neither repair nor port buffering adds a buffer.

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
phase, and the lap guard works out from bank 0's position which lap they give. The only paths from clk to a ck are
the reset's release, which comes while the ring is stopped, so each bank register already holds its reset
value at that edge. The taps are asynchronous to every ck by design. rst_n and test enter through
two-stage synchronisers, and test_clk is a divided lap clock for a frequency counter, so all of those are
false paths. code, valid and start have 8 ns of output delay against clk.

After the clock trees are built, `flow/post_cts.tcl` reads the constraints again with propagated clocks and
repairs timing at both corners, in place of the flow's own repair in CTS.

## Results

From `make flow` on the RTL with the shared Gray lap count and the clock gates, 6 min of wall time on
2 threads while other jobs shared the machine:

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack | 0.156 ns | 0.662 ns | at least 0 |
| Worst hold slack | 0.291 ns | 0.123 ns | at least 0 |
| Routing violations | 0 | | 0 |
| Antenna violations | 0 | 0 | 0 |

The worst setup path at slow is the lap parity into its half-lap copy, which has half a lap clock period
(1 ns) from the rising to the falling edge. The worst hold path at fast is the epoch synchroniser of the
gap watch.

The ck nets are compared at the fast corner, where a unit delay is about 60 ps at 0.85 V. Each delay is
the wire delay from the pin to the farthest clock pin of the bank.

| Net | Delay at fast | Routed load at typical |
|---|---|---|
| ck[0] | 3.49 ps | 117.4 fF |
| ck[1] | 3.43 ps | 116.5 fF |
| ck[2] | 3.34 ps | 117.1 fF |
| ck[3] | 3.25 ps | 113.1 fF |
| Spread | 0.24 ps (limit 0.01 unit, 0.6 ps) | |

Each column now holds 33 or 34 clocked registers where it held 51, so the ck loads fell by about 60 fF
and the delay to the top of a column from 7.2 ps to about 3.4 ps.

Every t net now runs through the four columns to four D pins and the dummy buffer at its pin, and its routed
load is 15.3 to 21.9 fF. `benches/routed_loads.cir` holds every net's value, and the converter decks include
it in place of the earlier estimates (15 fF for each t net, 120 fF for each ck net). The mismatch, ring and
words benches keep the estimates.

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
changes twice in one time step (none in 469462 changes), so no zero-delay glitch is booked as a toggle.
Real glitches in the encoders and the sum are missing instead, so the combinational figure is a lower
bound. Each t net carries 3e8 transitions a second (twice a lap), clk and the ck nets 5e7 from their
clocks, and the gated lap clocks take their rates from the VCD (1.2e8 for the gap watch). The t, ck and clk
nets are driven by ports, so OpenSTA books neither their wire nor their pin loads, and the Liberty's
internal power leaves out the pin capacitance, so nothing is counted in both halves. In the synthesised
netlist t[0] and clk drive their flip-flops directly, so those two nets are booked nowhere by the post
script (about 10 uW). In the routed netlist they are buffered and booked.

| Logic power at typical | Post script, before | Post script, after | Flow, after |
|---|---|---|---|
| Sequential | 1.013 mW | 0.577 mW | 0.581 mW |
| Combinational | 0.278 mW | 0.210 mW | 0.460 mW |
| Clock | 0.011 mW | 0.025 mW | 0.127 mW |
| Total | 1.302 mW | 0.811 mW | 1.168 mW |

The "before" column is the RTL with four lap samples, a binary lap counter and its ten-bit copy, run
through `python3 -c 'from greyring import power; power.logic_power_mw(...)'` at the same settings. The
routed figure of that RTL was 1.91 mW in `make flow`. The "after" columns come from the power bench's post
script and from `make flow` on the present RTL.

Instance by instance (OpenSTA `report_power -instances` on the same netlists and activity), the saving
came from these places:

| Part | Before | After |
|---|---|---|
| Bank word registers (124, ck) | 321 uW | 321 uW |
| Lap samples in the banks (80, then 11) | 142 uW | 20 uW |
| Lap counter, copy and carry (t[0]), with its clock gates | 210 uW | 69 uW |
| Gap watch (t[0]), with its clock gate | 149 uW | 83 uW |
| Test synchroniser and divider (t[0]), with its clock gate | 40 uW | 19 uW |
| Second rank (clk) | 111 uW | 48 uW |
| Combinational | 278 uW | 210 uW |

In the routed logic the bank word registers still take 323 uW, the combinational cells with their wiring
409 uW, the lap clock tree 59 uW (six buf_4 for 14 sinks), the clk tree 34 uW and the 30 dummy t loads
51 uW (each buf_1 switches its output with nothing on it).

The power bench (`signoff sim signoff/grey_ring.toml power --corner tt --out build/sim_power`, 9 min of
CPU) gave analog_mw = 0.497 from the deck (vring 276 uW, taps 177 uW, ck 44 uW) and logic_mw = 0.811 from
the post script, so total_mw = 1.308 against the row's 0.8 mW. The routed logic reads 1.168 mW in
`make flow`, which would make the row about 1.66 mW. The row is not met. The last clean-clone run
read analog 0.50 mW and logic 1.30 mW. The ck loads in `benches/routed_loads.cir` fell from about 176 fF
to 116 fF per net, and the deck's ck share is now 44 uW.

The largest parts left are the bank word registers (321 uW), the encoders and the sum, and in the routed
logic the wiring, the lap clock tree and the dummy t loads. The bank registers take about 1.6 uW each for
their clock at 25 MHz and about 1 uW for their data pin, which sees a t toggle 300 million times a second.
`signoff sim signoff/grey_ring.toml convert --corner tt --out build/sim_convert` on the present RTL and
routed loads met converts_typ (0.024 codes), startup_count (0.60 codes) and startup_samples (12), with a
mean code of 977.5.

### Third attempt, not kept

The third attempt put an and2 (sg13g2_and2_1) on every tap at its pin, open in a window from the clk fall
to the ck[3] rise, so that the bank registers saw a few tap edges per sample rather than two every lap,
and the column wiring came off the level shifters (each t net fell from 15 to 22 fF to 6.8 fF). The power
bench read analog_mw 0.445 (taps 177 down to 125 uW) and logic_mw 0.749, so total_mw 1.194, and the routed
logic 1.117 mW in `make flow`. The window's review is in doc/design_review.rst (WR1 to WR3). In the
clean-clone check of 7100d63 the power-up row of signoff/sequences.toml failed at fast with 2.35 codes
against 2 (0.67 codes before), so the window was taken out again. A ck[3] edge that comes out of place
while vring rises would close the window and load zeros into every bank (WR1), which fits that failure
but was not traced in the run.

### What the row needs

Analog alone is 0.497 mW, so the logic must come to 0.30 mW for the row. The parts that the architecture
fixes already come close to that. The 124 bank registers must be clocked on every sample, and take about
0.2 mW on their clock pins alone (0.22 mW in the third attempt, where their D pins were quiet). The
registers clocked every lap (the lap parity, bit 0, the copy, the four epoch synchroniser stages and the
two test synchroniser stages) take about 0.10 mW at 150 MHz, and the 11 lap samples in the banks 0.02 mW.
That is 0.32 mW before any encoder, sum, gap watch tick or output register. The kit has no cheaper
flip-flop than sg13g2_dfrbpq_1. A latch bank on sg13g2_dllrq_1 takes about a fifth less energy on its
gate pin (first entries of the typical Liberty's power tables), but a latch that is open while ck is low
is open across the clk rise that reads it, so it would need a further rank of registers. With four banks
of 31 taps read at 25 MS/s and a lap counter on the ring, the row is out of reach on this kit after three
attempts, and the best kept figure is 1.31 mW.

## Lap word settling

The lap guard needs every count bit settled at the bank that samples it within 16 unit delays of the t[0]
rise, and the copy within 19.75 unit delays of the t[0] fall (doc/logic.md). STA leaves these paths out,
because the lap and ck domains are asynchronous. `flow/lap_settling.tcl` therefore times them in a
session of its own at each Liberty corner, with the 5% derate. It defines the lap clock at the t[0] pin
and no ck clock, so every path runs from the pin through the lap buffer, the lap clock tree, the clock
gates or the copy's inverter, and clock-to-q into the D pin of the bank register, and is reported as an
unconstrained path. `greyring/flow.py` takes the worst count bit and the copy from the two corners and
holds them to 16 and 19.75 unit delays of the fastest ring that the converter makes, which is 175.05 MHz
at the fast corner and 0.85 V (row ring_frequency, `signoff sim signoff/grey_ring.toml ring --corner fast`
on the ring bench that starts at 0.85 V), so the limits are 1.47 ns and 1.82 ns. The margin left is the
row lap_settling. `make flow` with these scripts on the present RTL gave 1.288 ns for the worst count bit
(bit 1) at slow, 0.545 ns at fast and 0.966 ns for the copy, so 0.186 ns of margin.

The logic bench's fastest case, a unit delay of 0.032 ns (504 MHz a lap), is beyond this. There 16 unit
delays are 0.51 ns, which the routed count misses at both Liberty corners. The converter never runs its
ring that fast, so the bench's pass at that unit delay holds for an ideal lap word only.

## Open points

- The bank words used to reset to the stopped pattern, and every bit that reset to 1 became a reset
  flip-flop with an inverter on its D and Q, because sg13g2 has no flip-flop with a set only. Those taps
  reached their banks one inverter later and carried about half the load of the others. The words now
  reset to zero (the first ck edge after reset loads the stopped ring before any clk edge reads them).
- The die is sized by a core utilisation of 40% and the placer packs the cells to the lower left. The area
  has not been trimmed.
- ORFS's `make lvs` fails as installed and is not run.
- The lap settling limits take the fastest ring as a constant (175.05 MHz, `FASTEST_LAP_MHZ` in
  greyring/flow.py), typed in from the ring bench at fast, because benches share no results. A change to
  the ring or its tap load must be followed by the ring bench at fast and the constant typed in again.

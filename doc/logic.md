# Conversion logic

grey_ring_logic turns the four bank readings of the ring into one 13-bit code per clk period. Each bank
latches the 31 taps at its ck edge, and the encoder turns the word into a position from 0 to 61. A bank's
reading is 62 laps plus position, and the code is the sum over the four banks of how far that reading
moved since the previous clk edge, in quarter unit delays. At 25 MS/s the code is 248 times the ring
frequency times 40 ns, so a ring at 100 MHz reads about 992.

The four ck edges fall within four unit delays of each other (1.25 units apart, modulo one unit), so the
banks can never be half a lap apart. We therefore read the lap count once and place banks 1 to 3 against
bank 0 by position alone. A bank's offset is its position minus bank 0's, taken between -31 and 30, and
its reading is bank 0's reading plus that offset. For example, bank 0 at position 61 and bank 3 at 2 give
an offset of 3, and bank 3 is one lap ahead. The sum of the four movements is then four times bank 0's
movement plus the change in the three offsets.

The lap counter counts in Gray code on the rising edge of t[0] (position 0), so exactly one bit moves per
lap. Its binary parity is copied on the falling edge of t[0] (position 31). The eleven bits (count and
copy) are sampled three to a bank (two in bank 3), so the ck loads differ by one register at most. Because
a single bit moves at a time, the pieces always make up either the lap before an edge or the lap after it.
The lap guard reads the count for bank 0 positions 16 to 46. For 47 to 61 it takes the settled count,
which is the count less one when its parity differs from the copy, and for 0 to 15 the settled count plus
one. The count must have settled 16 unit delays after its edge (bank 0 reads it from position 16) and the
copy, which bank 3 holds, 19.75 unit delays after its edge, which at 250 MHz leaves about 1 ns through the
lap clock tree, the clock gates and clock-to-q. STA does not time this path, because the lap and ck
domains are asynchronous, so the flow times it in a session of its own (doc/flow.md, row lap_settling). The difference is taken at full width and saturates at 8191. valid is low for
the first samples after start and whenever a bank moved more than 21 laps in one sample.

Only the parity and bit 0 of the count are clocked every lap. Bits 2:1, 5:3 and 9:6 sit behind the kit's
clock gates (sg13g2_lgcp_1, a behavioural latch and AND in simulation), which open only in the lap before
one of their bits moves. The test-mode divider is gated the same way and gets no clock while test is low.

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | in | 1 | 25 MHz sampling clock, low for 4 ns of each 40 ns |
| rst_n | in | 1 | asynchronous reset, released through two clk stages |
| test | in | 1 | test mode, synchronised to t[0] |
| ck | in | 4 | bank sampling edges from the edge-shift chain |
| t | in | 31 | level-shifted ring taps |
| code | out | 13 | quarter unit delays over the last sample |
| valid | out | 1 | code is a full sample within range |
| test_clk | out | 1 | lap clock divided by 8 in test mode, low otherwise |
| start | out | 1 | opens the ring's start gate, low during reset |

## Gap watch

The lap counter has 10 bits, so a clk gap of 1024 laps or more wraps it, and the lap check alone then
sees a small lap step. Before the gap watch, a 5 us gap at a unit delay of 0.078 ns (1034 laps) gave code
2458 with valid high. The gap watch syncs a two-bit Gray epoch, moved on by every clk edge, into the t[0]
domain. It counts, in ticks of four laps, how long the epoch has not changed, and raises a flag once 15
ticks (about 60 laps) have passed. The clk domain reads the flag of its own epoch at the edge that ends
the gap, and the code of the next edge is then 8191 with valid low. Because the flags are kept per epoch
and an epoch returns only every fourth clk edge, a slow ring that has not yet cleared the flag after the
gap cannot mark the samples that follow. The flag clears on the same edge at which the synced epoch moves,
at most three laps (75 ns at a unit delay of 0.401 ns) after the clk edge, against 160 ns before the epoch
returns. A gap of 56 laps or more already spans more than 33 laps, which is full scale, so the flag never
changes a code that the count would not already saturate.

Only the two sync stages run every lap. epoch_seen, the tick count and the flags are clocked through a
clock gate that opens at a tick (every fourth lap) or when the synced epoch moves.

| Register | Domain | Width | Use |
|---|---|---|---|
| clk_epoch | clk | 2 | Gray count of clk edges |
| epoch_pipe | t[0] | 4 | synchroniser |
| epoch_seen | t[0], gated | 2 | last epoch seen |
| idle_ticks | t[0], gated | 4 | ticks of four laps since the epoch last moved, saturating at 15 |
| idle_flag | t[0], gated | 4 | idle_ticks saturated, one flag per epoch |
| idle_gap | clk | 1 | flag of the current epoch, read at the clk edge |

Normal conversion is unchanged: the codes, the valid timing (first valid code at the seventh clk edge after
rst_n rises, HOLD_SAMPLES = 3) and test_clk (divider bit 2) are the same as before.

## Testbench

tb/logic_bench.sv runs the logic against the model's ring (model/ring_model.sv) and edge chain
(model/edge_chain_model.sv). The bench follows the ring word by word and notes, at every ck edge, how many
positions the ring has moved since time 0. The expected code of a sample is then the sum over the four
banks of the positions moved between the two ck edges that the code spans, which is the number of quarter
unit delays that the model ring moved. Where a ring step and a ck edge fall in the same picosecond, either
reading is accepted. Every code is checked, not only the valid ones:
- valid high: the code equals the count exactly.
- after the fill, the code equals the count saturated at 8191, valid is high when every bank moved at most
  21 laps and low when any bank moved more.
- during reset and before the fill: valid low, and code 0 while rst_n is low.

| Case | Ring unit delays (ns) | Checked besides every code |
|---|---|---|
| steady | 12 from 0.401 to 0.032 | mean code within 1 of 160 / unit delay |
| pulse_removed | the same 12 | the sample across the 80 ns |
| gap | 0.401, 0.251, 0.157, 0.089, 0.063, 0.032 with gaps of 120, 360, 1000 and 5000 ns, clk held high or low | the second and third samples after the one across the gap are valid and within 2 codes of the mean code before it |
| wrap | 0.078 and 0.039 with 5 us, 0.157 with 10 us | as gap, on gaps of 1027 to 2068 laps |
| test | 0.401, 0.113, 0.032 | test raised twice in mid-run: first test_clk rise 5 or 6 laps after test, then one every 8 laps and high for 4, low again 3 laps after test falls |
| resets | 0.401, 0.113, 0.032 | five resets, the ring stopped at points a fifth of a lap apart and rst_n released at five points of the clk period |

tb/logic_reset.sv asserts rst_n with every register unknown and no clk, then holds it through clk edges,
converts, switches test mode, resets again in test mode and once more with test unknown. It counts the
output bits (code, valid, test_clk, start) that are ever x or z after the first reset, looking at every clk
edge and at every output change.

## Results

`make logic`, which runs `python3 -m greyring.logic`, gave:

| Figure | Value | Limit |
|---|---|---|
| logic.cases | 57 | |
| logic.failures | 0 | at most 0 |
| logic.reset_unknowns | 0 | at most 0 |
| logic.cpu_s | 71 | |

The bench log of this run matches that of the RTL before the shared lap count line for line. The sample
across a removed clk pulse is tabulated below from an earlier run. The present model ring gives other
counts at these unit delays (1010 over 4 laps at 0.401 ns, for example), and the table has not been
redone:

| Unit delay (ns) | Ring (MHz) | Count over 80 ns | Laps | code | valid |
|---|---|---|---|---|---|
| 0.401 | 40.2 | 798 | 4 | 798 | 1 |
| 0.157 | 102.7 | 2038 | 8 | 2038 | 1 |
| 0.063 | 256.0 | 5080 | 21 | 5080 | 1 |
| 0.047 | 343.2 | 6809 | 27 | 6809 | 0 |
| 0.039 | 413.6 | 8205 | 33 | 8191 | 0 |
| 0.032 | 504.0 | 9999 | 40 | 8191 | 0 |

Every gap of 120 ns and longer that spans more than 21 laps read valid low, and all those longer than
33 laps read 8191. The wrapping gaps (1034 laps at 0.078 ns, 2068 at 0.039 ns, 1027 at 0.157 ns) read
8191 with valid low.

The planted fault tests/faults/lap_guard_window.patch starts the settled-count window at 48, so that a
sample read at bank 0 position 47 takes the settled count plus one. `python3 -m greyring.logic` on a copy
of the project with the patch applied gave 12 failures in 6 of the 57 cases (steady and pulse_removed at
0.317 and 0.157 ns, steady at 0.063 ns, and test_mid). Before the lap count was shared, each bank had its
own guard and `signoff run signoff/grey_ring.toml --only faults` found 168 failures in 41 cases.

## Removed clk pulse, for the datasheet

A missing clk pulse is not flagged as such. The code after it is the count over the whole interval
between the two clk edges that remain, 80 ns for one missing pulse, so it reads about twice the steady
code. valid stays high when no bank moved more than 21 laps in that interval, which holds for one missing
pulse with the ring up to about 262 MHz. A faster ring gives valid low, with the count in the code, or
8191 once the count exceeds 13 bits. A longer gap behaves the same, and one of more than 33 laps gives
8191 with valid low however long it is. The sample after the one that spans the gap is a normal 40 ns sample. The
datasheet must therefore tell the user to discard or rescale a code that follows a missing clk pulse,
because valid alone does not mark it.

# Corners and crossings

The sign-off corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res, cap and hbt wcs) and fast (ff,
1.32 V, 125 C, bcs). Slow is cold and fast is hot because the unit delay falls with temperature at 0.75 to
0.85 V. Besides those, the shortest bench of each block is run at the crossings of process, supply and
temperature that the specification's ranges allow, and with the capacitor corners swapped. The corners for
those runs are in `benches/crossings.toml`, and `make crossings` runs them.

## What was run

The words bench (input mux, ring buffer, drawn ring and the 31 tap shifters at 0.80 V) runs in CI at the
four supply and temperature combinations of every process corner, so it covers ss at 125 C and at 1.32 V
and ff at -40 C and at 1.08 V. CI's figures for all twelve are in the sign-off report.

The loop bench (ring buffer against the running and the stopped drawn ring) and the mismatch bench at
nominal (ring, chain and ck shifters on the real buffer, each ck edge against the ring's own phase) ran
once at each crossing of `benches/crossings.toml` with `make crossings` on the present netlists. The
crossing corners take the process corner's resistor and capacitor corners unless the case swaps them.

| Case | Bench | Figure | Row |
|---|---|---|---|
| ss, 125 C, 1.08 V (slow_hot) | loop | 80.5 deg running, 87.3 deg stopped, crossover 5.74 MHz | loop_crossover missed |
| ss, 125 C, 1.08 V (slow_hot) | mc | banks -0.037, -0.080, -0.035 unit | within 0.125 |
| ff, -40 C, 1.32 V (fast_cold) | loop | 60.1 deg running, 79.9 deg stopped, crossover 18.3 MHz, OTA pole 1.65 times the crossover | met, DR14's factor of 2 missed |
| ff, -40 C, 1.32 V (fast_cold) | mc | banks -0.022, -0.070, -0.113 unit | within 0.125 |
| ss, -40 C, 1.32 V (slow_high_supply) | loop | 66.3 deg running, 79.4 deg stopped, crossover 13.5 MHz | met |
| ss, -40 C, 1.32 V (slow_high_supply) | mc | the operating point converged by no method; from stated node voltages, banks -0.031, -0.039, +0.044 unit, 0.051 from the banks' mean | within 0.125 |
| ff, 125 C, 1.08 V (fast_low_supply) | loop | 77.4 deg running, 88.3 deg stopped, crossover 8.38 MHz | loop_crossover missed |
| ff, 125 C, 1.08 V (fast_low_supply) | mc | banks -0.031, -0.107, -0.199 unit, 0.115 from the banks' mean | within 0.125 from the mean |
| ff, 125 C, 1.08 V (fast_low_supply) | mc, gate-load chain (not kept) | banks -0.039, -0.093, -0.096 unit | within 0.125 |
| ss, -40 C, 1.08 V, cap bcs (slow_cap_bcs) | loop | 70.3 deg running, 81.2 deg stopped, crossover 11.5 MHz | met |
| ss, -40 C, 1.08 V, cap bcs (slow_cap_bcs) | mc | banks +0.020, +0.027, +0.055 unit | within 0.125 |
| ss, -40 C, 1.08 V, cap bcs (slow_cap_bcs) | mc, gate-load chain (not kept) | banks +0.024, +0.051, +0.076 unit | within 0.125 |
| ff, 125 C, 1.32 V, cap wcs (fast_cap_wcs) | loop | 69.0 deg running, 87.6 deg stopped, crossover 11.6 MHz | met |
| ff, 125 C, 1.32 V, cap wcs (fast_cap_wcs) | mc | banks -0.059, -0.145, -0.147 unit, 0.088 from the banks' mean | within 0.125 from the mean |

The command for each is `signoff sim benches/crossings.toml BENCH --corner CASE`, with `--samples 0` for
the mismatch bench. The loop rows are from the present buffer (48u/0.7u input pair, 10u mirror, 40 uA tail,
200 pF decap). The mismatch rows are from earlier runs, some on the 16u/1u input pair of the supply-step work
that was later backed out for noise (doc/failures.md).

With the chain's earlier NMOS and MIM loads, swapping the capacitor corners moved bank 3 by about 0.07
unit at both ends (+0.129 to +0.055 at slow, -0.205 to -0.147 at fast), which was the chain's MIM share of
its load. The rows marked "gate-load chain" are from a chain whose loads were NMOS and PMOS gates with no MIM,
which was not kept for its larger mismatch spread (doc/failures.md, "Chain loads of a tap's make-up"). Its slow_cap_bcs figures are within 0.002
unit of its slow ones (+0.023, +0.050, +0.075), so the capacitor corner no longer moves it. The other
crossings were not rerun on it.

One row misses at the crossings. The loop's crossover falls under 10 MHz at 125 C with the supply at
1.08 V, at ss (5.74 MHz) and at ff (8.38 MHz). The phase margin holds everywhere, so the loop is stable
there and settles more slowly. At ff, -40 C, 1.32 V the OTA's pole at the pass gate is only 1.65 times
above the crossover, under the factor of 2 that DR14 asks for, although the phase margin is 60 degrees.
Both stand in `signoff/pending` under crossings. The bank spacing at ff, 125 C, 1.08 V and at fast with cap
wcs reads like the fast corner's, where the chain runs ahead of the ring (doc/failures.md, "Chain against
the ring over process"), and is within 0.125 unit once the quarters sit at the banks' mean.

The bank offsets above are from bank 0. Since the spacing figures place the quarters at the four banks'
mean (doc/failures.md, "Bank spacing counted from bank 0"), the last column judges that figure, worked out
from the printed offsets of the same runs. The slow_high_supply run is of the mismatch deck that starts from
stated node voltages (`signoff sim benches/crossings.toml mc --corner slow_high_supply --samples 0`).

## Loop crossover at 125 C and 1.08 V

The loop's crossover is close to A gm / (2 pi C), where A is the OTA's gain from sense to the pass gate,
gm the pass device's transconductance at the ring's current and C the decap on vring. The slow corner and
slow_hot differ only in temperature, and the crossover halves between them. The table gives the loop
bench's figures and the device figures at the operating point of its running-ring .ac (read from a copy of
the deck that prints them).

| | slow (ss, -40 C, 1.08 V) | slow_hot (ss, 125 C, 1.08 V) |
|---|---|---|
| Input device gm, each | 0.584 mS | 0.367 mS |
| Gate-side input device gds | 29 uS | 33 uS |
| Its drain-source voltage against its saturation voltage | 158 mV against 93 mV | 150 mV against 151 mV |
| OTA gain | 22.7 dB | 16.8 dB |
| Pass device current and gm | 51 uA, 1.26 mS | 70 uA, 1.09 mS |
| Crossover, running ring | 11.4 MHz | 5.74 MHz |

The input pair is in weak inversion, so on its fixed 40 uA tail its gm follows 1/UT and falls to 0.63 of
its cold value at 125 C. The OTA's output conductance is not set by the 230 kOhm rppd (4.3 uS) but by the
gate-side input device's own gds, about 30 uS at 20 uA for its 0.7 um length, so the gain is that device's
gm/gds and does not rise with more tail current. At 1.08 V the pass gate sits a pass device's Vsg under
vdd (0.67 V at ss, 125 C), while the tail node rises as the pair's threshold falls with temperature
(0.52 V), which leaves the gate-side device at the edge of saturation and raises its gds further. The pass
device carries 37% more current hot, but its gm per uA falls by about as much, so its gm drops by only 14%.
The rppd's temperature coefficient (170 ppm/K in the kit's model) moves it by under 3% over the range and
plays no part. At ff, 125 C, 1.08 V the same headroom loss gives the gate-side device a gds of 37 uS
(139 mV against 153 mV) and the OTA 16.6 dB, and the pass device, with 274 mV from vdd to vring, adds
65 uS of its own output conductance.

Raising the tail current does not help (5.09 MHz at slow_hot with 60 uA), because gds rises with gm and the
mirror node falls. Nor does a tail current that rises with temperature (doc/failures.md). The spread
between fast_cold and slow_hot is a factor of 3.2, and with the OTA's gain-bandwidth of about 300 MHz into
about 0.2 pF at the pass gate (our estimate from the OTA's gain and pole), no gain setting at 200 pF
puts slow_hot over 10 MHz while keeping the OTA's pole twice above the crossover at fast_cold.

### A buffer that meets the loop rows, not yet kept

The following buffer meets the crossover, both phase margins and DR14's pole factor at the three sign-off
corners and the six crossings. It uses the same 40 uA tail and 10 uA bias, so the analog current does not change.

| Device | Present | Candidate | Reason |
|---|---|---|---|
| Pass device | 80u/0.2u | 64u/0.2u | less gate capacitance, which raises the OTA's pole |
| Input pair | 48u/0.7u | 24u/0.7u | about 50 mV lower tail node, which gives the gate-side device headroom at 1.08 V |
| Gain-setting load | rppd, 0.5u/450u | NMOS (gate on vdd) and PMOS (gate on vss), each 0.5u/5u, in parallel | its resistance falls at high supply and at ff, where the pass device's gm is highest, which narrows the crossover spread to about 2.1 |
| Decap | 40 units, 200 pF | 22 units, 110 pF | the OTA's pole sits 3.4 to 5.5 times above the crossover at 200 pF, which leaves room to lift every crossover by 1.8 |

The loop bench on a copy of the project with that buffer (`signoff sim benches/crossings.toml loop --corner
CASE`, run from the copy) read:

| Case | Running | Stopped | Crossover | OTA pole against the crossover |
|---|---|---|---|---|
| tt | 71.1 deg | 84.4 deg | 16.5 MHz | 2.61 |
| slow | 72.3 deg | 82.4 deg | 16.1 MHz | 2.85 |
| fast | 69.5 deg | 87.5 deg | 16.5 MHz | 2.34 |
| slow_hot | 76.9 deg | 86.2 deg | 10.6 MHz | 3.52 |
| fast_cold | 67.4 deg | 83.1 deg | 22.5 MHz | 2.20 |
| fast_low_supply | 74.4 deg | 87.8 deg | 14.2 MHz | 2.93 |
| slow_high_supply | 70.5 deg | 82.1 deg | 17.4 MHz | 2.60 |
| fast_cap_wcs | 70.0 deg | 87.6 deg | 16.2 MHz | 2.41 |
| slow_cap_bcs | 71.8 deg | 81.9 deg | 16.4 MHz | 2.77 |

It is not in `spice/ring_buffer.spice` because three locked rows can move with it and were not run on it.
The chain's charge at each clk edge dipped vring by 4.9 mV against 100 pF and 2.5 mV against 200 pF in the
earlier probe (doc/failures.md, "Chain charge against the old decap"), and the bank spacing at fast is
0.118 unit against 0.125, so the transfer bench must run at every corner. The narrower input pair is likely
to raise the buffer's noise (the 16u/1u pair took the model's noise estimate from 36 to 56 uV), so the model bench
must run at fast. The OTA's gain at 1.08 V moves the supply bench's figure. The drain and
source areas of the resized devices were scaled with their widths.

## Edge spacing over the mismatch samples at slow and fast

The mismatch bench with its twenty samples runs at tt in CI. It was run once at slow and at fast outside CI
on commit 2c8fed8 (`signoff sim signoff/grey_ring.toml mc --corner slow --samples 20`, and the same at
fast), with the tt figure from the same commit beside them.

| Corner | Worst of twenty | Samples over 0.125 unit | Unit mismatch, sigma over mean |
|---|---|---|---|
| tt | 0.179 unit (sample 8) | 1 | 2.3% |
| slow | 0.169 unit (sample 17) | 5 | 2.0% |
| fast | 0.183 unit (sample 15) | 5 | 1.6% |

At slow and fast the chain's nominal offset from the ring (doc/failures.md, "Chain against the ring over
process") adds to the ring's own unit mismatch where the ck edges land, so a quarter of the samples miss.
The row stands in `signoff/pending`.

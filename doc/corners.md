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
| ss, 125 C, 1.08 V (slow_hot) | loop | 76.0 deg running, 87.2 deg stopped, crossover 6.74 MHz | loop_crossover missed |
| ss, 125 C, 1.08 V (slow_hot) | mc | banks -0.037, -0.080, -0.035 unit | within 0.125 |
| ff, -40 C, 1.32 V (fast_cold) | loop | 57.0 deg running, 82.6 deg stopped, crossover 17.2 MHz | met |
| ff, -40 C, 1.32 V (fast_cold) | mc | banks -0.022, -0.070, -0.113 unit | within 0.125 |
| ss, -40 C, 1.32 V (slow_high_supply) | loop | 63.7 deg running, 81.5 deg stopped, crossover 12.7 MHz | met |
| ss, -40 C, 1.32 V (slow_high_supply) | mc | the operating point converged by no method; from stated node voltages, banks -0.031, -0.039, +0.044 unit, 0.051 from the banks' mean | within 0.125 |
| ff, 125 C, 1.08 V (fast_low_supply) | loop | 71.2 deg running, 88.7 deg stopped, crossover 9.65 MHz | loop_crossover missed |
| ff, 125 C, 1.08 V (fast_low_supply) | mc | banks -0.031, -0.107, -0.199 unit, 0.115 from the banks' mean | within 0.125 from the mean |
| ff, 125 C, 1.08 V (fast_low_supply) | mc, gate-load chain (not kept) | banks -0.039, -0.093, -0.096 unit | within 0.125 |
| ss, -40 C, 1.08 V, cap bcs (slow_cap_bcs) | loop | 68.2 deg running, 82.9 deg stopped, crossover 11.3 MHz | met |
| ss, -40 C, 1.08 V, cap bcs (slow_cap_bcs) | mc | banks +0.020, +0.027, +0.055 unit | within 0.125 |
| ss, -40 C, 1.08 V, cap bcs (slow_cap_bcs) | mc, gate-load chain (not kept) | banks +0.024, +0.051, +0.076 unit | within 0.125 |
| ff, 125 C, 1.32 V, cap wcs (fast_cap_wcs) | loop | 65.7 deg running, 88.4 deg stopped, crossover 11.2 MHz | met |
| ff, 125 C, 1.32 V, cap wcs (fast_cap_wcs) | mc | banks -0.059, -0.145, -0.147 unit, 0.088 from the banks' mean | within 0.125 from the mean |

The command for each is `signoff sim benches/crossings.toml BENCH --corner CASE`, with `--samples 0` for
the mismatch bench. These loop runs used the 16u/1u OTA input pair of the supply-step work, which was
later backed out for noise (doc/failures.md). With the final buffer (48u/0.7u pair, 10u mirror, 40 uA tail)
the loop was not rerun at the crossings; at the sign-off corners it read 71.1 and 68.2 degrees running at
slow and fast (clean-clone check of d53e1e5).

With the chain's earlier NMOS and MIM loads, swapping the capacitor corners moved bank 3 by about 0.07
unit at both ends (+0.129 to +0.055 at slow, -0.205 to -0.147 at fast), which was the chain's MIM share of
its load. The rows marked "gate-load chain" are from a chain whose loads were NMOS and PMOS gates with no MIM,
which was not kept for its larger mismatch spread (doc/failures.md, "Chain loads of a tap's make-up"). Its slow_cap_bcs figures are within 0.002
unit of its slow ones (+0.023, +0.050, +0.075), so the capacitor corner no longer moves it. The other
crossings were not rerun on it.

One row misses at the crossings. The loop's crossover falls under 10 MHz at 125 C with the supply at
1.08 V, at ss (6.7 MHz) and at ff (9.7 MHz), where the OTA's fixed tail current gives the least gm. The
phase margin holds everywhere, so the loop is stable there and settles more slowly. It stands in
`signoff/pending` under crossings. The bank spacing at ff, 125 C, 1.08 V and at fast with cap wcs reads
like the fast corner's, where the chain runs ahead of the ring (doc/failures.md, "Chain against the ring
over process"), and is within 0.125 unit once the quarters sit at the banks' mean.

The bank offsets above are from bank 0. Since the spacing figures place the quarters at the four banks'
mean (doc/failures.md, "Bank spacing counted from bank 0"), the last column judges that figure, worked out
from the printed offsets of the same runs. The slow_high_supply run is of the mismatch deck that starts from
stated node voltages (`signoff sim benches/crossings.toml mc --corner slow_high_supply --samples 0`).

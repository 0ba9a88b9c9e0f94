# Corners and crossings

The sign-off corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res, cap and hbt wcs) and fast (ff,
1.32 V, 125 C, bcs). Slow is cold and fast is hot because the unit delay falls with temperature at 0.75 to
0.85 V. Besides those, the shortest bench of each block is run at the crossings of process, supply and
temperature that the specification's ranges allow, and with the capacitor corners swapped. The corners for
those runs are in `benches/crossings.toml`, and `make crossings` runs them.

## What was run

The words bench (input mux, ring buffer, drawn ring and the 31 tap shifters at 0.80 V) runs in CI at the
four supply and temperature combinations of every process corner, so it covers ss at 125 C and at 1.32 V
and ff at -40 C and at 1.08 V. The figures below come from `signoff sim` runs of the present netlists; CI's
own figures for all twelve are in the sign-off report.

| Case | Bench | Figure | Command |
|---|---|---|---|
| ss, 125 C, 1.08 V | words | 62 words, no bubble, skew -0.195 unit | `signoff sim signoff/grey_ring.toml words --corner slow --at temp=125 --at vdd=1.08` |
| ff, -40 C, 1.32 V | words | 62 words, no bubble, skew +0.130 unit | `signoff sim signoff/grey_ring.toml words --corner fast --at temp=-40 --at vdd=1.32` |
| slow | loop | 68.8 deg running at 10.8 MHz, 81.3 deg stopped | `signoff sim signoff/grey_ring.toml loop --corner slow` |
| fast | loop | 66.0 deg running at 11.0 MHz, 86.5 deg stopped | `signoff sim signoff/grey_ring.toml loop --corner fast` |

## What was not run

The loop bench and the nominal mismatch bench were not run at ss 125 C, ff -40 C, ss -40 C 1.32 V and ff
125 C 1.08 V, and no bench was run with the capacitor corners swapped (cap bcs at ss, cap wcs at ff). The
corners therefore do not count as closed, and `crossings` stands in `signoff/pending`. The chain's loads
mix NMOS gates and cap_cmim in different shares on different nodes, so the swapped capacitor corners are
the case most likely to move the ck edges (design review, CR4).

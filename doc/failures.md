# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Level shifter with a 1 um input never flipped
The first cut used 1 um input devices under the cascodes against a 0.3 um cross-coupled PMOS. At tt the
pulled-down node stayed near 0.92 V, and ck stayed high in the mismatch bench. The stacked NMOS has only
0.75 to 0.85 V of gate drive, which makes it 4 to 18 times weaker per um than the PMOS at vdd, worst at ss,
-40 C and 1.32 V. The input was widened to 2 um and the cross PMOS made narrow and long.

## Slow release and rise/fall skew in the level shifter
With the cross PMOS made weak enough to lose every fight, the release (out rising) took 400 to 900 ps.
Adjacent shifters alternate between the release and the pull-down, so the skew, up to one unit delay at the
slow crossing, put 31 bubbles into the ring bench's words at the fast corner. A release-boost PMOS gated by
out oscillated, because it turned back on while the other side was still low, and was dropped.

## The co-simulated logic does not survive a reset
In one ngspice session, a second transient after `reset` finds no ports on the d_cosim instance
("mismatched XSPICE/co-simulator input counts: 1/0"), so the logic sits idle. Every converter deck therefore
runs a single transient, and the supply bench puts its vdd step and its 10 mV input step into that one run.

## Converter runs too slow for CI
The first whole-converter run, with gear integration, reltol 1e-4 and a 20 ps step limit, took 23 minutes of
CPU for 700 ns (about 2 s per ns). On the ring bench at the slow corner, trapezoidal integration at reltol
1e-3 with a 50 ps limit ran 2.6 times faster and gave the frequency within 0.25% of gear at reltol 1e-4 with
a 10 ps limit. The configuration now uses reltol 1e-3 with trapezoidal integration, and the converter decks
limit the step to 40 ps. The code is compared with the ring's own count in the same run, so the small
frequency error does not enter code_error.

## Ring bench too short at the slow corner
Three laps did not fit into 60 ns at the slow corner and the measure failed. The bench now waits for the
buffer to settle and measures four laps from 150 ns.

## Operating point of the stopped ring at ss, -40 C
The operating point failed to converge with the ring stopped at the slow corner. ring.spice carries a
.nodeset of the stopped pattern.

## Buffer OTA railed at the slow corner
With a narrow 2 um long mirror, the diode-side input NMOS went into triode at ss, -40 C and vring sat at
1.05 V. The mirror PMOS was widened to 32 um and the input pair made long and wide. Before the widening,
vring also sat 27 to 48 mV above a 0.85 V input at 1.08 V supply, because the diode-side NMOS had only 36 mV
of drain voltage left.

## Compensation at the pass gate alone
Against a ring conductance near 100 uS, a dominant pole at the pass gate needs about 90 pF. The buffer uses a
Miller capacitor from the pass gate to vring with an rppd resistor in series instead.

## Buffer unstable with no load
With only a 2 uA bleed and a 3 kOhm resistor, the pass device's gm was so low that the compensation zero
moved into the right half-plane, and the stopped-ring .ac read -37 degrees. The bleed was raised to about
8 uA, the resistor to 9 kOhm, and the vring decap cut to about 1 pF.

## Loop injection at the vring pin
The OTA input and the pass drain share the vring pin, so injecting there did not open the loop and the loop
gain read near zero. The OTA now sees vring through a short rppd tap, and the bench injects across it.

## Operating points of the loop bench
The operating point of the stopped rings failed in gmin and source stepping, including the one that the .ac
takes after the transient. Both rings carry a .nodeset of the stopped pattern, and the probe ring's supply
is 0 V at the .ac operating point. A second transient after `alter` stopped with 'timestep too small' at ss,
so the probe ring's two supply levels are steps in one transient. A negative current source as the ring's
load hurt convergence, and the load is now its Thevenin equivalent.

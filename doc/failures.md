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

## Level shifter skew, second cut
Putting an input-gated PMOS in series with each cross-coupled PMOS removed the swapped edges at 0.85 V (no
bubbles at tt, slow or fast), but the skew between the two transitions still moves with the input and
with vdd, because the fall is a pull-down gated at vring and the rise is a release from vdd. A unit probe
read -0.80 unit delays at the slow corner with vdd at 1.32 V and about +1.2 (swapped) at the fast corner
with vdd at 1.08 V. Wider pull-ups, lighter inputs and a pair of vring inverters before each input were
tried and were worse. The likely fix makes both output edges pull-downs set by the later tap.

## Edge-shift chain after the shifter change
The shifter's input gained a PMOS gate on vdd, which slowed the ring by about a quarter while the chain's
NMOS-only stand-in loads did not follow, and edge_error went to 0.45 unit. NMOS-only loads ran 2 to 4% slow
at the fast corner and MIM-heavy loads ran slow at ss, where the kit's MIM is 10% high. The loads are now a
blend of NMOS gate and cap_cmim per node type, trimmed against the real shifter, and every ck input comes
from a replica because the ck shifter's delay depends on its input edge rate.

## Edge-shift chain disturbs vring in the whole converter
In the mismatch bench vring comes from a bench source, and the ck edges sit within 0.05 unit of their
quarters. In the whole converter the chain's twelvefold units and their loads move about 2 pC at every clk
edge, against about 1 pF of vring decap, and vring swings from 0.59 to 0.91 V for a few nanoseconds after
each clk edge (convert bench at tt). The ck shifters fire at different moments of that dip, and their
delays follow it, so the four banks sample at fractions 0, 0.04, 0.27 and 0.65 of a unit instead of
quarters. The mean code is still right (code_error 0.83), but single samples are off by up to 3.5 codes.
Not fixed yet. The chain's charge has to come down, or the chain needs decoupling of its own that holds
vring within a few mV for the chain's 2 ns.

## Operating point of the whole converter at the slow corner
At ss and -40 C the whole converter found no operating point (gmin and source stepping both failed), with
or without the logic and the edge chain, and with a .nodeset of the ring's stopped pattern from the top
level. The ring bench, with the same mux, buffer, ring and shifters, converges. A first fix made the bench
sink scale with vring, because source stepping does not scale a behavioural current and the fixed sink
pulled an unpowered vring negative, and that was enough for the ring bench but not for the converter. The
converter decks now start the transient from stated node voltages (uic): vring and the buffer input at the
input level and the stopped ring's pattern. The rest settles during the 90 ns of reset before start.

## Supply step detected on the pad
The supply bench first found the input step on the vsense pad, which carries a few mV of ripple from the
ring through the mux and the OTA's input gate, and read 52 steps. It now reads the source behind the 10 kOhm.

## Start-up code error against a coarse ring count
The ring's own count was first interpolated between the rising and falling edges of t0 alone. The edge
chain's vring dip at every clk edge moves the ring within a lap, so that count was off by up to 13 codes in
a sample. The count now uses every edge of every tap, one per unit delay.

## CPU time counted from the log
`rusage totaltime` prints nothing in batch mode. The decks use `rusage time`, which prints the analysis time.

## Planted buffer fault crashes at the slow corner
With the compensation removed, the loop bench read -40.3 degrees at tt and -41.1 at fast, but at the slow
corner its operating point did not converge and the run stopped; signoff counts a crash as no catch. The
cause was the loop bench's operating point, below. With that fixed, `signoff sim` of the patched copy reads
-40.1 degrees at slow, and the fault's pending row is gone.

## CI time
The first clean-clone check took 55 min 51 s on 8 cores, over the 45 minutes aimed at. The transfer bench
(about 2400 to 3200 s of CPU a corner under load) and the supply bench (about 1000 to 1300 s) dominate, and
the supply runs only started 20 minutes in. The loop bench under the planted fault at the slow corner took
another 15 minutes before it stopped. The clean-clone check of commit bee3d9e, with the fault fixed and the
transfer bench's five runs at once, took 45 min 0 s: signoff starts benches in the order of the rows, so the
ring and loop runs began beside fifteen transfer runs, took 9 to 20 minutes instead of 3 to 5, and the
supply runs only started 18 to 20 minutes in and ended last. The transfer runs now run at a lower priority
(nice), so that the single-deck benches beside them keep a processor each. The clean-clone check of commit
7d7f1e8 took 33 min 43 s: the supply runs started 6 to 8 minutes in, the rows took 1741 s and the planted
fault 224 s. That of commit 030c06b took 37 min 14 s (rows 1944 s, fault 233 s).

## Ring bench operating point at the slow corner
The clean-clone check of commit bee3d9e ended SIGNOFF FAIL on the ring bench at the slow corner: after the
ring buffer got its estimated wire loads, the bench's first operating point converged only through ngspice's
transient fallback and the second, at 0.75 V, not at all. The tap shifters powered from 1.2 V were the hard
part: with them unpowered, source stepping converges. The shifters' supply is now zero at every operating
point and rises in the first nanosecond of each transient run, before start; the stopped current comes from a
DC sweep of that supply from zero to vdd, each point starting from the last. `signoff sim` of the ring bench
reads the figures of before at all three corners (72.9, 108.9 and 160.9 MHz; 62 words, no bubble; 0.0064 uA
stopped at tt).

## Loop bench operating point
The clean-clone check noted that the loop bench reached its operating points only through ngspice's
transient fallback. Run by parts at the slow corner, the buffer with its stopped ring converged by source
stepping and the probe ring alone converged at once, but together neither gmin nor source stepping
converged, and the transient fallback took three minutes and, without the compensation, failed. The probe's
shifters were still powered from vdd while the probe ring sat unpowered. Now the probe ring and its shifters
both have supplies that are zero at the operating point and step up at time zero; the probe starts at 12 ns,
once its stopped pattern has settled (about 9 ns at slow), and is measured from 16 ns. Both operating points converge by
source stepping (`signoff sim ... loop --corner slow`: 94.6 degrees, as before, with no transient fallback).

## Chain units as fingers of one device did not average
The kit's mismatch model draws the channel length once per device (2 nm sigma), whatever its finger count,
so a chain unit written as a twelve-finger device varied as much as a single ring unit. The chain's stages
are now six separate ring-unit pairs each, which also halves the charge that the chain moves on vring.

## Chain loads trimmed for the old devices
With the stages rebuilt from separate single-finger units, the loads halved from the twelve-finger chain
made the chain units 1.40 unit delays long and the replicas 1.12 (tt, 0.80 V, with a 200 pF decap on
vring in a probe deck). Single-finger devices carry more drain area per micron than a twelve-finger one,
and the old loads had been trimmed to make up for the fingers' lighter drains. A sweep of the gate and MIM
loads at 1.0, 0.7 and 0.5 of their size, fitted per stage, gave the present sizes (quarter loads at 0.78,
replica loads at 0.72, x4 at 0.94), which put the four ck edges within 0.015 unit of their quarters.

## Chain charge against the old decap
With the chain cut to about 0.4 pC between the first and last ck edge, the convert run at tt on the old
buffer (1 pF of decap) still read a spacing error of 0.41 unit and a 60 mV move of vring across the window.
A probe with 100, 200 and 400 pF on vring read moves of 4.9, 2.5 and 1.3 mV, so the decap was sized at
200 pF and the buffer rebuilt around it.

## Buffer loop rebuilt around a 200 pF decap
A Miller loop cannot hold 50 degrees with the ring stopped against 200 pF and still pass 1 MHz with it
running, so vring's decap is now the dominant pole and the OTA's pole at the pass gate sits above the
crossover. Four things went wrong on the way. The vin device's gate-drain capacitance, seen through the
10 kOhm pad, acted as about 0.3 pF of Miller capacitance on the pass gate and put the OTA's pole at
11.7 MHz where a deck with an ideal vin read 25 MHz; a smaller input pair and a 2 pF filter on vin fixed
it, at the cost of a 5 to 7 MHz pole on the input path. With short input devices the pair's own output
resistance set the OTA's gain, so the 230 kOhm rppd across the outputs barely mattered, and leaving it out
was rejected as the planted fault (the decap left out is the fault now). `m=40` on the decap unit gave
171 pF instead of 200, because ngspice dropped m on the cap_cmim inside it, so the forty units are written
out. And with the MOS decap the loop bench's operating points at slow fell back to ngspice's transient
solution; reordering, reset, uic, a .nodeset and an NMOS decap did not help, and `.option itl1=300
itl2=200` did, with the same figures.

## Loop bench operating point with the MOS decap
The note above on the loop bench's operating points held for the Miller buffer. With the MOS-over-MIM
decap they converge by source stepping only with the larger iteration limits in the deck.

## Level shifter, third cut
Every output edge is now a pull-down set by inb, the later tap, and each pull-up is cut by the cell's own
full-swing nodes. Four earlier variants failed. Pull-ups cut by PMOS gated at vring fought harder as vdd
rose, and the skew moved by 0.7 to 0.9 unit from 1.08 to 1.32 V, with 31 bubbles at fast and 1.08 V. Gating
the qb pull-up from a second vring inverter failed at slow, where that inverter was about as slow as a ring
unit, and the skew read +1.2 at 1.32 V. Cutting the q pull-up with out itself shut it before q had risen,
and the shifters oscillated at 0.5 to 1.6 mA; the cut now comes from echo, out delayed by two minimum
inverters. A last re-centring with a narrower pull-down and output PMOS tightened the two crossings it was
tried at but put the slow corner at -0.298, so it was reverted. The new cell found no operating point at
slow with its supply on (the supply ramps, as in the ring bench), and the ring bench's 10 mV supply sweep
for the stopped current stalled at 0.22 V at slow (2 mV steps converge).

## Chain too slow against the lighter taps
The lighter shifter input (about 2 fF on in and 3 fF on inb, against 7 fF each before) sped the ring up,
but a chain node drives two chain units and carries 60 to 112 fF of drawn track, so with no quarter load at
all a chain unit still took about 1.3 unit delays, and the ck edges sat up to half a unit from their
quarters (probe of the converter's clock at tt). A vdd-independent gate load of 2.5 um on each shifter
input brings the taps back to a twelfth of what a chain node needs, at the cost of ring speed.

## Chain trimmed on the schematic read off on the drawn chain
A trim on the schematic chain, with each node's wire estimate raised to the drawn chain's extracted total,
put the ck outputs within 0.03 unit of their quarters at tt, but the whole converter on the drawn ring and
chain then read a spacing error of 0.46 unit. The drawn ring runs about 4% faster than its schematic and the
drawn chain's coupling is not a lumped load, so the trim was redone on the extracted netlists: each of three
load classes scaled, redrawn, extracted and simulated with the converter's clock, three times over, which
put the ck outputs within 0.006 unit of their quarters at tt.

## ck edges depend on the clk's low time
With the same chain, a clk that had been low for a long time put the ck edges up to 0.17 unit from where
the converter's clk, low for 4 ns, puts them. The mismatch bench used the first, so its nominal edges read
0.09 to 0.27 unit off (20 seeds, tt). The bench now drives the converter's waveform around the edge it
measures. Why the chain remembers the previous clk edge for longer than 4 ns (about 25 unit delays at tt)
is not yet known.

## Chain trim does not hold across the corners
Trimmed at tt, the whole converter on the drawn chain reads spacing errors of 0.28 unit at slow and 0.48 at
fast (convert bench, 0.80 V), every bank early, growing with its distance from ck0. The chain runs fast
against the ring at both corners, so its loads do not track the ring's taps over process and temperature.
The chain's nodes carry a larger share of fixed wiring and MIM than a ring tap, as the design review's CR4
and CR5 predicted. Not fixed yet.

## Transients stopped at their last step
With the drawn ring, the ring and ring-alone benches stopped with 'timestep too small' exactly at their
300 ns stop time (slow for the ring bench, tt and fast for the ring-alone bench), trouble at vss#branch,
after every measured lap was in. Both were moved to 290 ns, and the ring bench then stopped the same way at
the end of its second transient (the 0.75 V run after an alter) at tt in the clean-clone check. Moved into
one transient that steps the input from 0.75 to 0.85 V at 300 ns, it stopped at the PWL corner instead.
The step is now a smooth function of time (a tanh over about 1 ns) with no breakpoint, and the bench ran
through at tt (`signoff sim signoff/grey_ring.toml ring --corner tt`).

## CI time with the drawn chain and the decap
The converter runs are slower than at the first landing: 780 s of CPU for a 720 ns convert run at tt
against 558 s, because the chain has 336 transistors in separate units and the buffer forty decap units,
and the start-up, early-reset and reset-phase decks add about 75 CPU-minutes. The clean-clone check of
commit b88a963 still had eleven transfer runs, the start-up decks and the supply bench to finish 45 minutes
in. It finished after 73.5 minutes. With the plates of the decap stated at the start (below), vring settles
within about 50 ns of start, so the normal transfer runs went from 480 to 420 ns, the two test-mode runs
of 720 ns became one of 800 ns, the supply deck went from 1170 to 940 ns, the power deck from 560 to 400 ns,
the start-up deck from 1100 to 940 ns and the early-reset deck from 900 to 780 ns, run at fast only.

## Decap and filter plates started at 0 V
Every converter run starts from stated node voltages (uic), and vring and the buffer input were stated at
the input level. A cap_cmim is the kit's capacitor behind a 55 mOhm resistor, so its plate is a node of its
own that uic started at 0 V. At the first step the forty decap plates and the input filter's plate took
their charge from vring and vin, so vring fell to 0.68 V and vin to 15 mV before start (tt), the pass gate
went to vdd, and vring recovered only as vin charged through the 10 kOhm pad over the next 200 ns. The
runs counted samples on that recovery, which read as 1.4 to 1.7 codes of start-up error and as part of the
bank spacing error. The plates now get the same stated voltage as vring and vin (benches/converter.cir),
vring holds within 6 mV of its level before start, and the convert bench settles 40 ns after start at slow
and at fast, where it read startup_error 0.80 and 0.69 codes (`signoff sim signoff/grey_ring.toml convert
--corner slow --at stop_ns=420`, and fast).

## Supply step at the fast corner
The clean-clone check read a 5.54 mV input-referred shift at fast against the 5 mV row. vring sat 10.7 mV
below vin at 1.08 V and 5.4 mV below at 1.32 V. At ff, 125 C and 1.08 V the pass device needs 0.41 V of
gate drive for the running ring and chain, 90 mV more than the OTA's 16u mirror balances at, so the OTA
pulled the pass gate, and with it the drain of its gate-side input device, to within 70 mV of the tail
node. That device was in triode and the OTA's gain fell to about 5. The first fix narrowed the input pair
to 16u/1u (moderate inversion, which drops the tail node by about 60 mV): the supply bench read 1.76 mV at
fast, but the model bench's .noise estimate of the mux and buffer rose from 36 to 56 uV in the 1 MHz band
and the model's SNDR at fast fell to 41.4 dB against 42. A 32u/2u pair with the same W/L read 54 uV, so the
noise came from the pair's lower gm per uA rather than its flicker noise. An operating-point sweep of the
buffer alone with a 220 uA load then showed that the mirror is the lever: with the first 48u/0.7u pair,
the mirror at 10u (so that the OTA balances near the pass gate's running voltage) and the tail at 40 uA,
vring moves 1.98 mV between 1.08 and 1.32 V at fast, against 5.43 mV before. That is the design now.

## Loop bench operating point with the new OTA
With the 16u/1u input pair of the supply-step work, the loop bench's transient could not find its own
operating point at slow, even after a plain op had converged. The probe transient now starts from zero (uic): only the probe ring, on its
own supply, is measured in it, and it settles stopped within 12 ns. The .ac runs keep their operating
points.

## Words bench operating point at ss, 125 C, 1.32 V
The clean-clone check stopped there with the transient's operating point failed after gmin stepping. The
deck now raises the iteration limits and runs a plain op before the transient, as the loop bench did, and
read 62 words, no bubble and a skew of -0.056 unit there.

## Test-mode clock too slow for the run
At slow and 0.75 V the divided lap clock has a period of about 190 ns, and the test-mode run at slow saw
only two rising edges after vring had settled. The frequency is now read from both edges (the divider
holds each level for four laps), and the test-mode run starts vring at the force pin's level, which the
mux passes in test mode, rather than at the sense pin's. The two test-mode runs became one, with the force
pin stepped up from 0.75 to 0.85 V at 450 ns, each level read from the first window in which vring has
settled; at slow that put the 0.85 V level's first settled window at 611 ns.

## Edge spacing read against the lap's mean unit delay
The chain was trimmed, and the mismatch bench judged, with each ck edge's distance from ck0 divided by the
lap's mean unit delay. The chain's charge at each clk edge dips vring by about 9 mV for a few nanoseconds
(tt), and the ring runs about 3.6% slower in that dip, right where the banks sample. Against the ring's own
phase, which is what a bank latches, the converter at tt read the banks 0.145, 0.155 and 0.306 unit early
while the mean-unit figure of the same run was within 0.03 (transfer bench at tt, 0.80 V). The chain and
the ring sit on the same vring and slow together, so the phase is the right reference for both. The
mismatch bench now writes the taps and the ck nets, and its post script reads each ck edge against the
ring's phase, as the converter benches do. The chain's loads were then scaled from the earlier trim's
sensitivities (edge-stage loads by 1.23, bank loads by 1.20, the extra replica's by 1.10), redrawn and
extracted. The mismatch deck at nominal then read 0.023 unit at tt, 0.129 at slow and 0.205 at fast
(`signoff sim signoff/grey_ring.toml mc --corner C --samples 0`).

## Chain against the ring over process
With the chain centred on the ring's phase at tt, the fast corner reads every bank early (0.086, 0.147 and
0.205 unit) and the slow corner every bank late (0.047, 0.035 and 0.129). Runs of the same deck at ff with
vdd at 1.08 V (0.199 on bank 3) and at tt and 125 C (0.044) put the cause on the process corner rather
than on the supply or the temperature. The chain's nodes carry more wiring and MIM against their gate load
than a ring tap does, so their delay falls further than a ring unit's at ff and rises less at ss. A trim
can only centre the spread of about 0.33 unit on bank 3 between slow and fast, not bring both within
0.125. Matching the chain's load make-up to a tap's (shifter-input stand-ins rather than NMOS and MIM) is
the remaining fix.

## Edge spacing over the mismatch samples on the ring's phase
Read against the ring's own phase, the twenty mismatch samples at tt gave 0.252 unit at worst, against
0.023 at nominal, and sample 8 found no operating point (clean-clone check of commit d53e1e5). The ring's
units carry their own mismatch (3.3% sigma), and the few units that switch around the ck edges move the
phase that a bank latches, which the lap's mean unit delay averages away. Against that mean the earlier
trim read 0.117 at worst, with every bank about 0.3 unit early in the ring's phase. Neither measure is met
with one trim. The row stands in `signoff/pending`.

## CI time of the clean-clone check of d53e1e5
`.ci/run` took about 75 minutes. The transfer runs are niced and ran at about a quarter of a core for most
of the check, and the reset-phase deck (1500 ns, about 25 CPU-minutes) started last, behind every row of
the locked file, so it alone set the last quarter hour. The runs add to about 26,000 CPU-seconds, 54
minutes of the 8 cores with no idle time, so the 60 minutes are not met.


## Stopped-current bench operating point at tt
In the clean-clone check of d53e1e5 the stopped bench found no operating point at tt once the OTA's mirror
had gone to 10u. The deck now gives the stopped ring's pattern, vring and the buffer input as .nodeset
values, and read 0.0035 uA (`signoff sim signoff/grey_ring.toml stopped --corner tt`).

## Bank spacing counted from bank 0
The spacing figures (sampling_spacing and the mismatch bench's edge_error) measured banks 1 to 3 from
bank 0's phase, so bank 0's own error was booked on each of the other three. The four floors of a phase
taken at quarter steps add up to the floor of four times that phase, whatever the four share as a common
offset, so only the spacing of the four counts. Both figures now place the quarters at the four banks'
mean and report the largest distance from them (`greyring/codes.py`, grid_error). The old figure is still
printed beside them (spacing_bank0_units, edge_error_bank0). Applied to the runs of the clean-clone check of
d53e1e5, sampling_spacing reads 0.062, 0.085 and 0.112 unit at tt, slow and fast instead of 0.094, 0.147
and 0.195, and the twenty mismatch samples read 0.129 at worst instead of 0.252 (sample 8 gave no value).
The chain and the ring were not changed by this.

## Mismatch deck operating point
The mismatch deck's operating point took about 45 s of its 150 s, failed for one sample at tt and failed
at the slow corner even at nominal (`signoff sim signoff/grey_ring.toml mc --corner slow --samples 0`).
The deck now starts from stated node voltages (uic) with the buffer's nodes at their typical operating
point and the stopped ring's pattern, and its measured clk edge comes at 80 ns instead of 120 ns. In the
operating-point deck vring had settled by 20 ns. From the stated voltages it has not: at tt it sits 10 to
14 mV low before the first clk edge at 40 ns and is still about 2 mV under its settled level at the measured
edge (the same at slow and fast). At nominal the offsets moved by at most 0.003 unit at tt and 0.013 at fast
against the operating-point deck, and slow now runs (0.050, 0.039, 0.068 unit). The 0.013 is more than
edge_spacing's margin of 0.002 unit over the twenty samples, so that figure is within this deck's settling
error of its limit.

A 412 ns run of the nominal deck at tt with clk repeating every 40 ns (a copy of the run folder's deck,
run by hand in ngspice) showed where the 2 mV came from. The first time step from stated voltages throws
vin to 0.759 V, and the 2 pF input filter behind the pad's 10 kOhm recovers with a time constant of about
20 ns, so vin was still 1.5 mV low at the measured edge and vring followed it. The stated buffer voltages
were also those of the stopped ring (gate 0.77 V against a running mean of 0.73 V). The deck now states the
buffer and pad nodes at their running means from that run, and a bench conductance holds the sense pin at
its source until 30 ns, fading out over a few ns, as the sink holds the ring current until start. vring then
sits 0.2 mV from its level 320 ns later at the same point of the clk period.

Settled, the nominal offsets still moved by 0.06 unit when the measured edge came 2.5 ns later (a quarter
lap), which the settling cannot explain. The ring's edge-to-edge intervals, taken from the same runs, were
152 and 172 ps for every tap except the two after tap30 (162 and 181 ps) and the two after tap0 (159 and
177 ps). The extracted tap0 carries the start gate's enable drains and their Metal2 spur, about 1 fF more
than the other taps (4.08 fF of wire against 3.1 to 3.6 fF), and the schematic ring with its estimated wires
showed no such step. The quarters fall on those long intervals for some ring phases and not for others. The
start gate's tap30 PMOS went from 2.25 to 2.65 um and its NMOS from 1.7 to 1.9 um, and the intervals after
tap30 and tap0 now lie within 4 ps of the rest (`signoff sim signoff/grey_ring.toml mc --corner tt
--samples 0`, intervals read from the run folder's mc_ring.txt).

Over the twenty samples at tt (`signoff sim signoff/grey_ring.toml mc --corner tt --samples 20`) the
settled deck read 0.110 unit at worst with the old start gate and 0.179 with the new one, where sample 8
misses and the other nineteen lie within 0.123. Resizing the start gate reorders the extracted devices,
so the twenty draws are not the same draws as before (the unit mismatch reads 2.3% sigma over mean
against 1.5%). In sample 8 the interval after tap12 runs 192 ps against 172 ps for its kind, the ck
edges land on taps 11 to 15, and the banks read 0.21 to 0.28 unit from bank 0's quarters. The row is
set by the ring's own unit mismatch where the edges land, and twenty samples leave no margin either way.
Units of four times the area, in the ring and the chain's replicas alike, would halve that mismatch, at
the cost of the ring's current and a redrawn core.

## Chain loads of a tap's make-up
A probe deck (not kept) drove each kind of tap and chain load from an ideal 0.80 V ramp and took the charge
to half swing at tt, slow and fast. Against tt, the slow and fast corners scale the next unit's gate by 0.94
and 1.07, a shifter's in by 0.95 and 1.05, its inb by 0.95 and 1.07, an NMOS gate load by 0.95 and 1.06 and
a PMOS gate load by 0.94 and 1.08. cap_cmim goes the other way (1.10 and 0.90 with its cap corner), and the
extracted wire does not move. A tap carries about 3 fF of wire beside 16 fF of gates, while a chain node
carries 5 to 9 fF of track per unit, so the chain runs ahead of the ring at fast and behind it at slow, and
the MIM made that worse.

Hand runs of the mismatch deck at nominal, with the extracted chain's wiring and its loads replaced by
schematic gate loads of the same charge at tt, moved bank 3 from tt to fast by -0.25 unit with the old
NMOS and MIM blend, and by -0.12, -0.11 and -0.10 with no MIM and a PMOS share of 26%, 50% and 100% of the
load. Taking out the MIM halves the spread, and the split between NMOS and PMOS gates hardly matters.

The chain's loads are now NMOS gates with every terminal on vss and PMOS gates with every terminal on
vring, half of the charge each, and no MIM. The PMOS loads are drawn in two rows over the vring rail with a
second vring rail above them. Drawn and extracted at the first sizes, they read 0.09, 0.09 and 0.22 unit
early at tt, although the same sizes as schematic devices on the same wiring read within 0.013. In a
probe at tt, the kit's model gives a 17-finger NMOS 28% less charge to half swing than 17 single-finger
devices of the same width, which is how the extraction writes them, but that does not explain the sign,
and the cause is not known. The trim was therefore made on the drawn chain, with the edge-stage loads
scaled by 1.12 and the bank loads by 1.15.

Mismatch deck at nominal, bank offsets from the quarters on the ring's own phase
(`signoff sim signoff/grey_ring.toml mc --corner C --samples 0`, and `benches/crossings.toml` for the crossings):

| Corner | NMOS and MIM blend | NMOS and PMOS gates |
|---|---|---|
| tt | +0.010, -0.017, +0.015 | +0.006, +0.002, +0.009 |
| slow | +0.047, +0.035, +0.129 (earlier run) | +0.023, +0.050, +0.075 |
| fast | -0.108, -0.168, -0.235 | -0.067, -0.122, -0.167 |
| fast_low_supply | -0.031, -0.107, -0.199 (earlier run) | -0.039, -0.093, -0.096 |
| slow_cap_bcs | +0.020, +0.027, +0.055 (earlier run) | +0.024, +0.051, +0.076 |

The blend's tt and fast figures are from runs on the same ring and buffer as the new ones, and the rest
from the runs recorded in doc/corners.md. Bank 3 at fast is still 0.167 unit off, against the 0.125 of the
sampling_spacing row, so the chain still runs ahead of the ring there, now from its track wiring alone.
The transfer bench (`signoff sim signoff/grey_ring.toml transfer --corner fast`) was not run on the new
chain. The row stays in `signoff/pending`. The tracks' share of a chain node's load is the remaining
cause: shorter tracks, or wiring that a tap sees as well, would bring it down.

The drawn chain passes `signoff run signoff/edge_chain.toml -j 2` (DRC, LVS, chain_ratio and the
chain_unit_missing fault). chain_ratio reads 1.018, 1.020 and 1.014 at tt, slow and fast, against 1.009
and 1.016 at slow and fast before.

The gate-load chain was not kept. Over the twenty mismatch samples at tt it read 0.188 unit at worst, with
three samples over 0.125, against 0.123 for the NMOS and MIM blend on the same deck and measure
(`signoff sim signoff/grey_ring.toml mc --corner tt --samples 20`, quarters at the banks' mean). The kit
draws one mismatch for each load device, and the gate loads now carry the whole extra charge where the MIM
carried part of it with no mismatch of its own. The blend meets both spacing rows with the quarters at the
banks' mean, so it stays the design. Splitting each gate load into separate single-finger devices, as the
chain's units are, is the way to keep the better tracking without the spread.

## Loop step larger than small signal
A 5 mV step of the sense source read 65.8 degrees at tt on the rise and 68.1 on the fall
(`signoff sim signoff/grey_ring.toml loop_step --corner tt --at step_mv=-5`, on the first single-step deck).
The decap's charging current, about 50 uA at the step's steepest, passes through the pass device beside the
ring's 79 uA, and the device's weak-inversion gm follows it. The deck now steps 2 mV up and back down and the
post script fits both steps together, whose own margins differ by under one degree.

## Loop step operating point at slow
With reltol at 1e-4 in the step deck, the operating point at slow converged by no method and the run
stopped. At the sign-off reltol it converges by source stepping, and at tt the two tolerances read margins
within 0.1 degree of each other, so the deck keeps the default.

## Lap means blind to the uncompensated loop
With the decap left out, the loop crosses over near 400 MHz, about four times the lap rate at tt. Lap means
null such a loop, and the 5 to 7 MHz input path barely excites it, so the copy's step read cleanly once its
start-up ringing had died out, and a fit of it ran to its bounds (519 MHz, damping 0.02). The copy fails the
step bench only because its ringing outlasts the 80 ns before the step. The post script therefore also fails
any fitted loop faster than half the lap rate, so that a later step cannot pass such a copy.

## CI time of the clean-clone check of 865973e
The long start-up and restart decks moved into signoff/sequences.toml, which `make check` starts beside
the main configuration at normal priority while the main one runs at nice 5. The mismatch deck lost its
operating point and 40 ns of settling, the transfer runs are no longer niced, and the flow runs on 4
threads. `make check` then took 57 min 11 s and `.ci/run` about 59 minutes. The sequence configuration
finished after about 30 minutes, and the main one's spec took 3015 s and its faults 363 s. The runs add to
about 23,000 CPU-seconds (about 1.1 s of CPU a nanosecond for each whole-converter deck), so 48 minutes
is the floor on 8 cores, and a further bench at every corner would take the check past 60 minutes.

## Loop crossover at 125 C and 1.08 V
The loop bench at ss, 125 C, 1.08 V read a crossover of 5.74 MHz, and 8.38 MHz at ff, 125 C, 1.08 V. The
cause is in doc/corners.md. Each change below was tried in a copy of the loop deck in which the running ring
is replaced by the linear load (current and conductance) that the loop bench measured at the same corner.
That copy reads the loop bench's own figures within 0.01 MHz and 0.1 degree at slow, slow_hot, fast_cold and
fast_low_supply, and takes a second a run. None of these was kept.

| Change | slow_hot | fast_low_supply | fast_cold | Outcome |
|---|---|---|---|---|
| Present buffer | 5.74 MHz, 80.5 deg | 8.38 MHz, 77.4 deg | 18.3 MHz, 60.1 deg, OTA pole 1.65 times the crossover | |
| Tail at 60 uA | 5.09 MHz | | | worse, gds rises with gm and the mirror node falls |
| Tail rising with temperature (40u/2u device over a 6.5 um rppd from the ibias gate, 39 to 52 uA from -40 to 125 C), pass device 120u | 6.36 MHz | 9.78 MHz | 19.0 MHz, 52.1 deg, pole 1.23 times | crossovers barely move, because the input device's gds sets the OTA gain |
| rppd left out | 6.71 MHz | | | the devices' own output conductance sets the gain |
| Input pair 48u/2u | 5.46 MHz | 8.47 MHz | 17.1 MHz, 53.4 deg | no headroom gained |
| hv NMOS input pair, 48u/0.45u | 9.88 MHz | 14.0 MHz | 19.4 MHz, 49.1 deg, pole 1.11 times | flat OTA gain, but the OTA pole falls under the crossover |
| hv NMOS pair with a PMOS or NMOS and PMOS load | | | | at ss, -40 C the tail node sits at 60 mV and the tail current falls by 18 uA |
| Input pair 24u, pass device 160u | 7.64 MHz | 10.8 MHz | 18.6 MHz, 45.9 deg | misses the phase margin at fast_cold |

The hv pair is the only change that put slow_hot near 10 MHz at 200 pF, and it cannot stand at ss and
-40 C. The change that meets the crossover at every case trades the decap for the OTA's pole, and is
described with its open checks in doc/corners.md.

## Sampling window and the ck[0] load
The first floorplan with the tap window gates placed column 0 two sites east of the gates. ck[0] then
routed to 121.6 fF against 116.1 to 118.8 fF on the other ck nets, where it had been 117.4 fF, and
`signoff sim signoff/grey_ring.toml convert --corner tt` read startup_count 1.42 codes against 1 (one
sample read a quarter too low and the next one too high). The same command on copies of the project
separated the two load changes: the new t loads (6.8 fF) with the old ck loads read 0.60 codes, and the old t loads
with the new ck loads read 1.58 codes, with converts_typ at 0.23 codes. The heavier ck[0] delays bank
0's sampling against the others, so the banks' quarters move apart. Column 0 now keeps the columns' own
spacing from the gates, the ck nets route to 116.4 to 117.6 fF, and the same command reads 0.56 codes.

## Sampling window at power-up
The third attempt at the power row put an and2 on every tap at its pin, open from the clk fall to the ck[3]
rise. The logic bench, the reviewer's Icarus cases and the convert bench at tt and slow passed with it, but
in the clean-clone check of 7100d63 the power-up deck of signoff/sequences.toml read 2.35 codes at fast
against 2 (0.67 before, 1.13 at slow). A stray ck[3] edge while vring comes up closes the window and loads
zeros into every bank (review WR1), which fits, but the run was not traced. The window was taken out and the
routed loads went back to those of the second attempt. Driving valid low whenever a bank word is all zeros
would be the first change to try before the window comes back.

## Start-up count at slow
In the clean-clone check of a5deab1, with the start gate resized, the start-up deck at slow in
signoff/sequences.toml read 1.056 codes against the row's 1 (0.95 before). The twelve first valid samples
read +0.12, +0.12, +0.92, -1.06, +0.01, +0.99, -0.02, -0.08, +0.03, +0.03, -0.14 and -0.96 codes from the
ring's own count (read with `greyring.convert` from that run's dump). A code is the change of a sum of four
floors, so even with exact quarters it sits up to one code from the ring's continuous count, and any
bank spacing error (0.085 unit at slow in this run) lets a sample pass one code. The row stands in
`signoff/pending` until the banks sit closer to their quarters at slow.


## CI time of the clean-clone check of a5deab1
`make check` took 70 min 19 s and `.ci/run` 4243 s, over the 60 minutes allowed, and it failed. Besides
the open rows, the convert deck at tt passed its 40-minute time-out and the ring bench at fast its 30
minutes, so converts_typ, startup_count, startup_samples and ring_frequency gave no value, and startup_count
at slow in signoff/sequences.toml read 1.056 codes. The load stood at about 23 on the 8 cores for most of
the run, since the main configuration on 8 jobs, the sequences on 5 and the ring and chain configurations
all start together. The same configurations took 57 minutes at 865973e.
The cause was the main configuration's `nice -n 5`. With the sequences beside it and the transfer bench
running its four decks at once, about 24 runs were in flight at the start, and each niced run got about a
third of a core, so the convert deck at tt (about 860 CPU-seconds) passed its 40 minutes.

The check now starts every configuration at the same priority, and the CPU time came down where the
figures stay the same:

| Change | Measured with `signoff sim` | CPU time |
|---|---|---|
| KLU in benches/converter.cir and benches/mc.sp | convert at tt: code_error 0.2164, startup_error 0.5311, spacing 0.0334, equal to the sparse solver's | 853 s against 930 s |
| ring bench from 0.85 V, 290 ns instead of 480 ns | ring at tt 119.19 MHz, settled from 160 ns; the old deck read 118.74 MHz, still rising after its step | 204 s against 296 s |
| words bench 70 ns instead of 100 ns | words at slow and fast, eight crossings: skew within 0.0005 unit, words and bubbles equal | about 15% less |
| mismatch deck stops 6 ns after its clk edge instead of 12 ns | mc at tt, two samples: edge_error 0.04735 and 0.09017, equal | 240 s against 269 s with KLU |

The transfer bench runs two decks at a time instead of four, so at most about 18 runs are in flight. The
runs add to about 25,000 CPU-seconds, 52 minutes of the 8 cores, most of it in the converter decks at about
1.2 CPU-seconds a nanosecond.


## CI time of the clean-clone check of b66010a
With the priorities evened out and the cuts above, every row ran and the check passed functionally, but
`make check` took 64 min 7 s and `.ci/run` 3872 s. The run folders' times show the pattern. The main
configuration on eight jobs started the convert deck, the three transfer runs (two decks at a time) and the
ring and loop benches at once, so the supply decks started 9 to 15 minutes in and took 33 to 36 minutes
beside everything else, mc started at 39 minutes, the flow at 50 minutes, and the planted faults ran from
57 to 64 minutes (the loop bench at slow takes about 6 minutes there, because each of its six operating
points needs source stepping after both gmin stepping methods fail). The load stood at 16 to 18 for the
first 45 minutes. A model of the schedule with each run's CPU time from single runs (a converter deck at
about 1.2 s a nanosecond) gave 64.9 minutes for this arrangement.

These cuts were tried and not kept:

- A reltol of 2e-3 ran a 200 ns converter deck only 5% faster than 1e-3 (both with KLU).
- Skipping gmin stepping in the loop deck (gminsteps=0) failed an operating point at slow, and so did node
  sets for the buffer at its typical levels.
- Timing the test-mode run's force step by process (300 and 590 ns at tt) left vring 3.7 mV from its level
  in the last windows, since it settles about 150 ns after the step and the codes come two samples late.

The words deck's separate operating point was dropped (the transient's own converges with the deck's
iteration limits at the four crossings of the slow corner, with the same words and skew). The same model
puts the arrangement of bf236c6 (six main runs at a time, the transfer decks one after another, two sequence
runs at a time, then the ring and chain configurations) at about 58.7 minutes.


## CI time of the clean-clone check of bf236c6
With six main runs and two sequence runs at a time the load stayed at 8 for the whole check, and every
configuration passed or stood open only on its pending rows, but `make check` took 65 min 39 s and `.ci/run`
3965 s. `/usr/bin/time` around `.ci/run` counted 29,330 CPU-seconds of user time and 117 of system time,
more than the 28,800 that 8 cores give in 60 minutes, so no order of the same runs fits. Each run took about
13% more CPU time in the check than alone (the convert deck at tt 16.2 minutes against 860 s), which the
schedule model had left out, and it put this arrangement at 58.7 minutes.

The converter decks take about 70% of the CPU time (transfer 28%, sequences 21%, supply 13%, convert and
power 6%). Each of them spends about 290 ns before its counted samples: 90 ns from reset to start, two held
samples and two samples of code latency. The next changes, in the order of what they save:

- One transfer deck that steps the input from 0.75 to 0.80 to 0.85 V, in place of three decks of 420 ns
  (about 270 ns a corner, since each level then needs only its settling and four samples).
- The test-mode levels timed by process with stop at 390 ns after the step (about 250 ns at tt and ff).
- The loop bench's operating points at slow, which take about 6 minutes through source stepping, both in
  its row and in the planted decap fault that ends the check.

The row stands in `signoff/pending` as ci_time.


## Transfer time-out in the clean-clone check of e4911cd
The clean-clone check of e4911cd ran on 2.0 GHz Xeon cores and failed: the transfer bench had not finished
after its 60 minutes at any corner, so the six rows that read it gave no value. Its four decks run one after
another in the check; the test deck took 1418 to 1764 s and each level deck that finished 718 to 921 s,
which puts a corner at about 74 minutes at fast. Every other run finished, but slower than in earlier checks
(the convert deck at tt 1476 s against 860 s alone there, supply at fast 2342 s, reset_phases 2789 s), and
`make check` took 105 min 20 s with 45,256 CPU-seconds of user time. The main and sequence configurations now set `patience = 2`,
which doubles every bench's time-out; no deck or figure changed. The clean-clone check of c0d9aa1 on the same
cores passed, with every configuration passing or open only on its pending rows, but `make check` took 119
min 56 s with 52,506 CPU-seconds of user time, 1.79 times the 29,330 of the check of bf236c6.


## CI over its time limit on the 2.0 GHz cores
The project's CI run of the submission at 9eea5e7 was stopped at its 7200 s limit while `make check` was
printing the main configuration's report, as `.ci/run` of c0d9aa1 here had taken 7244 s. The check's CPU
time has to come down.

The converter decks sit at their 40 ps step limit almost all the time (17,374 of the 18,598 time points of
the convert deck at tt), so a longer limit looked like the largest cut. It is not. With the limit at 60 and
80 ps the convert deck at tt took 1455 and 1561 s against 1548 s at 40 ps (`signoff sim
signoff/grey_ring.toml convert --corner tt`, three runs side by side), and the figures moved: startup_error
1.07 and 0.83 codes against 0.53, spacing_units 0.028 and 0.053 against 0.033. ngspice's own count over
150 ns of the same deck (ngspice run by hand with `rusage all`) gave 3.5 Newton iterations a time point and 92%
of the time in the device loads. Looser vntol and abstol took 5% off and a lower itl4 2%, and gear
integration ran 2% slower. The limit stays at 40 ps, so the cut has to come from fewer simulated
nanoseconds.

The loop bench with gmin stepping switched off (`gminsteps=0`) read the same figures at tt and fast in the
same time as before, and at slow its operating points failed with source stepping alone, so the option was
not kept.

The transfer bench ran four decks a corner, one after another in the check: test mode for 800 ns and the
three input levels for 420 ns each, 2060 ns in all, and each deck spent about 290 ns before its first
counted sample. It now runs once a corner. The run starts in test mode at 0.75 V, leaves test mode with
vring already at that level, steps the sense pad to 0.80 and 0.85 V and returns to test mode with the force
pad at 0.85 V, so neither test-mode level waits for vring after a step. Each level is read only from the
windows between its own pin event or step and the next; re-reading the dumps of the check of 92180d2 with
the 0.75 V level starting at the test pin's fall rather than 20 ns before it gave the same figures. At ss
the first test-mode level needs 450 ns for three edges of the divided lap clock, and at tt and ff 330 ns.

The single run (`signoff sim signoff/grey_ring.toml transfer --corner CORNER`, with six other runs beside
it, and the test pin's schedule still in a source of its own rather than in its B source) took 3394 s of
CPU at slow, 3415 s at tt and 3879 s at fast, against 4172, 4625 and 5031 s for the four decks in the check
of c0d9aa1. The sensitivity read 292.18 uV/LSB at slow as before, and 246.76 and 237.95 at tt and fast
against 246.91 and 237.81. The test-mode prediction read 0.32% at slow against 0.26%, with the 0.85 V
test-mode frequency at 9.584 MHz against 9.600 when it followed a force step, and the bank spacing 0.093
and 0.087 unit at slow and fast against 0.100 and 0.101. At slow the 0.80 and 0.85 V levels first settle in
their fourth window (851 and 1171 ns), which leaves exactly the four counted windows. A schedule with one
window less in each level (1530 ns at ss and 1372 ns at tt and ff) read only three settled samples at slow
and was not kept.

The clean-clone check of 92180d2 passed, with every configuration passing or open only on its pending rows.
`make check` took 100 min 33 s and `.ci/run` 6072 s, with 44,959 CPU-seconds of user time against 52,506 in
the check of c0d9aa1. The three transfer runs took 3159 to 3756 s, and the main configuration's runs ended
at 5125 s, after which its planted faults took 906 s. Only the transfer rows moved: the sensitivity read
246.61, 292.18 and 237.81 uV/LSB at tt, slow and fast, the test-mode prediction 0.32% at worst and the
model agreement 0.31% at slow against 0.16% before. That is still over the 60 minutes on 8 cores, so
ci_time stays in `signoff/pending`. The converter decks still take about two thirds of the CPU time, and
each spends about 290 ns before its first counted sample.

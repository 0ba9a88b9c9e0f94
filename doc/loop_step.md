# Buffer loop step with the ring running

The loop bench judges the ring buffer's phase margin in an .ac, which needs an operating point and so sees a
stopped ring loaded with the running ring's measured current and conductance. The step bench
(benches/loop_step.sp) checks that reading in the time domain with the ring actually running. The real input
mux, ring buffer, bias and decap drive vring, and the drawn ring runs on it with its 31 tap shifters and
their 15 fF t loads, as in the loop bench's probe. Only the supplies, the 10 uA bias and the sense source
behind its 10 kOhm are ideal. The ring starts at 2 ns from the usual bench sink, the sense source steps up by
2 mV at 80 ns and back down at 240 ns, and the run stops at 400 ns.

## Reading the step

vring carries the ring's own ripple at the lap rate (59 to 156 MHz over the corners) and its harmonics. The
post script (greyring/loopstep.py) averages vin and vring over whole laps, each window running from a
crossing of tap0, tap8, tap16 or tap24 to the same tap's next crossing in the same direction. That gives
eight lap means per lap and nulls anything periodic with the lap. What is left of the ripple is under
0.05 mV peak to peak on the raw vring with the 200 pF decap.

The input path is slower than the loop. The 10 kOhm pad, the mux and the buffer's 2 pF filter put a pole of
5 to 7 MHz ahead of vin, against a crossover near 12 MHz, so vring follows a step at the pad with a 10-90%
rise of 48 to 65 ns and almost no overshoot (0.07 to 0.23%). We therefore account for the input path rather
than read the pad: the script fits a second-order closed loop from vin's lap means to vring's, both taken
over the same windows,

    H(s) = K wn^2 / (s^2 + 2 z wn s + wn^2)

and reads the overshoot and the 10-90% rise from the fitted loop's own step response. The phase margin comes
from the loop gain that closes to this response under unity feedback, T(s) = wn^2 / (s (s + 2 z wn)):

    overshoot = exp(-pi z / sqrt(1 - z^2))
    crossover = wn sqrt(sqrt(1 + 4 z^4) - 2 z^2)
    phase margin = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2))

For example z = 0.5 gives 16.3% overshoot and 51.8 degrees, and z = 0.7 gives 4.6% and 65.2 degrees. The
fit must follow vring within 5% of the step, and the lap means must hold within 5% of the step for 40 ns
before each step, or the script fails.

The step has to be small. The decap's charging current passes through the pass device, which runs in weak
inversion, so its gm follows the step: at tt a 5 mV rise read 65.8 degrees and a 5 mV fall 68.1. The bench
therefore steps 2 mV each way, fits both steps together, which cancels the even-order part, and prints each
step's own margin beside the joint one.

## Results

From `make loop-step`, which runs `signoff sim signoff/grey_ring.toml loop_step --corner C --out
build/loop_step_C` and the loop bench (`... loop --corner C --out build/loop_C`) at each corner, on the
drawn ring with schematic mux, buffer and shifters.

| Corner | Overshoot | Rise | Step margin (step, return) | .ac margin | Difference | Step crossover | .ac crossover |
|---|---|---|---|---|---|---|---|
| tt | 3.27% | 16.9 ns | 67.0 deg (66.4, 67.2) | 69.5 deg | -2.5 deg | 13.2 MHz | 11.9 MHz |
| slow | 2.16% | 17.7 ns | 68.7 deg (67.7, 68.7) | 71.1 deg | -2.4 deg | 12.9 MHz | 11.4 MHz |
| fast | 4.19% | 17.1 ns | 65.7 deg (65.3, 66.0) | 68.2 deg | -2.5 deg | 12.9 MHz | 11.8 MHz |

The step agrees with the .ac at every corner. It reads 2.4 to 2.5 degrees less margin, within the 5 degrees
that the comparison allows, and well above the specification's 50. Most of that difference is the relation
itself, which assumes an integrator with infinite gain where the loop has 30 to 34 dB of DC gain and its
vring pole at 0.26 to 0.40 MHz. A two-pole loop with the .ac's own DC gain, crossover and margin closes to
z = 0.756, 0.797 and 0.722 at tt, slow and fast, which the same relation reads as 67.9, 69.7 and 66.3
degrees, so the running ring and the .ac's linearised load differ by under one degree. The step's crossover
is 9 to 13% higher than the .ac's. Through the same relation that two-pole loop crosses over at 12.0, 11.6
and 12.0 MHz, so the running loop is still 8 to 11% faster than the .ac's. The fit follows vring within 0.27 to 0.34% of
the step, and the step deck took 246, 248 and 305 s of CPU at tt, slow and fast.

## Uncompensated copy

`make loop-step` also applies the planted fault tests/faults/decap_left_out.patch to a copy of the project
in build/loop_step_decap_left_out and runs both benches there at each corner.

| Corner | Step bench | .ac margin | .ac crossover |
|---|---|---|---|
| tt | fails: lap means of vring move by 34% of the step before it, vring swings 26.4 mV peak to peak | 9.1 deg | 396 MHz |
| slow | fails: lap means move by 118% of the step, vring oscillates at 79.8 mV peak to peak | 2.1 deg | 417 MHz |
| fast | fails: lap means move by 5% of the step, vring swings 9.8 mV peak to peak | 17.0 deg | 356 MHz |

The copy fails both at every corner. Note how it fails the step. Without the decap the loop crosses over at
350 to 420 MHz, two to seven times the lap rate, where lap means cannot follow it and the slow input path
barely excites it. The copy fails because vring rings after the ring's start (at slow it never stops) and
its lap means do not settle before the step. Had the ringing died out first, the script would still refuse
the copy, because it fails any fitted loop faster than half the lap rate (read on the tt copy, the fit ran
to 519 MHz at its damping bound). So the step bench reads a margin only for a loop slower than the lap
rate, and fails a faster one rather than passing it.

## Running it

`make loop-step` takes about 27 minutes on two cores, the design and then the copy, each corner's step and
loop runs side by side. It ends with the two tables above and exits non-zero if any corner of the design
differs from the .ac by more than 5 degrees or reads under 50, or if the copy passes either bench.

Neither this deck nor the loop bench puts the edge-shift chain and its ck shifters on vring, so the chain's
device capacitance on vring and its charge at each clk edge are not in either loop figure. The whole-converter
decks carry both.

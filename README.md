# grey-ring

grey-ring is a time-domain error ADC for the digital control loop of a buck controller on IHP SG13G2. It
converts a 0.75 to 0.85 V sense voltage to a 13-bit code at 25 MS/s with first-order noise shaping. The sense
voltage is buffered onto the supply of a 31-stage inverter ring, so the ring runs faster as the input rises.
Four latch banks read the ring at four edges a quarter of a unit delay apart, and each code is the number of
quarter unit delays that the ring advanced in one 40 ns sample. A test pin puts the ring on a tester force pad
and brings the lap clock, divided by 8, out to a pin that a frequency counter can read.

```
 vsense --+                      ibias 10 uA
          +- input_mux -- vin -- ring_buffer --------- vring (0.75-0.85 V, cap_cmim) -----+
 vforce --+     ^ test               (5T OTA, PMOS pass)      |                          |
                                                        ring: NAND start + 30 inverters   edge_chain: clk in, units of 1.25 t_d
                                        start (logic) ---->   tap[30:0]                   a[3:0], b[3:0]
                                                              |                          |
                                                   31 x level_shifter (1.2 V)   4 x level_shifter (1.2 V)
                                                              | t[30:0]                  | ck[3:0]
 clk 25 MHz --> edge_chain input                              v                          v
                                 grey_ring_logic (SystemVerilog, 1.2 V)
                      4 latch banks, 4 encoders of 62 states, 10-bit lap counter, lap guard, subtractor, /8 divider
                                                              |
                                               code[12:0], valid, test_clk
```

## Results

All figures are from the schematic netlists (no layout is drawn yet), taken from the `signoff run` in
`make check` of commit 7d7f1e8 in a clean clone on 2026-12-22. Rows marked pending stand in `signoff/pending`
with their reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Code against the ring's own count, 0.80 V (convert, transfer) | at most 2 codes | 0.73 / 0.16 | 0.26 | 0.11 | met |
| Sensitivity, 0.75 to 0.85 V (transfer) | at most 350 uV/LSB | 267 | 321 | 252 | met |
| Smaller rise of the mean code between levels (transfer) | at least 1 code | 182 | 148.5 | 196 | met |
| Ring frequency at 0.85 V (ring) | at most 500 MHz | 108.9 | 72.9 | 160.9 | met |
| Buffer loop phase margin, running-ring load (loop) | at least 50 deg | 104.9 | 94.6 | 104.0 | met |
| Code shift for vdd 1.08 to 1.32 V, input-referred (supply) | at most 5 mV | 1.19 | 1.36 | 0.70 | met |
| Test-pin prediction of the code (transfer) | at most 1% | 0.20 | 0.51 | 0.06 | met |
| Edge spacing, 20 mismatch samples (mc) | at most 0.125 unit | 0.153 | | | pending |
| Power at 0.80 V (power) | at most 0.8 mW | analog 0.469 | | | pending, logic half |
| SNDR, model agreement, logic bench and flow rows | | | | | pending, not built |
| Sensitivity, stretch | at most 200 uV/LSB | 267 | 321 | 252 | stretch, unmet |
| Unit delay mismatch, sigma over mean (mc) | stretch | 2.6% | | | printed |

The project's own rows held there too: 62 distinct bank words over a lap with no bubble at every corner,
6 nA of shifter current with the ring stopped at tt, and twelve valid samples after start. Single samples
after start differ from the ring's own count by up to 3.4 codes at tt and 2.8 at slow, against a row of one
code (pending); `doc/failures.md` gives the cause, the edge-shift chain's charge on vring at each clk edge.

## Using it

Two commands set up and check a fresh machine:

    make typ      # the whole converter on transistors at 0.80 V, typical corner
    make check    # the measurement tests, then the whole sign-off run

`make corners` runs the transfer, ring, loop and supply benches at the slow, typical and fast corners,
`make mc` runs the 20 mismatch samples of the edge-shift chain, and `make testmode` runs the forced-pin
cases. `.ci/run` installs what the checks use and calls `make check`, which prints `signoff/pending` and its
own elapsed time at the end. The clean-clone check of commit 7d7f1e8 took 33 min 43 s on 8 cores, with
the planted buffer fault caught at every corner (-40.0, -40.1 and -40.6 degrees at tt, slow and fast). That
of commit 030c06b, whose loop probe starts 4 ns later, took 37 min 14 s and read the same row figures to the
digits shown in the table.

The project needs `signoff`, the sign-off command installed on the design machine, besides ngspice with
XSPICE, Icarus Verilog, Yosys with its built-in slang reader, and the IHP SG13G2 PDK under `$PDK_ROOT`.
`signoff run signoff/grey_ring.toml` simulates every bench at every corner and holds each figure to the
specification's rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. A row that is not
met yet stands in `signoff/pending` with its figure and the reason.

## Files

| Path | Contents |
|---|---|
| spice/ | The five blocks, one subcircuit each, and `grey_ring_core.spice`, which wires them as on the chip |
| rtl/ | The conversion logic in SystemVerilog |
| benches/ | ngspice decks; `converter.cir` is the whole converter that the convert, supply and power decks include |
| greyring/ | Measurement code that reads the runs and prints their figures |
| tests/ | pytest cases for the measurement code, with their inputs in `tests/cases/` |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The design review table and the design failures met so far |

## Clock and ports

| Port | Direction | Description |
|---|---|---|
| vsense | analog in | Sense voltage, 0.75 to 0.85 V |
| vforce | analog in | Tester force pad, used while test is high |
| test | in | Selects vforce and runs the divided lap clock |
| ibias | analog in | 10 uA bias current into the pin |
| clk | in | 25 MHz sampling clock, low for at most 4 ns of each period |
| rst_n | in | Asynchronous reset, active low; the ring is held stopped |
| code[12:0] | out | Quarter unit delays counted in the last sample, saturating at 8191 |
| valid | out | High when code holds a complete sample |
| test_clk | out | Lap clock divided by 8, in test mode |

The banks sample on the rising edge of their ck, and their masters are open while ck is low. Each ck follows
clk through the edge-shift chain, about a nanosecond later, with the same duty cycle. clk must therefore be
low for at most 4 ns of its 40 ns period, which keeps the masters closed nine tenths of the time. Every bench
uses that waveform.

Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the
plan, and again later by reading the plan against the specification. Each row below is a fault that was
shown with a concrete case. The last column names the bench or run that covers it. A run that is not built
yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The running ring loads vring with a conductance of 100 to 450 uS. Against that pole a loop with the
       pass gate dominant has 19 degrees of margin at the slow corner.
     - blocker
     - The buffer loop is designed against the ring's measured conductance at every corner, with the pass
       gate dominant and the vring decap sized with the loop.
     - ``loop`` bench at every corner (row phase_margin). The first buffer read 104.9, 94.6 and 104.0
       degrees at tt, slow and fast (clean-clone check of commit 7d7f1e8). The loop was rebuilt under DR14,
       and the fault ``decap_left_out`` now removes the decap, which must read under 50 degrees on the same
       bench.
   * - DR2
     - An .ac analysis sees the ring stopped, with leakage only, and passes a loop that rings when the ring
       runs.
     - major
     - The loop bench measures the running ring's current and conductance first and loads the stopped ring
       with both in the .ac.
     - ``loop`` bench (figures ring_current_ua, ring_conductance_us), and ``make loop-step``: a 2 mV input
       step with the ring running reads 67.0, 68.7 and 65.7 degrees at tt, slow and fast against the .ac's
       69.5, 71.1 and 68.2, and the copy with ``decap_left_out`` applied fails both at every corner
       (doc/loop_step.md).
   * - DR3
     - Opening the start gate steps vring's load from leakage to the ring's current. Samples counted during
       the droop average a transient.
     - major
     - Runs start from an operating point with a bench sink of about the running current on vring, which lets
       go as start rises. Samples are counted only once the window means of vring settle. The test divider is
       cleared when test rises.
     - ``convert`` bench at every corner: twelve valid samples after start, each within one code of the
       ring's own count (rows startup_count and startup_samples), and settle_ns printed.
   * - DR4
     - The four ck edges came from two different shifter transitions, whose skew is far above the 0.125
       unit row.
     - blocker
     - The pairs for ck1 and ck3 pass through one more replica unit, so the four ck shifters see the same
       input sequence.
     - ``mc`` bench, which measures at the ck shifter outputs (row edge_spacing).
   * - DR5
     - Mismatch of minimum chain units and of the ck shifters gives 0.14 unit of sigma on ck3.
     - blocker
     - Chain units are twelve ring units as fingers with twelve times the load, the ck shifters are widened,
       and the ck nets stay out of clock-tree synthesis. Budget 0.03 + 0.03 + 0.01 unit.
     - ``mc`` bench, 20 seeds (row edge_spacing). The ck wiring part comes with the flow (pending).
   * - DR6
     - The t nets into the banks were booked by neither half of the power row.
     - blocker
     - The t and ck nets are booked once, in the transistor half, from their routed capacitance. The ring
       runs near 145 MHz at typical and bank masters stay closed nine tenths of the period.
     - ``power`` bench: the analog half with every t and ck net loaded by its routed capacitance
       (``benches/routed_loads.cir``, written by ``make flow``), and the logic half from OpenSTA in its post
       script (row power). The logic reads 1.9 mW routed (``make flow``), and the row is pending.
   * - DR7
     - Clock trees on the ck nets would add an unchecked skew of up to a quarter unit.
     - major
     - The ck nets are driven by their shifters alone, each bank is placed as a column at its pins.
     - The flow prints the four ck net delays and their spread, 0.32 ps at fast against 0.01 unit (0.6 ps)
       (``make flow``, doc/flow.md).
   * - DR8
     - No shifter pair around the start gate is right both running and stopped.
     - major
     - Shifter 30 keeps the pair (tap30, tap0), and every shifter has the same start-gated footer and
       pull-ups.
     - ``ring`` bench: 62 distinct words over one lap (row ring_states) and the stopped supply current
       (row stopped_current).
   * - DR9
     - A lost clk pulse wrapped the 13-bit code to a wrong small value.
     - minor
     - Full-width subtraction saturating at 8191, valid low after start and on a lap difference over 21.
     - ``logic`` bench (Icarus, row logic_bench): one clk pulse removed at twelve ring speeds, gaps up to
       5 us, and gaps that wrap the lap counter, which a gap watch on the lap clock now reads as full scale
       with valid low (doc/logic.md). The planted fault ``lap_guard_window`` is caught there.
   * - DR10
     - Settling and twelvefold chain units written as instances made each converter run too long for CI.
     - major
     - Chain units are fingers of one device, test mode shares the transfer bench, and the loop row uses the
       .ac on the measured load.
     - CI prints its elapsed time at the end of ``make check``, and each converter run prints cpu_s.
   * - DR11
     - Stepping vdd at each corner already puts the slow corner at 1.32 V and the fast corner at 1.08 V.
     - note
     - The shifters and the pass device are sized for these crossings.
     - ``supply`` bench at the slow and fast corners (row supply_step).
   * - DR12
     - A reviewer read the slow swing as capping sensitivity at 475 uV/LSB. A probe of the bare ring gave a
       19% ratio of slow swing to fast frequency, so the fault does not hold as stated.
     - rejected
     - The ring is sized from the slow swing.
     - ``ring`` bench at slow prints the frequencies at 0.75 and 0.85 V and swing_mhz.

A second reading of the plan against the specification found three more cases. Each held for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The lap counter's clock pins hang directly on t[0]. At the fast corner and 0.85 V, 40 to 70 fF more on
       that one net makes t[0] about a unit delay later than its neighbours, so the word shows a false front
       near tap 0 once a lap. The d_cosim benches load nothing and would not see it.
     - major
     - t[0] drives the counter through one small buffer at its pin, and the same cell sits as a dummy on
       the other 30 t nets, so every t net has one load. The benches load every t net alike (15 fF).
     - The buffer and dummies come with the flow's netlist, and the transfer run with each net's routed
       load after it (pending, lap_clock_buffer).
   * - SR2
     - With two lap counters on the two edges of t[0], releasing reset can give one extra rising edge or
       none, depending on the level at which t[0] stopped. The counters then differ by a lap between resets,
       and a sample that mixes them is off by 248 codes with valid high.
     - major
     - There is one counter on the rising edge of t[0], and its copy is taken on the falling edge, so the
       two can never be a lap apart. Every shifter has PMOS pull-ups on both internal nodes while start is
       low, and its output is then high, the level that t[0] has with the ring stopped. t[0] therefore only
       falls when start rises, and its first rising edge is the first lap.
     - The convert bench starts from reset at every run. Resets released at several ring phases are not run
       yet (pending, reset_phases).
   * - SR3
     - The banks' masters are open while ck is low, and the power budget assumes that for a tenth of the
       period. Nothing set clk's duty cycle, and a 50% clock adds about 150 uW.
     - major
     - Each ck follows clk through the edge-shift chain with clk's duty cycle. The clk port is defined with a
       low time of at most 4 ns in the README, and every bench drives that waveform.
     - Every converter deck (``benches/converter.cir``). The same waveform in the OpenSTA clock definition
       comes with the flow (pending, clock_definition).

The first whole-converter runs showed five more faults, and a reading of the plan's changes against the
landed circuits found five. Both sets are below. Each held, and none eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In the convert run at tt, vring averaged 0.794 V but fell to 0.584 V after every clk edge and rang up
       to 0.913 V. The chain moved about 2 pC at each edge against 1 pF of decap, so the banks sampled at
       0, 0.04, 0.27 and 0.65 of a unit, and single codes missed the ring's count by up to 3.4.
     - blocker
     - The chain's stages are six separate ring units instead of twelve fingers, its dummy stages became
       held gate loads, and its loads were trimmed to the real devices, which cut the charge between the
       first and last ck edge to about 0.4 pC. The vring decap became the loop's dominant pole (R1, DR14).
     - Row sampling_spacing (transfer bench, every corner) and window_move_mv printed beside it. Rows
       startup_count, power_up and early_reset.
   * - R2
     - The mismatch bench drove vring from an ideal source, which hid R1.
     - major
     - The mux, buffer and bias drive vring in the mismatch bench, with the ring, its shifters, the chain
       and the ck shifters on it.
     - ``mc`` bench, 20 seeds at tt (row edge_spacing), and the same at slow and fast outside CI
       (doc/corners.md).
   * - R3
     - The shifter's two output edges differed by -0.80 unit at ss, -40 C, 1.32 V and about +1.2 at ff,
       125 C, 1.08 V, and its input-gated PMOS made the tap load move with vdd.
     - major
     - See DR15.
     - ``words`` bench at the four supply and temperature crossings of every corner (rows ring_states,
       ring_bubbles and shifter_skew).
   * - R4
     - Sensitivity had 8% of margin at slow on the schematic, which extraction takes.
     - major
     - Lighter tap loads and a resized ring, aimed at 280 uV/LSB at slow and at most 450 MHz at fast.
     - ``transfer`` and ``ring`` benches at every corner.
   * - R5
     - No run showed the real start: every converter run began with a bench sink on vring, and valid rose on
       the third sample whatever vring did.
     - major
     - A power-up deck with reset held and no sink, and one with reset released 40 ns into the supply ramp.
       valid waits HOLD_SAMPLES clk edges after start.
     - Rows power_up and early_reset with their sample counts, at slow and fast.
   * - R6
     - The analog half took 0.469 mW at tt, which left too little of the 0.8 mW row for the logic.
     - major
     - The chain's charge was cut, and the power deck prints the supply by block.
     - ``power`` bench (analog_mw, and taps_uw, ck_uw and vring_uw for the tap shifters, the ck shifters, and the buffer with the ring and chain it feeds).
   * - DR13
     - Holding vring to 5 mV across the ck window against 1.4 pC needs about 280 pF.
     - major
     - The window charge came down first (R1). The decap is sized from what remains.
     - Row sampling_spacing, with window_move_mv printed.
   * - DR14
     - With one Miller capacitor, 50 degrees with the ring stopped forces the crossover under about 86 kHz.
     - blocker
     - vring's decap is the dominant pole, and the OTA's pole at the pass gate sits at least twice above the
       crossover.
     - ``loop`` bench at every corner, ring running (phase_margin) and stopped (phase_margin_stopped), and
       the running crossover (loop_crossover).
   * - DR15
     - An edge triggered by a rising input merges neighbouring shifters and leaves 31 words.
     - blocker
     - Each output edge stays set by the later tap of its pair, and the two transitions are matched.
     - ``words`` bench: 62 words, no bubble and the skew at every crossing.
   * - DR16
     - The start-up hold was sized at slow, where the load step is smallest (38 uA against 109 uA at fast).
     - major
     - The real start runs at slow and fast, and valid's hold is sized at the worse.
     - Rows power_up, power_up_samples, early_reset and early_reset_samples.
   * - DR17
     - A 1 MHz loop would add about 700 s of CPU to every converter run.
     - major
     - The running crossover is held at 10 MHz or more.
     - Row loop_crossover, and the elapsed time that ``make check`` prints.

The chain's change from fingers of one device to separate units, with held loads, departs from the plan
(DR10), so it was reviewed the same way, by a reviewer who had the specification and the changed design and
worked by reading. Its findings and what was done with them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - Five nodes rise between ck0 and ck3, and by their delay targets they hold about 63 tap loads, so
       the window charge is nearer 1.3 pC than 0.5 pC.
     - major
     - The charge is read from the whole converter rather than estimated: vring moves by about 4 mV
       across the window at tt against the 200 pF decap.
     - window_move_mv, printed by the converter runs beside the sampling_spacing row.
   * - CR2
     - The chain is trimmed against a tap load that is not known to 1%, and every femtofarad a tap carries
       that the chain does not copy moves ck3 by about 0.17 unit.
     - major
     - The chain's wire loads are the drawn chain's extracted totals, the ring is simulated extracted, and
       the trim is read on the ck outputs in a deck with the converter's clock.
     - Row sampling_spacing at every corner, on the extracted ring and chain.
   * - CR3
     - The old shifter input held a PMOS on vdd, which the chain's stand-ins did not copy, so ck3 would move
       by about 0.17 unit between 1.08 and 1.32 V.
     - major
     - The new shifter has no tap-driven device on vdd (R3), and its input trim is an NMOS gate.
     - Rows shifter_skew and ring_states at the supply crossings. The spacing at the supply crossings is
       not a row (doc/corners.md lists what was run).
   * - CR4
     - The MIM share of the loads differs from node to node, so the capacitor corners move ck3 by about
       0.06 unit.
     - major
     - Not changed yet.
     - The crossing runs with the capacitor corners swapped (doc/corners.md).
   * - CR5
     - b1 and b3 carry held loads where b0 and b2 drive real replicas, which differ in Miller charge and in
       their fall and rise.
     - major
     - The trim is made on the ck outputs, which carry the difference, at tt; slow and fast are checked.
     - Row sampling_spacing at slow and fast.
   * - CR6
     - The kit's LVS simplification could merge the twelve units of a stage back into one device.
     - major
     - Checked: the extracted chain keeps every unit as its own device (633 devices, make pex).
     - ``make pex`` prints the extracted netlist's size.
   * - CR7
     - The ck shifters still have one mismatch draw per device.
     - minor
     - Not changed.
     - Row edge_spacing over 20 seeds.
   * - CR8
     - Six seeds are too few to judge the 20-seed row.
     - minor
     - The row's own 20 seeds run on the twelve-unit chain with the real buffer.
     - Row edge_spacing.
   * - CR9
     - The chain draws more current than the ring.
     - minor
     - Not split from the ring: a meter between vring and the chain would be an element between blocks.
     - Figure power.vring_uw, the buffer with the ring and the chain.
   * - CR10
     - The converter grows to about 950 transistors, about half again in CPU time.
     - minor
     - CI's time is printed and held under 60 minutes.
     - The elapsed time that ``make check`` prints, and each run's cpu_s.

The logic's change to a lap count read once and split over the banks, a Gray-code lap counter with a
one-bit parity copy, and clock gates on the counter, the gap watch and the test divider, departs from the
plan's logic, so it was reviewed the same way. The reviewer had the specification, doc/logic.md and the
RTL, and ran its own Icarus cases on copies of the RTL with the model's ring and edge chain (split lap word
across every Gray bit and wrap, banks by position with bubbles, gated counter groups after reset and gaps,
gaps of 50 to 69 and 1021 to 1048 laps, resets at 31 points of the lap at four unit delays, test-mode
toggles mixed with gaps). It found no fault in the function.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - doc/logic.md said that neither the count nor the copy is read within a quarter lap of its own edge,
       but bank 0 at 46 puts bank 3 on count bit 9 at 49.75, 12.25 unit delays before the count's edge.
     - minor
     - The text now gives the margin that limits the design, the one after each edge (LR4).
     - doc/logic.md.
   * - LR2
     - The flag of the gap watch clears within three laps, 75 ns at a unit delay of 0.401 ns, not the
       100 ns that the text gave.
     - minor
     - Text corrected. Both are under the 160 ns before an epoch returns.
     - doc/logic.md; the gap cases of the logic bench.
   * - LR3
     - Bank 3 clocks 33 registers and banks 0 to 2 clock 34, so the ck[3] pin load is about 3% lower.
     - minor
     - Not changed. The converter benches load each ck net with its own routed capacitance from the flow.
     - benches/routed_loads.cir in every converter deck; row sampling_spacing.
   * - LR4
     - The guard takes the raw count from bank 0's position 16, so every count bit must settle within 16
       unit delays of t[0] rising (1.03 ns at 250 MHz, 0.52 ns at 500 MHz) through the lap clock tree, the
       clock gates and clock-to-q. A transport delay of 0.55 ns on the lap word at a 0.032 ns unit delay
       gave codes 248 low and then 248 high with valid high. STA does not time it, because the lap and ck
       domains are asynchronous.
     - major
     - The flow now times it on the routed logic (flow/lap_settling.tcl) from the t[0] pin to each bank
       register that samples a count bit or the copy, at the slow and fast Liberty with the 5% derate,
       against 16 and 19.75 unit delays at the fastest ring of the converter (175.05 MHz, fast corner,
       0.85 V). The worst count bit arrives after 1.29 ns (slow Liberty) against 1.47 ns. The bench's
       unit delays above that ring's (down to 0.032 ns) are read correctly only with an ideal lap word.
     - Row lap_settling, from ``make flow`` (doc/flow.md, "Lap word settling").

The sampling window (each tap through an and2 at its pin, open from the clk fall to the ck[3] rise), the
third attempt at the power row, was reviewed the same way. It was taken out again after the clean-clone
check of 7100d63, where the power-up row failed at fast with 2.35 codes (doc/flow.md), so the entries
below describe a design that is not in the RTL. The reviewer had the specification, doc/logic.md, the RTL and the flow's
constraints, ran the logic bench, and ran its own Icarus bench that compares the design with a copy whose
window is held open, over ck edges from 0.7 to 2.5 ns after the clk rise at unit delays of 0.03 to 0.4 ns,
clk low for 4 ns, resets at eight points of the period, gaps, stopped clocks, a missing ck[3] and test-mode
switches (1109 bank samples, codes identical). It also ran the stock flow on one core. It found no fault in
any case that the converter makes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WR1
     - A stray ck[3] rise while clk is low, before that period's ck[0], closes the window, so all four
       banks latch zeros and the next two codes are 9 codes off with valid high. Before the window only
       bank 3 sampled early and its real edge put it right.
     - minor
     - Not changed. The chain makes no such edge. Driving valid low whenever a bank word is all zeros,
       which no running ring gives, would catch any sample of a closed window.
     - The reviewer's Icarus case only; not in the logic bench.
   * - WR2
     - flow/constraint.sdc and the comments place the ck edges at least 1 ns after the clk rise, while the
       chain makes them from about 0.7 ns, so the window_open to bank D paths get 0.3 ns too much time.
     - minor
     - Not changed. Those paths have 2.37 ns of slack at slow in ``make flow``. The ck clocks should get
       their real spread as source latency.
     - ``make flow`` setup slack.
   * - WR3
     - The and2 adds a rise against fall skew to the taps (A to X at 6 fF: 58 against 67 ps at fast, 82
       against 94 ps at typical, 118 against 139 ps at slow, from the kit's Liberty). Neighbouring taps
       switch in opposite directions, so rising taps are sampled later than falling ones, by about 0.1 unit
       at the fast corner.
     - major
     - Open. The converter decks run the logic as zero-delay RTL through d_cosim and the model leaves the
       skew out, so no run shows it. The bank flip-flops' own setup difference between rising and falling
       data was not simulated before the window either.
     - None. The window is not in the RTL.

Two readings of the datasheet against the runs behind it found two faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DS1
     - Its status column implied bases that it never gives; the valid row did not warn of supply settling
       in the first valid codes.
     - minor
     - Template says what ran, and warns.
     - greyring/datasheet.py.
   * - DS2
     - Results text put the power row's logic half on the routed logic; it is pre-route OpenSTA (0.811 mW).
     - minor
     - Text gives its basis; the routed figure is read from the run's flow.
     - greyring/datasheet.py.

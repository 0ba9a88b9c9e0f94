# grey_ring_logic timing constraints

# Clocks
# clk has the benches' waveform: it rises at 10 ns and is low for 4 ns of each 40 ns period. The ck
# edges follow clk through the edge-shift chain, at least 1 ns later. The lap clock is t[0] after the
# buffer at its pin, timed at the 500 MHz that the ring may reach, and sits on the port until the flow
# has placed that buffer.
create_clock -name clk -period 40 -waveform {10 46} [get_ports clk]
foreach k {0 1 2 3} {
    create_clock -name ck$k -period 40 -waveform {11 47} [get_ports "ck\[$k\]"]
}
set lap_source [get_pins -quiet lap_clk_buffer/X]
if {[llength $lap_source] == 0} {
    set lap_source [get_ports {t[0]}]
}
create_clock -name lap -period 2 $lap_source

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ring domain
# The lap counter runs on the ring and is asynchronous to clk. Its count enters the banks at any
# phase, and the lap guard picks the count or the half-lap copy that was settled at the sample.
set_clock_groups -asynchronous -group lap -group {clk ck0 ck1 ck2 ck3}

# The only clk to ck paths are the reset's release. The ring is stopped then, so every bank
# register already holds its reset value at the ck edge, whether the release meets recovery or not.
set_false_path -from [get_clocks clk] -to [get_clocks {ck0 ck1 ck2 ck3}]

# The taps are asynchronous to every ck by design: each bank samples the running ring.
set_false_path -from [get_ports {t[*]}]

# Pins
# rst_n enters through its two-stage synchroniser, test through a two-stage synchroniser on the
# lap clock, and test_clk is a divided lap clock for the tester's frequency counter.
set_false_path -from [get_ports {rst_n test}]
set_false_path -to [get_ports test_clk]
set_output_delay 8 -clock clk [get_ports {code[*] valid start}]
set_load 0.01 [all_outputs]

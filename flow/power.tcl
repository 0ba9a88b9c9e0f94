# Logic power at the typical Liberty with the ring running

# The lap clock is timed at 500 MHz, but at typical the ring runs at the lap period given.
set lap_source [get_pins -quiet lap_clk_buffer/X]
if {[llength $lap_source] == 0} {
    set lap_source [get_ports {t[0]}]
}
create_clock -name lap -period $lap_period $lap_source

read_vcd -scope activity_bench/dut $vcd
report_activity_annotation
report_power -digits 6

# t and ck loads
set scene [sta::cmd_scene]
foreach net [get_nets {t[*] ck[*]}] {
    puts "net_capacitance [get_full_name $net] [$net capacitance $scene max]\
        [$net pin_capacitance $scene max] [$net wire_capacitance $scene max]"
}

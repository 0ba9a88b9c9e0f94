# Routed lap word settling at one Liberty corner: t[0] pin to the bank registers that sample the count

read_liberty $::env(GREY_RING_LIBERTY)
read_db $::env(GREY_RING_RESULTS)/6_final.odb
read_spef $::env(GREY_RING_RESULTS)/6_final.spef

# The lap clock starts at the t[0] pin here, so that the paths hold the buffer at the pin as well as
# the lap clock tree and the clock gates. No ck clock is defined, so the bank registers are unclocked
# endpoints and the asynchronous paths into them are reported in full.
create_clock -name lap -period 2 [get_ports {t[0]}]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
foreach cell [get_cells *] {
    set name [get_full_name $cell]
    if { ![regexp {^bank\[\d\]\.lap_slice\[\d\]} $name] } {
        continue
    }
    foreach pin [get_pins -of_objects $cell] {
        if { [get_property $pin lib_pin_name] == "D" } {
            puts "lap_word_endpoint $name"
            report_checks -path_delay max -unconstrained -from [get_clocks lap] -through $pin \
                -format full_clock_expanded -digits 4
        }
    }
}

# Routed grey_ring_logic at one Liberty corner: slack, ck net delays and antennas

read_liberty $::env(GREY_RING_LIBERTY)
read_db $::env(GREY_RING_RESULTS)/6_final.odb
read_sdc $::env(GREY_RING_RESULTS)/6_final.sdc
read_spef $::env(GREY_RING_RESULTS)/6_final.spef

report_units
puts "worst_slack max [sta::worst_slack_cmd max]"
puts "worst_slack min [sta::worst_slack_cmd min]"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

foreach k {0 1 2 3} {
    report_clock_latency -clock ck$k -digits 5
}

check_antennas

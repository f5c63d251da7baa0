# Routed mqc_logic at the slow and fast corners

proc figure {channel name value} {
    puts $channel "$name $value"
}

# load both corners
define_corners slow fast
foreach library $::env(MQC_SLOW_LIBS) {
    read_liberty -corner slow $library
}
foreach library $::env(MQC_FAST_LIBS) {
    read_liberty -corner fast $library
}
read_db $::env(MQC_RESULTS)/6_final.odb
foreach corner {slow fast} {
    read_spef -corner $corner $::env(MQC_RESULTS)/6_final.spef
}
read_sdc $::env(MQC_SDC)
set_propagated_clock [all_clocks]

set report [open $::env(MQC_REPORT) w]

# check that every endpoint is constrained
figure $report setup_clean [check_setup -verbose]

# take the worst slack of each corner, in ps
foreach corner {slow fast} {
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $corner $min_max]
        figure $report "slack $corner $check" [format %.2f [expr {$slack * 1e12}]]
    }
}

# count antenna violations
figure $report antenna_nets [check_antennas -report_file $::env(MQC_ANTENNA_REPORT)]

# count cells with a Liberty view, leaving out fill, decap and tap cells
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[llength [get_lib_cells -quiet */[$master getName]]] == 0} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
figure $report cells $cells
figure $report area_um2 [format %.2f $area]

puts $report end
close $report

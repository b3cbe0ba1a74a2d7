# Sign-off timing of the routed decoder at the slow and fast corners, in one session
foreach name {DECODER_ODB DECODER_SPEF DECODER_SDC SLOW_LIB FAST_LIB} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "timing: $name is not set or not readable"
        exit 1
    }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(DECODER_ODB)
read_sdc $::env(DECODER_SDC)
read_spef -corner slow $::env(DECODER_SPEF)
read_spef -corner fast $::env(DECODER_SPEF)

# Worst slack, in ns
foreach corner {slow fast} {
    puts [format "slack %s setup %.4f hold %.4f" $corner \
        [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}

# Latest and earliest arrival at each select from the code pins, either edge, derated, in ns
foreach corner {slow fast} {
    foreach port [get_ports {dump_select[*] sum_select[*]}] {
        foreach {label delay} {arrival max earliest min} {
            set found ""
            foreach edge {rise fall} {
                foreach path_end [find_timing_paths -from [get_ports {d[*]}] -${edge}_to $port -path_delay $delay -corner $corner] {
                    set time [expr {[$path_end data_arrival_time] * 1e9}]
                    if {$found eq "" || ($delay eq "max" && $time > $found) || ($delay eq "min" && $time < $found)} {
                        set found $time
                    }
                }
            }
            if {$found eq ""} {
                puts stderr "timing: no path from the code pins to [get_full_name $port] at $corner"
                exit 1
            }
            puts [format "%s %s %s %.4f" $label $corner [get_full_name $port] $found]
        }
    }
}

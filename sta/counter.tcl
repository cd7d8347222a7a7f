proc fail {message} {
    puts "ebpulse counter error: $message"
    exit 1
}

proc section {name} {
    puts "ebpulse section $name"
}

foreach name {EBPULSE_PASS EBPULSE_LIBERTY EBPULSE_NETLIST EBPULSE_CONSTRAINTS EBPULSE_ROW_LIMIT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set pass $::env(EBPULSE_PASS)
set row_limit $::env(EBPULSE_ROW_LIMIT)
set sdf ""
if {[info exists ::env(EBPULSE_SDF)]} {
    set sdf $::env(EBPULSE_SDF)
}
if {$pass ni {slews time}} {
    fail "EBPULSE_PASS is $pass, neither slews nor time"
}
if {$pass eq "slews" && $sdf ne ""} {
    fail "the slews pass reads no SDF"
}

# OpenSTA leaves recovery and removal unchecked unless told to check them.
set sta_recovery_removal_checks_enabled 1

# design
read_liberty $::env(EBPULSE_LIBERTY)
read_verilog $::env(EBPULSE_NETLIST)
link_design counter
if {$sdf ne ""} {
    read_sdf $sdf
}
read_sdc $::env(EBPULSE_CONSTRAINTS)
set_cmd_units -time ns -capacitance pF

# instance pins
if {$pass eq "slews"} {
    section pins
    set scene [sta::cmd_scene]
    foreach instance [get_cells *] {
        set cell [get_property $instance ref_name]
        foreach pin [get_pins -of_objects $instance] {
            set direction [get_property $pin direction]
            if {$direction eq "internal"} {
                continue
            }
            set load none
            if {$direction eq "output"} {
                set net [$pin net]
                if {$net eq "NULL"} {
                    fail "output pin [get_full_name $pin] drives no net"
                }
                # OpenSTA has no documented command that returns a net's load, so its Net capacitance
                # method gives it, the larger of the rise and fall figures that report_net shows.
                set load [sta::format_capacitance [$net capacitance $scene max] 6]
            }
            set rise [get_property $pin slew_max_rise]
            set fall [get_property $pin slew_max_fall]
            puts "pin [get_full_name $instance] $cell [get_property $pin lib_pin_name] $direction $rise $fall $load"
        }
    }
}

# checks
if {$pass eq "time"} {
    section clocks
    foreach clock [all_clocks] {
        puts "clock [get_name $clock]"
    }
    section max
    report_checks -path_delay max -format end -group_path_count $row_limit -endpoint_path_count 1 -digits 4
    section min
    report_checks -path_delay min -format end -group_path_count $row_limit -endpoint_path_count 1 -digits 4
    section pulse_width
    report_check_types -min_pulse_width -format end -max_count $row_limit -digits 4
}

puts "ebpulse end"

proc fail {message} {
    puts "ebpulse paths error: $message"
    exit 1
}

foreach name {EBPULSE_LIBERTY EBPULSE_NETLIST EBPULSE_CONSTRAINTS EBPULSE_QUERIES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

# design, with neither parasitics nor a wire load, as the transistor netlist has no interconnect
read_liberty $::env(EBPULSE_LIBERTY)
read_verilog $::env(EBPULSE_NETLIST)
link_design counter
read_sdc $::env(EBPULSE_CONSTRAINTS)
set_cmd_units -time ns -capacitance pF
# the reset paths run through the flops' clear arcs, which OpenSTA leaves out unless told
set sta_preset_clear_arcs_enabled 1

# one query: the worst path that starts with the given edge and passes every point with its edge,
# printed as the arrival at the last point
proc path {name start edge points} {
    if {[string first "/" $start] >= 0} {
        set from [get_pins $start]
    } else {
        set from [get_ports $start]
    }
    set arguments [list -unconstrained -path_delay max -${edge}_from $from]
    foreach {pin pin_edge} $points {
        lappend arguments -${pin_edge}_through [get_pins $pin]
    }
    set ends [find_timing_paths {*}$arguments]
    if {[llength $ends] != 1} {
        puts "ebpulse path $name none"
        return
    }
    set last [lindex $points end-1]
    foreach point [get_property [lindex $ends 0] points] {
        if {[get_full_name [get_property $point pin]] eq $last} {
            puts "ebpulse path $name [get_property $point arrival]"
            return
        }
    }
    puts "ebpulse path $name none"
}

source $::env(EBPULSE_QUERIES)
puts "ebpulse end"

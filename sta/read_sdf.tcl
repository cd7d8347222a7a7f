# sta -exit takes no script arguments, so ebpulse.views.sdf readback passes the paths in the environment
read_liberty $env(EBPULSE_LIBERTY)
read_verilog $env(EBPULSE_NETLIST)
link_design $env(EBPULSE_TOP)
read_sdf $env(EBPULSE_SDF)

# annotation counts for the log
report_annotated_delay
report_annotated_check
puts "ebpulse.views.sdf: read-back done"

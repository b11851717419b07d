# ------------------------------------------------------------------------------
# timing.tcl    Routed decoder's slack at one corner
# ------------------------------------------------------------------------------
set corner $::env(CORNER)

# ---- netlist, one Liberty, parasitics ----
read_liberty $::env(CORNER_LIB)
read_verilog $::env(NETLIST)
link_design vglna_decoder
read_sdc $::env(SDC)
read_spef $::env(SPEF)

puts "corner $corner: Liberty [get_full_name [get_libs *]] from $::env(CORNER_LIB)"
report_parasitic_annotation

# ---- every line timed ----
set lines [get_ports -filter "direction == output"]
if {[llength $lines] != 31} {
    error "[llength $lines] outputs, 31 expected"
}
foreach line $lines {
    foreach kind {max min} {
        if {[llength [find_timing_paths -to $line -path_delay $kind]] == 0} {
            error "no $kind path to [get_full_name $line]"
        }
    }
}

proc least_slack {kind} {
    set slack [sta::worst_slack_cmd $kind]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        error "no $kind path was timed"
    }
    return [format %.4f [expr {$slack * 1e9}]]
}

# ---- slack before and after the derate ----
# Both are logged, so a derate that was not applied shows as equal figures.
set plain_setup [least_slack max]
set plain_hold  [least_slack min]
puts "plain setup_slack_ns = $plain_setup"
puts "plain hold_slack_ns = $plain_hold"

set_timing_derate -early 0.95
set_timing_derate -late  1.05
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

set derated_setup [least_slack max]
set derated_hold  [least_slack min]
if {$derated_setup >= $plain_setup || $derated_hold >= $plain_hold} {
    error "the derate moved no slack"
}
puts "corner $corner: setup slack $plain_setup ns plain, $derated_setup ns derated"
puts "corner $corner: hold slack $plain_hold ns plain, $derated_hold ns derated"
puts "derated setup_slack_ns = $derated_setup"
puts "derated hold_slack_ns = $derated_hold"

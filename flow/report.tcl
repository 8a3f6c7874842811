#----------------------------------------------------------------------
# report.tcl  slack, check and antenna figures of the routed block
#----------------------------------------------------------------------
# Every endpoint must be timed, so an unconstrained one stops the report
# instead of leaving a path out of the slack.
set results $::env(RESULTS_DIR)
set checks  $::env(CHECKS_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
read_spef $results/6_final.spef

# every endpoint timed
sta::redirect_string_begin
check_setup -unconstrained_endpoints
set unconstrained [sta::redirect_string_end]
if {[regexp {There (is|are) ([0-9]+) unconstrained endpoint} $unconstrained -> verb count]} {
    puts stderr "report.tcl: $count unconstrained endpoints"
    exit 1
}

# timing, each corner
set setup 1e9
set hold 1e9
foreach corner {slow fast} {
    set corner_setup [worst_slack -max -corner $corner]
    set corner_hold  [worst_slack -min -corner $corner]
    puts "setup_slack_${corner}_ns = [format %.4f $corner_setup]"
    puts "hold_slack_${corner}_ns = [format %.4f $corner_hold]"
    set setup [expr {min($setup, $corner_setup)}]
    set hold  [expr {min($hold, $corner_hold)}]
}
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"

# Pulse width, slew and capacitance, each corner. Every item is listed,
# met or not, so that violations.py can tell an empty report from a clean one.
foreach corner {slow fast} {
    foreach check {min_pulse_width max_slew max_capacitance} {
        sta::redirect_string_begin
        report_check_types -$check -corner $corner -max_count 1000000 -no_line_splits
        set text [sta::redirect_string_end]
        set file [open $checks/checks_${corner}_${check}.txt w]
        puts -nonewline $file $text
        close $file
    }
}

# antenna rule, on the routed nets
set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
    puts stderr "report.tcl: check_antennas returned '$antenna'"
    exit 1
}
puts "antenna_violations = $antenna"

# sta.tcl: worst setup and hold slack of the routed quadsine_seq at one
# corner, with that corner's Liberty alone, the flow's extracted
# parasitics and flow/constraint.sdc (its 5% derate). Run by flow/run.sh:
#   QS_ODB=6_final.odb QS_SPEF=6_final.spef QS_LIB=x.lib QS_SDC=constraint.sdc \
#   openroad -exit -no_init -no_splash sta.tcl
# Prints 'setup_slack_ns = X' and 'hold_slack_ns = X' for that corner, or
# stops with an error when a figure can't be read.
foreach v {QS_ODB QS_SPEF QS_LIB QS_SDC} {
    if {![info exists ::env($v)] || ![file readable $::env($v)]} {
        error "sta.tcl: $v is not set or not readable"
    }
}
read_db $::env(QS_ODB)
read_liberty $::env(QS_LIB)
read_sdc $::env(QS_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(QS_SPEF)

# Every constraint applies: no port without a delay, no endpoint or
# register without a clock, no loop (check_setup returns 0 on any).
if {![check_setup -verbose]} {
    error "sta.tcl: check_setup found unconstrained or unclocked paths"
}
# Every driven net has its extracted parasitics. A driver left out may only
# be one with no net (the tree's dummy loads).
sta::with_output_to_variable annot {
    report_parasitic_annotation -report_unannotated
}
puts $annot
foreach line [split $annot "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> pin_name]} { continue }
    set net [get_nets -quiet -of_objects [get_pins $pin_name]]
    if {$net ne "" && [llength [get_pins -quiet -of_objects $net]] > 1} {
        error "sta.tcl: net [get_full_name $net] has no parasitics"
    }
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# A slack at infinity means that no path was timed: the constraints did
# not apply.
foreach {name mm} {setup_slack_ns max hold_slack_ns min} {
    # OpenSTA keeps times in seconds; the figure is in ns.
    set s [sta::time_sta_ui [sta::worst_slack_cmd $mm]]
    if {![string is double -strict $s] || abs($s) > 1e6} {
        error "sta.tcl: no $mm path timed (worst slack $s)"
    }
    puts [format "%s = %.4f" $name $s]
}

# =============================================================================
# timing.tcl     Routed logic timed and measured at one corner
# =============================================================================

foreach name {FLOW_ODB FLOW_SDC FLOW_LIB FLOW_RULES FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}

proc figure {name value} {
    puts "$name = $value"
}

proc captured {script} {
    sta::redirect_string_begin
    uplevel 1 $script
    return [sta::redirect_string_end]
}

# data arrival of the worst path between two pins
proc arrival {delay from to} {
    set text [captured {report_checks -path_delay $delay -from $from -to $to -digits 6}]
    if {![regexp {(-?[0-9.]+)\s+data arrival time} $text -> value]} {
        error "no arrival from $from to $to"
    }
    return $value
}

# worst slack over every path group, recovery and removal included
proc worst_slack {delay} {
    set worst ""
    foreach end [find_timing_paths -path_delay $delay -group_path_count 1] {
        set slack [get_property $end slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "no $delay path"
    }
    return $worst
}

# worst register-to-register path, as its two pin names
proc worst_register_path {delay} {
    set ends [find_timing_paths -path_delay $delay \
                  -from [all_registers -clock_pins] -to [all_registers -data_pins]]
    if {[llength $ends] == 0} {
        error "no register-to-register path"
    }
    set end [lindex $ends 0]
    return [list [get_full_name [get_property $end startpoint]] \
                 [get_full_name [get_property $end endpoint]]]
}

# =============================================================================
# Design, parasitics and constraints
# =============================================================================

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# =============================================================================
# Constraints as read
# =============================================================================

set setup_text [captured {check_setup -verbose}]
figure setup_warnings [regexp -all -line {^Warning} $setup_text]
puts -nonewline $setup_text

# The tree's dummy loads (clkload*) drive no net and are passed over.
set annotation [captured {report_parasitic_annotation -report_unannotated}]
puts -nonewline $annotation
if {![regexp {Found \d+ unannotated drivers} $annotation]
        || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    error "no parasitic annotation summary"
}
set unannotated $partial
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ne "" && $net ne "NULL"} {
        incr unannotated
    }
}
figure unannotated_nets $unannotated

# =============================================================================
# Slack with the SDC's derate
# =============================================================================

figure setup_slack_ns [format %.4f [worst_slack max]]
figure hold_slack_ns  [format %.4f [worst_slack min]]
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# =============================================================================
# Power
# =============================================================================

# OpenSTA's default input activity, stated so that the figure can be reproduced
set_power_activity -input -activity 0.1 -duty 0.5
set power_text [captured {report_power -digits 6}]
puts -nonewline $power_text
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $power_text -> internal switching leakage total]} {
    error "no total line in report_power"
}
figure power_uw [format %.3f [expr {$total * 1e6}]]

# =============================================================================
# Cells and area
# =============================================================================

set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW BLOCK}} continue
    if {[string match *decap* [$master getName]]} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [[$block getTech] getDbUnitsPerMicron]
set die [$block getDieArea]
figure cells $cells
figure cell_area_um2 [format %.1f [expr {$area / $units / $units}]]
figure die_area_um2 [format %.1f [expr {[$die dx] * [$die dy] / double($units) / $units}]]

# =============================================================================
# Derate in force
# =============================================================================

# The worst register paths are timed again without the derate; the ratio of
# their arrivals is the derate that the slack above carried.
lassign [worst_register_path max] late_from late_to
lassign [worst_register_path min] early_from early_to
set late_derated  [arrival max $late_from $late_to]
set early_derated [arrival min $early_from $early_to]
unset_timing_derate
set late_plain  [arrival max $late_from $late_to]
set early_plain [arrival min $early_from $early_to]
figure derate_late_pct  [format %.3f [expr {100 * ($late_derated / $late_plain - 1)}]]
figure derate_early_pct [format %.3f [expr {100 * (1 - $early_derated / $early_plain)}]]

package require Tcl 8.6

namespace eval flow_reports {}

# ROUTING VIOLATIONS
# The count of the last detailed-routing pass in the route log, which the
# DRC report must list one by one, and the antenna nets of the check that
# the flow runs after routing. A net with several violating pins counts once.
proc flow_reports::route_violations {log drc_report} {
    set passes [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $log]
    if {[llength $passes] == 0} {
        error "flow_reports: the route log holds no detailed-routing result"
    }
    set drc [lindex $passes end]
    if {![regexp {^\d+$} $drc]} {
        error "flow_reports: cannot parse the routing violations \"$drc\""
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} $log]} {
        error "flow_reports: detailed routing did not complete"
    }

    # Antenna checks after the last routing pass
    set last [lindex [regexp -all -indices -inline -line {\[INFO DRT-0199\]} $log] end 0]
    set after [string range $log $last end]
    set checks [regexp -all -inline -line {\[INFO ANT-0002\] Found (\S+) net violations\.$} $after]
    if {[llength $checks] == 0} {
        error "flow_reports: no antenna check after detailed routing"
    }
    set antenna [lindex $checks end]
    if {![regexp {^\d+$} $antenna]} {
        error "flow_reports: cannot parse the antenna violations \"$antenna\""
    }

    set listed [regexp -all -line {^violation type: } $drc_report]
    if {$listed != $drc} {
        error "flow_reports: the route log counts $drc violations, the DRC report lists $listed"
    }
    return [list $drc $antenna]
}

# STATIC TIMING
# The log of flow/final_sta.tcl: sections headed "==== NAME", each slack
# table with one row for each path group (clk, asynchronous). The worst row
# of a max table is the corner's setup slack, recovery included, and of a
# min table its hold slack, removal included.
proc flow_reports::sections {log} {
    set sections {}
    set name ""
    foreach line [split $log \n] {
        if {[regexp {^==== (.+)$} $line -> next]} {
            set name [string trim $next]
            if {[dict exists $sections $name]} {
                error "flow_reports: section \"$name\" appears twice"
            }
            dict set sections $name {}
        } elseif {$name ne ""} {
            dict lappend sections $name $line
        }
    }
    return $sections
}

proc flow_reports::table_worst {lines name} {
    set worst ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} continue
        if {![regexp {^(\S+)\s+(\S+)$} $line -> group value] || ![string is double -strict $value]} {
            error "flow_reports: cannot parse \"$line\" in section \"$name\""
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "flow_reports: section \"$name\" has no slack"
    }
    return $worst
}

# {corner {setup SLACK hold SLACK}} for the slow and fast corners
proc flow_reports::slacks {log} {
    set sections [sections $log]
    foreach name {check_setup annotation end} {
        if {![dict exists $sections $name]} {
            error "flow_reports: the timing log has no \"$name\" section"
        }
    }

    # Every endpoint constrained, and no net left without parasitics but the
    # tree's dummy loads, which drive nothing
    foreach line [dict get $sections check_setup] {
        if {[string trim $line] ne ""} {
            error "flow_reports: check_setup reports \"[string trim $line]\""
        }
    }
    foreach line [dict get $sections annotation] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^Found \d+ (partially )?unannotated drivers\.$} $line]} continue
        if {![regexp {^clkload\d+/\S+$} $line]} {
            error "flow_reports: \"$line\" has no parasitics"
        }
    }

    set result {}
    foreach corner {slow fast} {
        foreach {side check} {max setup min hold} {
            set name "$corner $side"
            if {![dict exists $sections $name]} {
                error "flow_reports: the timing log has no \"$name\" section"
            }
            dict set result $corner $check [table_worst [dict get $sections $name] $name]
        }
    }
    return $result
}

# The worst of one check over the corners
proc flow_reports::worst {slacks check} {
    set values [lmap corner [dict keys $slacks] {dict get $slacks $corner $check}]
    return [tcl::mathfunc::min {*}$values]
}

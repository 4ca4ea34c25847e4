# ------------------------------------------------------------------------------
# flow_figures.tcl  --  slack and violations read from flow reports
# ------------------------------------------------------------------------------

package require json
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval flow_figures {

    # Worst slack of a report_checks -format end listing, over all its path
    # groups. Any line that is not a group title, a header, a rule or an
    # endpoint row fails, as does a group without rows.
    proc end_slack {text} {
        set number {-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
        set row "^(\\S.*?)\\s+($number)\\s+($number)\\s+($number)\\s+\\((?:MET|VIOLATED)\\)\\s*\$"

        set counts {}
        set group  {}
        set state  title
        foreach line [split $text \n] {
            if {$state eq "rows"} {
                if {[string trim $line] eq ""} {
                    if {![dict get $counts $group]} {
                        return -code error "group $group has no endpoints"
                    }
                    set state title
                } elseif {[regexp $row $line -> endpoint required arrival slack]} {
                    lappend least $slack
                    dict incr counts $group
                } else {
                    return -code error "unread report line: $line"
                }
                continue
            }

            if {[string trim $line] eq ""} continue
            if {[regexp {^(?:max|min)_delay/\w+ group (\S+)\s*$} $line -> group]} {
                if {[dict exists $counts $group]} {
                    return -code error "group $group listed twice"
                }
                dict set counts $group 0
                set state header
            } elseif {$state eq "header" && [regexp {^\s+Required\s+Actual\s*$} $line]} {
                continue
            } elseif {$state eq "header" && [regexp {^Endpoint\s+Delay\s+Delay\s+Slack\s*$} $line]} {
                set state rule
            } elseif {$state eq "rule" && [regexp {^-{20,}\s*$} $line]} {
                set state rows
            } elseif {[regexp {^No paths found} $line]} {
                return -code error "report has no paths"
            } else {
                return -code error "unread report line: $line"
            }
        }

        if {$state eq "rows" && ![dict get $counts $group]} {
            return -code error "group $group has no endpoints"
        }
        if {$state in {header rule}} {
            return -code error "report ends inside group $group"
        }
        if {![info exists least]} {
            return -code error "report has no endpoints"
        }
        return [tcl::mathfunc::min {*}$least]
    }

    # Smallest of the corners' slacks, given as {corner slack ...}.
    proc worst {slacks} {
        if {![llength $slacks] || [llength $slacks] % 2} {
            return -code error "no corner slacks"
        }
        set least {}
        foreach {corner word} $slacks {
            set slack [measure::number $word "$corner slack"]
            if {$least eq "" || $slack < $least} {
                set least $slack
            }
        }
        return $least
    }

    # Detailed-route violations after the last iteration, from 5_2_route.json.
    proc route_violations {text} {
        if {[catch {json::json2dict $text} metrics]} {
            return -code error "route metrics are not JSON"
        }
        set key detailedroute__route__drc_errors
        if {![dict exists $metrics $key]} {
            return -code error "route metrics hold no $key"
        }
        set count [dict get $metrics $key]
        if {![string is entier -strict $count] || $count < 0} {
            return -code error "$key is $count, not a count"
        }
        return $count
    }

    # The flow's own worst slack over both corners (setup or hold), from
    # 6_report.json.
    proc flow_worst {text check} {
        if {[catch {json::json2dict $text} metrics]} {
            return -code error "final metrics are not JSON"
        }
        set key finish__timing__${check}__ws
        if {![dict exists $metrics $key]} {
            return -code error "final metrics hold no $key"
        }
        return [measure::number [dict get $metrics $key] $key]
    }

    proc read_text {path} {
        if {![file isfile $path]} {
            return -code error "missing $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }
}

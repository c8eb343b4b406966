package require json

namespace eval flow {}

# a finite decimal number; Tcl's own test takes Inf and NaN
proc flow::is_number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

# text of a report, which must exist and hold something
proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "empty report $path"
    }
    return $text
}

# one number from a metrics file of the flow
proc flow::metric {path key} {
    if {[catch {::json::json2dict [read_text $path]} metrics]} {
        error "metrics not read from $path: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![is_number $value]} {
        error "$key in $path is not a number: $value"
    }
    return $value
}

# setup and hold slack of each corner from the report of flow/corner_slack.tcl, as a dict
proc flow::corner_slack {path} {
    set slack {}
    set corner ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            continue
        }
        if {[regexp {^worst slack (max|min) (\S+)$} $line -> check value]} {
            if {$corner eq ""} {
                error "slack before the first corner in $path"
            }
            if {![is_number $value]} {
                error "slack at the $corner corner in $path is not a number: $value"
            }
            dict set slack $corner [expr {$check eq "max" ? "setup" : "hold"}] $value
        } elseif {$line ne ""} {
            error "line not read in $path: $line"
        }
    }
    return $slack
}

# worst setup and worst hold slack over corners, each of which must give both
proc flow::worst_slack {slack corners} {
    set result {}
    foreach kind {setup hold} {
        set worst ""
        foreach corner $corners {
            if {![dict exists $slack $corner $kind]} {
                error "no $kind slack at the $corner corner"
            }
            set value [dict get $slack $corner $kind]
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        lappend result $worst
    }
    return $result
}

# the worst slack of the corners' report against the flow's own metric of all corners
proc flow::agree {corners metric name} {
    if {abs($corners - $metric) > 0.001} {
        error "$name of the corners, $corners ns, disagrees with the flow's $metric ns"
    }
}

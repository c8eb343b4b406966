namespace eval toml {}

# the subset of TOML that the sign-off configurations use: tables, arrays of tables, strings,
# numbers, booleans, one-line arrays and inline tables; an array of tables becomes a list of dicts
proc toml::parse {text {source configuration}} {
    set document [dict create]
    set table {}
    set array_name {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            close_table document $array_name $table
            unset -nocomplain table_name
            set array_name $name
            set table [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            close_table document $array_name $table
            set array_name {}
            set table [dict create]
            dict set document $name [dict create]
            set table_name $name
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key text_value]} {
            error "$source line $number: expected a key and a value"
        }
        if {[catch {value $text_value} parsed]} {
            error "$source line $number: $parsed"
        }
        lassign $parsed value rest
        if {[string trim $rest] ne ""} {
            error "$source line $number: unexpected '[string trim $rest]' after the value"
        }
        if {$array_name ne ""} {
            dict set table $key $value
        } elseif {[info exists table_name]} {
            dict set document $table_name $key $value
        } else {
            dict set document $key $value
        }
    }
    close_table document $array_name $table
    return $document
}

proc toml::read {path} {
    if {![file readable $path]} {
        error "configuration $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc toml::close_table {document_name array_name table} {
    upvar 1 $document_name document
    if {$array_name ne ""} {
        dict lappend document $array_name $table
    }
}

# a comment starts at a hash outside a string
proc toml::strip_comment {line} {
    set quoted 0
    set escaped 0
    set index 0
    foreach character [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $character eq "\\"} {
            set escaped 1
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    if {$quoted} {
        error "a string is not closed"
    }
    return $line
}

# one value at the start of text, as {value rest}
proc toml::value {text} {
    set text [string trimleft $text]
    set first [string index $text 0]
    if {$first eq "\""} {
        set result ""
        set index 1
        while {$index < [string length $text]} {
            set character [string index $text $index]
            if {$character eq "\\"} {
                incr index
                set escape [string index $text $index]
                switch -- $escape {
                    n {append result \n}
                    t {append result \t}
                    \" {append result \"}
                    \\ {append result \\}
                    default {error "unknown escape \\$escape"}
                }
            } elseif {$character eq "\""} {
                return [list $result [string range $text [expr {$index + 1}] end]]
            } else {
                append result $character
            }
            incr index
        }
        error "a string is not closed"
    }
    if {$first eq "\["} {
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne "\]"} {
            if {$rest eq ""} {
                error "an array is not closed"
            }
            lassign [value $rest] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne "\]"} {
                error "expected a comma or the end of an array"
            }
        }
        return [list $items [string range $rest 1 end]]
    }
    if {$first eq "\{"} {
        set table [dict create]
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne "\}"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $rest -> key rest]} {
                error "expected a key in an inline table"
            }
            lassign [value $rest] item rest
            dict set table $key $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne "\}"} {
                error "expected a comma or the end of an inline table"
            }
        }
        return [list $table [string range $rest 1 end]]
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> number rest]} {
        return [list [string map {_ ""} $number] $rest]
    }
    error "'[string range $text 0 20]' is not a value"
}

# a configuration with its includes, each [[spec]] marked with the file that holds it
proc toml::read_with_includes {path root} {
    set document [read [file join $root $path]]
    set specs {}
    foreach spec [expr {[dict exists $document spec] ? [dict get $document spec] : {}}] {
        lappend specs [dict set spec file $path]
    }
    set includes [expr {[dict exists $document include] ? [dict get $document include] : {}}]
    foreach include $includes {
        set included [read_with_includes $include $root]
        foreach key {corner bench cell} {
            if {[dict exists $included $key]} {
                foreach entry [dict get $included $key] {
                    dict lappend document $key $entry
                }
            }
        }
        set specs [concat [dict get $included spec] $specs]
    }
    dict set document spec $specs
    return $document
}

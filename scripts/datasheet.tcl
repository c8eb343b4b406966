package require csv
source [file join [file dirname [file normalize [info script]]] toml.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable configuration signoff/cestot.toml
    variable clock_mhz 100.0
    variable synchroniser_depth 2

    # locked rows whose own description leaves out how the figure is taken
    variable descriptions [dict create \
        tot_inl "ToT integral nonlinearity over 4 to 25 ke- in 0.75 ke- steps, the worse of 0 and\
            1 nA, largest distance from the least-squares line through the ToT points, in % of the\
            ToT at 25 ke- (transistors)"]
}

# values.csv of a signoff run, as a dict row -> where -> value, with the units
proc datasheet::read_values {path} {
    if {![file readable $path]} {
        error "no values at $path: run signoff run signoff/cestot.toml first"
    }
    set channel [open $path]
    set header [csv::split [gets $channel]]
    if {$header ne {row where value unit netlist}} {
        close $channel
        error "unexpected columns in $path: $header"
    }
    set values [dict create]
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            close $channel
            error "$path line $number: [llength $fields] fields for 5 columns"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            close $channel
            error "$path line $number: '$value' of $row at $where is not a number"
        }
        dict set values $row $where $value
    }
    close $channel
    if {[dict size $values] == 0} {
        error "$path holds no values"
    }
    return $values
}

# a where of values.csv as {corner temp statistic sample}: the corner, its temperature change, and
# the statistic over samples or the sample's number
proc datasheet::parse_where {where} {
    set statistic {}; set sample {}; set temp {}
    if {[regexp {^(.*), (\S+) of \d+ samples$} $where -> base statistic]} {
    } elseif {[regexp {^(.*) sample (\d+)$} $where -> base sample]} {
    } else {
        set base $where
    }
    set words [split $base " "]
    set corner [lindex $words 0]
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        error "'$where' is no corner"
    }
    foreach change [lrange $words 1 end] {
        if {![regexp {^temp=(-?[0-9.]+)$} $change -> temp]} {
            error "'$where' holds a condition other than the temperature"
        }
    }
    return [list $corner $temp $statistic $sample]
}

# open rows of signoff/pending for one configuration, as row -> reason
proc datasheet::read_pending {path name} {
    set reasons [dict create]
    if {![file readable $path]} {
        return $reasons
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {![regexp {^(\S+)\s+(.*\S)\s*$} $line -> key reason]} {
            continue
        }
        set parts [split $key :]
        if {[llength $parts] == 3 && [string match [lindex $parts 0] $name] && [lindex $parts 1] eq "spec"} {
            dict set reasons [lindex $parts 2] $reason
        }
    }
    close $channel
    return $reasons
}

proc datasheet::pending_reason {reasons row} {
    dict for {pattern reason} $reasons {
        if {[string match $pattern $row]} {
            return $reason
        }
    }
    return {}
}

# a figure for a table: four significant digits, no exponent from 1e-3 to 1e5
proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    set size [expr {abs($value)}]
    if {$size >= 1e5 || $size < 1e-3} {
        return [format %.3g $value]
    }
    if {$size >= 1000} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc datasheet::description {spec} {
    variable descriptions
    set row [dict get $spec name]
    if {[dict exists $descriptions $row]} {
        return [dict get $descriptions $row]
    }
    return [dict get $spec about]
}

proc datasheet::limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        set text "[number [dict get $spec min]] to [number [dict get $spec max]]$unit"
    } elseif {$has_min} {
        set text "at least [number [dict get $spec min]]$unit"
    } elseif {$has_max} {
        set text "at most [number [dict get $spec max]]$unit"
    } else {
        set text "no limit"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text ", stretch"
    }
    return $text
}

# distance inside the limits, negative outside; none for a row without limits
proc datasheet::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {$margins eq ""} {
        return {}
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the value of the least margin among wheres, as {where value}; the first where wins a tie
proc datasheet::worst {spec measured} {
    set worst {}
    dict for {where value} $measured {
        set margin [margin $spec $value]
        if {$margin eq ""} {
            set margin [expr {-$value}]
        }
        if {$worst eq "" || $margin < [lindex $worst 2]} {
            set worst [list $where $value $margin]
        }
    }
    return [lrange $worst 0 1]
}

# the wheres that a row expects: its corners, each at every temperature of its at
proc datasheet::expected {spec corners} {
    set names [expr {[dict exists $spec corners] ? [dict get $spec corners] : [lmap corner $corners {dict get $corner name}]}]
    set wheres {}
    foreach corner $names {
        if {[dict exists $spec at temp]} {
            foreach temp [dict get $spec at temp] {
                lappend wheres [list $corner $temp]
            }
        } else {
            lappend wheres [list $corner {}]
        }
    }
    return $wheres
}

# one row's figures at one corner and temperature: the value, the statistic or the worst sample
proc datasheet::cell {spec measured corner temp} {
    set found {}
    dict for {where value} $measured {
        lassign [parse_where $where] where_corner where_temp statistic sample
        if {$where_corner ne $corner || $where_temp ne $temp} {
            continue
        }
        dict set found $where $value
    }
    if {[dict size $found] == 0} {
        return {}
    }
    if {[dict exists $spec samples] && ![dict exists $spec statistic]} {
        lassign [worst $spec $found] where value
        lassign [parse_where $where] - - - sample
        return [list $value "[number $value] (sample $sample)"]
    }
    if {[dict size $found] != 1} {
        error "[dict get $spec name] has [dict size $found] values at $corner"
    }
    set value [lindex [dict values $found] 0]
    return [list $value [number $value]]
}

proc datasheet::status {spec measured corners} {
    set missing 0
    set failed 0
    foreach pair [expected $spec $corners] {
        lassign $pair corner temp
        set found 0
        dict for {where value} $measured {
            lassign [parse_where $where] where_corner where_temp
            if {$where_corner eq $corner && $where_temp eq $temp} {
                set found 1
                set margin [margin $spec $value]
                if {$margin ne "" && $margin < 0} {
                    set failed 1
                }
            }
        }
        if {!$found} {
            incr missing
        }
    }
    if {$missing == [llength [expected $spec $corners]]} {
        return "not run"
    }
    if {$failed} {
        # a stretch row gates nothing, so it is never open
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            return "missed, stretch"
        }
        return unmet
    }
    if {$missing > 0} {
        return "partly run"
    }
    if {![dict exists $spec min] && ![dict exists $spec max]} {
        return reported
    }
    return met
}

# the project's files that a deck includes, with the deck
proc datasheet::deck_text {path} {
    variable root
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach {- included} [regexp -all -inline -line {^\.include\s+(\S+)} $text] {
        set included [string map [list \$ROOT $root] $included]
        if {[string first \$ $included] >= 0} {
            continue
        }
        if {[file pathtype $included] ne "absolute"} {
            set included [file join [file dirname $path] $included]
        }
        append text \n [deck_text $included]
    }
    return $text
}

# model, logic, extracted core or schematic, by the bench that prints the figure
proc datasheet::bench_source {bench configuration} {
    variable root
    if {$bench eq "model"} {
        return model
    }
    if {$bench in {bins reset flow}} {
        return logic
    }
    set drawn {}
    foreach cell [dict get $configuration cell] {
        if {[dict exists $cell layout] && [dict get $cell layout] ne ""} {
            lappend drawn [dict get $cell name]
        }
    }
    foreach entry [dict get $configuration bench] {
        if {[dict get $entry name] ne $bench} {
            continue
        }
        if {[dict exists $entry deck]} {
            set text [deck_text [file join $root [dict get $entry deck]]]
            set simulated [lmap cell $drawn {expr {[regexp "\\m$cell\\M" $text] ? $cell : [continue]}}]
            if {[string match *cestot_afe* $text] && "csa_core" in $drawn && "csa_core" ni $simulated} {
                lappend simulated csa_core
            }
        } else {
            set cells [expr {[dict exists $entry cell] ? [dict get $entry cell] : {}}]
            set simulated [lmap cell $drawn {expr {$cell in $cells ? $cell : [continue]}}]
        }
        return [expr {"csa_core" in $simulated ? "extracted core" : "schematic"}]
    }
    return {}
}

# paragraphs wrapped at width, leaving tables, pictures and headings as they are
proc datasheet::wrap {text {width 100}} {
    set paragraphs {}
    foreach paragraph [split [string map [list \n\n \x01] $text] \x01] {
        if {[regexp {^[|!#]} $paragraph]} {
            lappend paragraphs $paragraph
            continue
        }
        set lines {}
        set line ""
        # a code span is one word, so that no command breaks across lines
        foreach word [regexp -all -inline {`[^`]*`\S*|\S+} $paragraph] {
            if {$line ne "" && [string length "$line $word"] > $width} {
                lappend lines $line
                set line $word
            } else {
                set line [expr {$line eq "" ? $word : "$line $word"}]
            }
        }
        lappend paragraphs [join [concat $lines [list $line]] \n]
    }
    return [join $paragraphs \n\n]
}

# the view of a plot's bench, in words for its caption
proc datasheet::view {bench configuration} {
    switch -- [bench_source $bench $configuration] {
        "extracted core" {return "with csa_core extracted from its layout and the other blocks from their schematics"}
        schematic {return "on the schematics"}
        model {return "on the model"}
        default {return "on the logic"}
    }
}

# localparams of the logic that the wake sequence uses
proc datasheet::read_logic {path} {
    if {![file readable $path]} {
        error "logic $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set counts [dict create]
    foreach name {CONFIG_BITS BOOST_CLOCKS PARK_CLOCKS ARM_CLOCKS} {
        if {![regexp "localparam\[^;\]*\\m$name\\s*=\\s*(?:\\d+'d)?(\\d+)\\s*;" $text -> count]} {
            error "$path holds no $name"
        }
        dict set counts $name [scan $count %d]
    }
    return $counts
}

proc datasheet::ordinal {count} {
    set words {first second third fourth fifth sixth}
    if {$count >= 1 && $count <= [llength $words]} {
        return [lindex $words [expr {$count - 1}]]
    }
    return "${count}th"
}

# clock edges after enable is first sampled high, and their times in us
proc datasheet::wake_events {counts} {
    variable synchroniser_depth
    variable clock_mhz
    set first [expr {$synchroniser_depth + 1}]
    set events [list \
        [list "pd falls and boost rises" $first] \
        [list "boost falls" [expr {$first + [dict get $counts BOOST_CLOCKS]}]] \
        [list "park falls, the park switches open" [expr {$first + [dict get $counts PARK_CLOCKS]}]] \
        [list "armed, disc edges counted" [expr {$first + [dict get $counts ARM_CLOCKS]}]]]
    return [lmap event $events {
        lassign $event what edge
        list $what $edge [expr {$edge / $clock_mhz}]
    }]
}

proc datasheet::wake_table {counts} {
    set lines [list "| event | clock edge | time after enable |" "|---|---|---|"]
    foreach event [wake_events $counts] {
        lassign $event what edge time
        lappend lines "| $what | $edge | [format %.2f $time] us |"
    }
    return [join $lines \n]
}

# ports of a subcircuit, with its continuation lines
proc datasheet::ports {path name} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*(?:\\n\\+.*)*)" $text -> list]} {
        error "$path holds no subcircuit $name"
    }
    return [regexp -all -inline {[^\s+]+} [regsub -all {\n\+} $list " "]]
}

# the pins listed in the table under a heading of the manual
proc datasheet::table_pins {text heading} {
    set start [string first "## $heading\n" $text]
    if {$start < 0} {
        error "the manual has no section $heading"
    }
    set pins {}
    set inside 0
    foreach line [split [string range $text $start end] \n] {
        if {[string match "|*" $line]} {
            incr inside
            if {$inside > 2} {
                set cell [string trim [lindex [split $line |] 1]]
                lappend pins {*}[split [string map {", " ,} $cell] ,]
            }
        } elseif {$inside > 0} {
            break
        }
    }
    return $pins
}

proc datasheet::check_pins {manual} {
    variable root
    foreach {name file} {cestot_channel spice/cestot_channel.spice cestot_afe spice/cestot_afe.spice} {
        set ports [lsort [ports [file join $root $file] $name]]
        set listed [lsort [table_pins $manual "Pins of $name"]]
        if {$ports ne $listed} {
            error "the pins of $name in the manual ($listed) are not its ports ($ports)"
        }
    }
}

proc datasheet::corner_text {corner} {
    set text "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    if {[dict exists $corner res]} {
        append text ", resistors and capacitors [dict get $corner res]"
    }
    return $text
}

proc datasheet::kind {spec} {
    if {[dict exists $spec samples]} {
        return mismatch
    }
    if {[dict exists $spec at temp]} {
        return temperature
    }
    return corner
}

# one results table for rows of one kind
proc datasheet::results_table {specs kind values configuration run} {
    set corners [dict get $configuration corner]
    set names [lmap corner $corners {dict get $corner name}]
    set columns {}
    if {$kind eq "temperature"} {
        set temps {}
        foreach spec $specs {
            foreach temp [dict get $spec at temp] {
                if {$temp ni $temps} {
                    lappend temps $temp
                }
            }
        }
        set temps [lsort -real $temps]
        foreach name $names {
            foreach temp $temps {
                lappend columns [list $name $temp "$name $temp C"]
            }
        }
    } else {
        foreach name $names {
            lappend columns [list $name {} $name]
        }
    }
    set header "| row | what it is | limit |"
    if {$kind eq "mismatch"} {
        append header " samples |"
    }
    foreach column $columns {
        append header " [lindex $column 2] |"
    }
    append header " status | source | run |"
    set lines [list $header "|[string repeat ---| [expr {[regexp -all {\|} $header] - 1}]]"]
    foreach spec $specs {
        set row [dict get $spec name]
        set measured [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        set line "| $row | [description $spec] | [limit_text $spec] |"
        if {$kind eq "mismatch"} {
            set samples [dict get $spec samples]
            append line [expr {[dict exists $spec statistic] ? " [dict get $spec statistic] of $samples |" : " worst of $samples |"}]
        }
        set wanted [expected $spec $corners]
        foreach column $columns {
            lassign $column corner temp
            if {[list $corner $temp] ni $wanted} {
                append line " - |"
                continue
            }
            set found [cell $spec $measured $corner $temp]
            append line " [expr {$found eq {} ? {not run} : [lindex $found 1]}] |"
        }
        set status [status $spec $measured $corners]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set source [bench_source $bench $configuration]
        append line " $status | [expr {$source eq {} ? {no bench} : $source}] |"
        append line " [expr {$status eq {not run} ? {none} : $run}] |"
        lappend lines $line
    }
    return [join $lines \n]
}

# the results: a table per origin and kind, then the open rows with their reasons
proc datasheet::results {configuration values reasons run} {
    set sections {}
    foreach {origin title} {signoff/cestot.limits.toml "Specification" signoff/cestot.toml "Project rows"} {
        set specs [lmap spec [dict get $configuration spec] {
            expr {[dict get $spec file] eq $origin ? $spec : [continue]}
        }]
        foreach {kind heading} {corner "at the corners" temperature "at the ends of the temperature range" mismatch "over mismatch"} {
            set chosen [lmap spec $specs {expr {[kind $spec] eq $kind ? $spec : [continue]}}]
            if {$chosen eq ""} {
                continue
            }
            lappend sections "### $title $heading\n\n[results_table $chosen $kind $values $configuration $run]"
        }
    }

    set open {}
    foreach spec [dict get $configuration spec] {
        set row [dict get $spec name]
        set measured [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        set status [status $spec $measured [dict get $configuration corner]]
        if {$status ni {unmet "not run" "partly run"}} {
            continue
        }
        set reason [pending_reason $reasons $row]
        if {$reason eq ""} {
            set reason "no reason is on the pending list"
        }
        lappend open "| $row | $status | $reason |"
    }
    if {$open ne ""} {
        lappend sections "### Open rows\n\nEach row that is unmet or not run is on the pending list of the sign-off\
            configuration, with the reason below.\n\n| row | status | reason |\n|---|---|---|\n[join $open \n]"
    }
    return [join $sections \n\n]
}

# the worst figure of each specification row, for the README
proc datasheet::summary {configuration values run_text tree} {
    set lines [list "| row | limit | worst | where | status | source |" "|---|---|---|---|---|---|"]
    foreach spec [dict get $configuration spec] {
        if {[dict get $spec file] ne "signoff/cestot.limits.toml"} {
            continue
        }
        set row [dict get $spec name]
        set measured [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        set status [status $spec $measured [dict get $configuration corner]]
        set source [bench_source [lindex [split [dict get $spec figure] .] 0] $configuration]
        if {[dict size $measured] == 0} {
            lappend lines "| $row | [limit_text $spec] | not run | | $status | $source |"
            continue
        }
        lassign [worst $spec $measured] where value
        lassign [parse_where $where] corner temp statistic sample
        set place $corner
        if {$temp ne ""} {
            append place " $temp C"
        } elseif {$statistic ne ""} {
            append place ", $statistic of [dict get $spec samples]"
        } elseif {$sample ne ""} {
            append place ", sample $sample"
        }
        lappend lines "| $row | [limit_text $spec] | [number $value] | $place | $status | $source |"
    }
    return "The figures below are the worst of each specification row in $run_text (working tree\
        $tree), simulated in ngspice with the kit's models. The source names the view that the row's\
        bench simulates, and the extracted core is csa_core extracted from its layout beside the\
        schematics of the other blocks. Rows that are unmet or not run stand on the pending list with\
        their reasons. The cestot datasheet gives every corner, the project's own rows, those reasons\
        and the plots.\n\n[join $lines \n]\n\n!\[ToT against charge at tt, ss and ff\](doc/tot_curve.png)\n\nToT\
        against charge at tt, ss and ff, from the tot bench of $run_text, [view tot $configuration].\n\n!\[Amplifier\
        output and disc for a 15 ke- hit\](doc/channel_hit.png)\n\nAmplifier output and disc for the 15 ke- hit\
        of the channel bench at tt, from $run_text, [view channel $configuration]."
}

# the repository files among a run's recorded inputs that differ from the commit, and how many
# were compared; report.json holds a sha256 for each input
proc datasheet::changed_inputs {report commit} {
    variable root
    package require json
    package require sha256
    if {![file readable $report]} {
        error "no report at $report to compare with commit $commit"
    }
    set channel [open $report]
    set inputs [dict get [json::json2dict [read $channel]] inputs]
    close $channel
    set changed {}
    set compared 0
    set seen [dict create]
    dict for {path digest} $inputs {
        set path [file normalize [file join $root $path]]
        if {[string first $root/ $path] != 0} {
            continue
        }
        set path [string range $path [string length $root/] end]
        if {[string match build/* $path] || [dict exists $seen $path]} {
            continue
        }
        dict set seen $path 1
        incr compared
        if {[catch {exec git -C $root cat-file blob $commit:$path} content]} {
            lappend changed $path
            continue
        }
        # exec drops the last newline, which the file's digest counts
        set bytes [encoding convertto utf-8 $content]
        if {[sha2::sha256 -hex $bytes] ne $digest && [sha2::sha256 -hex $bytes\n] ne $digest} {
            lappend changed $path
        }
    }
    if {$compared == 0} {
        error "none of the inputs in $report is a file of commit $commit"
    }
    return [list $changed $compared]
}

# commit and tree state: from git for a run of this tree, from the run's inputs for a given commit
proc datasheet::git_state {commit tree report} {
    variable root
    if {$commit eq ""} {
        set commit [exec git -C $root rev-parse --short HEAD]
        if {$tree eq ""} {
            set changes [exec git -C $root status --porcelain --untracked-files=no]
            set tree [expr {$changes eq "" ? "clean" : "modified"}]
        }
    } elseif {$tree eq ""} {
        lassign [changed_inputs $report $commit] changed compared
        if {$changed eq ""} {
            set tree "clean, the run's $compared recorded inputs match the commit"
        } else {
            set tree "modified, [llength $changed] of the run's $compared recorded inputs differ from the commit"
        }
    }
    if {![regexp {^(clean|modified)} $tree]} {
        error "the working tree is clean or modified, not $tree"
    }
    return [list $commit $tree]
}

proc datasheet::plots {configuration run_text startup} {
    variable root
    set text "The plots are drawn by scripts/plots.tcl (\`make plots\`) with gnuplot.\n\n"
    append text "!\[ToT against charge\](tot_curve.png)\n\n"
    append text "ToT against charge at tt, ss and ff with 0 and 1 nA of leakage, from the tot bench of\
        $run_text, [view tot $configuration].\n\n"
    append text "!\[Output noise spectrum\](noise_spectrum.png)\n\n"
    append text "Noise spectral density at the amplifier output at tt, with 0 and 1 nA of diode leakage, from\
        the noise bench of $run_text, [view noise $configuration]. The ENC is the rms of this spectrum up to 1 GHz over the\
        peak of a 1 ke- hit.\n\n"
    if {$startup ne ""} {
        append text "!\[Start-up curve\](startup_curve.png)\n\n"
        append text "ToT error of a 15 ke- hit against its time after enable at tt with 1 nA of leakage, every\
            point of the 0.5 us grid from arming to 12 us, from $startup, [view startup $configuration]. The\
            startup row bisects the same grid.\n\n"
    }
    append text "!\[The drawn amplifier core, north up\](csa_core_layout.png)\n\n"
    append text "The drawn amplifier core from \`make layout-picture\`, north up, with the routing channel\
        across the middle."
    if {[file exists [file join $root doc pileup.png]]} {
        append text "\n\n!\[Pile-up on the model\](pileup.png)\n\nToT error of the second of two equal hits\
            against their spacing, on the model with the parameters that the model bench fits at tt (\`make\
            pileup\`). The model document gives the table and the run."
    } else {
        append text "\n\nThe pile-up plot of the model (pileup.png) is not drawn yet."
    }
    if {[file exists [file join $root doc tot_curve_model.png]]} {
        append text "\n\n!\[ToT against charge on the model\](tot_curve_model.png)\n\nToT against charge on\
            the model in 0.5 ke- steps at tt, ss and ff with no leakage (\`make model-curve\`)."
    }
    return $text
}

# the first lines of the start-up table: its command, commit and tree
proc datasheet::startup_run {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    set header [gets $channel]
    close $channel
    if {![regexp {^# (.*) on commit (\S+), working tree (clean|modified)$} $header -> command commit tree]} {
        error "$path does not name its run"
    }
    return "`$command` on commit $commit (working tree $tree)"
}

proc datasheet::write {spec_folder output readme commit tree} {
    variable root
    variable configuration
    set values [read_values [file join $spec_folder values.csv]]
    set config [toml::read_with_includes $configuration $root]
    set reasons [read_pending [file join $root signoff pending] [file rootname [file tail $configuration]]]
    set counts [read_logic [file join $root rtl cestot_logic.sv]]
    lassign [git_state $commit $tree [file join [file dirname [file normalize $spec_folder]] report.json]] commit tree

    set channel [open [file join $root scripts datasheet_manual.md]]
    set manual [read $channel]
    close $channel
    check_pins $manual
    variable synchroniser_depth
    set manual [string map [list \
        @CONFIG_BITS@ [dict get $counts CONFIG_BITS] \
        @CONFIG_TOP@ [expr {[dict get $counts CONFIG_BITS] - 1}] \
        @SYNC_EDGE@ [ordinal [expr {$synchroniser_depth + 1}]] \
        @WAKE_TABLE@ [wake_table $counts]] $manual]

    set command "signoff run $configuration"
    set run_text "\`$command\` on commit $commit"
    set startup [startup_run [file join $root doc startup_curve.txt]]
    set corner_lines [list "| corner | process, supply, temperature, passives |" "|---|---|"]
    foreach corner [dict get $config corner] {
        lappend corner_lines "| [dict get $corner name] | [corner_text $corner] |"
    }

    set out [open $output w]
    puts $out "# cestot datasheet

[wrap "This file is generated by scripts/datasheet.tcl (\`make datasheet\`) from scripts/datasheet_manual.md,
the sign-off configuration and the values of $run_text (working tree $tree). Edit those, not this
file."]

$manual
## Results

Every row of the specification and every row that the project adds is listed once, with its
limit and its figure at each corner. All figures come from one run, R1 below, simulated in
ngspice with the kit's models.

| run | command | commit | working tree |
|---|---|---|---|
| R1 | `$command` | $commit | $tree |

[join $corner_lines \n]

The source of a row is the view that its bench simulates. The extracted core is csa_core
extracted from its layout with its wiring capacitance, beside the schematics of the other
blocks. Model rows come from the model bench and logic rows from the logic benches and the
flow. signoff itself labels every row schematic while any block of its bench is a schematic.
A dash marks a corner at which the row is not taken. A row over mismatch gives its statistic, or
the worst of its samples with the sample's number.

[results $config $values $reasons R1]

## Plots

[wrap [plots $config $run_text $startup]]"
    close $out

    if {$readme ne ""} {
        replace_block $readme [wrap [summary $config $values $run_text $tree]]
    }
}

# the README's results sit between two markers, so that the rest of it stays hand-written
proc datasheet::replace_block {path text} {
    set channel [open $path]
    set content [read $channel]
    close $channel
    set begin "<!-- results from scripts/datasheet.tcl -->"
    set end "<!-- end of results -->"
    set first [string first $begin $content]
    set last [string first $end $content]
    if {$first < 0 || $last < $first} {
        error "$path has no results markers"
    }
    set content "[string range $content 0 [expr {$first + [string length $begin] - 1}]]\n$text\n[string range $content $last end]"
    set channel [open $path w]
    puts -nonewline $channel $content
    close $channel
}

proc datasheet::main {arguments} {
    set commit {}
    set tree {}
    set readme {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -commit {set commit $value}
            -tree {set tree $value}
            -readme {set readme $value}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 2} {
        error "usage: datasheet.tcl ?-commit HASH? ?-tree clean|modified? ?-readme README.md? SPEC_FOLDER OUTPUT"
    }
    write {*}$arguments $readme $commit $tree
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

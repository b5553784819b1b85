# Benches with resistor temperature coefficients

namespace eval ::coefficients {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable resistor sky130_fd_pr__res_xhigh_po
    variable sheet sw_sky130_fd_pr__res_xhigh_po_rs
}

# Read a file, refusing a missing one
proc ::coefficients::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file
proc ::coefficients::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Join continuation lines into cards of {line text}
proc ::coefficients::cards {text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lassign [lindex $cards end] first joined
            lset cards end [list $first "$joined [string range $line 1 end]"]
        } else {
            lappend cards [list $number $line]
        }
    }
    return $cards
}

# Split name=value pairs, or return an error for text left over
proc ::coefficients::assignments {text} {
    set pairs {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z_][\w.]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)\s*(.*)$} $rest -> name value rest]} {
            error "unparsed '$rest'"
        }
        lappend pairs [string tolower $name] $value
    }
    return $pairs
}

# Evaluate +-*/ arithmetic of numbers and the names in values
proc ::coefficients::evaluate {text values} {
    set expression ""
    set rest [string trim [string trim [string trim $text] "{}'"]]
    if {$rest eq ""} {
        error "empty expression"
    }
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(.*)$} $rest -> number rest]} {
            append expression "double([format %.17g [scan $number %g]])"
        } elseif {[regexp {^([A-Za-z_]\w*)(.*)$} $rest -> name rest]} {
            set key [string tolower $name]
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "no number for $name in '$text'"
            }
            append expression "double([format %.17g [dict get $values $key]])"
        } elseif {[regexp {^([-+*/()])(.*)$} $rest -> operator rest]} {
            append expression $operator
        } else {
            error "unparsed '$rest' in '$text'"
        }
    }
    if {[catch {expr $expression} result]} {
        error "cannot evaluate '$text'"
    }
    return $result
}

# Read the model files, corner_factor and temperature from the header
proc ::coefficients::header {path} {
    set facts [dict create includes {} params {}]
    foreach card [cards [slurp $path header]] {
        lassign $card number line
        set line [string trim $line]
        if {[regexp -nocase {^\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$} $line -> double single bare]} {
            dict lappend facts includes [list $number "$double$single$bare"]
        } elseif {[regexp -nocase {^\.inc} $line]} {
            error "$path:$number: unparsed include '$line'"
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $line -> text]} {
            if {[catch {assignments $text} pairs]} {
                error "$path:$number: $pairs"
            }
            dict set facts params [dict merge [dict get $facts params] $pairs]
        } elseif {[regexp -nocase {^\.temp\M} $line]} {
            if {![regexp -nocase {^\.temp\s+(\S+)\s*$} $line -> temperature] || ![string is double -strict $temperature]} {
                error "$path:$number: unparsed temperature '$line'"
            }
            dict set facts temp $temperature
        }
    }

    # Find the resistor models and the res corner's parameters
    foreach {key pattern name} {models {^models_resistors\.spice$} models_resistors.spice parameters {^parameters_res_\w+\.spice$} parameters_res_*.spice} {
        set paths {}
        foreach include [dict get $facts includes] {
            if {[regexp $pattern [file tail [lindex $include 1]]]} {
                lappend paths [lindex $include 1]
            }
        }
        set paths [lsort -unique $paths]
        if {[llength $paths] != 1} {
            error "$path: includes [llength $paths] files named $name, not one"
        }
        dict set facts $key [lindex $paths 0]
    }
    if {![dict exists $facts params corner_factor]} {
        error "$path: sets no .param corner_factor"
    }
    if {![dict exists $facts temp]} {
        error "$path: sets no .temp"
    }
    return $facts
}

# Read tc1, tc2, tnom and the length offset of the body from the kit
proc ::coefficients::kit {path} {
    variable resistor
    set inside 0
    set found [dict create]
    set model ""
    set models {}
    foreach card [cards [slurp $path "kit models"]] {
        lassign $card number line
        set line [string trim $line]
        if {!$inside} {
            set inside [regexp -nocase "^\\.subckt\\s+$resistor\\s" $line]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} break
        if {[regexp -nocase {\mleff\s*=} $line]} {
            if {![regexp -nocase {\mleff\s*=\s*\{\s*l\s*-\s*((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*\}} $line -> offset]} {
                error "$path:$number: unparsed effective length"
            }
            dict set found offset $offset
        } elseif {[regexp -nocase {^rbody\s} $line]} {
            if {![regexp -nocase {^rbody\s+\S+\s+\S+\s+([A-Za-z_]\w*)\s+r\s*=} $line -> model]} {
                error "$path:$number: unparsed body resistor"
            }
            set model [string tolower $model]
        } elseif {[regexp -nocase {^\.model\s+([A-Za-z_]\w*)\s+r\s+(.*)$} $line -> name text]} {
            if {[catch {assignments $text} pairs]} {
                error "$path:$number: $pairs"
            }
            dict set models [string tolower $name] [list $number $pairs]
        }
    }
    if {!$inside} {
        error "$path: no subckt $resistor"
    }
    if {![dict exists $found offset]} {
        error "$path: no effective length in subckt $resistor"
    }
    if {$model eq "" || ![dict exists $models $model]} {
        error "$path: no model of the body of subckt $resistor"
    }
    lassign [dict get $models $model] number pairs
    foreach name {tc1 tc2 tnom} {
        if {![dict exists $pairs $name]} {
            error "$path:$number: model $model sets no $name"
        }
        dict set found $name [dict get $pairs $name]
    }
    dict set found line $number
    dict set found source $path
    return $found
}

# Read the sheet resistance of the body at this corner
proc ::coefficients::sheet {path params} {
    variable sheet
    set number 0
    foreach line [split [slurp $path "kit parameters"] \n] {
        incr number
        if {![regexp -nocase "^\\.param\\s+$sheet\\s*=\\s*(.*)\$" [string trim $line] -> text]} continue
        if {![regexp {^(\{[^{}]*\})\s*(.*)$} $text -> nominal spread]} {
            error "$path:$number: unparsed $sheet"
        }
        if {[catch {evaluate $nominal $params} rs]} {
            error "$path:$number: $rs"
        }

        # Refuse a process sample, whose rs this script cannot draw
        if {$spread ne ""} {
            if {![regexp -nocase {^\+\s*process_mc_factor\s*\*\s*mc_pr_switch\s*\*\s*\w+\([^()]*\)$} $spread]} {
                error "$path:$number: unparsed spread of $sheet"
            }
            if {![dict exists $params mc_pr_switch] || [catch {evaluate [dict get $params mc_pr_switch] {}} switch] || $switch != 0} {
                error "$path:$number: rs spreads with MC_PR_SWITCH, which the header does not hold at 0"
            }
        }
        if {$rs <= 0} {
            error "$path:$number: rs of $rs"
        }
        return $rs
    }
    error "$path: no .param $sheet"
}

# Return the factor on the body resistance at this temperature
proc ::coefficients::factor {kit rs temperature} {
    variable sheet
    set values [dict create [string tolower $sheet] $rs]
    set where "[dict get $kit source]:[dict get $kit line]"
    foreach name {tc1 tc2 tnom} {
        if {[catch {evaluate [dict get $kit $name] $values} value]} {
            error "$where: $value"
        }
        set coefficient($name) $value
    }
    set delta [expr {$temperature - $coefficient(tnom)}]
    return [expr {1 + $coefficient(tc1) * $delta + $coefficient(tc2) * $delta * $delta}]
}

# Scale the l of every res_xhigh_po instance, returning the text and the changes
proc ::coefficients::scale {text path offset factor} {
    variable resistor
    set lines {}
    set changes {}
    foreach card [cards $text] {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set cell ""
        if {[regexp -nocase {^x} [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                set cell $word
            }
        }
        if {![regexp -nocase "^${resistor}(_\\w+)?\$" $cell]} {
            lappend lines $line
            continue
        }
        set found [regexp -all -nocase -inline {(?:^|\s)l\s*=\s*(\S+)} $line]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]] || [lindex $found 1] <= $offset} {
            error "$path:$number: [lindex $words 0] has no readable l"
        }
        set length [lindex $found 1]
        set scaled [format %.6f [expr {($length - $offset) * $factor + $offset}]]
        regsub -nocase {((?:^|\s)l\s*=\s*)\S+} $line "\\1$scaled" line
        lappend lines $line
        lappend changes [list [lindex $words 0] $cell $length $scaled]
    }
    if {[llength $changes] == 0} {
        error "$path: no instance of a $resistor subcircuit"
    }
    return [list [join $lines \n] $changes]
}

# Take the testbench's body without its title, its own ldo and its .end
proc ::coefficients::body {path header_params} {
    set lines {}
    set state before
    foreach card [lrange [cards [slurp $path "bench deck"]] 1 end] {
        lassign $card number line
        set trimmed [string trim $line]
        if {$state eq "inside"} {
            if {[regexp -nocase {^\.ends\M} $trimmed]} {
                set state after
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+ldo\M} $trimmed]} {
            if {$state ne "before"} {
                error "$path:$number: a second subckt ldo"
            }
            set state inside
            continue
        }
        if {[regexp -nocase {^\.end\s*$} $trimmed]} continue
        if {[regexp -nocase {^\.param\s+(.*)$} $trimmed -> text]} {
            if {[catch {assignments $text} pairs]} {
                error "$path:$number: $pairs"
            }
            set line [parameters $path:$number $pairs $header_params]
            if {$line eq ""} continue
        }
        lappend lines $line
    }
    if {$state eq "before"} {
        error "$path: no subckt ldo to replace"
    }
    if {$state eq "inside"} {
        error "$path: subckt ldo has no .ends"
    }
    return [join $lines \n]
}

# Rewrite a .param line of the bench so that the corner's values win
proc ::coefficients::parameters {where pairs header_params} {
    set kept {}
    foreach {name value} $pairs {
        set variable SIGNOFF_[string toupper $name]
        set told [info exists ::env($variable)]

        # Leave out a name that the header sets, since ngspice loses a parameter defined after any name defined twice
        if {[dict exists $header_params $name]} {
            set header_value [dict get $header_params $name]
            if {$told && $::env($variable) ne $header_value} {
                error "$where: $variable is $::env($variable), the header sets $name=$header_value"
            }
            continue
        }
        if {$told} {
            set value $::env($variable)
        }
        lappend kept "$name=$value"
    }
    if {[llength $kept] == 0} {
        return ""
    }
    return ".param [join $kept]"
}

# Read the ngspice start-up lines of the sign-off configuration
proc ::coefficients::init_lines {} {
    variable root
    source [file join $root lib toml.tcl]
    set path [file join $root signoff ldo.toml]
    set configuration [::cumsize::toml::read $path]
    if {![dict exists $configuration spice init] || [llength [dict get $configuration spice init]] == 0} {
        error "$path: no \[spice\] init"
    }
    set lines [dict get $configuration spice init]
    if {[lsearch -regexp $lines {^set\s+ngbehavior\s*=\s*hsa$}] < 0} {
        error "$path: \[spice\] init does not set ngbehavior=hsa, the kit's compatibility mode"
    }
    return $lines
}

# Run ngspice in the folder and return the figures it printed
proc ::coefficients::simulate {folder deck log temperature} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        set last ""
        catch {set last [lindex [split [string trim [slurp [file join $folder $log] "ngspice log"]] \n] end]}
        error "ngspice failed on $deck, see [file join $folder $log]: [expr {$last eq "" ? $message : $last}]"
    }
    set text [slurp [file join $folder $log] "ngspice log"]
    set pattern {^\s*(error|fatal)\M|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid|undefined parameter|unknown parameter|unable to open|too (few|many) parameters|unknown subckt|could not find}
    set errors [lsearch -all -inline -nocase -regexp [split $text \n] $pattern]
    if {[llength $errors] > 0} {
        error "ngspice printed an error on $deck: [string trim [lindex $errors 0]]"
    }

    # Collect the figures, refusing one that is not a finite number
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "ngspice printed $name as '$value' on $deck"
        }
        lappend figures $name $value
    }
    if {[llength $figures] == 0} {
        error "ngspice printed no figure on $deck, see [file join $folder $log]"
    }
    if {![regexp -line {Compatibility modes selected: hs a} $text]} {
        error "ngspice ran $deck without the kit's compatibility mode hsa"
    }
    set temperatures [lsort -unique -real [lmap {all value} [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $text] {set value}]]
    if {[llength $temperatures] != 1 || abs([lindex $temperatures 0] - $temperature) > 0.01} {
        error "ngspice ran $deck at '$temperatures' C, not $temperature C"
    }
    return $figures
}

# Scale a netlist's bodies for a corner, returning the text, the changes, rs and the factor
proc ::coefficients::apply {text path models parameters params temperature} {
    set kit [kit $models]
    set rs [sheet $parameters $params]
    set factor [factor $kit $rs $temperature]
    lassign [scale $text $path [dict get $kit offset] $factor] scaled changes
    return [list $scaled $changes $rs $factor]
}

# Run one bench at the corner in the environment
proc ::coefficients::run {bench deck} {
    variable resistor
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set temperature $::env(SIGNOFF_TEMP)
    if {![string is double -strict $temperature] || [regexp -nocase {nan|inf} $temperature]} {
        error "SIGNOFF_TEMP is not a number: '$temperature'"
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $folder]} {
        error "SIGNOFF_DIR $folder: no such folder"
    }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "this corner"}]

    # Read the header and the kit
    set header_path [file normalize $::env(SIGNOFF_HEADER)]
    set header [header $header_path]
    if {abs([dict get $header temp] - $temperature) > 1e-9} {
        error "$header_path: .temp [dict get $header temp], but SIGNOFF_TEMP is $temperature"
    }
    set netlist_path [file normalize $::env(SIGNOFF_NETLIST)]
    lassign [apply [slurp $netlist_path netlist] $netlist_path [dict get $header models] \
        [dict get $header parameters] [dict get $header params] $temperature] scaled changes rs factor
    puts "coefficients: $bench at $corner, $temperature C, rs $rs ohm/sq from [file tail [dict get $header parameters]], body factor [format %.5f $factor]"

    # Report the scaled resistors of the netlist
    foreach change $changes {
        lassign $change instance cell length new
        puts "coefficients: $instance $cell l $length to $new, f [format %.5f $factor]"
    }
    set scaled_path [file join $folder coefficients.cells.spice]
    spill $scaled_path $scaled\n

    # Write the deck and the start-up file
    set body [body $deck [dict get $header params]]
    set deck_path [file join $folder $bench.coefficients.spice]
    spill $deck_path "* $bench at $corner with the $resistor bodies scaled to their temperature coefficients
.include \"$header_path\"
.include \"$scaled_path\"
$body
.end
"
    spill [file join $folder .spiceinit] [join [init_lines] \n]\n

    # Run ngspice and print its figures
    set figures [simulate $folder [file tail $deck_path] $bench.coefficients.log $temperature]
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh blocks/ldo/benches/coefficients.tcl BENCH ?DECK?"
        exit 2
    }
    set bench [lindex $::argv 0]
    set deck [expr {[llength $::argv] == 2 ? [lindex $::argv 1] : [file join $::coefficients::root build ldo benches $bench.spice]}]
    if {[catch {::coefficients::run $bench [file normalize $deck]} message]} {
        puts stderr "coefficients: $message"
        exit 1
    }
}

# TOML reader

# The subset read here is what the sign-off files use: comments, bare and
# quoted keys, strings, numbers, booleans, arrays, inline tables, [table] and
# [[array of tables]]. Anything else is refused with its line number, because a
# limit read wrongly is worse than none.

namespace eval ::cumsize::toml {
    namespace export parse read
}

# Read a TOML file into a dict
proc ::cumsize::toml::read {path} {
    if {![file readable $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {parse $text} result]} {
        error "$path:$result"
    }
    return $result
}

# Parse TOML text; errors start with the line number
proc ::cumsize::toml::parse {text} {
    variable source $text
    variable position 0
    variable length [string length $text]

    set document [dict create]
    set path {}
    set kind root
    set defined {}

    while {1} {
        skip_blank_lines
        if {$position >= $length} break
        set char [string index $source $position]

        # table headers
        if {$char eq "\["} {
            if {[string index $source [expr {$position + 1}]] eq "\["} {
                incr position 2
                set path [read_header_path]
                expect "\]\]"
                set kind array
                set existing {}
                if {[dict exists $document {*}$path]} {
                    if {[join $path .] in $defined} {
                        fail "\[\[[join $path .]\]\] was already defined as a table"
                    }
                    set existing [dict get $document {*}$path]
                }
                lappend existing [dict create]
                dict set document {*}$path $existing
            } else {
                incr position
                set path [read_header_path]
                expect "\]"
                set kind table
                if {[join $path .] in $defined || [dict exists $document {*}$path]} {
                    fail "table \[[join $path .]\] is defined twice"
                }
                lappend defined [join $path .]
                dict set document {*}$path [dict create]
            }
            end_of_line
            continue
        }

        # key and value
        set start $position
        set key [read_key]
        skip_space
        expect =
        skip_space
        set value [read_value]
        end_of_line
        switch -- $kind {
            root {
                if {[dict exists $document $key]} {
                    fail "key $key is defined twice" $start
                }
                dict set document $key $value
            }
            table {
                if {[dict exists $document {*}$path $key]} {
                    fail "key $key is defined twice in \[[join $path .]\]" $start
                }
                dict set document {*}$path $key $value
            }
            array {
                set entries [dict get $document {*}$path]
                set last [lindex $entries end]
                if {[dict exists $last $key]} {
                    fail "key $key is defined twice in \[\[[join $path .]\]\]" $start
                }
                dict set last $key $value
                lset entries end $last
                dict set document {*}$path $entries
            }
        }
    }
    return $document
}

# Raise an error naming the current line
proc ::cumsize::toml::fail {message {at ""}} {
    variable source
    variable position
    if {$at eq ""} {
        set at $position
    }
    set line [expr {[regexp -all {\n} [string range $source 0 [expr {$at - 1}]]] + 1}]
    error "$line: $message"
}

proc ::cumsize::toml::skip_space {} {
    variable source
    variable position
    variable length
    while {$position < $length && [string index $source $position] in {" " "\t"}} {
        incr position
    }
}

# Skip blanks, comments and newlines
proc ::cumsize::toml::skip_blank_lines {} {
    variable source
    variable position
    variable length
    while {$position < $length} {
        set char [string index $source $position]
        if {$char in {" " "\t" "\n" "\r"}} {
            incr position
        } elseif {$char eq "#"} {
            skip_comment
        } else {
            break
        }
    }
}

proc ::cumsize::toml::skip_comment {} {
    variable source
    variable position
    variable length
    set end [string first \n $source $position]
    set position [expr {$end < 0 ? $length : $end}]
}

# Require that only a comment follows on this line
proc ::cumsize::toml::end_of_line {} {
    variable source
    variable position
    variable length
    skip_space
    if {$position >= $length} return
    set char [string index $source $position]
    if {$char eq "#"} {
        skip_comment
        return
    }
    if {$char eq "\r"} {incr position; set char [string index $source $position]}
    if {$char ne "\n"} {
        fail "unexpected text '[string range $source $position [expr {$position + 15}]]' after a value"
    }
    incr position
}

proc ::cumsize::toml::expect {token} {
    variable source
    variable position
    set size [string length $token]
    if {[string range $source $position [expr {$position + $size - 1}]] ne $token} {
        fail "expected '$token' at '[string range $source $position [expr {$position + 15}]]'"
    }
    incr position $size
}

# Read a bare or quoted key; dotted keys are refused
proc ::cumsize::toml::read_key {} {
    variable source
    variable position
    set char [string index $source $position]
    if {$char eq "\""} {
        set key [read_basic_string]
    } elseif {$char eq "'"} {
        set key [read_literal_string]
    } elseif {[regexp -start $position -- {\A[A-Za-z0-9_-]+} $source match]} {
        set key $match
        incr position [string length $match]
    } else {
        fail "expected a key at '[string range $source $position [expr {$position + 15}]]'"
    }
    skip_space
    if {[string index $source $position] eq "."} {
        fail "dotted key $key.* is not supported"
    }
    return $key
}

proc ::cumsize::toml::read_header_path {} {
    variable source
    variable position
    set path {}
    while {1} {
        skip_space
        if {![regexp -start $position -- {\A[A-Za-z0-9_-]+} $source match]} {
            fail "expected a table name at '[string range $source $position [expr {$position + 15}]]'"
        }
        lappend path $match
        incr position [string length $match]
        skip_space
        if {[string index $source $position] ne "."} break
        incr position
    }
    return $path
}

proc ::cumsize::toml::read_value {} {
    variable source
    variable position
    set char [string index $source $position]
    switch -- $char {
        "\"" {
            if {[string range $source $position [expr {$position + 2}]] eq "\"\"\""} {
                fail "multi-line strings are not supported"
            }
            return [read_basic_string]
        }
        "'" {
            if {[string range $source $position [expr {$position + 2}]] eq "'''"} {
                fail "multi-line strings are not supported"
            }
            return [read_literal_string]
        }
        "\[" {return [read_array]}
        "\{" {return [read_inline_table]}
    }
    if {[regexp -start $position -- {\A(true|false)(?![A-Za-z0-9_])} $source match]} {
        incr position [string length $match]
        return [expr {$match eq "true"}]
    }
    set number {\A[+-]?(0|[1-9](_?[0-9])*)(\.[0-9](_?[0-9])*)?([eE][+-]?[0-9](_?[0-9])*)?(?![A-Za-z0-9_.:-])}
    if {[regexp -start $position -- $number $source match]} {
        incr position [string length $match]
        set value [string map {_ ""} $match]
        return [expr {[string is entier -strict $value] ? $value : double($value)}]
    }
    fail "cannot read a value at '[string range $source $position [expr {$position + 15}]]'"
}

proc ::cumsize::toml::read_basic_string {} {
    variable source
    variable position
    variable length
    incr position
    set value ""
    while {1} {
        if {$position >= $length} {
            fail "string is not closed"
        }
        set char [string index $source $position]
        if {$char eq "\n"} {
            fail "string is not closed on its line"
        }
        if {$char eq "\""} {
            incr position
            return $value
        }
        if {$char eq "\\"} {
            set next [string index $source [expr {$position + 1}]]
            switch -- $next {
                "\"" {append value "\""}
                "\\" {append value "\\"}
                n {append value \n}
                t {append value \t}
                default {fail "escape \\$next is not supported"}
            }
            incr position 2
            continue
        }
        append value $char
        incr position
    }
}

proc ::cumsize::toml::read_literal_string {} {
    variable source
    variable position
    incr position
    set end [string first ' $source $position]
    set newline [string first \n $source $position]
    if {$end < 0 || ($newline >= 0 && $newline < $end)} {
        fail "string is not closed on its line"
    }
    set value [string range $source $position [expr {$end - 1}]]
    set position [expr {$end + 1}]
    return $value
}

# Read an array, which may span lines and end with a comma
proc ::cumsize::toml::read_array {} {
    variable source
    variable position
    incr position
    set items {}
    while {1} {
        skip_blank_lines
        if {[string index $source $position] eq "\]"} {
            incr position
            return $items
        }
        lappend items [read_value]
        skip_blank_lines
        set char [string index $source $position]
        if {$char eq ","} {
            incr position
        } elseif {$char ne "\]"} {
            fail "expected ',' or '\]' in an array"
        }
    }
}

# Read an inline table, which stays on one line
proc ::cumsize::toml::read_inline_table {} {
    variable source
    variable position
    incr position
    set table [dict create]
    skip_space
    if {[string index $source $position] eq "\}"} {
        incr position
        return $table
    }
    while {1} {
        skip_space
        set key [read_key]
        skip_space
        expect =
        skip_space
        if {[dict exists $table $key]} {
            fail "key $key is defined twice in an inline table"
        }
        dict set table $key [read_value]
        skip_space
        set char [string index $source $position]
        if {$char eq ","} {
            incr position
        } elseif {$char eq "\}"} {
            incr position
            return $table
        } else {
            fail "expected ',' or '\}' in an inline table"
        }
    }
}

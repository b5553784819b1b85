# TOML reader tests

source [file join $::cumsize_root lib toml.tcl]
source [file join $::cumsize_root lib limits.tcl]
set limits [file join $::cumsize_root signoff ldo.limits.toml]

test toml-values {strings, numbers, booleans, arrays and inline tables are read} -body {
    cumsize::toml::parse {# title
name = "ldo" # trailing comment
quoted = 'a "b"'
count = 30
level = -1.5e-3
flag = true
list = ["ss_hot",
        "ss_cold",]
at = {iload = ["50u", "1m"], cload = "10p"}
}
} -result {name ldo quoted {a "b"} count 30 level -0.0015 flag 1 list {ss_hot ss_cold} at {iload {50u 1m} cload 10p}}

test toml-tables {tables and arrays of tables are read in order} -body {
    cumsize::toml::parse {[library]
cells = ["a"]
[[corner]]
name = "tt"
[[corner]]
name = "ss"
}
} -result {library {cells a} corner {{name tt} {name ss}}}

test toml-limits {the locked limits give seven corners and every row} -body {
    set document [cumsize::toml::read $limits]
    list [llength [dict get $document corner]] [llength [dict get $document spec]] \
        [dict get [lindex [dict get $document corner] 2] temp]
} -result {7 15 -40}

test toml-missing {a missing file is refused} -body {
    cumsize::toml::read /nonexistent/limits.toml
} -returnCodes error -result {/nonexistent/limits.toml: file not found}

test toml-duplicate-key {a key given twice is refused} -body {
    cumsize::toml::parse "max = 1\nmax = 2\n"
} -returnCodes error -result {2: key max is defined twice}

test toml-duplicate-in-entry {a key given twice in one array entry is refused} -body {
    cumsize::toml::parse "\[\[spec\]\]\nmax = 1\nmax = 2\n"
} -returnCodes error -result {3: key max is defined twice in [[spec]]}

test toml-table-twice {a table defined twice is refused} -body {
    cumsize::toml::parse "\[vars\]\na = 1\n\[vars\]\nb = 2\n"
} -returnCodes error -result {3: table [vars] is defined twice}

test toml-table-then-array {an array of tables named like a table is refused} -body {
    cumsize::toml::parse "\[spec\]\na = 1\n\[\[spec\]\]\n"
} -returnCodes error -result {3: [[spec]] was already defined as a table}

test toml-open-string {a string left open is refused} -body {
    cumsize::toml::parse "name = \"ldo\nnext = 1\n"
} -returnCodes error -result {1: string is not closed on its line}

test toml-date {a value of a kind not read here is refused} -body {
    cumsize::toml::parse "when = 2026-12-24\n"
} -returnCodes error -match glob -result {1: cannot read a value at '2026-12-24*}

test toml-unit-suffix {a number with a unit glued to it is refused} -body {
    cumsize::toml::parse "max = 10uA\n"
} -returnCodes error -match glob -result {1: cannot read a value at '10uA*}

test toml-dotted {a dotted key is refused} -body {
    cumsize::toml::parse "spice.init = 1\n"
} -returnCodes error -result {1: dotted key spice.* is not supported}

test toml-trailing {text after a value is refused} -body {
    cumsize::toml::parse "max = 10 20\n"
} -returnCodes error -match glob -result {1: unexpected text '20*' after a value}

test toml-no-equals {a line without '=' is refused} -body {
    cumsize::toml::parse "\nmax 10\n"
} -returnCodes error -match glob -result {2: expected '=' at '10*}

test toml-open-array {an array left open is refused} -body {
    cumsize::toml::parse "list = \[1, 2\n"
} -returnCodes error -result {2: expected ',' or ']' in an array}

test toml-multiline {a multi-line string is refused} -body {
    cumsize::toml::parse "text = \"\"\"\nabc\n\"\"\"\n"
} -returnCodes error -result {1: multi-line strings are not supported}

test limits-corner-garbled {a corner with a temperature that is not a number is refused} -body {
    set path [file join $::cumsize_root build tests toml.limits.toml]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"cold\"\nprocess = \"ss\"\nvdd = 1.4\ntemp = \"cold\""
    close $channel
    cumsize::limits::corners $path
} -returnCodes error -match glob -result {*toml.limits.toml: corner cold has temp 'cold', not a number}

test limits-corner-process {a corner with a process that the kit lacks is refused} -body {
    set path [file join $::cumsize_root build tests toml.limits.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"odd\"\nprocess = \"nokit\"\nvdd = 1.4\ntemp = 27"
    close $channel
    cumsize::limits::corners $path
} -returnCodes error -match glob -result {*corner odd has an unknown process 'nokit'}

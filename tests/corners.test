# Corner table tests

source [file join $::cumsize_root lib cumsize.tcl]
set cases [file join $::cumsize_root tests cases corners]
set limits_path [file join $::cumsize_root signoff ldo.limits.toml]
set limits [cumsize::toml::read $limits_path]

test corners-worst {the least phase margin and the greatest IQ are picked at each corner} -body {
    cumsize::corners::worst [cumsize::corners::read_values [file join $cases values.csv]] $limits
} -result {pm {tt 52.1 ss_cold 61.0} iq {tt 3.2 ss_cold 1.5}}

test corners-orders {the same worst values come from the rows in the other order} -body {
    set one [cumsize::corners::worst [cumsize::corners::read_values [file join $cases values.csv]] $limits]
    set two [cumsize::corners::worst [cumsize::corners::read_values [file join $cases reversed.csv]] $limits]
    list [dict get $one pm tt] [dict get $two pm tt] [dict get $one iq tt] [dict get $two iq tt]
} -result {52.1 52.1 3.2 3.2}

test corners-table {the table has a line a row and a column a corner, with a dash where nothing ran} -body {
    set text [cumsize::corners::table [file join $cases values.csv] $limits_path]
    puts $text
    list [regexp {\| pm \| at least 45 deg \| 52.1 \| - \| 61 \|} $text] [regexp {\| iq \| at most 10 uA \| 3.2 \| - \| 1.5 \|} $text]
} -result {1 1}

test corners-extra {a corner that the limits lack gets a column after theirs} -body {
    set path [file join $::cumsize_root build tests corners.csv]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist\npm,tt cload=10p iload=50u,80.5,deg,schematic\npm,sf_hot_1v8 cload=10p iload=50u,70.0,deg,schematic"
    close $channel
    set text [cumsize::corners::table $path $limits_path]
    list [regexp {\| fs_cold \| sf_hot_1v8 \|} $text] [regexp {\| pm \| at least 45 deg \| 80.5 \|( - \|){6} 70 \|} $text]
} -result {1 1}

test corners-missing {a missing values file is refused} -body {
    cumsize::corners::read_values [file join $cases nothing.csv]
} -returnCodes error -match glob -result {*nothing.csv: missing*}

test corners-header {a file with another header is refused} -body {
    cumsize::corners::read_values [file join $cases header.csv]
} -returnCodes error -match glob -result {*header.csv: header 'row;where;value' is not row,where,value,unit,netlist}

test corners-word {a value that is not a number is refused} -body {
    cumsize::corners::read_values [file join $cases word.csv]
} -returnCodes error -match glob -result {*word.csv:2: value 'eighty' is not a number}

test corners-short {a line with a field missing is refused} -body {
    cumsize::corners::read_values [file join $cases short.csv]
} -returnCodes error -match glob -result {*short.csv:2: line * has 4 fields, not 5}

test corners-unknown {a row that the limits do not hold is refused} -body {
    cumsize::corners::worst [cumsize::corners::read_values [file join $cases unknown.csv]] $limits
} -returnCodes error -result {row 'nokit_row' is not in the limits}

test corners-project {the project's own rows follow the limits' rows, each by the sense of its own limit, the greater IQ first and the lesser margin last} -body {
    set text [cumsize::corners::table [file join $cases project.csv] $limits_path [file join $cases config.toml]]
    puts $text
    list [regexp {\| iq \| at most 10 uA \| 3.2 \|} $text] [regexp {\| iq_tc \| at most 10 uA \| 3.7 \| - \| - \| 8.1 \|} $text] \
        [regexp {\| pm_tc \| at least 45 deg \| - \| - \| - \| 63.9 \|} $text] [regexp {iq \|.*\n.*iq_tc \|.*\n.*pm_tc \|} $text]
} -result {1 1 1 1}

test corners-project-missing {a project row without the configuration that holds it is refused} -body {
    cumsize::corners::table [file join $cases project.csv] $limits_path
} -returnCodes error -result {row 'iq_tc' is not in the limits}

test corners-layout {a figure of the whole layout goes in a column of its own} -body {
    set path [file join $::cumsize_root build tests corners_area.csv]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist\narea,the bounding box of ldo,27980.0,um2,layout\npm,tt cload=10p iload=50u,80.5,deg,layout"
    close $channel
    set text [cumsize::corners::table $path $limits_path]
    list [regexp {\| layout \|$} [lindex [split $text \n] 0]] [regexp {\| area \| at most 30000 um2 \| - \|.* 27980(\.0)? \|} $text]
} -result {1 1}

# Schematic reader tests

source [file join $::cumsize_root lib schematic.tcl]
set cases [file join $::cumsize_root tests cases schematic]

test schematic-read {a good schematic gives its instances and sizes} -body {
    set path [file join $cases good.sch]
    list [lsort [dict keys [cumsize::schematic::instances $path]]] \
        [cumsize::schematic::size $path M1 W] [cumsize::schematic::size $path M1 L] \
        [cumsize::schematic::count $path M1 nf] [cumsize::schematic::property $path M1 note]
} -result {{M1 p1} 2 0.5 2 {two words}}

test schematic-missing-file {a missing schematic is refused} -body {
    cumsize::schematic::instances [file join $cases nothing.sch]
} -returnCodes error -match glob -result {*nothing.sch: schematic not found}

test schematic-cut {a record cut off at the end of the file is refused} -body {
    cumsize::schematic::instances [file join $cases cut.sch]
} -returnCodes error -match glob -result {*cut.sch:7: instance record is cut off}

test schematic-quote {an unclosed quote is refused} -body {
    cumsize::schematic::instances [file join $cases quote.sch]
} -returnCodes error -match glob -result {*quote.sch:1: property lab has an unclosed quote}

test schematic-short {a record with a field missing is refused} -body {
    cumsize::schematic::instances [file join $cases short.sch]
} -returnCodes error -match glob -result {*short.sch:1: instance record cannot be parsed}

test schematic-duplicate {an instance name used twice is refused} -body {
    cumsize::schematic::instances [file join $cases duplicate.sch]
} -returnCodes error -match glob -result {*duplicate.sch:2: instance name p1 is used twice}

test schematic-noname {an instance without a name is refused} -body {
    cumsize::schematic::instances [file join $cases noname.sch]
} -returnCodes error -match glob -result {*noname.sch:1: instance of devices/iopin.sym has no name}

test schematic-no-instance {a missing instance is named} -body {
    cumsize::schematic::size [file join $cases good.sch] M9 W
} -returnCodes error -match glob -result {*good.sch: no instance M9}

test schematic-no-property {a missing property is named with its instance} -body {
    cumsize::schematic::size [file join $cases good.sch] M1 Wx
} -returnCodes error -match glob -result {*good.sch: instance M1 has no property Wx}

test schematic-not-number {a size that is not a number is refused} -body {
    cumsize::schematic::size [file join $cases good.sch] M1 bad
} -returnCodes error -match glob -result {*instance M1 property bad is 'abc', not a positive number}

test schematic-zero {a zero size is refused} -body {
    cumsize::schematic::size [file join $cases good.sch] M1 zero
} -returnCodes error -match glob -result {*instance M1 property zero is '0', not a positive number}

test schematic-negative {a negative size is refused} -body {
    cumsize::schematic::size [file join $cases good.sch] M1 negative
} -returnCodes error -match glob -result {*instance M1 property negative is '-1', not a positive number}

test schematic-fraction-count {a finger count that is not whole is refused} -body {
    cumsize::schematic::count [file join $cases good.sch] M1 half
} -returnCodes error -match glob -result {*instance M1 property half is '2.5', not a positive whole number}

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project characterise capacitors.tcl]

set program [file join $project characterise capacitors.tcl]
set project_sizes [file join $project sizing sizes.tcl]
set array [cell::capacitor_array [sizes::read $project_sizes]]
set measured [file join $project build capacitance capacitor_array capacitance.txt]

# A result of the array's ports in which every pair couples by 0.5 fF and each plate pair and each net
# to VSS by the given value.
proc array_result {values} {
    set ports [dict get $::array ports]
    set result [dict create coupling {} substrate {} total {}]
    foreach one $ports {
        dict set result substrate $one 0.0
        dict set result total $one 0.0
        foreach two [lrange $ports [expr {[lsearch $ports $one] + 1}] end] {
            dict set result coupling $one $two 0.5
        }
    }
    foreach {one two value} $values {
        if {[dict exists $result coupling $one $two]} {
            dict set result coupling $one $two $value
        } else {
            dict set result coupling $two $one $value
        }
    }
    return $result
}

# Writes a result as capacitance.txt would hold it and returns the path.
proc write_result {name result} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel [capacitance::text [dict get $::array ports] $result]
    close $channel
    return $path
}

set unequal {X1 F1 610.0 SUMP OUTP 600.0 X2 F2 590.0 SUMN OUTN 605.0 SUMP INP 620.0 SUMN INN 615.0
    SUMP VSS 70.0 OUTP VSS 64.0}

# CAPACITORS AND RATIOS
test capacitors-1.1 {each capacitor is the coupling of its two plates} -body {
    set values [capacitors::values $array [array_result $unequal]]
    lmap name {C1P CFP C1N CFN CINP CINN} {dict get $values $name value}
} -result {610.0 600.0 590.0 605.0 620.0 615.0}

test capacitors-1.2 {ratios of unequal capacitors in both orders} -body {
    set values [capacitors::values $array [array_result $unequal]]
    lmap {request ratio} [capacitors::ratios $values {C1P/CFP CFP/C1P C1N/CFN CFN/C1N}] {format %.5f $ratio}
} -result {1.01667 0.98361 0.97521 1.02542}

test capacitors-1.3 {the program writes the report from a result file} -body {
    set path [write_result unequal.txt [array_result $unequal]]
    set report [file join [temporaryDirectory] report.txt]
    exec tclsh $program capacitor_array $project_sizes $path $report C1P/CFP C1N/CFN
    set channel [open $report r]
    set text [read $channel]
    close $channel
    list [regexp -line {^CFP +SUMP +OUTP +4 +600\.000 +150\.0000$} $text] \
        [regexp -line {^C1N/CFN +0\.97521$} $text] [regexp -line {^SUMP +70\.000 } $text]
} -cleanup {
    file delete -force $path $report
} -result {1 1 1}

# FAILURES
test capacitors-2.1 {a missing result file} -body {
    exec tclsh $program capacitor_array $project_sizes [file join $cases no_such_result.txt] \
        [file join [temporaryDirectory] report.txt]
} -returnCodes error -match glob -result {capacitance: there is no result file */no_such_result.txt}

test capacitors-2.2 {a ratio that is not FIRST/SECOND} -body {
    capacitors::ratios [capacitors::values $array [array_result $unequal]] {C1P}
} -returnCodes error -result {capacitors: the ratio 'C1P' is not FIRST/SECOND}

test capacitors-2.3 {a ratio of a capacitor that the cell does not hold} -body {
    capacitors::ratios [capacitors::values $array [array_result $unequal]] {C1P/CX}
} -returnCodes error -result {capacitors: the ratio C1P/CX names CX, which is not a capacitor of the cell}

test capacitors-2.4 {two capacitors between the same nets} -body {
    set cell $array
    dict set cell capacitors CEXTRA [dict create units 2 top SUMP bottom OUTP]
    capacitors::values $cell [array_result $unequal]
} -returnCodes error -result {capacitors: two capacitors of capacitor_array lie between OUTP and SUMP}

test capacitors-2.5 {a result file without one port's lines} -body {
    set path [write_result short.txt [array_result $unequal]]
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^(total|substrate) X2 }]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    capacitance::read $path
} -cleanup {
    file delete -force $path
} -returnCodes error -match glob -result {capacitance: * couples X2, which has no total line}

test capacitors-2.6 {the program exits with 2 on a wrong argument count} -body {
    catch {exec tclsh $program capacitor_array} message options
    list [lindex [dict get $options -errorcode] 2] [string match usage:* $message]
} -result {2 1}

# THE EXTRACTED ARRAY AGAINST THE KIT'S COEFFICIENTS
# The hand value of one unit: 2.00 fF/um2 over the drawn side less 0.025 um (m3_dw), and 0.19 fF/um
# around it, the kit's typical coefficients that the test capacitance-7.3 reads from the kit. The
# extracted netlist comes from make, which runs before the tests.
test capacitors-3.1 {each capacitor of the extracted array within 2 % of its hand value} -body {
    set side [expr {8.5 - 0.025}]
    set unit [expr {2.00 * $side * $side + 0.19 * 4 * $side}]
    set values [capacitors::values $array [capacitance::read $measured]]
    set misses {}
    dict for {name value} $values {
        set hand [expr {[dict get $value units] * $unit}]
        set error [expr {[dict get $value value] / $hand - 1.0}]
        puts [format "capacitors-3.1: %-5s %8.3f fF against %8.3f fF by hand, %+.2f %%" $name \
            [dict get $value value] $hand [expr {100.0 * $error}]]
        if {abs($error) > 0.02} {
            lappend misses $name
        }
    }
    foreach {request ratio} [capacitors::ratios $values {C1P/CFP C1N/CFN}] {
        puts [format "capacitors-3.1: %s = %.5f" $request $ratio]
    }
    list [format %.3f $unit] [dict get $array w] $misses
} -result {150.092 8.5 {}}

cleanupTests

namespace eval ngspice {}

# NGSPICE RUN
# Runs the deck in batch in the folder, which gets deck.sp and ngspice.log, and a .spiceinit of the
# given lines where there are any. Returns what ngspice printed. what names the caller in messages.
proc ngspice::run {folder deck what {init {}}} {
    file mkdir $folder
    foreach output {deck.sp ngspice.log .spiceinit} {
        file delete [file join $folder $output]
    }
    write [file join $folder deck.sp] $deck
    if {[llength $init]} {
        write [file join $folder .spiceinit] [join $init \n]\n
    }

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& ngspice.log} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "$what: ngspice did not run: $message"
    }
    set log [file join $folder ngspice.log]
    if {$status} {
        error "$what: ngspice failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $text line]} {
        error "$what: ngspice reported '[string trim $line]', see $log"
    }
    return $text
}

proc ngspice::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A decimal number, finite. Anything else is an error that names where it came from.
proc ngspice::number {text where what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: $where has '$text', not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) == Inf} {
        error "$what: $where has '$text', not a finite number"
    }
    return $value
}

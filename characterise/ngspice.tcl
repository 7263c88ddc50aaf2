namespace eval ngspice {}

# NGSPICE RUN
# Runs the deck in batch in the folder, which gets deck.sp, ngspice.log and ngspice.err, and a .spiceinit
# of the given lines where there are any. Returns what ngspice printed on its standard output. what names
# the caller in messages.
# ngspice writes its notes, such as those of gmin stepping, on standard error, which is kept apart
# because a note can land inside a line of the output that a caller reads.
proc ngspice::run {folder deck what {init {}}} {
    file mkdir $folder
    foreach output {deck.sp ngspice.log ngspice.err .spiceinit} {
        file delete [file join $folder $output]
    }
    write [file join $folder deck.sp] $deck
    if {[llength $init]} {
        write [file join $folder .spiceinit] [join $init \n]\n
    }

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > ngspice.log 2> ngspice.err} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "$what: ngspice did not run: $message"
    }
    set log [file join $folder ngspice.log]
    set errors [file join $folder ngspice.err]
    if {$status} {
        error "$what: ngspice failed, see $log and $errors"
    }
    set text [ngspice::checked $log $what]
    ngspice::checked $errors $what
    return $text
}

# What ngspice wrote to a file, which must hold no error.
proc ngspice::checked {path what} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $text line]} {
        error "$what: ngspice reported '[string trim $line]', see $path"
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

# KIT SET-UP AND PROJECT SYMBOLS
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit's set-up opens a TCP server for a waveform viewer in every run, which batch runs do not need.
set bespice_listen_port {}

# SIZES SOURCE
# Device attributes read their sizes with tcleval([sizes::value group key]). Batch netlisting names the
# sizes file with --tcl 'set sizes_path ...', which xschem runs after this file.
set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project layout lib sizes.tcl]
set sizes_path [file join $project sizing sizes.tcl]

# xschem writes a question mark for an attribute whose Tcl fails and still exits 0, so a batch run stops
# here with exit status 1 instead.
proc sizes::value {group key} {
    global sizes_path
    if {[catch {dict get [sizes::require [sizes::read $sizes_path] $group [list $key]] $key} value]} {
        puts stderr $value
        if {![info exists ::has_x]} {
            exit 1
        }
        error $value
    }
    return $value
}

# Two matched devices with a common source, the pair of the OTA and the mirrors.
proc cell::cc_pair {sizes} {
    set pair [sizes::require $sizes pair {w l} units device]
    set units [dict get $pair units]
    set body [expr {[string match pfet* [dict get $pair device]] ? "VDD" : "VSS"}]
    return [dict create \
        name cc_pair \
        device [dict get $pair device] \
        w [dict get $pair w] \
        l [dict get $pair l] \
        rows 2 \
        body $body \
        ports [list DA GA S DB GB $body] \
        right {DB GB} \
        devices [dict create \
            MA [dict create units $units d DA g GA s S] \
            MB [dict create units $units d DB g GB s S]]]
}

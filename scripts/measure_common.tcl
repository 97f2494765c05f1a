# A failure prints its reason and no figure, and exits non-zero.
proc fail {message} {
    puts stderr "$::script_name: $message"
    exit 1
}

proc finite_number {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            && abs(double($text)) < 1e300}]
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

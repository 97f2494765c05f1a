# Runs a measurement script as its own process, with SIGNOFF_DIR set to folder
# (unset when folder is empty), from directory or else the project root.
# Returns the exit status, stdout and stderr.
proc run_script {script folder arguments {directory ""}} {
    global env
    if {$folder eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $folder
    }
    set saved [pwd]
    cd [expr {$directory eq "" ? $::root : $directory}]
    set error_file [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] $script {*}$arguments 2> $error_file] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    cd $saved
    unset -nocomplain env(SIGNOFF_DIR)
    set channel [open $error_file r]
    set error_text [string trim [read $channel]]
    close $channel
    return [list $status $output $error_text]
}

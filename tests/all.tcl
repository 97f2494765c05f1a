package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file test_*.tcl {*}$argv

# runAllTests returns 1 when a file has failing tests or exits with an error.
if {[runAllTests]} {
    exit 1
}

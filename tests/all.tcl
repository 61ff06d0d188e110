package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -verbose e {*}$argv
tcltest::runAllTests

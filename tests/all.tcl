package require tcltest
set here [file dirname [file normalize [info script]]]
# scratch files of the tests go under build/, not into the checkout
set scratch [file join [file dirname $here] build tcltest]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -verbose e {*}$argv
tcltest::runAllTests

# prints every sized figure of a SPEC as "name value" lines for the Python tests
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require piloop

set result [piloop::size::run [piloop::spec::read_file [lindex $argv 0]]]
foreach section {spec filter devices} {
    dict for {key value} [dict get $result $section] {
        puts "$section.$key $value"
    }
}
foreach evaluation {sized mapped} {
    dict for {key value} [dict get $result $evaluation nominal] {
        puts "$evaluation.$key $value"
    }
    foreach figures [dict get $result $evaluation range] {
        set point "N[dict get $figures N]x[dict get $figures factor]"
        dict for {key value} $figures {
            puts "$evaluation.$point.$key $value"
        }
    }
}

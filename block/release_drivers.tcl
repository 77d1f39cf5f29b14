source [file join [file dirname [info script]] drivers.tcl]

set drivers [bus_drivers]
unset_dont_touch $drivers
puts "Released [llength $drivers] bus drivers"

source [file join [file dirname [info script]] drivers.tcl]

set drivers [bus_drivers]
set_dont_touch $drivers
puts "Holding [llength $drivers] bus drivers through floorplan"

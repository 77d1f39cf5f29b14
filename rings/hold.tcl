set block [ord::get_db_block]
set held 0
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
  incr held
}
foreach net [$block getNets] {
  if { [$net getSigType] == "SIGNAL" } {
    $net setDoNotTouch 1
  }
}
puts "Holding $held instances and every signal net"

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $::env(PROBE_LEFS) {
  read_lef $lef
}

# INSTANCES, EACH PIN ON A NET OF ITS OWN
set db [ord::get_db]
set master [$db findMaster $::env(PROBE_MASTER)]
if { $master == "NULL" } {
  error "no master $::env(PROBE_MASTER)"
}
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip probe]
set per_row 8
set rows 8
set width [$master getWidth]
set height [$master getHeight]
for { set i 0 } { $i < $rows * $per_row } { incr i } {
  set inst [odb::dbInst_create $block $master u$i]
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] in {POWER GROUND} } {
      continue
    }
    set net [odb::dbNet_create $block n${i}_[$mterm getName]]
    [$inst findITerm [$mterm getName]] connect $net
  }
}

# ROWS AND TRACKS
set site [[lindex [$db getLibs] 0] findSite CoreSite]
set site_width [$site getWidth]
set margin [expr { 10 * $site_width }]
set sites_per_row [expr { $per_row * $width / $site_width + 2 }]
set die_x [expr { 2 * $margin + $sites_per_row * $site_width }]
set die_y [expr { 2 * $margin + $rows * $height }]
$block setDieArea [odb::new_Rect 0 0 $die_x $die_y]
for { set r 0 } { $r < $rows } { incr r } {
  odb::dbRow_create $block row$r $site $margin [expr { $margin + $r * $height }] [expr { $r % 2 ? "MX" : "R0" }] \
    HORIZONTAL $sites_per_row $site_width
}
source $platform/make_tracks.tcl

# ABUTTED IN EACH ROW, SO THAT EVERY OFFSET OF THE METAL2 TRACKS OCCURS
set i 0
for { set r 0 } { $r < $rows } { incr r } {
  for { set c 0 } { $c < $per_row } { incr c } {
    set inst [$block findInst u$i]
    $inst setOrient [expr { $r % 2 ? "MX" : "R0" }]
    $inst setLocation [expr { $margin + $c * $width }] [expr { $margin + $r * $height }]
    $inst setPlacementStatus PLACED
    incr i
  }
}

# PIN ACCESS ALONE, ON ONE THREAD
set_thread_count 1
set_routing_layers -signal Metal2-Metal5
set start [clock milliseconds]
pin_access
puts "probe: [llength [$block getInsts]] $::env(PROBE_MASTER), pin access [expr { ([clock milliseconds] - $start) / 1000.0 }] s"

proc bus_drivers { } {
  set names {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [[$inst getMaster] getName] in {elv_einvn_1 elv_ebufn_1} } {
      lappend names [$inst getName]
    }
  }
  return [get_cells $names]
}

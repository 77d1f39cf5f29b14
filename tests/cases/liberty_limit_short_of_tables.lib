library (cases) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 2.5") ;
    index_2 ("0.001, 0.3") ;
  }
  cell (case_inv_1) {
    area : 5.4432 ;
    cell_footprint : "inv" ;
    pin (A) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.2999 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x2) {
          values ( "0.01, 0.9", "0.2, 1.4" ) ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 2.5") ;
          index_2 ("0.001, 0.3") ;
          values ( "0.01, 1.2", "0.2, 1.8" ) ;
        }
      }
    }
  }
}

/* Test case written for tests/test_unseen_bench.py: a made-up library laid out
   like the kit's, not the kit's own. The bench reads it as the kit Liberty to
   check the kit-table anchor of d_c. Times are in 10 ps and loads in fF, so a
   reader that takes the kit's ns and pF without looking fails. At 20 ps and
   7 fF, C's two cell_fall tables give 45 and 65 ps, so the band runs from
   28.75 to 86.25 ps. */

library (ugli_anchor_case) {
  delay_model : table_lookup;
  time_unit : "10ps";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 5");
    index_2 ("1, 9");
  }
  cell (sg13g2_nand3_1) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        cell_fall (delay_2x2) {
          values ( \
            "40, 60", \
            "80, 100" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "A&B";
        cell_rise (delay_2x2) {
          values ("0.4, 0.6", "0.8, 1.0");
        }
        cell_fall (delay_2x2) {
          index_1 ("1, 5");
          index_2 ("1, 9");
          values ( \
            "4, 6", \
            "8, 10" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "!A&B";
        cell_fall (delay_2x2) {
          values ("2, 4", "6, 8");
        }
      }
    }
  }
}

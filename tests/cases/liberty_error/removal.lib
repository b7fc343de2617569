library (ebpcell_case) {
  cell (ebp_xdfrbpq_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1, -0.2, -0.3", \
            "-0.4, -0.5, -0.6", \
            "-0.7, -0.8, -0.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.26, 0.43, 0.71", \
            "0.41, 0.58, 0.83", \
            "0.5, 0.91, 1.19" \
          );
        }
      }
    }
  }
}

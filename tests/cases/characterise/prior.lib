/* prior.lib  Clock pin of a divider, the start of the searches */
library (ritog_case) {
  time_unit : "1ns";
  cell (ritog_tff2) {
    area : 110.68;
    pin (CLK) {
      direction : input;
      clock : true;
      min_period : 0.27027;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.0972492, 0.0972492, 0.139968" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.08825, 0.0949169, 0.161915" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}

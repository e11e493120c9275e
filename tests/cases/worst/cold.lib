/* A two-arc library for the worst-corner tests */
library (censusgate_cold) {
  time_unit : "1ns";
  nom_temperature : -40;
  cell (INV_1) {
    area : 11.29;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (INV_1_delay) { values ("0.1, 0.2", "0.3, 0.9"); }
        cell_fall (INV_1_delay) { values ("0.1, 0.2", "0.3, 2.0"); }
      }
    }
  }
}

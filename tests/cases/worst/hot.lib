/* A two-arc library for the worst-corner tests */
library (censusgate_hot) {
  time_unit : "1ns";
  nom_temperature : 125;
  cell (INV_1) {
    area : 11.29;
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (INV_1_delay) { values ("0.1, 0.2", "0.3, 1.1"); }
        cell_fall (INV_1_delay) { values ("0.1, 0.2", "0.3, 1.5"); }
      }
    }
  }
}

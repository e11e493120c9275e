/* censusgate cells at tt_27: process tt, 27 C, VDD 0.4475 V, VGG 0.2564 V, VBB 0 V */
/* Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 TAP FILL --out build/lib from build/extracted; do not edit */
library (censusgate_tt_27) {
  comment : "Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 TAP FILL --out build/lib";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 0.4475;
  operating_conditions (tt_27) {
    process : 1;
    temperature : 27;
    voltage : 0.4475;
  }
  default_operating_conditions : tt_27;
  voltage_map (VDD, 0.4475);
  voltage_map (VSS, 0);
  voltage_map (VGG, 0.2564);
  voltage_map (VBB, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template (INV_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2272, 0.4543, 0.9087, 1.817, 3.635, 7.269");
    index_2 ("1.332, 2.665, 5.329, 10.66, 21.32, 42.63");
  }
  power_lut_template (INV_1_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2272, 0.4543, 0.9087, 1.817, 3.635, 7.269");
    index_2 ("1.332, 2.665, 5.329, 10.66, 21.32, 42.63");
  }
  lu_table_template (INV_2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2363, 0.4725, 0.9451, 1.89, 3.78, 7.56");
    index_2 ("2.748, 5.497, 10.99, 21.99, 43.97, 87.95");
  }
  power_lut_template (INV_2_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2363, 0.4725, 0.9451, 1.89, 3.78, 7.56");
    index_2 ("2.748, 5.497, 10.99, 21.99, 43.97, 87.95");
  }
  lu_table_template (MAJ3_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.9667, 1.933, 3.867, 7.733, 15.47, 30.93");
    index_2 ("1.076, 2.152, 4.305, 8.61, 17.22, 34.44");
  }
  power_lut_template (MAJ3_1_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.9667, 1.933, 3.867, 7.733, 15.47, 30.93");
    index_2 ("1.076, 2.152, 4.305, 8.61, 17.22, 34.44");
  }
  cell (INV_1) {
    area : 11.2896;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGG) {
      voltage_name : VGG;
      pg_type : primary_power;
    }
    pg_pin (VBB) {
      voltage_name : VBB;
      pg_type : pwell;
    }
    cell_leakage_power : 10.9528;
    leakage_power () {
      when : "!A";
      value : 19.7465;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 2.15908;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.73935;
      rise_capacitance : 4.74596;
      fall_capacitance : 4.73274;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 42.63;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (INV_1_delay) {
          values ( \
            "1.235, 1.5633, 2.1968, 3.4417, 5.9135, 10.845", \
            "1.3455, 1.679, 2.3206, 3.5735, 6.0515, 10.9857", \
            "1.5982, 1.9321, 2.5792, 3.841, 6.3278, 11.2676", \
            "2.145, 2.475, 3.1211, 4.3884, 6.8847, 11.8349", \
            "3.2818, 3.6063, 4.2464, 5.5112, 8.0131, 12.9724", \
            "5.4626, 5.8895, 6.5405, 7.798, 10.296, 15.2607" \
          );
        }
        rise_transition (INV_1_delay) {
          values ( \
            "0.887, 1.2732, 2.0454, 3.5892, 6.6775, 12.8529", \
            "0.887, 1.2731, 2.0449, 3.5898, 6.6784, 12.8506", \
            "0.8869, 1.2731, 2.0444, 3.5896, 6.6776, 12.8527", \
            "0.887, 1.2732, 2.0446, 3.5897, 6.6776, 12.8509", \
            "0.9359, 1.2778, 2.0449, 3.5896, 6.678, 12.8491", \
            "1.4526, 1.6346, 2.1834, 3.5891, 6.6774, 12.8492" \
          );
        }
        cell_fall (INV_1_delay) {
          values ( \
            "0.57205, 0.6985, 0.94311, 1.42521, 2.38397, 4.29702", \
            "0.68892, 0.8179, 1.06536, 1.54965, 2.50956, 4.4235", \
            "0.93022, 1.06113, 1.31189, 1.79939, 2.76137, 4.67655", \
            "1.41418, 1.55781, 1.80999, 2.3009, 3.2663, 5.18323", \
            "2.17352, 2.42586, 2.79288, 3.31174, 4.27996, 6.19941", \
            "3.27495, 3.71365, 4.35008, 5.20701, 6.31574, 8.23583" \
          );
        }
        fall_transition (INV_1_delay) {
          values ( \
            "0.35879, 0.51549, 0.82886, 1.45546, 2.70873, 5.21374", \
            "0.35879, 0.5156, 0.82893, 1.4557, 2.70852, 5.21547", \
            "0.35891, 0.51559, 0.82859, 1.45525, 2.70922, 5.21405", \
            "0.46922, 0.57659, 0.8428, 1.45572, 2.70955, 5.21518", \
            "0.83955, 0.94115, 1.10529, 1.55748, 2.71033, 5.21439", \
            "1.53298, 1.68606, 1.91674, 2.24302, 3.03108, 5.236" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (INV_1_energy) {
          values ( \
            "0.803267, 0.812416, 0.820069, 0.824801, 0.827445, 0.827787", \
            "0.788819, 0.799681, 0.810607, 0.819198, 0.824351, 0.826211", \
            "0.771544, 0.782658, 0.796255, 0.808971, 0.818004, 0.822696", \
            "0.75629, 0.765764, 0.778884, 0.79414, 0.807561, 0.816227", \
            "0.744428, 0.751633, 0.762227, 0.776458, 0.792367, 0.805696", \
            "0.736408, 0.74141, 0.749037, 0.75999, 0.774437, 0.790258" \
          );
        }
        fall_power (INV_1_energy) {
          values ( \
            "-0.267657, -0.261086, -0.255729, -0.252596, -0.250609, -0.249581", \
            "-0.28138, -0.27137, -0.262564, -0.256455, -0.252856, -0.250891", \
            "-0.299958, -0.286981, -0.273648, -0.263241, -0.256615, -0.252841", \
            "-0.321109, -0.307387, -0.290675, -0.275043, -0.263683, -0.256773", \
            "-0.339934, -0.328497, -0.311963, -0.29272, -0.275673, -0.263829", \
            "-0.352847, -0.345059, -0.332387, -0.314247, -0.293574, -0.275855" \
          );
        }
      }
    }
  }
  cell (INV_2) {
    area : 16.9344;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGG) {
      voltage_name : VGG;
      pg_type : primary_power;
    }
    pg_pin (VBB) {
      voltage_name : VBB;
      pg_type : pwell;
    }
    cell_leakage_power : 21.9056;
    leakage_power () {
      when : "!A";
      value : 39.493;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 4.31818;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 9.81973;
      rise_capacitance : 9.82365;
      fall_capacitance : 9.81581;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 87.95;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (INV_2_delay) {
          values ( \
            "1.3195, 1.6615, 2.3172, 3.6036, 6.153, 11.2418", \
            "1.4312, 1.7788, 2.4438, 3.7389, 6.2954, 11.3874", \
            "1.6905, 2.0384, 2.7095, 4.0152, 6.581, 11.6803", \
            "2.2575, 2.6003, 3.2698, 4.5813, 7.1586, 12.2688", \
            "3.4374, 3.774, 4.4368, 5.7454, 8.3282, 13.449", \
            "5.7133, 6.1497, 6.8202, 8.1205, 10.6998, 15.8272" \
          );
        }
        rise_transition (INV_2_delay) {
          values ( \
            "0.9182, 1.3166, 2.1126, 3.7059, 6.8891, 13.2623", \
            "0.9184, 1.3168, 2.112, 3.7059, 6.8901, 13.2622", \
            "0.9185, 1.3166, 2.1121, 3.7058, 6.8889, 13.2601", \
            "0.9184, 1.3167, 2.1121, 3.7062, 6.8901, 13.2629", \
            "0.9589, 1.3171, 2.1124, 3.7058, 6.8898, 13.2595", \
            "1.4764, 1.6718, 2.2462, 3.7056, 6.8891, 13.2631" \
          );
        }
        cell_fall (INV_2_delay) {
          values ( \
            "0.60847, 0.73971, 0.99263, 1.49038, 2.47912, 4.45318", \
            "0.72932, 0.86347, 1.11944, 1.61952, 2.60961, 4.58461", \
            "0.97964, 1.11576, 1.37539, 1.87903, 2.87133, 4.84811", \
            "1.48497, 1.6319, 1.893, 2.40045, 3.39639, 5.37496", \
            "2.28056, 2.53873, 2.91572, 3.45081, 4.44973, 6.431", \
            "3.43405, 3.88453, 4.53858, 5.42247, 6.56694, 8.54894" \
          );
        }
        fall_transition (INV_2_delay) {
          values ( \
            "0.37159, 0.53329, 0.85601, 1.50267, 2.7948, 5.37969", \
            "0.37165, 0.5332, 0.85611, 1.50267, 2.79459, 5.38012", \
            "0.37165, 0.5333, 0.85606, 1.5028, 2.79483, 5.37952", \
            "0.47758, 0.59085, 0.86828, 1.50303, 2.79559, 5.38032", \
            "0.85714, 0.9631, 1.13432, 1.60332, 2.79566, 5.38054", \
            "1.56796, 1.72851, 1.97085, 2.31052, 3.12577, 5.39963" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (INV_2_energy) {
          values ( \
            "1.67702, 1.69793, 1.71514, 1.72672, 1.73233, 1.73403", \
            "1.64231, 1.66797, 1.69355, 1.71343, 1.72531, 1.73005", \
            "1.60332, 1.62957, 1.66073, 1.68977, 1.71078, 1.72206", \
            "1.56918, 1.59106, 1.62124, 1.65623, 1.68704, 1.70686", \
            "1.54261, 1.55945, 1.5838, 1.61613, 1.65254, 1.68329", \
            "1.52402, 1.53596, 1.55379, 1.57916, 1.61195, 1.64845" \
          );
        }
        fall_power (INV_2_energy) {
          values ( \
            "-0.533948, -0.518715, -0.507051, -0.499769, -0.495654, -0.493504", \
            "-0.564121, -0.541297, -0.521588, -0.508064, -0.500152, -0.495909", \
            "-0.604715, -0.575483, -0.545903, -0.522925, -0.508432, -0.500262", \
            "-0.649922, -0.619529, -0.582707, -0.548354, -0.523571, -0.508582", \
            "-0.690089, -0.664861, -0.628651, -0.586569, -0.549521, -0.523822", \
            "-0.717816, -0.700524, -0.672615, -0.633078, -0.588223, -0.54977" \
          );
        }
      }
    }
  }
  cell (TIEHI) {
    area : 11.2896;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGG) {
      voltage_name : VGG;
      pg_type : primary_power;
    }
    pg_pin (VBB) {
      voltage_name : VBB;
      pg_type : pwell;
    }
    cell_leakage_power : 0.34328;
    pin (Y) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (TIELO) {
    area : 11.2896;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGG) {
      voltage_name : VGG;
      pg_type : primary_power;
    }
    pg_pin (VBB) {
      voltage_name : VBB;
      pg_type : pwell;
    }
    cell_leakage_power : 0.301208;
    pin (Y) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (MAJ3_1) {
    area : 59.2704;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGG) {
      voltage_name : VGG;
      pg_type : primary_power;
    }
    pg_pin (VBB) {
      voltage_name : VBB;
      pg_type : pwell;
    }
    cell_leakage_power : 51681.3;
    leakage_power () {
      when : "!A & !B & !C";
      value : 70289.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 69660;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 69660;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 44719.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 69660;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 44719.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 44719.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 21.1719;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.81845;
      rise_capacitance : 3.81925;
      fall_capacitance : 3.81766;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.80662;
      rise_capacitance : 3.80791;
      fall_capacitance : 3.80533;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.43295;
      rise_capacitance : 3.4336;
      fall_capacitance : 3.4323;
    }
    pin (Y) {
      direction : output;
      function : "(A & B) | (B & C) | (A & C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 34.44;
      timing () {
        related_pin : "A";
        when : "(!B & C) | (B & !C)";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (MAJ3_1_delay) {
          values ( \
            "39.3556, 41.317, 44.4506, 49.2959, 56.8125, 68.993", \
            "38.8606, 40.8201, 43.9547, 48.7963, 56.3146, 68.4962", \
            "37.8581, 39.8168, 42.9515, 47.7928, 55.3106, 67.4899", \
            "35.7986, 37.7631, 40.8934, 45.735, 53.2489, 65.4287", \
            "31.5513, 33.5121, 36.6452, 41.4819, 48.996, 61.1735", \
            "22.5528, 24.591, 27.8369, 32.767, 40.3435, 52.5543" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "8.7915, 9.8417, 11.6865, 14.9308, 20.8096, 32.0971", \
            "8.7893, 9.8448, 11.6793, 14.9311, 20.8111, 32.0995", \
            "8.7903, 9.8448, 11.6763, 14.931, 20.8116, 32.0997", \
            "8.7888, 9.8303, 11.6829, 14.9311, 20.8076, 32.1006", \
            "8.7912, 9.8499, 11.6868, 14.9274, 20.8158, 32.1048", \
            "9.2129, 10.2669, 12.0798, 15.2492, 21.0068, 32.202" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "35.473, 36.959, 39.17, 42.24, 46.413, 52.288", \
            "36.032, 37.519, 39.73, 42.8, 46.972, 52.848", \
            "37.167, 38.654, 40.864, 43.933, 48.108, 53.984", \
            "39.491, 40.975, 43.185, 46.256, 50.43, 56.306", \
            "44.301, 45.786, 47.994, 51.065, 55.24, 61.116", \
            "54.364, 55.848, 58.057, 61.126, 65.3, 71.177" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "7.921, 8.489, 9.334, 10.629, 12.785, 16.813", \
            "7.927, 8.489, 9.324, 10.633, 12.786, 16.813", \
            "7.927, 8.489, 9.336, 10.623, 12.77, 16.809", \
            "7.929, 8.489, 9.337, 10.632, 12.774, 16.81", \
            "7.916, 8.489, 9.337, 10.612, 12.778, 16.814", \
            "7.919, 8.488, 9.335, 10.63, 12.788, 16.817" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "(!A & C) | (A & !C)";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (MAJ3_1_delay) {
          values ( \
            "39.3993, 41.3607, 44.4938, 49.3394, 56.8577, 69.0396", \
            "38.9057, 40.8666, 43.9997, 48.843, 56.3609, 68.5434", \
            "37.9099, 39.8692, 43.001, 47.8441, 55.3616, 67.5426", \
            "35.86, 37.8226, 40.9532, 45.7968, 53.3114, 65.4889", \
            "31.6249, 33.5848, 36.7138, 41.5544, 49.0659, 61.2424", \
            "22.6208, 24.6643, 27.9079, 32.8425, 40.4228, 52.6327" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "8.7895, 9.8327, 11.6793, 14.9308, 20.8104, 32.0991", \
            "8.7811, 9.8376, 11.6865, 14.9215, 20.8094, 32.0993", \
            "8.7906, 9.8311, 11.6822, 14.9215, 20.8099, 32.0998", \
            "8.7869, 9.847, 11.6802, 14.9309, 20.8106, 32.0992", \
            "8.7791, 9.8353, 11.68, 14.9339, 20.8142, 32.1023", \
            "9.224, 10.2691, 12.0918, 15.2526, 21.011, 32.2079" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "35.509, 36.995, 39.205, 42.276, 46.45, 52.325", \
            "36.067, 37.553, 39.763, 42.835, 47.008, 52.883", \
            "37.2, 38.686, 40.895, 43.965, 48.139, 54.016", \
            "39.517, 41.005, 43.213, 46.284, 50.458, 56.333", \
            "44.322, 45.808, 48.016, 51.087, 55.262, 61.137", \
            "54.379, 55.864, 58.072, 61.142, 65.318, 71.191" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "7.928, 8.486, 9.329, 10.631, 12.769, 16.814", \
            "7.926, 8.483, 9.331, 10.634, 12.769, 16.81", \
            "7.923, 8.489, 9.33, 10.614, 12.775, 16.807", \
            "7.921, 8.488, 9.336, 10.631, 12.773, 16.815", \
            "7.928, 8.488, 9.328, 10.621, 12.773, 16.813", \
            "7.919, 8.486, 9.329, 10.623, 12.768, 16.816" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "(!A & B) | (A & !B)";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (MAJ3_1_delay) {
          values ( \
            "38.7034, 40.661, 43.7947, 48.6419, 56.1565, 68.3363", \
            "38.16, 40.1242, 43.2561, 48.0988, 55.6158, 67.7968", \
            "37.0811, 39.0407, 42.1762, 47.017, 54.5335, 66.7113", \
            "34.8993, 36.8601, 39.9941, 44.8355, 52.3508, 64.5278", \
            "30.5208, 32.4794, 35.611, 40.4542, 47.9681, 60.1451", \
            "21.6094, 23.608, 26.8018, 31.6987, 39.2481, 51.4461" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "8.7904, 9.8419, 11.6863, 14.9301, 20.8099, 32.0972", \
            "8.7913, 9.8359, 11.6793, 14.9308, 20.8095, 32.0984", \
            "8.7897, 9.8408, 11.6825, 14.9308, 20.8113, 32.098", \
            "8.7871, 9.8389, 11.6825, 14.9254, 20.8098, 32.0983", \
            "8.7866, 9.8388, 11.6787, 14.9345, 20.8154, 32.1024", \
            "8.9977, 10.0564, 11.8987, 15.1029, 20.9278, 32.1646" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "34.944, 36.429, 38.639, 41.709, 45.882, 51.756", \
            "35.524, 37.009, 39.218, 42.29, 46.463, 52.339", \
            "36.696, 38.184, 40.394, 43.463, 47.636, 53.511", \
            "39.082, 40.567, 42.776, 45.849, 50.021, 55.897", \
            "43.98, 45.464, 47.674, 50.744, 54.919, 60.795", \
            "54.13, 55.614, 57.823, 60.894, 65.068, 70.943" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "7.921, 8.489, 9.333, 10.628, 12.779, 16.815", \
            "7.917, 8.489, 9.329, 10.632, 12.778, 16.815", \
            "7.923, 8.489, 9.337, 10.631, 12.783, 16.815", \
            "7.924, 8.489, 9.331, 10.633, 12.786, 16.81", \
            "7.924, 8.489, 9.331, 10.633, 12.772, 16.808", \
            "7.922, 8.489, 9.337, 10.632, 12.776, 16.812" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.202299, 0.200942, 0.200505, 0.202242, 0.206763, 0.215145", \
            "0.209597, 0.208289, 0.207804, 0.209587, 0.214125, 0.222243", \
            "0.224051, 0.222743, 0.22228, 0.224039, 0.228554, 0.236363", \
            "0.252276, 0.250942, 0.250478, 0.252265, 0.256668, 0.264094", \
            "0.30452, 0.303058, 0.30239, 0.303701, 0.307814, 0.315038", \
            "0.409064, 0.407304, 0.406389, 0.407453, 0.411265, 0.418192" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.10609, 1.10623, 1.10757, 1.11135, 1.11966, 1.13098", \
            "1.07043, 1.07022, 1.07145, 1.07564, 1.08349, 1.09528", \
            "0.99893, 0.998889, 1.00022, 1.00426, 1.01216, 1.02394", \
            "0.855832, 0.855714, 0.857091, 0.86118, 0.869208, 0.880811", \
            "0.573555, 0.573511, 0.574855, 0.57886, 0.586863, 0.598198", \
            "0.0169795, 0.01695, 0.0183134, 0.02234, 0.0301103, 0.040755" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.199785, 0.198425, 0.197966, 0.199774, 0.20429, 0.212343", \
            "0.207192, 0.20584, 0.205384, 0.207092, 0.211746, 0.219598", \
            "0.221739, 0.220427, 0.219963, 0.221724, 0.226113, 0.234049", \
            "0.250118, 0.248836, 0.248391, 0.250153, 0.254406, 0.262027", \
            "0.302609, 0.301165, 0.300435, 0.301837, 0.305859, 0.313215", \
            "0.407288, 0.40555, 0.404525, 0.40561, 0.409402, 0.41639" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.10822, 1.10822, 1.10956, 1.11341, 1.12173, 1.13351", \
            "1.07258, 1.07259, 1.07381, 1.07775, 1.08565, 1.0976", \
            "1.00111, 1.00111, 1.00246, 1.00637, 1.0145, 1.02614", \
            "0.857864, 0.857966, 0.859248, 0.863133, 0.87134, 0.882969", \
            "0.575516, 0.575471, 0.576828, 0.580867, 0.588819, 0.600213", \
            "0.018846, 0.0188183, 0.0201705, 0.0242481, 0.0319833, 0.0426336" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.225844, 0.224534, 0.224074, 0.225767, 0.230266, 0.238602", \
            "0.232182, 0.23087, 0.230388, 0.232149, 0.236754, 0.24476", \
            "0.244846, 0.243558, 0.243096, 0.244833, 0.249305, 0.257663", \
            "0.270363, 0.269051, 0.268588, 0.270304, 0.274864, 0.282602", \
            "0.320123, 0.318723, 0.318106, 0.319599, 0.323909, 0.331446", \
            "0.422744, 0.421095, 0.420294, 0.421695, 0.42562, 0.432722" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.08504, 1.08513, 1.08635, 1.09035, 1.09864, 1.10993", \
            "1.04987, 1.04952, 1.05073, 1.05474, 1.06267, 1.07447", \
            "0.979039, 0.979015, 0.980207, 0.984247, 0.992249, 1.00386", \
            "0.837096, 0.83718, 0.838387, 0.842459, 0.850381, 0.861923", \
            "0.556602, 0.556562, 0.557868, 0.561937, 0.569877, 0.581084", \
            "0.00184349, 0.00181713, 0.00315087, 0.00717842, 0.0149286, 0.0254387" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 5.6448;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGG) {
      voltage_name : VGG;
      pg_type : primary_power;
    }
    pg_pin (VBB) {
      voltage_name : VBB;
      pg_type : pwell;
    }
  }
  cell (FILL) {
    area : 2.8224;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGG) {
      voltage_name : VGG;
      pg_type : primary_power;
    }
    pg_pin (VBB) {
      voltage_name : VBB;
      pg_type : pwell;
    }
  }
}

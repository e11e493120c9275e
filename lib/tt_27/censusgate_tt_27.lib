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
    index_1 ("1.079, 2.158, 4.315, 8.631, 17.26, 34.52");
    index_2 ("1.198, 2.397, 4.793, 9.586, 19.17, 38.35");
  }
  power_lut_template (MAJ3_1_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.079, 2.158, 4.315, 8.631, 17.26, 34.52");
    index_2 ("1.198, 2.397, 4.793, 9.586, 19.17, 38.35");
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
    area : 129.83;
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
      capacitance : 4.29475;
      rise_capacitance : 4.29721;
      fall_capacitance : 4.29229;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.29128;
      rise_capacitance : 4.29487;
      fall_capacitance : 4.2877;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.27543;
      rise_capacitance : 4.27984;
      fall_capacitance : 4.27102;
    }
    pin (Y) {
      direction : output;
      function : "(A & B) | (B & C) | (A & C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 38.35;
      timing () {
        related_pin : "A";
        when : "(!B & C) | (B & !C)";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (MAJ3_1_delay) {
          values ( \
            "58.5302, 61.347, 65.6528, 71.9894, 81.332, 95.7649", \
            "57.9275, 60.7446, 65.058, 71.3894, 80.7277, 95.1651", \
            "56.7229, 59.5474, 63.8569, 70.1886, 79.5295, 93.9604", \
            "54.3015, 57.1228, 61.4306, 67.7651, 77.1013, 91.5361", \
            "49.4148, 52.2282, 56.5359, 62.8774, 72.2091, 86.6393", \
            "39.6444, 42.4686, 46.7826, 53.1217, 62.466, 76.8983" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "11.6406, 12.9049, 15.0194, 18.5943, 24.9341, 37.0769", \
            "11.6361, 12.9146, 15.015, 18.594, 24.9341, 37.0764", \
            "11.6361, 12.9104, 15.0195, 18.5945, 24.9412, 37.0774", \
            "11.6388, 12.9147, 15.0135, 18.5945, 24.9357, 37.077", \
            "11.635, 12.9145, 15.0192, 18.5946, 24.9305, 37.0805", \
            "11.7372, 12.9891, 15.072, 18.6358, 24.9601, 37.0914" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "49.264, 51.636, 55.115, 59.837, 66.004, 74.145", \
            "49.901, 52.277, 55.751, 60.473, 66.644, 74.783", \
            "51.189, 53.562, 57.041, 61.762, 67.928, 76.068", \
            "53.81, 56.183, 59.659, 64.382, 70.55, 78.693", \
            "59.204, 61.575, 65.053, 69.774, 75.946, 84.088", \
            "70.413, 72.786, 76.265, 80.985, 87.155, 95.297" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "11.045, 11.96, 13.215, 14.941, 17.502, 21.905", \
            "11.045, 11.959, 13.208, 14.94, 17.506, 21.881", \
            "11.05, 11.958, 13.214, 14.939, 17.508, 21.905", \
            "11.052, 11.956, 13.204, 14.931, 17.508, 21.905", \
            "11.046, 11.959, 13.21, 14.935, 17.503, 21.893", \
            "11.055, 11.958, 13.208, 14.925, 17.501, 21.891" \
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
            "58.3844, 61.2033, 65.5123, 71.8454, 81.1852, 95.6176", \
            "57.7736, 60.5958, 64.9027, 71.2437, 80.5801, 95.0138", \
            "56.5612, 59.3831, 63.6943, 70.0251, 79.3665, 93.7985", \
            "54.1205, 56.9427, 61.2466, 67.5825, 76.9199, 91.3554", \
            "49.2108, 52.026, 56.3322, 62.6676, 72.0041, 86.4326", \
            "39.4213, 42.2435, 46.5625, 52.9036, 62.2437, 76.6759" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "11.6353, 12.9136, 15.0198, 18.5879, 24.9365, 37.0769", \
            "11.6406, 12.9101, 15.0133, 18.5834, 24.9398, 37.0734", \
            "11.6391, 12.914, 15.015, 18.5943, 24.9247, 37.0778", \
            "11.6388, 12.9116, 15.0147, 18.5803, 24.9335, 37.0778", \
            "11.6366, 12.9124, 15.0195, 18.5937, 24.9397, 37.0786", \
            "11.7319, 12.9874, 15.0743, 18.6283, 24.9549, 37.093" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "49.152, 51.529, 55.006, 59.726, 65.895, 74.034", \
            "49.794, 52.168, 55.647, 60.368, 66.537, 74.679", \
            "51.088, 53.462, 56.942, 61.661, 67.828, 75.97", \
            "53.722, 56.096, 59.573, 64.295, 70.465, 78.605", \
            "59.133, 61.508, 64.985, 69.706, 75.878, 84.018", \
            "70.361, 72.736, 76.213, 80.933, 87.104, 95.244" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "11.048, 11.959, 13.215, 14.925, 17.508, 21.904", \
            "11.052, 11.959, 13.214, 14.941, 17.509, 21.893", \
            "11.052, 11.954, 13.214, 14.925, 17.508, 21.905", \
            "11.052, 11.956, 13.213, 14.928, 17.507, 21.904", \
            "11.054, 11.96, 13.215, 14.941, 17.507, 21.892", \
            "11.051, 11.96, 13.214, 14.93, 17.505, 21.907" \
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
            "58.4135, 61.2329, 65.5465, 71.8795, 81.2198, 95.6533", \
            "57.8101, 60.6326, 64.9365, 71.2787, 80.6178, 95.051", \
            "56.6009, 59.4178, 63.7316, 70.0645, 79.406, 93.8376", \
            "54.1647, 56.984, 61.2938, 67.6282, 76.9642, 91.3949", \
            "49.2609, 52.0763, 56.3846, 62.7155, 72.0515, 86.4826", \
            "39.4721, 42.2998, 46.6114, 52.9526, 62.2971, 76.7312" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "11.6336, 12.9108, 15.0185, 18.578, 24.9247, 37.0784", \
            "11.6401, 12.9078, 15.0177, 18.5801, 24.9265, 37.0761", \
            "11.6388, 12.9141, 15.0152, 18.5807, 24.9246, 37.0739", \
            "11.6388, 12.9102, 15.0124, 18.5945, 24.9338, 37.0763", \
            "11.6373, 12.9103, 15.019, 18.593, 24.9257, 37.0788", \
            "11.7293, 12.9815, 15.07, 18.6174, 24.9658, 37.0923" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "49.177, 51.552, 55.029, 59.754, 65.921, 74.064", \
            "49.82, 52.193, 55.672, 60.394, 66.562, 74.705", \
            "51.111, 53.486, 56.963, 61.685, 67.852, 75.997", \
            "53.742, 56.117, 59.598, 64.316, 70.484, 78.629", \
            "59.148, 61.523, 65, 69.722, 75.892, 84.032", \
            "70.374, 72.747, 76.225, 80.946, 87.118, 95.257" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "11.054, 11.955, 13.209, 14.941, 17.506, 21.895", \
            "11.046, 11.957, 13.212, 14.941, 17.489, 21.894", \
            "11.046, 11.955, 13.212, 14.94, 17.507, 21.9", \
            "11.055, 11.961, 13.214, 14.932, 17.508, 21.89", \
            "11.055, 11.957, 13.214, 14.941, 17.488, 21.894", \
            "11.047, 11.96, 13.212, 14.928, 17.508, 21.888" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.461267, 0.456745, 0.45218, 0.448818, 0.448263, 0.451896", \
            "0.46864, 0.464044, 0.45945, 0.456065, 0.455486, 0.458991", \
            "0.482561, 0.478083, 0.473302, 0.470265, 0.469636, 0.472941", \
            "0.51135, 0.506899, 0.502205, 0.498938, 0.498239, 0.501609", \
            "0.566788, 0.562314, 0.557548, 0.554351, 0.553541, 0.556492", \
            "0.679693, 0.674995, 0.669897, 0.666245, 0.6651, 0.667939" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.36318, 1.35995, 1.35781, 1.35441, 1.35762, 1.36614", \
            "1.32296, 1.31993, 1.31731, 1.31525, 1.31815, 1.32626", \
            "1.24398, 1.24112, 1.23818, 1.23671, 1.23938, 1.24708", \
            "1.08498, 1.08207, 1.07914, 1.07779, 1.0804, 1.08801", \
            "0.770258, 0.76724, 0.764302, 0.763046, 0.765704, 0.77314", \
            "0.149755, 0.14677, 0.143851, 0.142593, 0.145184, 0.152165" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.451858, 0.447291, 0.442576, 0.439247, 0.438674, 0.442534", \
            "0.458906, 0.454453, 0.449787, 0.446472, 0.445986, 0.449482", \
            "0.472698, 0.468246, 0.463506, 0.460311, 0.459635, 0.462943", \
            "0.501063, 0.496631, 0.491843, 0.488645, 0.487974, 0.491148", \
            "0.556076, 0.551622, 0.546836, 0.543593, 0.542899, 0.546116", \
            "0.668533, 0.663859, 0.658778, 0.655151, 0.654119, 0.656871" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.3724, 1.36965, 1.36689, 1.36441, 1.36722, 1.37579", \
            "1.33264, 1.3298, 1.3266, 1.32524, 1.32794, 1.33555", \
            "1.25379, 1.2509, 1.248, 1.2465, 1.24916, 1.25682", \
            "1.09511, 1.09213, 1.0891, 1.08783, 1.09045, 1.09809", \
            "0.780635, 0.777681, 0.77472, 0.773439, 0.776099, 0.78354", \
            "0.160535, 0.1576, 0.154625, 0.153427, 0.155956, 0.162945" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.442731, 0.438544, 0.43359, 0.430326, 0.429732, 0.433068", \
            "0.449942, 0.445536, 0.440727, 0.437531, 0.437023, 0.440228", \
            "0.463801, 0.459328, 0.454588, 0.451389, 0.450738, 0.454155", \
            "0.492278, 0.487847, 0.483082, 0.48005, 0.479299, 0.482904", \
            "0.547402, 0.542927, 0.538163, 0.534941, 0.534112, 0.537309", \
            "0.65995, 0.65525, 0.650148, 0.646544, 0.645586, 0.647883" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.3812, 1.37941, 1.37587, 1.37331, 1.37693, 1.38446", \
            "1.34165, 1.33878, 1.33559, 1.33428, 1.33712, 1.34478", \
            "1.26276, 1.25973, 1.25692, 1.25542, 1.25804, 1.26569", \
            "1.10395, 1.10101, 1.09798, 1.09675, 1.09933, 1.10697", \
            "0.789462, 0.786435, 0.783531, 0.7822, 0.784916, 0.792302", \
            "0.169226, 0.166243, 0.163324, 0.162067, 0.164651, 0.171644" \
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

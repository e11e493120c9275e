/* censusgate cells at ss_m40: process ss, -40 C, VDD 0.5241 V, VGG 0.3486 V, VBB 0 V */
/* Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 TAP FILL --out build/lib from build/extracted; do not edit */
library (censusgate_ss_m40) {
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
  nom_temperature : -40;
  nom_voltage : 0.5241;
  operating_conditions (ss_m40) {
    process : 1;
    temperature : -40;
    voltage : 0.5241;
  }
  default_operating_conditions : ss_m40;
  voltage_map (VDD, 0.5241);
  voltage_map (VSS, 0);
  voltage_map (VGG, 0.3486);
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
    cell_leakage_power : 0.139421;
    leakage_power () {
      when : "!A";
      value : 0.16006;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.118783;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.41932;
      rise_capacitance : 4.41913;
      fall_capacitance : 4.41951;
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
            "1.3544, 1.7104, 2.4077, 3.7907, 6.5436, 12.0468", \
            "1.4901, 1.8504, 2.5536, 3.9399, 6.6975, 12.2025", \
            "1.7775, 2.1412, 2.85, 4.2436, 7.0062, 12.5118", \
            "2.379, 2.7415, 3.4525, 4.8533, 7.6237, 13.1317", \
            "3.6155, 3.9747, 4.6837, 6.0859, 8.863, 14.3826", \
            "6.1163, 6.4721, 7.1763, 8.5741, 11.3517, 16.8795" \
          );
        }
        rise_transition (INV_1_delay) {
          values ( \
            "0.9799, 1.4112, 2.2732, 3.9969, 7.4458, 14.3378", \
            "0.98, 1.411, 2.2727, 3.9969, 7.4456, 14.3377", \
            "0.9799, 1.4111, 2.2726, 3.9969, 7.4458, 14.3382", \
            "0.9797, 1.411, 2.2729, 3.9968, 7.445, 14.3385", \
            "0.9798, 1.4111, 2.273, 3.997, 7.445, 14.3379", \
            "1.1183, 1.4689, 2.2727, 3.9973, 7.4452, 14.3374" \
          );
        }
        cell_fall (INV_1_delay) {
          values ( \
            "0.76443, 0.94401, 1.29416, 1.98795, 3.36752, 6.12426", \
            "0.90046, 1.08291, 1.4363, 2.13117, 3.51392, 6.27156", \
            "1.17945, 1.36461, 1.72103, 2.41986, 3.80375, 6.56359", \
            "1.75009, 1.93597, 2.29599, 2.99824, 4.38643, 7.14849", \
            "2.89938, 3.09714, 3.45622, 4.16267, 5.55476, 8.31672", \
            "4.93288, 5.27045, 5.77085, 6.50087, 7.89336, 10.6606" \
          );
        }
        fall_transition (INV_1_delay) {
          values ( \
            "0.5057, 0.72933, 1.17653, 2.07054, 3.8588, 7.43251", \
            "0.50574, 0.72939, 1.17632, 2.07023, 3.8584, 7.43287", \
            "0.50569, 0.7293, 1.17619, 2.07089, 3.85916, 7.43298", \
            "0.50626, 0.72952, 1.17623, 2.07051, 3.8598, 7.43466", \
            "0.64961, 0.80939, 1.19478, 2.0711, 3.85871, 7.43462", \
            "1.1409, 1.2924, 1.53584, 2.19799, 3.8595, 7.43459" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (INV_1_energy) {
          values ( \
            "1.05311, 1.05859, 1.06376, 1.06685, 1.06838, 1.06846", \
            "1.04124, 1.0498, 1.05765, 1.06339, 1.06658, 1.0676", \
            "1.02568, 1.03584, 1.04711, 1.05635, 1.06268, 1.06577", \
            "1.01012, 1.02003, 1.0326, 1.04546, 1.05549, 1.06181", \
            "0.996672, 1.00483, 1.01626, 1.03035, 1.04412, 1.05419", \
            "0.985872, 0.992349, 1.00154, 1.01391, 1.02872, 1.04302" \
          );
        }
        fall_power (INV_1_energy) {
          values ( \
            "-0.327798, -0.322106, -0.317396, -0.3143, -0.312739, -0.311968", \
            "-0.341129, -0.331579, -0.323517, -0.318025, -0.314819, -0.313083", \
            "-0.359564, -0.346499, -0.333709, -0.324101, -0.318105, -0.314818", \
            "-0.381957, -0.367103, -0.350124, -0.335066, -0.324553, -0.318332", \
            "-0.403807, -0.390267, -0.371987, -0.352202, -0.335723, -0.324736", \
            "-0.421616, -0.41108, -0.395424, -0.374844, -0.353313, -0.33604" \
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
    cell_leakage_power : 0.278841;
    leakage_power () {
      when : "!A";
      value : 0.320119;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.237563;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 9.17262;
      rise_capacitance : 9.17371;
      fall_capacitance : 9.17154;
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
            "1.454, 1.8235, 2.5444, 3.9718, 6.8106, 12.4862", \
            "1.5929, 1.9675, 2.6948, 4.1266, 6.9718, 12.6498", \
            "1.889, 2.2669, 3.0006, 4.441, 7.2895, 12.9718", \
            "2.5128, 2.8893, 3.6257, 5.0732, 7.9318, 13.6211", \
            "3.7966, 4.1689, 4.9025, 6.352, 9.2168, 14.9159", \
            "6.396, 6.7646, 7.4929, 8.9386, 11.8046, 17.5118" \
          );
        }
        rise_transition (INV_2_delay) {
          values ( \
            "1.0152, 1.4598, 2.3477, 4.1272, 7.6824, 14.7957", \
            "1.0151, 1.4597, 2.3476, 4.1267, 7.6817, 14.7949", \
            "1.0152, 1.4594, 2.3478, 4.1266, 7.6834, 14.7951", \
            "1.0152, 1.4598, 2.3477, 4.1267, 7.6816, 14.7948", \
            "1.0151, 1.4596, 2.3477, 4.1271, 7.6816, 14.7944", \
            "1.1373, 1.5073, 2.3482, 4.127, 7.6806, 14.7939" \
          );
        }
        cell_fall (INV_2_delay) {
          values ( \
            "0.8158, 1.00186, 1.36355, 2.08024, 3.50413, 6.34617", \
            "0.95671, 1.14583, 1.51104, 2.22981, 3.65393, 6.50114", \
            "1.24608, 1.43812, 1.80774, 2.52929, 3.95561, 6.80211", \
            "1.83884, 2.03185, 2.40419, 3.13072, 4.56202, 7.40827", \
            "3.03662, 3.23874, 3.61074, 4.34027, 5.7765, 8.62881", \
            "5.16266, 5.50674, 6.01922, 6.77291, 8.20879, 11.0649" \
          );
        }
        fall_transition (INV_2_delay) {
          values ( \
            "0.52396, 0.75461, 1.21527, 2.13821, 3.98239, 7.66986", \
            "0.52396, 0.75468, 1.21521, 2.13818, 3.98085, 7.67009", \
            "0.52395, 0.75469, 1.21532, 2.13767, 3.98092, 7.67044", \
            "0.52415, 0.75471, 1.21533, 2.13831, 3.98228, 7.66954", \
            "0.65909, 0.82827, 1.23062, 2.13848, 3.98165, 7.66982", \
            "1.15554, 1.31476, 1.57261, 2.26306, 3.98215, 7.67013" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (INV_2_energy) {
          values ( \
            "2.20762, 2.22175, 2.23322, 2.24044, 2.24438, 2.24551", \
            "2.17997, 2.20043, 2.21896, 2.23214, 2.23964, 2.2434", \
            "2.14484, 2.16893, 2.19478, 2.21638, 2.23059, 2.23815", \
            "2.10947, 2.13249, 2.16158, 2.19122, 2.21422, 2.22776", \
            "2.07931, 2.09832, 2.12463, 2.15696, 2.18839, 2.21155", \
            "2.05478, 2.0701, 2.09136, 2.11986, 2.15368, 2.18585" \
          );
        }
        fall_power (INV_2_energy) {
          values ( \
            "-0.651919, -0.638159, -0.627554, -0.621264, -0.617545, -0.615582", \
            "-0.680685, -0.658878, -0.640772, -0.628636, -0.621664, -0.617928", \
            "-0.721082, -0.6915, -0.663158, -0.642031, -0.629004, -0.621747", \
            "-0.76909, -0.735991, -0.698467, -0.665487, -0.642684, -0.62913", \
            "-0.815703, -0.785661, -0.74561, -0.702437, -0.666692, -0.642961", \
            "-0.853924, -0.830349, -0.795951, -0.751197, -0.704613, -0.667304" \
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
    cell_leakage_power : 0.0744545;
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
    cell_leakage_power : 0.0477914;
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
    cell_leakage_power : 60358.7;
    leakage_power () {
      when : "!A & !B & !C";
      value : 81996.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 81334.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 81334.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 52290;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 81334.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 52290;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 52290;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 0.712045;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.04793;
      rise_capacitance : 4.05312;
      fall_capacitance : 4.04273;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.04337;
      rise_capacitance : 4.04906;
      fall_capacitance : 4.03768;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.02875;
      rise_capacitance : 4.03371;
      fall_capacitance : 4.02379;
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
            "85.9145, 88.8242, 93.2292, 99.7521, 109.553, 125.173", \
            "85.275, 88.1808, 92.5892, 99.1126, 108.911, 124.53", \
            "83.9754, 86.8856, 91.2913, 97.812, 107.609, 123.23", \
            "81.3151, 84.2225, 88.6258, 95.1503, 104.947, 120.561", \
            "75.8409, 78.7501, 83.1513, 89.6726, 99.4674, 115.086", \
            "64.8357, 67.7404, 72.1455, 78.6679, 88.4648, 104.083" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "12.117, 13.4136, 15.6826, 19.6723, 26.9696, 41.2558", \
            "12.1065, 13.4119, 15.6789, 19.6815, 26.9704, 41.2558", \
            "12.1172, 13.4069, 15.6869, 19.6743, 26.9654, 41.2556", \
            "12.1162, 13.4145, 15.6864, 19.6819, 26.9708, 41.2499", \
            "12.1163, 13.4148, 15.678, 19.686, 26.9752, 41.258", \
            "12.1227, 13.4186, 15.6931, 19.6796, 26.9731, 41.2581" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "74.182, 76.551, 79.984, 84.706, 91.161, 100.459", \
            "74.871, 77.236, 80.669, 85.393, 91.847, 101.145", \
            "76.257, 78.623, 82.058, 86.781, 93.238, 102.533", \
            "79.079, 81.446, 84.879, 89.605, 96.06, 105.357", \
            "84.865, 87.233, 90.661, 95.387, 101.844, 111.14", \
            "96.789, 99.158, 102.587, 107.313, 113.767, 123.064" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "11.22, 12.094, 13.444, 15.579, 19.243, 26.337", \
            "11.222, 12.094, 13.444, 15.593, 19.246, 26.339", \
            "11.222, 12.092, 13.445, 15.593, 19.245, 26.339", \
            "11.221, 12.094, 13.443, 15.589, 19.247, 26.339", \
            "11.219, 12.093, 13.45, 15.594, 19.237, 26.338", \
            "11.222, 12.094, 13.444, 15.595, 19.238, 26.338" \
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
            "85.7505, 88.6584, 93.0655, 99.5876, 109.388, 125.008", \
            "85.101, 88.008, 92.4133, 98.9337, 108.735, 124.354", \
            "83.7826, 86.6938, 91.1006, 97.621, 107.418, 123.035", \
            "81.0978, 84.0046, 88.41, 94.929, 104.729, 120.344", \
            "75.5937, 78.5018, 82.9042, 89.4256, 99.2217, 114.84", \
            "64.5573, 67.4662, 71.8699, 78.3902, 88.1883, 103.807" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "12.1156, 13.4148, 15.687, 19.6829, 26.9724, 41.2555", \
            "12.115, 13.4148, 15.6855, 19.672, 26.9703, 41.2553", \
            "12.1174, 13.4149, 15.6803, 19.6802, 26.9713, 41.256", \
            "12.1173, 13.4145, 15.6775, 19.6731, 26.9708, 41.2567", \
            "12.1147, 13.4161, 15.6768, 19.6851, 26.9749, 41.2563", \
            "12.1259, 13.4209, 15.6919, 19.6739, 26.9706, 41.2584" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "74.055, 76.425, 79.856, 84.583, 91.035, 100.331", \
            "74.75, 77.118, 80.548, 85.273, 91.729, 101.024", \
            "76.146, 78.512, 81.944, 86.668, 93.126, 102.421", \
            "78.985, 81.351, 84.786, 89.507, 95.964, 105.261", \
            "84.79, 87.156, 90.588, 95.312, 101.77, 111.067", \
            "96.737, 99.107, 102.535, 107.26, 113.718, 123.014" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "11.221, 12.093, 13.447, 15.588, 19.239, 26.332", \
            "11.222, 12.09, 13.444, 15.596, 19.244, 26.337", \
            "11.222, 12.087, 13.436, 15.594, 19.243, 26.337", \
            "11.22, 12.092, 13.444, 15.595, 19.25, 26.338", \
            "11.221, 12.089, 13.446, 15.583, 19.246, 26.332", \
            "11.221, 12.091, 13.444, 15.595, 19.245, 26.336" \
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
            "85.7904, 88.7001, 93.1057, 99.6266, 109.427, 125.046", \
            "85.1423, 88.0509, 92.4544, 98.9776, 108.774, 124.397", \
            "83.8293, 86.7406, 91.1438, 97.667, 107.465, 123.081", \
            "81.151, 84.0567, 88.4656, 94.982, 104.781, 120.397", \
            "75.6551, 78.5627, 82.9647, 89.4862, 99.2811, 114.9", \
            "64.6252, 67.5327, 71.9373, 78.4564, 88.2551, 103.873" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "12.1083, 13.4148, 15.6781, 19.6827, 26.9717, 41.2548", \
            "12.1174, 13.4149, 15.6872, 19.677, 26.9635, 41.2554", \
            "12.1172, 13.4148, 15.6725, 19.6779, 26.9702, 41.2532", \
            "12.1171, 13.4146, 15.6814, 19.6819, 26.9705, 41.2542", \
            "12.1095, 13.4029, 15.6736, 19.685, 26.9744, 41.2578", \
            "12.1207, 13.4206, 15.6879, 19.6666, 26.9668, 41.2581" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "74.087, 76.455, 79.886, 84.612, 91.066, 100.362", \
            "74.778, 77.145, 80.577, 85.303, 91.759, 101.054", \
            "76.172, 78.54, 81.974, 86.696, 93.153, 102.448", \
            "79.008, 81.376, 84.806, 89.529, 95.988, 105.284", \
            "84.808, 87.174, 90.606, 95.329, 101.789, 111.085", \
            "96.749, 99.117, 102.549, 107.275, 113.73, 123.027" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "11.199, 12.086, 13.447, 15.592, 19.237, 26.336", \
            "11.222, 12.085, 13.448, 15.592, 19.239, 26.337", \
            "11.222, 12.073, 13.444, 15.576, 19.246, 26.335", \
            "11.222, 12.094, 13.445, 15.563, 19.231, 26.33", \
            "11.222, 12.079, 13.445, 15.596, 19.234, 26.332", \
            "11.222, 12.073, 13.438, 15.589, 19.23, 26.334" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.74198, 0.746519, 0.751541, 0.759212, 0.768733, 0.781351", \
            "0.749217, 0.753666, 0.758946, 0.766399, 0.776071, 0.788626", \
            "0.76274, 0.766819, 0.772341, 0.77984, 0.789198, 0.801963", \
            "0.789193, 0.793243, 0.798761, 0.806192, 0.815675, 0.827746", \
            "0.836338, 0.84039, 0.845786, 0.852994, 0.86224, 0.874227", \
            "0.927764, 0.931811, 0.937279, 0.94472, 0.953799, 0.96612" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.67426, 1.68175, 1.68783, 1.69972, 1.71314, 1.72902", \
            "1.62601, 1.63239, 1.63998, 1.65071, 1.66447, 1.68043", \
            "1.53011, 1.53592, 1.54389, 1.55453, 1.56819, 1.58416", \
            "1.3363, 1.34203, 1.35009, 1.36076, 1.37434, 1.39027", \
            "0.9523, 0.958143, 0.966161, 0.97682, 0.99044, 1.00621", \
            "0.193559, 0.199319, 0.207379, 0.21808, 0.231558, 0.246918" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.72781, 0.732152, 0.737396, 0.744941, 0.754698, 0.767395", \
            "0.734891, 0.739236, 0.744673, 0.751978, 0.761603, 0.774183", \
            "0.747887, 0.751936, 0.757467, 0.76491, 0.774428, 0.786853", \
            "0.773683, 0.777761, 0.783346, 0.790832, 0.800272, 0.812417", \
            "0.8202, 0.824279, 0.829725, 0.836878, 0.846259, 0.858019", \
            "0.911363, 0.915355, 0.920851, 0.928294, 0.937521, 0.949843" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.68853, 1.69602, 1.7022, 1.71382, 1.72724, 1.7438", \
            "1.6409, 1.64703, 1.65493, 1.66532, 1.67898, 1.69513", \
            "1.545, 1.5508, 1.55868, 1.56952, 1.583, 1.59892", \
            "1.35155, 1.3573, 1.36539, 1.37601, 1.38959, 1.40549", \
            "0.96802, 0.973866, 0.981882, 0.99257, 1.00616, 1.02194", \
            "0.209841, 0.215566, 0.223662, 0.234371, 0.247864, 0.263167" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.715347, 0.719803, 0.724936, 0.732607, 0.74227, 0.754943", \
            "0.722427, 0.726883, 0.73206, 0.739581, 0.749302, 0.762146", \
            "0.735607, 0.739605, 0.745183, 0.752583, 0.762114, 0.774259", \
            "0.761592, 0.765698, 0.771226, 0.778828, 0.788143, 0.799933", \
            "0.808284, 0.81234, 0.81771, 0.824838, 0.834274, 0.846469", \
            "0.899445, 0.903494, 0.908915, 0.916362, 0.925683, 0.937775" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.70113, 1.70863, 1.71458, 1.72615, 1.74043, 1.75673", \
            "1.65303, 1.65933, 1.667, 1.67791, 1.6914, 1.70748", \
            "1.55733, 1.56322, 1.57096, 1.58169, 1.59528, 1.61126", \
            "1.36376, 1.36956, 1.37756, 1.38819, 1.40176, 1.41769", \
            "0.98008, 0.985944, 0.993939, 1.00468, 1.01828, 1.03401", \
            "0.221757, 0.227535, 0.235613, 0.246334, 0.259775, 0.275131" \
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

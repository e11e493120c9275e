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
      capacitance : 3.57625;
      rise_capacitance : 3.5767;
      fall_capacitance : 3.57581;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.56543;
      rise_capacitance : 3.56603;
      fall_capacitance : 3.56483;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.18004;
      rise_capacitance : 3.18093;
      fall_capacitance : 3.17916;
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
            "55.1877, 57.1832, 60.3891, 65.4239, 73.4275, 86.7833", \
            "54.6686, 56.6647, 59.8719, 64.9042, 72.9081, 86.2621", \
            "53.6048, 55.6029, 58.8073, 63.8413, 71.8435, 85.1955", \
            "51.3576, 53.353, 56.5585, 61.5884, 69.5874, 82.9386", \
            "46.5866, 48.5809, 51.7834, 56.8172, 64.8182, 78.1697", \
            "36.9716, 38.9727, 42.1843, 47.2192, 55.2211, 68.574" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "9.3332, 10.4768, 12.5406, 16.2246, 23.0147, 36.2811", \
            "9.3333, 10.4774, 12.5398, 16.2244, 23.017, 36.2816", \
            "9.3298, 10.478, 12.5394, 16.2235, 23.0164, 36.283", \
            "9.3333, 10.4786, 12.5413, 16.2257, 23.0177, 36.2842", \
            "9.3394, 10.4857, 12.546, 16.23, 23.0197, 36.2851", \
            "9.4015, 10.5342, 12.5821, 16.2507, 23.0362, 36.2933" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "49.367, 50.828, 53.027, 56.21, 60.863, 68.137", \
            "49.968, 51.43, 53.629, 56.811, 61.463, 68.737", \
            "51.187, 52.648, 54.847, 58.029, 62.681, 69.956", \
            "53.679, 55.139, 57.339, 60.521, 65.174, 72.45", \
            "58.826, 60.288, 62.487, 65.668, 70.321, 77.596", \
            "69.503, 70.963, 73.162, 76.344, 80.996, 88.272" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "8.23, 8.871, 9.933, 11.739, 15.085, 21.837", \
            "8.23, 8.871, 9.93, 11.739, 15.085, 21.837", \
            "8.232, 8.871, 9.932, 11.74, 15.082, 21.839", \
            "8.232, 8.87, 9.933, 11.74, 15.085, 21.839", \
            "8.23, 8.871, 9.931, 11.739, 15.085, 21.839", \
            "8.231, 8.868, 9.933, 11.74, 15.083, 21.841" \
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
            "55.2354, 57.2328, 60.4385, 65.473, 73.4774, 86.8332", \
            "54.7215, 56.7179, 59.9241, 64.959, 72.9615, 86.3154", \
            "53.6668, 55.6647, 58.8691, 63.9054, 71.9052, 85.2576", \
            "51.4316, 53.4261, 56.6339, 61.6627, 69.662, 83.012", \
            "46.6727, 48.6662, 51.8696, 56.9018, 64.9035, 78.2556", \
            "37.0731, 39.0729, 42.2847, 47.3206, 55.3223, 68.6755" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "9.3315, 10.4778, 12.5382, 16.2246, 23.0133, 36.282", \
            "9.3331, 10.4767, 12.5402, 16.2222, 23.0165, 36.2808", \
            "9.3314, 10.4783, 12.5397, 16.2247, 23.0169, 36.2822", \
            "9.3329, 10.4744, 12.5384, 16.2254, 23.0169, 36.282", \
            "9.3394, 10.4857, 12.547, 16.2297, 23.0213, 36.2851", \
            "9.4041, 10.5303, 12.5816, 16.2486, 23.0364, 36.2933" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "49.408, 50.869, 53.068, 56.252, 60.903, 68.179", \
            "50.007, 51.467, 53.669, 56.85, 61.501, 68.776", \
            "51.223, 52.683, 54.882, 58.065, 62.717, 69.992", \
            "53.709, 55.17, 57.369, 60.551, 65.204, 72.479", \
            "58.85, 60.311, 62.51, 65.69, 70.344, 77.618", \
            "69.518, 70.979, 73.178, 76.359, 81.013, 88.286" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "8.23, 8.868, 9.932, 11.739, 15.081, 21.84", \
            "8.232, 8.87, 9.932, 11.739, 15.083, 21.839", \
            "8.232, 8.87, 9.933, 11.739, 15.083, 21.838", \
            "8.23, 8.871, 9.933, 11.739, 15.083, 21.839", \
            "8.231, 8.871, 9.931, 11.738, 15.085, 21.835", \
            "8.229, 8.868, 9.932, 11.74, 15.082, 21.837" \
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
            "54.4381, 56.4347, 59.641, 64.6751, 72.6788, 86.0334", \
            "53.8595, 55.8555, 59.0602, 64.0959, 72.0975, 85.4507", \
            "52.6808, 54.6784, 57.8831, 62.919, 70.9188, 84.2709", \
            "50.267, 52.263, 55.4686, 60.5007, 68.4986, 81.8505", \
            "45.3366, 47.3302, 50.5362, 55.5672, 63.57, 76.921", \
            "35.5221, 37.5203, 40.728, 45.7643, 53.7668, 67.116" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "9.3326, 10.477, 12.5405, 16.2246, 23.0168, 36.2822", \
            "9.333, 10.4783, 12.5397, 16.226, 23.0128, 36.2826", \
            "9.3328, 10.4784, 12.5411, 16.2256, 23.0156, 36.2822", \
            "9.3333, 10.4786, 12.5408, 16.2267, 23.0187, 36.2834", \
            "9.3362, 10.4815, 12.5444, 16.2274, 23.0165, 36.2839", \
            "9.3831, 10.5182, 12.5693, 16.2414, 23.0272, 36.2869" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "48.762, 50.224, 52.424, 55.606, 60.257, 67.531", \
            "49.391, 50.853, 53.053, 56.234, 60.886, 68.16", \
            "50.661, 52.122, 54.321, 57.503, 62.155, 69.431", \
            "53.234, 54.695, 56.894, 60.075, 64.729, 72.005", \
            "58.491, 59.951, 62.149, 65.33, 69.983, 77.258", \
            "69.27, 70.732, 72.93, 76.11, 80.764, 88.039" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "8.231, 8.871, 9.932, 11.739, 15.083, 21.841", \
            "8.23, 8.872, 9.932, 11.74, 15.084, 21.84", \
            "8.232, 8.872, 9.932, 11.739, 15.084, 21.839", \
            "8.231, 8.871, 9.933, 11.741, 15.085, 21.839", \
            "8.232, 8.872, 9.93, 11.741, 15.083, 21.84", \
            "8.229, 8.872, 9.933, 11.74, 15.086, 21.841" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.318665, 0.323131, 0.32924, 0.337372, 0.348032, 0.361424", \
            "0.326488, 0.330952, 0.337091, 0.345185, 0.355678, 0.36901", \
            "0.341538, 0.346006, 0.352138, 0.360233, 0.370775, 0.383818", \
            "0.368508, 0.372944, 0.379055, 0.386942, 0.396874, 0.409059", \
            "0.41236, 0.416618, 0.422486, 0.430345, 0.440493, 0.453194", \
            "0.497932, 0.502291, 0.508346, 0.516264, 0.526039, 0.538324" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.4139, 1.41999, 1.42852, 1.44027, 1.45454, 1.47005", \
            "1.37008, 1.37629, 1.38504, 1.39643, 1.41031, 1.42638", \
            "1.28301, 1.28922, 1.29796, 1.30946, 1.32356, 1.33927", \
            "1.10835, 1.11456, 1.12324, 1.1348, 1.14901, 1.16468", \
            "0.763649, 0.769871, 0.778698, 0.790156, 0.804268, 0.819666", \
            "0.0825024, 0.0887818, 0.0974835, 0.108994, 0.122834, 0.1376" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.315403, 0.319871, 0.325951, 0.334108, 0.344616, 0.358527", \
            "0.323384, 0.327849, 0.333989, 0.342182, 0.352658, 0.366033", \
            "0.338644, 0.343107, 0.349192, 0.357443, 0.36781, 0.380664", \
            "0.365928, 0.370339, 0.376471, 0.38436, 0.394295, 0.406374", \
            "0.409989, 0.414244, 0.420066, 0.42795, 0.438041, 0.450542", \
            "0.495665, 0.500026, 0.506116, 0.514002, 0.523827, 0.53622" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.41666, 1.423, 1.4321, 1.44285, 1.45677, 1.47287", \
            "1.3729, 1.37902, 1.38773, 1.39899, 1.41308, 1.429", \
            "1.28569, 1.29198, 1.30063, 1.31206, 1.32603, 1.34202", \
            "1.11093, 1.11717, 1.1258, 1.13732, 1.15157, 1.16719", \
            "0.766072, 0.772358, 0.781077, 0.792617, 0.806635, 0.822095", \
            "0.0847638, 0.0909993, 0.0997458, 0.111234, 0.125093, 0.139879" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.35182, 0.356287, 0.362398, 0.370524, 0.38104, 0.394476", \
            "0.357967, 0.362429, 0.36854, 0.376713, 0.387146, 0.400615", \
            "0.36995, 0.374438, 0.380555, 0.388593, 0.398972, 0.412021", \
            "0.392699, 0.397161, 0.403248, 0.411186, 0.42139, 0.433801", \
            "0.433775, 0.438135, 0.444168, 0.452076, 0.462348, 0.475136", \
            "0.517565, 0.521976, 0.528006, 0.535841, 0.545928, 0.557802" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.38483, 1.39108, 1.40048, 1.41112, 1.42548, 1.441", \
            "1.34185, 1.34805, 1.35667, 1.3684, 1.38248, 1.39784", \
            "1.25596, 1.26216, 1.27092, 1.28229, 1.29636, 1.31195", \
            "1.08322, 1.08944, 1.0981, 1.10965, 1.12382, 1.13913", \
            "0.741026, 0.747274, 0.756025, 0.767486, 0.781578, 0.796739", \
            "0.0623727, 0.0686116, 0.0773115, 0.0887845, 0.102655, 0.117245" \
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

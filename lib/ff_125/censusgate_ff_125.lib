/* censusgate cells at ff_125: process ff, 125 C, VDD 0.3321 V, VGG 0.1407 V, VBB 0 V */
/* Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 TAP FILL --out build/lib from build/extracted; do not edit */
library (censusgate_ff_125) {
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
  nom_temperature : 125;
  nom_voltage : 0.3321;
  operating_conditions (ff_125) {
    process : 1;
    temperature : 125;
    voltage : 0.3321;
  }
  default_operating_conditions : ff_125;
  voltage_map (VDD, 0.3321);
  voltage_map (VSS, 0);
  voltage_map (VGG, 0.1407);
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
    cell_leakage_power : 2201.59;
    leakage_power () {
      when : "!A";
      value : 3932.31;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 470.874;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.32975;
      rise_capacitance : 5.33554;
      fall_capacitance : 5.32396;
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
            "0.9888, 1.2585, 1.7675, 2.751, 4.689, 8.5455", \
            "1.0688, 1.3396, 1.8549, 2.8478, 4.7938, 8.656", \
            "1.2728, 1.5373, 2.0521, 3.0517, 5.008, 8.8775", \
            "1.7391, 1.9903, 2.492, 3.4868, 5.4476, 9.3264", \
            "2.6492, 2.9585, 3.445, 4.4154, 6.3622, 10.2402", \
            "4.0959, 4.5714, 5.3078, 6.3652, 8.2675, 12.1143" \
          );
        }
        rise_transition (INV_1_delay) {
          values ( \
            "0.7561, 1.0697, 1.6962, 2.9505, 5.4571, 10.469", \
            "0.756, 1.0695, 1.6959, 2.9503, 5.4567, 10.4687", \
            "0.7561, 1.0695, 1.6963, 2.95, 5.4569, 10.4692", \
            "0.7963, 1.0704, 1.6961, 2.9506, 5.4569, 10.4697", \
            "1.1793, 1.3496, 1.808, 2.9505, 5.4569, 10.4681", \
            "1.9468, 2.1904, 2.5326, 3.3382, 5.4943, 10.4686" \
          );
        }
        cell_fall (INV_1_delay) {
          values ( \
            "0.48434, 0.59157, 0.79724, 1.19925, 1.99562, 3.58348", \
            "0.56247, 0.67108, 0.87924, 1.28357, 2.08191, 3.67103", \
            "0.72819, 0.8398, 1.04865, 1.45525, 2.25551, 3.84632", \
            "0.90283, 1.09587, 1.38436, 1.80555, 2.60694, 4.19764", \
            "0.97384, 1.28436, 1.75841, 2.42567, 3.32043, 4.91036", \
            "0.74941, 1.22061, 1.95918, 3.03119, 4.47986, 6.34798" \
          );
        }
        fall_transition (INV_1_delay) {
          values ( \
            "0.33307, 0.47361, 0.75412, 1.31565, 2.43822, 4.68388", \
            "0.33315, 0.47364, 0.75406, 1.31551, 2.43807, 4.68208", \
            "0.4038, 0.50992, 0.75928, 1.31588, 2.43764, 4.68374", \
            "0.69075, 0.78954, 0.95066, 1.38485, 2.43815, 4.6818", \
            "1.16913, 1.32946, 1.56489, 1.89441, 2.67596, 4.69404", \
            "1.93039, 2.2008, 2.5943, 3.12665, 3.81854, 5.27697" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (INV_1_energy) {
          values ( \
            "0.475124, 0.483103, 0.490089, 0.492688, 0.489251, 0.476893", \
            "0.463046, 0.471309, 0.48004, 0.485672, 0.484725, 0.473623", \
            "0.45139, 0.457796, 0.466401, 0.47416, 0.476354, 0.468174", \
            "0.446708, 0.449123, 0.453728, 0.45998, 0.463603, 0.458226", \
            "0.456181, 0.453397, 0.450821, 0.449532, 0.448948, 0.44309", \
            "0.493504, 0.48472, 0.472328, 0.458124, 0.4436, 0.428041" \
          );
        }
        fall_power (INV_1_energy) {
          values ( \
            "-0.175314, -0.169717, -0.164748, -0.161329, -0.159401, -0.158471", \
            "-0.184623, -0.177522, -0.170319, -0.164716, -0.161219, -0.159372", \
            "-0.193065, -0.185992, -0.1774, -0.169494, -0.163919, -0.160623", \
            "-0.193965, -0.18937, -0.182286, -0.173991, -0.166843, -0.162075", \
            "-0.174904, -0.175138, -0.173841, -0.170183, -0.165169, -0.160833", \
            "-0.11493, -0.121119, -0.129206, -0.137256, -0.143081, -0.146409" \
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
    cell_leakage_power : 4403.19;
    leakage_power () {
      when : "!A";
      value : 7864.63;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 941.748;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 10.9937;
      rise_capacitance : 11.0025;
      fall_capacitance : 10.9848;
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
            "1.0467, 1.329, 1.8575, 2.8749, 4.8746, 8.855", \
            "1.1277, 1.4104, 1.9459, 2.9738, 4.9826, 8.9693", \
            "1.3377, 1.6131, 2.1475, 3.1829, 5.2031, 9.1985", \
            "1.8216, 2.0821, 2.6021, 3.6319, 5.6579, 9.6634", \
            "2.7699, 3.0887, 3.5904, 4.5943, 6.6053, 10.6108", \
            "4.2756, 4.7658, 5.5268, 6.6202, 8.584, 12.5569" \
          );
        }
        rise_transition (INV_2_delay) {
          values ( \
            "0.7818, 1.1051, 1.7511, 3.045, 5.6288, 10.801", \
            "0.7815, 1.1051, 1.751, 3.0446, 5.6291, 10.8013", \
            "0.7816, 1.105, 1.751, 3.0447, 5.6303, 10.8021", \
            "0.8184, 1.1051, 1.7507, 3.0444, 5.6291, 10.7999", \
            "1.2122, 1.3886, 1.8631, 3.0449, 5.6296, 10.802", \
            "2.0117, 2.2635, 2.6151, 3.4462, 5.6684, 10.8011" \
          );
        }
        cell_fall (INV_2_delay) {
          values ( \
            "0.51302, 0.62452, 0.83718, 1.25239, 2.07357, 3.71253", \
            "0.59389, 0.70679, 0.92224, 1.33998, 2.16371, 3.80294", \
            "0.7675, 0.88179, 1.09788, 1.51837, 2.3437, 3.98509", \
            "0.95096, 1.14999, 1.44767, 1.88239, 2.70937, 4.35129", \
            "1.02605, 1.34674, 1.83622, 2.52624, 3.45051, 5.09045", \
            "0.79211, 1.27874, 2.04298, 3.15337, 4.65196, 6.58684" \
          );
        }
        fall_transition (INV_2_delay) {
          values ( \
            "0.34456, 0.48907, 0.7784, 1.35802, 2.51463, 4.83237", \
            "0.3446, 0.48923, 0.77827, 1.35755, 2.51492, 4.83158", \
            "0.41386, 0.52426, 0.78258, 1.35746, 2.51501, 4.8309", \
            "0.71293, 0.81446, 0.97939, 1.42847, 2.51496, 4.83026", \
            "1.20952, 1.37424, 1.61795, 1.95749, 2.76071, 4.84447", \
            "2.00165, 2.28159, 2.68734, 3.23592, 3.9534, 5.45805" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (INV_2_energy) {
          values ( \
            "0.982817, 1.00259, 1.01852, 1.02543, 1.01908, 0.994371", \
            "0.955856, 0.975186, 0.995748, 1.00925, 1.0088, 0.987503", \
            "0.930309, 0.94521, 0.965217, 0.983602, 0.990454, 0.974998", \
            "0.919465, 0.925431, 0.936655, 0.951782, 0.962107, 0.952398", \
            "0.938503, 0.933384, 0.928955, 0.928031, 0.929274, 0.920165", \
            "1.01573, 0.997932, 0.972881, 0.944536, 0.91651, 0.885971" \
          );
        }
        fall_power (INV_2_energy) {
          values ( \
            "-0.351542, -0.338763, -0.327689, -0.320117, -0.31584, -0.31374", \
            "-0.371752, -0.355908, -0.339846, -0.327454, -0.319781, -0.315719", \
            "-0.390051, -0.374415, -0.355475, -0.338055, -0.325765, -0.318614", \
            "-0.392135, -0.382026, -0.366432, -0.34811, -0.332326, -0.3218", \
            "-0.35254, -0.352726, -0.34946, -0.340976, -0.329569, -0.319719", \
            "-0.227661, -0.240356, -0.256797, -0.273009, -0.284246, -0.290274" \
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
    cell_leakage_power : 0.82493;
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
    cell_leakage_power : 0.630526;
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
    cell_leakage_power : 45861.7;
    leakage_power () {
      when : "!A & !B & !C";
      value : 54474;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 55712.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 55712.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 47054;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 55712.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 47054;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 47054;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 4119.91;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.3062;
      rise_capacitance : 4.30591;
      fall_capacitance : 4.30649;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.29296;
      rise_capacitance : 4.29287;
      fall_capacitance : 4.29304;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.94507;
      rise_capacitance : 3.94485;
      fall_capacitance : 3.94528;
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
            "27.0684, 28.2127, 30.2261, 33.65, 39.3923, 49.1147", \
            "26.6674, 27.8117, 29.8242, 33.2457, 38.9899, 48.7127", \
            "25.8765, 27.0204, 29.0307, 32.4546, 38.1959, 47.9172", \
            "24.3313, 25.4751, 27.485, 30.9055, 36.6449, 46.3627", \
            "21.357, 22.4977, 24.5041, 27.9122, 33.6387, 43.3305", \
            "15.0751, 16.2462, 18.3028, 21.7994, 27.6603, 37.4308" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "9.0463, 10.0295, 11.7934, 14.8477, 20.1667, 29.8423", \
            "9.0488, 10.0321, 11.7948, 14.8506, 20.1662, 29.8387", \
            "9.0486, 10.0286, 11.7887, 14.8447, 20.1708, 29.8454", \
            "9.0474, 10.0321, 11.7932, 14.848, 20.1723, 29.8493", \
            "9.0546, 10.0403, 11.8134, 14.8689, 20.2018, 29.8883", \
            "9.6691, 10.6721, 12.4712, 15.5763, 20.8812, 30.4343" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "20.936, 21.848, 23.384, 25.828, 29.53, 34.982", \
            "21.388, 22.3, 23.835, 26.277, 29.982, 35.434", \
            "22.308, 23.22, 24.757, 27.199, 30.901, 36.356", \
            "24.219, 25.129, 26.664, 29.11, 32.809, 38.263", \
            "28.257, 29.169, 30.704, 33.147, 36.844, 42.294", \
            "36.994, 37.908, 39.441, 41.877, 45.563, 50.986" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "7.449, 8.145, 9.27, 10.958, 13.417, 17.271", \
            "7.452, 8.143, 9.267, 10.959, 13.415, 17.267", \
            "7.453, 8.146, 9.268, 10.959, 13.417, 17.271", \
            "7.449, 8.144, 9.265, 10.96, 13.413, 17.274", \
            "7.453, 8.142, 9.263, 10.959, 13.431, 17.288", \
            "7.453, 8.144, 9.274, 10.974, 13.463, 17.351" \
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
            "27.1019, 28.2469, 30.2589, 33.6828, 39.4256, 49.149", \
            "26.7021, 27.8468, 29.8595, 33.2817, 39.0249, 48.7482", \
            "25.9146, 27.059, 29.0713, 32.4909, 38.2336, 47.9551", \
            "24.3734, 25.5173, 27.5274, 30.947, 36.6905, 46.4053", \
            "21.4067, 22.5462, 24.5516, 27.9604, 33.6859, 43.3779", \
            "15.1139, 16.284, 18.3431, 21.8446, 27.7034, 37.4797" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "9.0489, 10.0301, 11.7943, 14.8486, 20.1672, 29.8409", \
            "9.0494, 10.0311, 11.7931, 14.8488, 20.1668, 29.8365", \
            "9.0469, 10.0308, 11.7934, 14.8502, 20.1684, 29.846", \
            "9.0456, 10.0321, 11.7931, 14.8496, 20.1577, 29.8487", \
            "9.055, 10.0389, 11.8118, 14.868, 20.2049, 29.8917", \
            "9.6801, 10.6811, 12.4843, 15.5883, 20.895, 30.4514" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "20.963, 21.876, 23.412, 25.853, 29.557, 35.012", \
            "21.416, 22.327, 23.862, 26.306, 30.007, 35.462", \
            "22.333, 23.243, 24.78, 27.226, 30.927, 36.382", \
            "24.243, 25.153, 26.688, 29.134, 32.833, 38.287", \
            "28.277, 29.188, 30.722, 33.168, 36.864, 42.315", \
            "37.01, 37.923, 39.457, 41.9, 45.579, 51.008" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "7.452, 8.142, 9.269, 10.963, 13.416, 17.271", \
            "7.451, 8.14, 9.267, 10.963, 13.423, 17.271", \
            "7.455, 8.145, 9.268, 10.957, 13.419, 17.27", \
            "7.453, 8.145, 9.266, 10.952, 13.422, 17.274", \
            "7.448, 8.14, 9.27, 10.958, 13.424, 17.287", \
            "7.452, 8.141, 9.274, 10.966, 13.468, 17.346" \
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
            "26.5681, 27.7134, 29.7234, 33.1469, 38.8919, 48.6121", \
            "26.1481, 27.2928, 29.3025, 32.7265, 38.4699, 48.1903", \
            "25.321, 26.4638, 28.4742, 31.8969, 37.6382, 47.3589", \
            "23.7131, 24.8567, 26.8666, 30.2857, 36.0273, 45.745", \
            "20.6562, 21.7964, 23.8027, 27.2164, 32.9457, 42.6446", \
            "14.5285, 15.6893, 17.7269, 21.1955, 26.9978, 36.7329" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "9.0491, 10.0321, 11.7905, 14.8439, 20.1652, 29.8482", \
            "9.0486, 10.0322, 11.7911, 14.8505, 20.1645, 29.8464", \
            "9.0489, 10.0301, 11.7915, 14.8432, 20.1584, 29.8503", \
            "9.0477, 10.0317, 11.7938, 14.8453, 20.1682, 29.8527", \
            "9.0571, 10.04, 11.8088, 14.8719, 20.1978, 29.8781", \
            "9.5181, 10.5133, 12.2921, 15.3708, 20.6679, 30.2542" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "20.521, 21.432, 22.97, 25.413, 29.116, 34.568", \
            "20.983, 21.897, 23.432, 25.875, 29.576, 35.031", \
            "21.928, 22.84, 24.375, 26.819, 30.522, 35.974", \
            "23.873, 24.784, 26.319, 28.765, 32.462, 37.916", \
            "27.964, 28.874, 30.41, 32.854, 36.551, 41.997", \
            "36.759, 37.67, 39.208, 41.642, 45.332, 50.75" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "7.454, 8.149, 9.27, 10.959, 13.425, 17.272", \
            "7.45, 8.149, 9.268, 10.963, 13.425, 17.273", \
            "7.449, 8.144, 9.269, 10.964, 13.42, 17.273", \
            "7.452, 8.143, 9.27, 10.953, 13.422, 17.277", \
            "7.453, 8.147, 9.271, 10.958, 13.429, 17.277", \
            "7.452, 8.146, 9.27, 10.97, 13.466, 17.342" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.486606, 0.452552, 0.394331, 0.301634, 0.163948, -0.0318261", \
            "0.490067, 0.456013, 0.397792, 0.305095, 0.167391, -0.0282346", \
            "0.49748, 0.463394, 0.405223, 0.31254, 0.174787, -0.020759", \
            "0.515437, 0.481412, 0.423198, 0.33051, 0.192821, -0.00325298", \
            "0.564243, 0.530121, 0.471695, 0.378265, 0.239066, 0.0401434", \
            "0.695493, 0.660284, 0.59979, 0.502526, 0.357069, 0.149133" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.37426, 1.35149, 1.31375, 1.25627, 1.17942, 1.09222", \
            "1.36209, 1.33969, 1.30187, 1.24408, 1.1673, 1.08029", \
            "1.3389, 1.31653, 1.27883, 1.22112, 1.14404, 1.05708", \
            "1.29476, 1.27244, 1.2345, 1.17681, 1.09979, 1.01247", \
            "1.21896, 1.1966, 1.15885, 1.10104, 1.02338, 0.934451", \
            "1.10734, 1.08486, 1.04701, 0.988543, 0.908443, 0.813064" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.484693, 0.450607, 0.392436, 0.299657, 0.162102, -0.0337705", \
            "0.488154, 0.4541, 0.395897, 0.303182, 0.165529, -0.0300806", \
            "0.495602, 0.461548, 0.403345, 0.310695, 0.17304, -0.0226042", \
            "0.513657, 0.479599, 0.42142, 0.328765, 0.190911, -0.00506511", \
            "0.562798, 0.528675, 0.470199, 0.376818, 0.237603, 0.0383997", \
            "0.694777, 0.659533, 0.599008, 0.501676, 0.356186, 0.148084" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.37579, 1.35345, 1.31538, 1.25775, 1.18092, 1.09361", \
            "1.36368, 1.34139, 1.30336, 1.24587, 1.16879, 1.08191", \
            "1.34038, 1.3181, 1.28021, 1.22253, 1.14559, 1.05858", \
            "1.29611, 1.27379, 1.23587, 1.17831, 1.1011, 1.01389", \
            "1.22007, 1.19778, 1.16, 1.10222, 1.02455, 0.935632", \
            "1.10824, 1.08574, 1.04785, 0.989327, 0.909301, 0.813867" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.504921, 0.470868, 0.41263, 0.319934, 0.182263, -0.0131485", \
            "0.508167, 0.474097, 0.415926, 0.323228, 0.185443, -0.00998665", \
            "0.515134, 0.48108, 0.422875, 0.330192, 0.192603, -0.00304214", \
            "0.531792, 0.497751, 0.439587, 0.346835, 0.209212, 0.0132689", \
            "0.57532, 0.54123, 0.482851, 0.389635, 0.25085, 0.0527392", \
            "0.696739, 0.66178, 0.601832, 0.505517, 0.361471, 0.155462" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.36004, 1.33755, 1.30002, 1.24191, 1.16524, 1.07792", \
            "1.3485, 1.32619, 1.28822, 1.23046, 1.15355, 1.0661", \
            "1.32643, 1.30389, 1.2662, 1.20859, 1.13139, 1.04404", \
            "1.28408, 1.26176, 1.22383, 1.16615, 1.089, 1.00125", \
            "1.21129, 1.18891, 1.15116, 1.09331, 1.01551, 0.926062", \
            "1.10344, 1.08107, 1.04309, 0.984521, 0.90403, 0.80829" \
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

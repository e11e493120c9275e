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
    cell_leakage_power : 45861.7;
    leakage_power () {
      when : "!A & !B & !C";
      value : 54473.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 55712.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 55712.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 47054;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 55712.5;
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
      capacitance : 4.78642;
      rise_capacitance : 4.78942;
      fall_capacitance : 4.78342;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.78903;
      rise_capacitance : 4.79207;
      fall_capacitance : 4.786;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.76939;
      rise_capacitance : 4.77559;
      fall_capacitance : 4.76319;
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
            "36.8588, 38.2688, 40.7095, 44.7977, 51.5456, 62.7793", \
            "36.3874, 37.7963, 40.2357, 44.3259, 51.0727, 62.3062", \
            "35.4567, 36.8659, 39.3056, 43.3939, 50.1426, 61.3695", \
            "33.6371, 35.0458, 37.4834, 41.5699, 48.3153, 59.543", \
            "30.1321, 31.5418, 33.9783, 38.0614, 44.8021, 56.0183", \
            "23.257, 24.6856, 27.1629, 31.3029, 38.0695, 49.2904" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "10.7927, 12.0054, 14.1251, 17.715, 23.8016, 34.589", \
            "10.7921, 12.0091, 14.1301, 17.7152, 23.8016, 34.5913", \
            "10.7907, 12.0091, 14.1272, 17.7153, 23.8027, 34.6016", \
            "10.7892, 12.0086, 14.1298, 17.7153, 23.7858, 34.5978", \
            "10.7895, 12.008, 14.1222, 17.7128, 23.8088, 34.615", \
            "11.2261, 12.4544, 14.5797, 18.1531, 24.1884, 34.876" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "25.396, 26.573, 28.544, 31.704, 36.519, 43.644", \
            "25.904, 27.081, 29.059, 32.21, 37.035, 44.157", \
            "26.945, 28.118, 30.096, 33.249, 38.073, 45.194", \
            "29.087, 30.263, 32.237, 35.387, 40.21, 47.333", \
            "33.587, 34.762, 36.738, 39.892, 44.702, 51.83", \
            "43.262, 44.434, 46.409, 49.56, 54.365, 61.457" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "9.109, 10.055, 11.588, 13.898, 17.222, 22.129", \
            "9.104, 10.06, 11.587, 13.9, 17.228, 22.132", \
            "9.107, 10.058, 11.587, 13.896, 17.228, 22.13", \
            "9.106, 10.058, 11.592, 13.899, 17.226, 22.12", \
            "9.106, 10.053, 11.58, 13.892, 17.23, 22.151", \
            "9.106, 10.051, 11.588, 13.901, 17.266, 22.207" \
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
            "36.7508, 38.1594, 40.6006, 44.6886, 51.4368, 62.6684", \
            "36.2754, 37.6846, 40.1268, 44.2139, 50.9628, 62.1939", \
            "35.3413, 36.7493, 39.188, 43.2765, 50.0246, 61.2549", \
            "33.5123, 34.9208, 37.3577, 41.4449, 48.1921, 59.4165", \
            "29.9943, 31.4017, 33.8394, 37.9229, 44.6644, 55.8806", \
            "23.1256, 24.5527, 27.0256, 31.1585, 37.9245, 49.1432" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "10.7927, 12.0074, 14.1229, 17.7142, 23.8014, 34.5887", \
            "10.7915, 12.0091, 14.1272, 17.713, 23.8032, 34.5875", \
            "10.7928, 12.0087, 14.1301, 17.7077, 23.7956, 34.5986", \
            "10.7927, 12.0083, 14.1261, 17.7151, 23.7923, 34.6037", \
            "10.7928, 12.0063, 14.1229, 17.7176, 23.8095, 34.6157", \
            "11.1924, 12.4189, 14.5442, 18.1115, 24.1614, 34.8575" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "25.31, 26.483, 28.461, 31.614, 36.437, 43.557", \
            "25.821, 26.998, 28.969, 32.129, 36.953, 44.073", \
            "26.865, 28.039, 30.016, 33.167, 37.992, 45.114", \
            "29.014, 30.19, 32.165, 35.316, 40.137, 47.262", \
            "33.524, 34.7, 36.674, 39.832, 44.641, 51.765", \
            "43.208, 44.387, 46.357, 49.511, 54.316, 61.417" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "9.105, 10.058, 11.587, 13.894, 17.225, 22.129", \
            "9.109, 10.055, 11.59, 13.898, 17.222, 22.133", \
            "9.107, 10.059, 11.586, 13.903, 17.229, 22.128", \
            "9.104, 10.055, 11.585, 13.896, 17.231, 22.127", \
            "9.102, 10.054, 11.586, 13.884, 17.226, 22.147", \
            "9.107, 10.052, 11.588, 13.907, 17.266, 22.215" \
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
            "36.7763, 38.1857, 40.6272, 44.7148, 51.4668, 62.6929", \
            "36.302, 37.712, 40.1536, 44.2426, 50.989, 62.2172", \
            "35.3703, 36.778, 39.2163, 43.3072, 50.0516, 61.2827", \
            "33.5429, 34.9503, 37.3893, 41.4753, 48.2206, 59.4478", \
            "30.0268, 31.435, 33.8732, 37.9569, 44.6976, 55.9149", \
            "23.1556, 24.5852, 27.0591, 31.1926, 37.9595, 49.1789" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "10.7926, 12.007, 14.1284, 17.7134, 23.7896, 34.6029", \
            "10.791, 12.007, 14.1282, 17.7086, 23.7982, 34.6033", \
            "10.7927, 12.0071, 14.1293, 17.7148, 23.7998, 34.5879", \
            "10.7924, 12.0085, 14.1243, 17.7152, 23.7982, 34.6023", \
            "10.7897, 12.0091, 14.1224, 17.7177, 23.8094, 34.6143", \
            "11.1972, 12.4295, 14.5497, 18.1223, 24.167, 34.8596" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "25.329, 26.506, 28.48, 31.635, 36.461, 43.581", \
            "25.841, 27.019, 28.995, 32.15, 36.972, 44.091", \
            "26.885, 28.059, 30.031, 33.187, 38.015, 45.133", \
            "29.032, 30.207, 32.182, 35.337, 40.153, 47.278", \
            "33.54, 34.715, 36.689, 39.844, 44.658, 51.782", \
            "43.221, 44.398, 46.369, 49.525, 54.325, 61.424" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "9.11, 10.052, 11.58, 13.894, 17.224, 22.133", \
            "9.11, 10.055, 11.578, 13.895, 17.221, 22.126", \
            "9.106, 10.059, 11.59, 13.899, 17.224, 22.125", \
            "9.107, 10.055, 11.583, 13.891, 17.231, 22.12", \
            "9.106, 10.054, 11.586, 13.895, 17.23, 22.149", \
            "9.104, 10.054, 11.587, 13.908, 17.257, 22.212" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.692433, 0.652361, 0.583361, 0.472199, 0.304262, 0.0621021", \
            "0.69619, 0.656081, 0.587291, 0.475921, 0.308083, 0.0659924", \
            "0.703773, 0.663644, 0.594681, 0.483445, 0.315609, 0.0735979", \
            "0.721566, 0.681453, 0.612497, 0.501272, 0.333417, 0.0908604", \
            "0.764478, 0.724364, 0.655424, 0.544214, 0.376011, 0.132801", \
            "0.885818, 0.844935, 0.774664, 0.661028, 0.488748, 0.239152" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.75298, 1.72805, 1.68465, 1.61707, 1.52194, 1.40677", \
            "1.73922, 1.71418, 1.67111, 1.60311, 1.50882, 1.39462", \
            "1.71447, 1.689, 1.64586, 1.57802, 1.48374, 1.36969", \
            "1.66595, 1.64053, 1.59723, 1.52949, 1.43507, 1.32076", \
            "1.58085, 1.55545, 1.51216, 1.44451, 1.34961, 1.23402", \
            "1.45208, 1.42668, 1.38338, 1.31523, 1.21834, 1.09738" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.689253, 0.649074, 0.580129, 0.46895, 0.301067, 0.0587889", \
            "0.692976, 0.652867, 0.583835, 0.472602, 0.304855, 0.0625292", \
            "0.700474, 0.66033, 0.5914, 0.480228, 0.312261, 0.0702329", \
            "0.718083, 0.677939, 0.608966, 0.497757, 0.329923, 0.0878741", \
            "0.760366, 0.720252, 0.651312, 0.540037, 0.371865, 0.128788", \
            "0.879646, 0.838864, 0.768592, 0.655122, 0.483125, 0.233712" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.7568, 1.73141, 1.68773, 1.62084, 1.5256, 1.4114", \
            "1.74332, 1.7182, 1.67435, 1.60687, 1.51293, 1.39856", \
            "1.71862, 1.69318, 1.64998, 1.58222, 1.48789, 1.37386", \
            "1.67048, 1.64503, 1.60176, 1.53406, 1.43964, 1.32533", \
            "1.58604, 1.56063, 1.5173, 1.44959, 1.3546, 1.2391", \
            "1.45799, 1.43251, 1.38926, 1.32108, 1.22418, 1.10306" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.684018, 0.643944, 0.574946, 0.463713, 0.295922, 0.0539392", \
            "0.687809, 0.647701, 0.578808, 0.467436, 0.299604, 0.0576902", \
            "0.695308, 0.655163, 0.586233, 0.474996, 0.307128, 0.0648854", \
            "0.712952, 0.672838, 0.603866, 0.492659, 0.324822, 0.0826752", \
            "0.755399, 0.715317, 0.646345, 0.53507, 0.366932, 0.123757", \
            "0.87521, 0.834362, 0.764123, 0.65052, 0.478556, 0.229274" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.76133, 1.73683, 1.69347, 1.62529, 1.53153, 1.41743", \
            "1.74837, 1.72326, 1.68007, 1.61198, 1.51789, 1.40362", \
            "1.72363, 1.69815, 1.65495, 1.58717, 1.4928, 1.37875", \
            "1.67528, 1.64992, 1.60663, 1.53893, 1.44447, 1.33021", \
            "1.59069, 1.56536, 1.52203, 1.45436, 1.35941, 1.24379", \
            "1.46253, 1.43709, 1.39379, 1.32551, 1.22883, 1.10757" \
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

/* censusgate cells at ss_125: process ss, 125 C, VDD 0.4565 V, VGG 0.2469 V, VBB 0 V */
/* Written by python -m censusgate.char --corners tt_27 ss_125 ff_125 ss_m40 --cells INV_1 INV_2 TIEHI TIELO MAJ3_1 TAP FILL --out build/lib from build/extracted; do not edit */
library (censusgate_ss_125) {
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
  nom_voltage : 0.4565;
  operating_conditions (ss_125) {
    process : 1;
    temperature : 125;
    voltage : 0.4565;
  }
  default_operating_conditions : ss_125;
  voltage_map (VDD, 0.4565);
  voltage_map (VSS, 0);
  voltage_map (VGG, 0.2469);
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
    cell_leakage_power : 143.444;
    leakage_power () {
      when : "!A";
      value : 212.532;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 74.3559;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.86938;
      rise_capacitance : 4.8694;
      fall_capacitance : 4.86936;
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
            "1.0634, 1.3353, 1.8602, 2.8926, 4.9437, 9.0358", \
            "1.1672, 1.4441, 1.976, 3.0148, 5.0704, 9.1653", \
            "1.3991, 1.6777, 2.2153, 3.2622, 5.3249, 9.4242", \
            "1.8996, 2.1744, 2.7122, 3.765, 5.8363, 9.9432", \
            "2.929, 3.2107, 3.7415, 4.7926, 6.8694, 10.9849", \
            "4.6013, 5.0989, 5.8212, 6.8846, 8.957, 13.0771" \
          );
        }
        rise_transition (INV_1_delay) {
          values ( \
            "0.7704, 1.0939, 1.7399, 3.0335, 5.6192, 10.7887", \
            "0.7704, 1.0937, 1.74, 3.0331, 5.6195, 10.7891", \
            "0.7704, 1.0938, 1.7401, 3.0335, 5.6194, 10.7896", \
            "0.7704, 1.0936, 1.7401, 3.0333, 5.6192, 10.7884", \
            "0.9992, 1.2132, 1.7577, 3.0335, 5.6201, 10.7895", \
            "1.7802, 1.9489, 2.2453, 3.1841, 5.6194, 10.7887" \
          );
        }
        cell_fall (INV_1_delay) {
          values ( \
            "0.69501, 0.85779, 1.17075, 1.78419, 3.00191, 5.4303", \
            "0.79402, 0.9605, 1.27802, 1.89559, 3.1158, 5.54541", \
            "1.00615, 1.1745, 1.4966, 2.11964, 3.34385, 5.77615", \
            "1.44829, 1.62163, 1.94438, 2.57214, 3.80238, 6.23871", \
            "2.1098, 2.40931, 2.84825, 3.4916, 4.72548, 7.16696", \
            "2.9596, 3.46967, 4.22037, 5.24109, 6.58831, 9.03054" \
          );
        }
        fall_transition (INV_1_delay) {
          values ( \
            "0.47317, 0.67544, 1.0796, 1.88896, 3.50594, 6.73858", \
            "0.47319, 0.67558, 1.07974, 1.88847, 3.50603, 6.73932", \
            "0.47327, 0.67545, 1.07948, 1.88818, 3.5069, 6.73967", \
            "0.58937, 0.73447, 1.08852, 1.88897, 3.50614, 6.73897", \
            "1.0449, 1.16425, 1.37294, 1.98054, 3.50634, 6.73974", \
            "1.87429, 2.06528, 2.34217, 2.73939, 3.82052, 6.7467" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (INV_1_energy) {
          values ( \
            "0.868982, 0.87744, 0.884039, 0.888673, 0.89018, 0.889187", \
            "0.853054, 0.864325, 0.875213, 0.883211, 0.887294, 0.887834", \
            "0.834214, 0.846507, 0.860721, 0.873177, 0.881207, 0.884231", \
            "0.817562, 0.827931, 0.84236, 0.858275, 0.871071, 0.878368", \
            "0.807493, 0.814075, 0.824831, 0.839828, 0.855974, 0.86796", \
            "0.808716, 0.810758, 0.815522, 0.824583, 0.838134, 0.852712" \
          );
        }
        fall_power (INV_1_energy) {
          values ( \
            "-0.289972, -0.280902, -0.273247, -0.268015, -0.265102, -0.263498", \
            "-0.309073, -0.295813, -0.283255, -0.274051, -0.268438, -0.265421", \
            "-0.332848, -0.317074, -0.299307, -0.28435, -0.274324, -0.268547", \
            "-0.356862, -0.341959, -0.321934, -0.301209, -0.284903, -0.274547", \
            "-0.373025, -0.362724, -0.345949, -0.323666, -0.301524, -0.284846", \
            "-0.37357, -0.369315, -0.360378, -0.344333, -0.32219, -0.300341" \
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
    cell_leakage_power : 286.888;
    leakage_power () {
      when : "!A";
      value : 425.065;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 148.712;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 10.0729;
      rise_capacitance : 10.0743;
      fall_capacitance : 10.0715;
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
            "1.1342, 1.4176, 1.961, 3.0276, 5.1431, 9.3661", \
            "1.2392, 1.5282, 2.0797, 3.1535, 5.2742, 9.5004", \
            "1.4775, 1.7678, 2.3256, 3.4088, 5.5375, 9.7692", \
            "1.996, 2.2818, 2.8395, 3.9294, 6.0677, 10.3078", \
            "3.0679, 3.3567, 3.9066, 4.9943, 7.1392, 11.3887", \
            "4.8149, 5.3254, 6.069, 7.1676, 9.3074, 13.5622" \
          );
        }
        rise_transition (INV_2_delay) {
          values ( \
            "0.7967, 1.1301, 1.7965, 3.1312, 5.7971, 11.1313", \
            "0.7966, 1.1302, 1.7962, 3.1312, 5.7968, 11.132", \
            "0.7967, 1.1303, 1.7966, 3.1307, 5.7968, 11.1314", \
            "0.7967, 1.1303, 1.7964, 3.1307, 5.7976, 11.1319", \
            "1.0183, 1.2434, 1.8112, 3.1311, 5.7969, 11.131", \
            "1.8218, 1.9981, 2.307, 3.2811, 5.797, 11.131" \
          );
        }
        cell_fall (INV_2_delay) {
          values ( \
            "0.73835, 0.90764, 1.23134, 1.86504, 3.12056, 5.62655", \
            "0.84042, 1.01359, 1.34233, 1.98035, 3.23895, 5.74605", \
            "1.06022, 1.23524, 1.56885, 2.21296, 3.47598, 5.98593", \
            "1.5216, 1.69962, 2.03382, 2.68303, 3.95232, 6.46694", \
            "2.21436, 2.52218, 2.97386, 3.63803, 4.91141, 7.43199", \
            "3.10355, 3.62919, 4.40267, 5.45706, 6.84845, 9.3698" \
          );
        }
        fall_transition (INV_2_delay) {
          values ( \
            "0.48957, 0.69823, 1.11506, 1.94942, 3.61735, 6.95414", \
            "0.48977, 0.69837, 1.11506, 1.94987, 3.61747, 6.95544", \
            "0.48974, 0.69821, 1.11505, 1.94944, 3.61787, 6.95492", \
            "0.60316, 0.75419, 1.12189, 1.94965, 3.61693, 6.95546", \
            "1.07144, 1.19494, 1.41192, 2.04151, 3.61746, 6.95275", \
            "1.9281, 2.12576, 2.41464, 2.82587, 3.94063, 6.96183" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (INV_2_energy) {
          values ( \
            "1.80961, 1.83028, 1.84691, 1.85733, 1.86145, 1.85942", \
            "1.773, 1.80012, 1.82589, 1.84455, 1.85426, 1.85589", \
            "1.73051, 1.75937, 1.79256, 1.82162, 1.84043, 1.84841", \
            "1.69304, 1.71717, 1.75049, 1.78721, 1.81714, 1.83408", \
            "1.66981, 1.68546, 1.71053, 1.7453, 1.78244, 1.81039", \
            "1.67072, 1.67628, 1.68832, 1.70992, 1.74184, 1.77553" \
          );
        }
        fall_power (INV_2_energy) {
          values ( \
            "-0.581035, -0.559841, -0.542412, -0.530854, -0.52443, -0.521168", \
            "-0.622415, -0.59245, -0.564286, -0.54385, -0.53157, -0.52492", \
            "-0.674077, -0.638781, -0.599518, -0.566476, -0.544464, -0.53184", \
            "-0.72519, -0.692461, -0.648433, -0.602889, -0.567303, -0.544681", \
            "-0.759635, -0.737035, -0.700294, -0.651595, -0.603335, -0.567065", \
            "-0.761417, -0.751748, -0.731896, -0.696613, -0.648354, -0.600731" \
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
    cell_leakage_power : 0.188282;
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
    cell_leakage_power : 0.14509;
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
    cell_leakage_power : 53100.5;
    leakage_power () {
      when : "!A & !B & !C";
      value : 71623.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 71148.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 71148.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 46497.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 71148.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 46497.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 46497.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 242.021;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.39791;
      rise_capacitance : 4.40209;
      fall_capacitance : 4.39374;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.39725;
      rise_capacitance : 4.40181;
      fall_capacitance : 4.39269;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.37916;
      rise_capacitance : 4.38585;
      fall_capacitance : 4.37247;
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
            "49.583, 51.9684, 55.8289, 61.7653, 70.6542, 84.1116", \
            "49.0306, 51.4126, 55.2718, 61.2101, 70.0979, 83.5549", \
            "47.9253, 50.3078, 54.1663, 60.1096, 68.9867, 82.4519", \
            "45.7234, 48.1064, 51.9654, 57.9003, 66.7806, 80.2447", \
            "41.3455, 43.7265, 47.5837, 53.525, 62.3966, 75.862", \
            "32.6155, 35.018, 38.889, 44.8413, 53.7314, 67.196" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "11.1587, 12.6127, 14.9451, 18.5865, 24.4772, 34.7938", \
            "11.1634, 12.6141, 14.9404, 18.5904, 24.4777, 34.7961", \
            "11.1624, 12.6162, 14.9413, 18.5856, 24.4832, 34.7824", \
            "11.1613, 12.6161, 14.941, 18.5778, 24.4684, 34.7729", \
            "11.1585, 12.6109, 14.9442, 18.5884, 24.4905, 34.7923", \
            "11.3939, 12.8289, 15.1075, 18.7113, 24.5585, 34.8558" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "46.052, 48.15, 51.469, 56.372, 63.248, 72.847", \
            "46.645, 48.743, 52.061, 56.965, 63.842, 73.442", \
            "47.842, 49.941, 53.262, 58.162, 65.04, 74.637", \
            "50.284, 52.382, 55.701, 60.604, 67.482, 77.079", \
            "55.314, 57.408, 60.73, 65.631, 72.511, 82.108", \
            "65.841, 67.937, 71.253, 76.156, 83.038, 92.634" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "10.897, 12.166, 14.039, 16.629, 20.323, 26.32", \
            "10.897, 12.16, 14.037, 16.639, 20.314, 26.326", \
            "10.902, 12.165, 14.04, 16.635, 20.311, 26.325", \
            "10.9, 12.166, 14.038, 16.627, 20.316, 26.321", \
            "10.901, 12.161, 14.031, 16.641, 20.31, 26.325", \
            "10.901, 12.166, 14.036, 16.641, 20.323, 26.328" \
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
            "49.436, 51.8156, 55.6826, 61.6173, 70.4979, 83.9669", \
            "48.8729, 51.2596, 55.1172, 61.0615, 69.9372, 83.4025", \
            "47.7603, 50.1413, 54.0024, 59.9428, 68.821, 82.2832", \
            "45.5456, 47.923, 51.7834, 57.7192, 66.5967, 80.0642", \
            "41.1463, 43.5238, 47.3819, 53.3172, 62.2007, 75.6558", \
            "32.399, 34.7974, 38.6756, 44.6254, 53.5172, 66.9844" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "11.1635, 12.616, 14.9424, 18.5904, 24.4629, 34.7765", \
            "11.1582, 12.6131, 14.9428, 18.5856, 24.4654, 34.7929", \
            "11.1629, 12.6161, 14.9437, 18.5777, 24.4648, 34.7966", \
            "11.1637, 12.6123, 14.9451, 18.5757, 24.4841, 34.773", \
            "11.1634, 12.616, 14.9452, 18.573, 24.4825, 34.7986", \
            "11.3747, 12.8097, 15.0912, 18.6899, 24.5673, 34.8449" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "45.934, 48.033, 51.353, 56.258, 63.133, 72.728", \
            "46.531, 48.631, 51.947, 56.855, 63.73, 73.326", \
            "47.735, 49.834, 53.15, 58.058, 64.937, 74.53", \
            "50.186, 52.281, 55.6, 60.504, 67.384, 76.98", \
            "55.234, 57.33, 60.65, 65.55, 72.431, 82.025", \
            "65.776, 67.872, 71.191, 76.093, 82.977, 92.571" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "10.899, 12.166, 14.037, 16.636, 20.315, 26.31", \
            "10.902, 12.166, 14.038, 16.641, 20.315, 26.326", \
            "10.898, 12.156, 14.037, 16.639, 20.32, 26.315", \
            "10.898, 12.158, 14.032, 16.64, 20.315, 26.307", \
            "10.895, 12.163, 14.039, 16.625, 20.311, 26.307", \
            "10.902, 12.162, 14.033, 16.64, 20.32, 26.329" \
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
            "49.471, 51.8524, 55.7125, 61.6573, 70.5319, 84.0034", \
            "48.9103, 51.2928, 55.1532, 61.0949, 69.9721, 83.4414", \
            "47.7989, 50.1813, 54.0409, 59.977, 68.8615, 82.3284", \
            "45.5889, 47.971, 51.8273, 57.7701, 66.6433, 80.1082", \
            "41.1925, 43.5727, 47.4311, 53.3673, 62.2453, 75.7052", \
            "32.4499, 34.8499, 38.7246, 44.6815, 53.5619, 67.0379" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "11.1601, 12.6095, 14.9445, 18.5851, 24.4775, 34.7756", \
            "11.1589, 12.6097, 14.9432, 18.5816, 24.4763, 34.773", \
            "11.1624, 12.6164, 14.9428, 18.5891, 24.4861, 34.7779", \
            "11.1637, 12.6127, 14.9422, 18.5854, 24.4536, 34.7721", \
            "11.1575, 12.6079, 14.9414, 18.5769, 24.4641, 34.8005", \
            "11.3781, 12.8156, 15.0958, 18.6968, 24.5579, 34.839" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "45.965, 48.062, 51.382, 56.284, 63.162, 72.757", \
            "46.557, 48.657, 51.974, 56.878, 63.757, 73.353", \
            "47.761, 49.861, 53.18, 58.081, 64.958, 74.555", \
            "50.212, 52.308, 55.627, 60.527, 67.408, 77.005", \
            "55.254, 57.35, 60.665, 65.571, 72.451, 82.046", \
            "65.79, 67.89, 71.205, 76.109, 82.99, 92.585" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "10.897, 12.162, 14.038, 16.629, 20.308, 26.313", \
            "10.902, 12.163, 14.037, 16.639, 20.307, 26.326", \
            "10.902, 12.159, 14.04, 16.636, 20.311, 26.324", \
            "10.896, 12.162, 14.037, 16.64, 20.307, 26.312", \
            "10.899, 12.161, 14.036, 16.629, 20.323, 26.313", \
            "10.902, 12.162, 14.027, 16.63, 20.324, 26.329" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.679517, 0.653155, 0.616163, 0.570727, 0.521848, 0.474551", \
            "0.687966, 0.66151, 0.624492, 0.57914, 0.530288, 0.482846", \
            "0.704165, 0.677755, 0.640808, 0.595271, 0.546363, 0.499405", \
            "0.738449, 0.712087, 0.675043, 0.629598, 0.580826, 0.533638", \
            "0.80766, 0.781223, 0.74425, 0.698726, 0.649612, 0.601654", \
            "0.956755, 0.929678, 0.891627, 0.844713, 0.793958, 0.743805" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.72314, 1.70295, 1.67316, 1.63606, 1.5933, 1.55268", \
            "1.68522, 1.66527, 1.63551, 1.59736, 1.555, 1.51539", \
            "1.6102, 1.58983, 1.5601, 1.52193, 1.47973, 1.44077", \
            "1.45859, 1.4383, 1.40858, 1.37048, 1.32823, 1.2893", \
            "1.15948, 1.13923, 1.10953, 1.07137, 1.02913, 0.990028", \
            "0.572629, 0.552292, 0.522638, 0.484526, 0.442245, 0.402691" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.670137, 0.643924, 0.606859, 0.561466, 0.512584, 0.465539", \
            "0.678326, 0.651991, 0.614999, 0.569413, 0.520838, 0.473514", \
            "0.694441, 0.668007, 0.631018, 0.585498, 0.536846, 0.489458", \
            "0.728409, 0.70202, 0.66495, 0.619554, 0.570684, 0.523454", \
            "0.797068, 0.770631, 0.733607, 0.688092, 0.638928, 0.591019", \
            "0.944815, 0.917806, 0.87989, 0.833027, 0.782338, 0.732434" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.73252, 1.71355, 1.68291, 1.64558, 1.60271, 1.56393", \
            "1.69487, 1.67455, 1.64494, 1.60651, 1.5646, 1.52543", \
            "1.61983, 1.59968, 1.57, 1.53163, 1.48938, 1.45034", \
            "1.46863, 1.44842, 1.41863, 1.38054, 1.33822, 1.29925", \
            "1.16982, 1.14954, 1.11978, 1.08173, 1.03949, 1.00025", \
            "0.583382, 0.563114, 0.533415, 0.495338, 0.453056, 0.413464" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.660706, 0.63447, 0.59736, 0.551892, 0.503152, 0.456203", \
            "0.668968, 0.642778, 0.605585, 0.560171, 0.511523, 0.464339", \
            "0.68515, 0.658741, 0.621768, 0.576247, 0.527369, 0.480416", \
            "0.719161, 0.692754, 0.655824, 0.610306, 0.56161, 0.514327", \
            "0.787938, 0.761522, 0.724567, 0.678916, 0.630028, 0.581981", \
            "0.936074, 0.909039, 0.871103, 0.824214, 0.773498, 0.723535" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.74119, 1.72249, 1.69281, 1.65403, 1.61209, 1.57334", \
            "1.70427, 1.68421, 1.65414, 1.61634, 1.57394, 1.53508", \
            "1.62916, 1.60883, 1.5791, 1.54101, 1.49872, 1.4598", \
            "1.47781, 1.45755, 1.42782, 1.38977, 1.34745, 1.30848", \
            "1.17898, 1.15865, 1.12905, 1.09076, 1.04862, 1.00943", \
            "0.592416, 0.572078, 0.542452, 0.504311, 0.462076, 0.422519" \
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

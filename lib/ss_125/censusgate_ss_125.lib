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
      capacitance : 3.92225;
      rise_capacitance : 3.92195;
      fall_capacitance : 3.92255;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.90907;
      rise_capacitance : 3.91003;
      fall_capacitance : 3.9081;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.54424;
      rise_capacitance : 3.54491;
      fall_capacitance : 3.54357;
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
            "34.2411, 35.9928, 38.8931, 43.4614, 50.5342, 61.6759", \
            "33.7756, 35.5319, 38.4283, 42.9961, 50.0675, 61.2104", \
            "32.8482, 34.5995, 37.4985, 42.0688, 49.1362, 60.2785", \
            "30.9874, 32.7361, 35.6348, 40.2, 47.2707, 58.4086", \
            "27.2184, 28.9672, 31.8598, 36.428, 43.4925, 54.6244", \
            "19.0936, 20.8983, 23.8857, 28.5836, 35.7596, 46.9547" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "8.7395, 9.8347, 11.681, 14.7508, 19.9557, 29.3799", \
            "8.74, 9.8291, 11.6938, 14.7563, 19.9542, 29.3752", \
            "8.7413, 9.8377, 11.6867, 14.739, 19.9549, 29.3805", \
            "8.7402, 9.84, 11.6877, 14.7488, 19.9567, 29.3823", \
            "8.7427, 9.8441, 11.6973, 14.7455, 19.9582, 29.3869", \
            "9.1363, 10.2613, 12.155, 15.2005, 20.3113, 29.5998" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "34.46, 35.901, 38.19, 41.589, 46.466, 53.615", \
            "34.981, 36.423, 38.712, 42.111, 46.99, 54.138", \
            "36.04, 37.482, 39.769, 43.168, 48.047, 55.196", \
            "38.206, 39.644, 41.934, 45.334, 50.212, 57.361", \
            "42.697, 44.137, 46.426, 49.823, 54.702, 61.852", \
            "52.156, 53.595, 55.883, 59.282, 64.161, 71.309" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "8.264, 9.08, 10.323, 12.16, 15.109, 20.488", \
            "8.265, 9.079, 10.324, 12.16, 15.117, 20.493", \
            "8.263, 9.08, 10.318, 12.165, 15.109, 20.492", \
            "8.266, 9.076, 10.321, 12.17, 15.104, 20.493", \
            "8.262, 9.078, 10.322, 12.169, 15.104, 20.493", \
            "8.264, 9.08, 10.323, 12.169, 15.119, 20.496" \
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
            "34.2861, 36.0429, 38.937, 43.5066, 50.583, 61.7225", \
            "33.8269, 35.5766, 38.4737, 43.0444, 50.1163, 61.2583", \
            "32.9, 34.6553, 37.5511, 42.1194, 49.1918, 60.3292", \
            "31.0474, 32.7963, 35.6965, 40.2608, 47.3302, 58.4689", \
            "27.2879, 29.0415, 31.9344, 36.4951, 43.5619, 54.696", \
            "19.1531, 20.9565, 23.9512, 28.6572, 35.832, 47.0281" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "8.7396, 9.8291, 11.6952, 14.7457, 19.9527, 29.3766", \
            "8.7389, 9.8282, 11.6951, 14.7439, 19.9457, 29.3714", \
            "8.7399, 9.8307, 11.6852, 14.7399, 19.9533, 29.3806", \
            "8.7377, 9.8403, 11.6947, 14.7472, 19.9545, 29.3824", \
            "8.7385, 9.8322, 11.6906, 14.7636, 19.9666, 29.3833", \
            "9.1475, 10.284, 12.1611, 15.2152, 20.3157, 29.6042" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "34.498, 35.938, 38.228, 41.629, 46.507, 53.654", \
            "35.018, 36.458, 38.747, 42.148, 47.029, 54.176", \
            "36.075, 37.516, 39.805, 43.206, 48.081, 55.232", \
            "38.236, 39.677, 41.965, 45.365, 50.242, 57.394", \
            "42.722, 44.163, 46.452, 49.848, 54.731, 61.877", \
            "52.174, 53.616, 55.907, 59.304, 64.183, 71.33" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "8.259, 9.08, 10.323, 12.171, 15.099, 20.492", \
            "8.264, 9.078, 10.32, 12.159, 15.102, 20.477", \
            "8.263, 9.079, 10.323, 12.167, 15.118, 20.477", \
            "8.264, 9.078, 10.321, 12.17, 15.108, 20.48", \
            "8.262, 9.08, 10.319, 12.166, 15.102, 20.489", \
            "8.259, 9.071, 10.324, 12.171, 15.1, 20.493" \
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
            "33.5611, 35.3141, 38.2124, 42.7818, 49.8589, 60.9954", \
            "33.066, 34.8156, 37.7154, 42.2855, 49.3572, 60.495", \
            "32.0713, 33.823, 36.7219, 41.2905, 48.3597, 59.502", \
            "30.1016, 31.8532, 34.7522, 39.3166, 46.3874, 57.5277", \
            "26.2026, 27.9514, 30.8466, 35.4112, 42.4803, 53.6144", \
            "18.2498, 20.028, 22.9718, 27.6082, 34.7403, 45.9102" \
          );
        }
        rise_transition (MAJ3_1_delay) {
          values ( \
            "8.7407, 9.8401, 11.69, 14.7542, 19.9511, 29.3799", \
            "8.7384, 9.8292, 11.6942, 14.7385, 19.9475, 29.3804", \
            "8.7417, 9.84, 11.6951, 14.756, 19.9558, 29.3785", \
            "8.736, 9.8366, 11.6943, 14.7543, 19.9557, 29.3757", \
            "8.7418, 9.8438, 11.6934, 14.7547, 19.953, 29.3867", \
            "8.9459, 10.0684, 11.9495, 15.0051, 20.1633, 29.5118" \
          );
        }
        cell_fall (MAJ3_1_delay) {
          values ( \
            "33.9, 35.34, 37.629, 41.03, 45.908, 53.056", \
            "34.438, 35.879, 38.169, 41.566, 46.448, 53.593", \
            "35.527, 36.969, 39.26, 42.659, 47.536, 54.684", \
            "37.746, 39.185, 41.475, 44.873, 49.754, 56.902", \
            "42.318, 43.757, 46.045, 49.445, 54.324, 61.472", \
            "51.869, 53.306, 55.595, 58.993, 63.875, 71.021" \
          );
        }
        fall_transition (MAJ3_1_delay) {
          values ( \
            "8.263, 9.078, 10.32, 12.164, 15.113, 20.489", \
            "8.261, 9.08, 10.317, 12.164, 15.118, 20.485", \
            "8.264, 9.079, 10.324, 12.171, 15.097, 20.489", \
            "8.261, 9.08, 10.322, 12.165, 15.116, 20.489", \
            "8.262, 9.08, 10.321, 12.167, 15.118, 20.493", \
            "8.26, 9.078, 10.321, 12.165, 15.115, 20.496" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.3578, 0.338892, 0.313675, 0.284862, 0.256873, 0.232674", \
            "0.365816, 0.346908, 0.321741, 0.292927, 0.264914, 0.240328", \
            "0.382112, 0.3632, 0.338033, 0.30912, 0.281249, 0.256707", \
            "0.4154, 0.396489, 0.371319, 0.342458, 0.314376, 0.289288", \
            "0.482904, 0.4639, 0.438365, 0.40886, 0.379711, 0.353119", \
            "0.62392, 0.603592, 0.576382, 0.544795, 0.513447, 0.484406" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.35808, 1.34319, 1.32216, 1.29798, 1.27501, 1.25799", \
            "1.32371, 1.30839, 1.28796, 1.26389, 1.2407, 1.22406", \
            "1.25571, 1.24067, 1.21996, 1.19582, 1.17287, 1.15596", \
            "1.11935, 1.10425, 1.08353, 1.05963, 1.0366, 1.01956", \
            "0.851041, 0.835942, 0.815288, 0.791341, 0.768341, 0.751169", \
            "0.324906, 0.309877, 0.289225, 0.265251, 0.242073, 0.224166" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.355121, 0.336167, 0.310999, 0.282133, 0.25417, 0.229906", \
            "0.363183, 0.344276, 0.319062, 0.290242, 0.26228, 0.237696", \
            "0.37957, 0.36066, 0.335492, 0.306579, 0.278615, 0.254215", \
            "0.413041, 0.394129, 0.368918, 0.340053, 0.311814, 0.286996", \
            "0.480816, 0.461771, 0.436282, 0.406828, 0.377668, 0.351035", \
            "0.62229, 0.601916, 0.57464, 0.543079, 0.511588, 0.482526" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.36011, 1.34492, 1.32426, 1.30043, 1.27774, 1.26044", \
            "1.32628, 1.31123, 1.2902, 1.26639, 1.24339, 1.22646", \
            "1.25812, 1.243, 1.22241, 1.1982, 1.17527, 1.15833", \
            "1.12169, 1.10654, 1.08586, 1.06195, 1.03877, 1.02192", \
            "0.853268, 0.838117, 0.817516, 0.793518, 0.770507, 0.753351", \
            "0.326982, 0.311932, 0.291213, 0.267265, 0.244107, 0.226173" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (MAJ3_1_energy) {
          values ( \
            "0.382687, 0.363754, 0.33854, 0.309771, 0.281782, 0.257334", \
            "0.389927, 0.371044, 0.345852, 0.316961, 0.289045, 0.264664", \
            "0.404761, 0.385851, 0.360638, 0.331825, 0.303671, 0.279199", \
            "0.435559, 0.416675, 0.391462, 0.362601, 0.334605, 0.309362", \
            "0.49907, 0.480113, 0.454646, 0.425325, 0.396609, 0.370836", \
            "0.634079, 0.614328, 0.587899, 0.557271, 0.526968, 0.49891" \
          );
        }
        fall_power (MAJ3_1_energy) {
          values ( \
            "1.33514, 1.31996, 1.29927, 1.27541, 1.25271, 1.23518", \
            "1.30161, 1.28653, 1.26573, 1.24161, 1.21874, 1.2015", \
            "1.23422, 1.21909, 1.19832, 1.1744, 1.15123, 1.13432", \
            "1.09918, 1.0841, 1.06335, 1.03927, 1.01635, 0.999361", \
            "0.832672, 0.817574, 0.796876, 0.772929, 0.749871, 0.73262", \
            "0.308704, 0.293679, 0.272986, 0.249019, 0.225834, 0.207817" \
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

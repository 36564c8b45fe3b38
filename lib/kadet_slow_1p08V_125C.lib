/*----------------------------------------------------------------------
 kadet_slow_1p08V_125C.lib   KADET cells at ss, 1.08 V, 125 C

 Written by 'tclsh kadet.tcl char' from its own ngspice runs on the
 netlists that signoff extract gives; do not edit.
----------------------------------------------------------------------*/

library (kadet_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (kadet_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : kadet_slow_1p08V_125C;
  lu_table_template (timing_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_power_7x1) {
    variable_1 : input_transition_time;
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (mpw_constraint_1) {
    variable_1 : constrained_pin_transition;
  }
  cell (inv_x2) {
    area : 12.096;
    cell_footprint : "inv";
    cell_leakage_power : 599.918;
    leakage_power () {
      value : 291.505;
      when : "!A";
    }
    leakage_power () {
      value : 908.331;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00623113;
      rise_capacitance : 0.00623094;
      fall_capacitance : 0.00623132;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.02528, 0.12761, 0.1973, 0.3126, 0.5056, 0.8273, 1.3634", \
            "0.05291, 0.1623, 0.2324, 0.3478, 0.541, 0.8628, 1.399", \
            "0.06897, 0.1974, 0.2674, 0.383, 0.5762, 0.8981, 1.4343", \
            "0.09014, 0.2684, 0.3385, 0.454, 0.6472, 0.9691, 1.5054", \
            "0.1168, 0.3824, 0.4771, 0.5972, 0.7902, 1.1121, 1.6483", \
            "0.1494, 0.539, 0.6832, 0.8594, 1.077, 1.3986, 1.9345", \
            "0.1863, 0.7429, 0.9609, 1.2301, 1.5619, 1.9668, 2.508" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.01642, 0.16014, 0.2599, 0.4247, 0.701, 1.1615, 1.9292", \
            "0.03282, 0.16049, 0.2597, 0.4246, 0.701, 1.1616, 1.9292", \
            "0.04854, 0.1629, 0.2599, 0.4247, 0.7009, 1.1616, 1.9292", \
            "0.0733, 0.1866, 0.269, 0.425, 0.701, 1.1616, 1.9292", \
            "0.1117, 0.2643, 0.3268, 0.4544, 0.7049, 1.1615, 1.9292", \
            "0.1719, 0.4037, 0.4841, 0.5875, 0.7854, 1.183, 1.9293", \
            "0.2719, 0.6211, 0.7451, 0.8947, 1.0829, 1.3857, 2.0105" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.02193, 0.09855, 0.15108, 0.23782, 0.38309, 0.6252, 1.0288", \
            "0.04812, 0.13397, 0.18618, 0.27307, 0.41837, 0.6605, 1.0641", \
            "0.06325, 0.17007, 0.22257, 0.30943, 0.45482, 0.697, 1.1006", \
            "0.08387, 0.24054, 0.29623, 0.38295, 0.5282, 0.7704, 1.1739", \
            "0.11028, 0.34621, 0.4291, 0.53031, 0.6751, 0.917, 1.3204", \
            "0.14204, 0.4935, 0.6207, 0.7752, 0.9646, 1.2109, 1.6135", \
            "0.1777, 0.6888, 0.883, 1.121, 1.4125, 1.7664, 2.2021" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.01152, 0.11305, 0.18369, 0.29979, 0.49472, 0.8195, 1.3611", \
            "0.02782, 0.11314, 0.18368, 0.29985, 0.49471, 0.8196, 1.3611", \
            "0.04262, 0.11921, 0.18407, 0.29985, 0.49472, 0.8196, 1.3612", \
            "0.06634, 0.14832, 0.20015, 0.30303, 0.4947, 0.8195, 1.3611", \
            "0.10446, 0.22546, 0.26789, 0.34514, 0.5081, 0.8195, 1.3611", \
            "0.16547, 0.3553, 0.4176, 0.4953, 0.6126, 0.8658, 1.3642", \
            "0.2661, 0.563, 0.6617, 0.779, 0.9234, 1.1131, 1.5002" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00576012, 0.00627448, 0.00632825, 0.00636361, 0.0063824, 0.00638672, 0.00636224", \
            "0.00556881, 0.00599104, 0.00612203, 0.0062209, 0.00628613, 0.00632393, 0.00632213", \
            "0.0056581, 0.00583958, 0.00599066, 0.00610734, 0.00620173, 0.00626005, 0.00627877", \
            "0.00599587, 0.00577685, 0.00587511, 0.00598391, 0.00608046, 0.00616038, 0.0062061", \
            "0.00685173, 0.00613522, 0.00600117, 0.00600489, 0.00605068, 0.00611764, 0.00617632", \
            "0.00885515, 0.00709377, 0.00679254, 0.00651016, 0.00634535, 0.00627191, 0.00625932", \
            "0.0132582, 0.00976396, 0.00898861, 0.00826915, 0.00763131, 0.00713127, 0.00679575" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00113138, -0.000659708, -0.000633133, -0.000611756, -0.000605587, -0.000599136, -0.000594844", \
            "-0.00138972, -0.00085313, -0.000765499, -0.000708903, -0.000664908, -0.000636349, -0.000618969", \
            "-0.00129601, -0.000964355, -0.000854512, -0.000770378, -0.000705871, -0.000663456, -0.000634871", \
            "-0.000948528, -0.00101705, -0.00093212, -0.000840538, -0.000758051, -0.000697929, -0.00065923", \
            "-4.22195e-05, -0.000773688, -0.000814277, -0.000807013, -0.000762806, -0.000713935, -0.000671911", \
            "0.00202289, 0.000240971, -7.50116e-05, -0.000314422, -0.000465866, -0.000544697, -0.000577436", \
            "0.00650574, 0.00310962, 0.002296, 0.001537, 0.000883491, 0.000379736, 2.71816e-05" \
          );
        }
      }
    }
  }
  cell (buf_x4) {
    area : 21.7728;
    cell_footprint : "buf";
    cell_leakage_power : 1738.9;
    leakage_power () {
      value : 1986.44;
      when : "!A";
    }
    leakage_power () {
      value : 1491.35;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00479435;
      rise_capacitance : 0.00479369;
      fall_capacitance : 0.004795;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.09811, 0.20763, 0.2778, 0.39331, 0.5865, 0.9082, 1.4444", \
            "0.13291, 0.24215, 0.31241, 0.428, 0.6212, 0.943, 1.4792", \
            "0.16864, 0.27775, 0.34799, 0.4636, 0.657, 0.9788, 1.515", \
            "0.23045, 0.34162, 0.41173, 0.5273, 0.7206, 1.0424, 1.5787", \
            "0.32019, 0.44005, 0.5097, 0.6247, 0.8174, 1.1389, 1.675", \
            "0.44651, 0.5842, 0.6535, 0.7676, 0.9599, 1.2805, 1.8158", \
            "0.6273, 0.7948, 0.8661, 0.9796, 1.1705, 1.4903, 2.0248" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.03121, 0.16773, 0.26696, 0.43176, 0.708, 1.1685, 1.9361", \
            "0.03118, 0.1678, 0.26691, 0.4318, 0.7079, 1.1686, 1.9361", \
            "0.032, 0.16805, 0.26705, 0.4317, 0.708, 1.1685, 1.9362", \
            "0.04097, 0.16879, 0.26721, 0.4318, 0.7079, 1.1684, 1.9361", \
            "0.05766, 0.17404, 0.2698, 0.4328, 0.7082, 1.1684, 1.9362", \
            "0.08296, 0.1883, 0.278, 0.4373, 0.7107, 1.1697, 1.9365", \
            "0.1202, 0.2197, 0.2984, 0.4486, 0.7169, 1.1741, 1.9391" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0728, 0.157, 0.2098, 0.2968, 0.4422, 0.6845, 1.088", \
            "0.10737, 0.1917, 0.2446, 0.3316, 0.4771, 0.7193, 1.1229", \
            "0.13831, 0.2231, 0.2761, 0.3632, 0.5086, 0.7509, 1.1545", \
            "0.18305, 0.2721, 0.3248, 0.4116, 0.557, 0.7992, 1.2027", \
            "0.2412, 0.3387, 0.3916, 0.4782, 0.6231, 0.8647, 1.268", \
            "0.3082, 0.4222, 0.4757, 0.5618, 0.7063, 0.9477, 1.3502", \
            "0.3737, 0.5156, 0.5727, 0.6592, 0.8028, 1.0431, 1.4451" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.02309, 0.1209, 0.1909, 0.3069, 0.5019, 0.8267, 1.3683", \
            "0.02335, 0.1209, 0.1911, 0.3071, 0.5019, 0.8268, 1.3682", \
            "0.02674, 0.1212, 0.191, 0.3072, 0.5019, 0.8267, 1.3682", \
            "0.03584, 0.1238, 0.1922, 0.3073, 0.5018, 0.8266, 1.3682", \
            "0.0513, 0.1314, 0.197, 0.3101, 0.5033, 0.8271, 1.3682", \
            "0.0759, 0.1471, 0.2072, 0.3162, 0.5068, 0.8298, 1.3698", \
            "0.1132, 0.1804, 0.2316, 0.3311, 0.5155, 0.8351, 1.3738" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.009967, 0.0112164, 0.0114009, 0.0115023, 0.0115698, 0.0115981, 0.0116136", \
            "0.00960388, 0.010689, 0.0109176, 0.0110698, 0.0111665, 0.0112229, 0.0112567", \
            "0.00949792, 0.0104682, 0.0107228, 0.0109117, 0.011044, 0.0111285, 0.0111807", \
            "0.00967425, 0.0103809, 0.0106571, 0.0108698, 0.0110399, 0.01116, 0.0112338", \
            "0.0103241, 0.0107333, 0.0109685, 0.0112341, 0.0114355, 0.011588, 0.0116964", \
            "0.0120679, 0.0119739, 0.0121885, 0.0123267, 0.0125357, 0.0127022, 0.0128484", \
            "0.0160629, 0.014725, 0.0147906, 0.014919, 0.0150881, 0.0152622, 0.0154224" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0166815, 0.0177779, 0.0178465, 0.0178876, 0.0179011, 0.0179176, 0.0179276", \
            "0.0162615, 0.0173464, 0.0174622, 0.0175319, 0.0175788, 0.0176168, 0.0176365", \
            "0.016129, 0.0171796, 0.0173488, 0.017441, 0.0175181, 0.0175644, 0.0175941", \
            "0.0162325, 0.0170971, 0.0172902, 0.0174365, 0.0175435, 0.0176142, 0.0176581", \
            "0.0168476, 0.0173706, 0.017565, 0.0177429, 0.0178881, 0.0179928, 0.018065", \
            "0.0185657, 0.0183905, 0.0185521, 0.0187283, 0.0188871, 0.019029, 0.0191229", \
            "0.022562, 0.0210987, 0.0211657, 0.0212882, 0.0214376, 0.0215861, 0.0217088" \
          );
        }
      }
    }
  }
  cell (tiehilo) {
    area : 12.096;
    cell_footprint : "tiehilo";
    cell_leakage_power : 9.39365;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
    pin (LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
  cell (detff_jk_x1) {
    area : 65.3184;
    cell_footprint : "detff_jk";
    cell_leakage_power : 2891.87;
    leakage_power () {
      value : 3316.81;
      when : "!CK&!D&!Q";
    }
    leakage_power () {
      value : 3602.85;
      when : "!CK&!D&Q";
    }
    leakage_power () {
      value : 3155.7;
      when : "!CK&D&!Q";
    }
    leakage_power () {
      value : 2832.25;
      when : "!CK&D&Q";
    }
    leakage_power () {
      value : 2646.76;
      when : "CK&!D&!Q";
    }
    leakage_power () {
      value : 2932.79;
      when : "CK&!D&Q";
    }
    leakage_power () {
      value : 2485.64;
      when : "CK&D&!Q";
    }
    leakage_power () {
      value : 2162.19;
      when : "CK&D&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    statetable ("CK D", "IQ") {
      table : "R L : - : L, \
               R H : - : H, \
               F L : - : L, \
               F H : - : H, \
               L - : - : N, \
               H - : - : N";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00237045;
      rise_capacitance : 0.00237113;
      fall_capacitance : 0.00236977;
      max_transition : 0.66;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00109654" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00175576" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "-0.308447, -0.352447, -0.532447", \
            "-0.248447, -0.290447, -0.482447", \
            "0.143553, 0.0915527, -0.104447" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "-0.329297, -0.373297, -0.553297", \
            "-0.283297, -0.325297, -0.511297", \
            "0.0947031, 0.0347031, -0.161297" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "-0.311182, -0.351182, -0.589182", \
            "-0.249182, -0.281182, -0.547182", \
            "0.142818, 0.0968184, -0.169182" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "-0.32998, -0.36998, -0.60798", \
            "-0.28398, -0.31998, -0.57198", \
            "0.0800195, 0.0340195, -0.23198" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "0.543555, 0.579555, 0.741555", \
            "0.517555, 0.555555, 0.711555", \
            "0.797555, 0.829555, 0.979555" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "0.791406, 0.827406, 0.989406", \
            "0.759406, 0.797406, 0.953406", \
            "0.803406, 0.841406, 0.997406" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "0.682422, 0.720422, 0.876422", \
            "0.650422, 0.690422, 0.840422", \
            "0.794422, 0.824422, 1.03442" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "0.8125, 0.8505, 1.0065", \
            "0.7785, 0.8185, 0.9685", \
            "0.8045, 0.8365, 1.0465" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0082774;
      rise_capacitance : 0.00828373;
      fall_capacitance : 0.00827107;
      max_transition : 0.66;
      internal_power () {
        rise_power (passive_power_7x1) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          values ( \
            "0.0275788, 0.0278233, 0.0276474, 0.0274519, 0.0274698, 0.0276458, 0.028306" \
          );
        }
        fall_power (passive_power_7x1) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          values ( \
            "0.0447184, 0.0441666, 0.0439428, 0.0437395, 0.0435739, 0.0435205, 0.0435552" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "0.222869" \
          );
        }
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "0.257409" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      state_function : "IQ";
      max_capacitance : 0.265;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.41455, 0.50805, 0.57011, 0.67234, 0.8427, 1.127, 1.6005", \
            "0.42262, 0.51613, 0.57817, 0.68033, 0.8512, 1.1351, 1.6086", \
            "0.43579, 0.52929, 0.5913, 0.6933, 0.864, 1.1483, 1.6218", \
            "0.45789, 0.5514, 0.61341, 0.7155, 0.8861, 1.1703, 1.6439", \
            "0.49377, 0.58732, 0.6492, 0.7515, 0.9219, 1.2061, 1.6797", \
            "0.5468, 0.6405, 0.7025, 0.8044, 0.975, 1.2592, 1.7328", \
            "0.6201, 0.7135, 0.7755, 0.8776, 1.0483, 1.3325, 1.806" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.02876, 0.15034, 0.23788, 0.38322, 0.6272, 1.0341, 1.7123", \
            "0.02877, 0.15033, 0.23788, 0.38324, 0.6274, 1.0341, 1.7123", \
            "0.0288, 0.15033, 0.23774, 0.3832, 0.6273, 1.0341, 1.7123", \
            "0.02876, 0.15033, 0.23792, 0.3832, 0.6273, 1.034, 1.7123", \
            "0.02872, 0.15024, 0.2378, 0.3832, 0.6272, 1.0341, 1.7123", \
            "0.0288, 0.1503, 0.2378, 0.3831, 0.6274, 1.0341, 1.7123", \
            "0.0288, 0.15, 0.2378, 0.3832, 0.6274, 1.0341, 1.7123" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.4236, 0.5008, 0.5478, 0.6249, 0.7532, 0.9673, 1.3238", \
            "0.4314, 0.5087, 0.5557, 0.6326, 0.7611, 0.9751, 1.3317", \
            "0.4443, 0.5215, 0.5685, 0.6455, 0.7739, 0.988, 1.3445", \
            "0.4662, 0.5435, 0.5905, 0.6675, 0.796, 1.0099, 1.3665", \
            "0.5022, 0.5794, 0.6264, 0.7033, 0.832, 1.046, 1.4024", \
            "0.5554, 0.6326, 0.6797, 0.7566, 0.8851, 1.0992, 1.4556", \
            "0.6288, 0.7059, 0.753, 0.83, 0.9585, 1.1724, 1.5289" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0277, 0.1116, 0.1725, 0.2748, 0.4466, 0.7336, 1.2119", \
            "0.0277, 0.1116, 0.1728, 0.2747, 0.4465, 0.7335, 1.212", \
            "0.0277, 0.1117, 0.1726, 0.2746, 0.4466, 0.7336, 1.212", \
            "0.0277, 0.1116, 0.1727, 0.2747, 0.4465, 0.7336, 1.2119", \
            "0.0278, 0.1116, 0.1727, 0.2746, 0.4466, 0.7336, 1.2119", \
            "0.0278, 0.1116, 0.1727, 0.2748, 0.4466, 0.7336, 1.2119", \
            "0.0277, 0.1116, 0.1727, 0.2747, 0.4465, 0.7336, 1.2119" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.4134, 0.5068, 0.5688, 0.6708, 0.8415, 1.1257, 1.5993", \
            "0.4181, 0.5115, 0.5734, 0.6756, 0.8464, 1.1305, 1.6041", \
            "0.4288, 0.5225, 0.5844, 0.6864, 0.857, 1.1412, 1.6148", \
            "0.4502, 0.5436, 0.6055, 0.7076, 0.8784, 1.1625, 1.6361", \
            "0.4893, 0.5827, 0.6447, 0.7467, 0.9175, 1.2016, 1.6752", \
            "0.5586, 0.6521, 0.7141, 0.8161, 0.9869, 1.271, 1.7446", \
            "0.6754, 0.7688, 0.8308, 0.9329, 1.1034, 1.3878, 1.8614" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0287, 0.1501, 0.2375, 0.3832, 0.6273, 1.0342, 1.7121", \
            "0.0287, 0.1501, 0.2375, 0.3832, 0.6273, 1.0342, 1.7122", \
            "0.0288, 0.1502, 0.2376, 0.3832, 0.6272, 1.0341, 1.7122", \
            "0.0287, 0.1501, 0.2374, 0.3831, 0.6272, 1.0342, 1.7121", \
            "0.0288, 0.1501, 0.2376, 0.3832, 0.6273, 1.0342, 1.7121", \
            "0.0288, 0.1501, 0.2375, 0.3831, 0.6272, 1.0342, 1.7123", \
            "0.0288, 0.1498, 0.2377, 0.3829, 0.6273, 1.0341, 1.7124" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.42523, 0.5024, 0.5493, 0.6264, 0.7549, 0.969, 1.3254", \
            "0.4301, 0.5072, 0.5542, 0.6311, 0.7596, 0.9737, 1.3301", \
            "0.4408, 0.5179, 0.5649, 0.6419, 0.7703, 0.9845, 1.3409", \
            "0.462, 0.5391, 0.5861, 0.6631, 0.7916, 1.0057, 1.3621", \
            "0.5012, 0.5782, 0.6252, 0.7022, 0.8308, 1.0448, 1.4013", \
            "0.5706, 0.6477, 0.6949, 0.7717, 0.9002, 1.1143, 1.4708", \
            "0.685, 0.7623, 0.8093, 0.8862, 1.0147, 1.2288, 1.5852" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.02771, 0.1116, 0.1724, 0.2745, 0.4465, 0.7336, 1.212", \
            "0.02772, 0.1116, 0.1724, 0.2746, 0.4465, 0.7336, 1.2119", \
            "0.0277, 0.1116, 0.1724, 0.2746, 0.4465, 0.7335, 1.2119", \
            "0.0277, 0.1116, 0.1724, 0.2745, 0.4465, 0.7336, 1.212", \
            "0.0277, 0.1117, 0.1724, 0.2746, 0.4465, 0.7336, 1.2119", \
            "0.0277, 0.1117, 0.1725, 0.2745, 0.4465, 0.7336, 1.212", \
            "0.0278, 0.1116, 0.1724, 0.2744, 0.4466, 0.7335, 1.212" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0380631, 0.0382492, 0.0383192, 0.0385018, 0.0384333, 0.0376042, 0.0351175", \
            "0.0378079, 0.0380641, 0.0381274, 0.0381347, 0.0380767, 0.0374901, 0.035093", \
            "0.0374462, 0.0378519, 0.0379134, 0.0379299, 0.0378264, 0.0374148, 0.0351144", \
            "0.0373738, 0.0377051, 0.0377066, 0.0377834, 0.0377255, 0.0373414, 0.0353234", \
            "0.0372363, 0.0375741, 0.0376211, 0.0376448, 0.0376534, 0.0373805, 0.0358075", \
            "0.0372944, 0.0376202, 0.0376848, 0.0377015, 0.0377188, 0.0375977, 0.0365927", \
            "0.0376203, 0.037925, 0.0379965, 0.038015, 0.0380421, 0.0380171, 0.0375958" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0487195, 0.049249, 0.0489291, 0.049159, 0.0489772, 0.0491613, 0.0493546", \
            "0.0485442, 0.0488911, 0.0489273, 0.0490715, 0.0489753, 0.0489876, 0.0488865", \
            "0.0483532, 0.0486272, 0.0487181, 0.0487651, 0.0487105, 0.0487189, 0.0487249", \
            "0.0482147, 0.048512, 0.0485133, 0.048584, 0.0485903, 0.0485961, 0.0486016", \
            "0.0480959, 0.04841, 0.0484404, 0.0484642, 0.0484865, 0.0484945, 0.0484997", \
            "0.0481409, 0.0484516, 0.0484755, 0.0485323, 0.0485296, 0.0485369, 0.0485407", \
            "0.048507, 0.0488129, 0.0488538, 0.0488829, 0.0488933, 0.0488945, 0.048901" \
          );
        }
      }
    }
  }
  cell (detff_pe_x1) {
    area : 62.8992;
    cell_footprint : "detff_pe";
    cell_leakage_power : 3854.83;
    leakage_power () {
      value : 3025.31;
      when : "!CK&!D&!Q";
    }
    leakage_power () {
      value : 7868.56;
      when : "!CK&!D&Q";
    }
    leakage_power () {
      value : 2790.33;
      when : "!CK&D&!Q";
    }
    leakage_power () {
      value : 3100.09;
      when : "!CK&D&Q";
    }
    leakage_power () {
      value : 2342.81;
      when : "CK&!D&!Q";
    }
    leakage_power () {
      value : 7186.07;
      when : "CK&!D&Q";
    }
    leakage_power () {
      value : 2107.84;
      when : "CK&D&!Q";
    }
    leakage_power () {
      value : 2417.6;
      when : "CK&D&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    statetable ("CK D", "IQ") {
      table : "R L : - : L, \
               R H : - : H, \
               F L : - : L, \
               F H : - : H, \
               L - : - : N, \
               H - : - : N";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00245149;
      rise_capacitance : 0.0025297;
      fall_capacitance : 0.00237328;
      max_transition : 0.33;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00212377" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.002805" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "-0.268115, -0.296115, -0.398115", \
            "-0.236115, -0.260115, -0.374115", \
            "-0.0801152, -0.110115, -0.218115" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "-0.305029, -0.333029, -0.441029", \
            "-0.321029, -0.349029, -0.457029", \
            "-0.327029, -0.355029, -0.463029" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "-0.262988, -0.286988, -0.406988", \
            "-0.230988, -0.250988, -0.376988", \
            "-0.0689883, -0.0989883, -0.224988" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "-0.298193, -0.320193, -0.440193", \
            "-0.314193, -0.338193, -0.458193", \
            "-0.318193, -0.342193, -0.462193" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "0.811182, 0.835182, 0.925182", \
            "0.783182, 0.809182, 0.893182", \
            "0.705182, 0.725182, 0.815182" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "0.551465, 0.575465, 0.659465", \
            "0.577465, 0.599465, 0.683465", \
            "0.583465, 0.607465, 0.697465" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "0.862158, 0.886158, 0.982158", \
            "0.838158, 0.866158, 0.956158", \
            "0.754158, 0.776158, 0.872158" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "0.604199, 0.628199, 0.724199", \
            "0.622199, 0.650199, 0.740199", \
            "0.640199, 0.662199, 0.758199" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00805538;
      rise_capacitance : 0.00772353;
      fall_capacitance : 0.00838723;
      max_transition : 0.33;
      internal_power () {
        rise_power (passive_power_7x1) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          values ( \
            "0.0249452, 0.0248569, 0.0246042, 0.0246651, 0.0246248, 0.0246102, 0.0247441" \
          );
        }
        fall_power (passive_power_7x1) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          values ( \
            "0.0419608, 0.0416806, 0.0413068, 0.0412581, 0.0410935, 0.0410019, 0.040979" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "0.350145" \
          );
        }
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "0.331219" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      state_function : "IQ";
      max_capacitance : 0.105;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.40219, 0.43855, 0.46393, 0.50525, 0.57386, 0.6879, 0.8759", \
            "0.40811, 0.44435, 0.46988, 0.51103, 0.57965, 0.6937, 0.8815", \
            "0.41669, 0.45314, 0.47848, 0.51978, 0.58846, 0.7025, 0.8901", \
            "0.43012, 0.46645, 0.49195, 0.53306, 0.60171, 0.7158, 0.9034", \
            "0.45123, 0.48754, 0.51301, 0.55425, 0.62281, 0.7369, 0.9245", \
            "0.48225, 0.51855, 0.54399, 0.58533, 0.6539, 0.768, 0.9555", \
            "0.5242, 0.5605, 0.586, 0.6272, 0.6959, 0.8099, 0.9975" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.04657, 0.08875, 0.12271, 0.17898, 0.27438, 0.4316, 0.6964", \
            "0.04659, 0.08892, 0.12229, 0.17909, 0.27452, 0.43162, 0.6965", \
            "0.04659, 0.08861, 0.12271, 0.17909, 0.27449, 0.4315, 0.6965", \
            "0.04659, 0.08859, 0.1226, 0.17876, 0.27449, 0.4315, 0.6966", \
            "0.04654, 0.08878, 0.12238, 0.1791, 0.27446, 0.4314, 0.6965", \
            "0.04654, 0.08888, 0.12258, 0.1791, 0.2745, 0.4315, 0.6966", \
            "0.04675, 0.0888, 0.1225, 0.1791, 0.2744, 0.4314, 0.6965" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.5881, 0.6365, 0.6635, 0.7008, 0.7558, 0.8436, 0.9994", \
            "0.5939, 0.642, 0.6691, 0.7064, 0.7616, 0.8494, 1.0065", \
            "0.6023, 0.6507, 0.6778, 0.715, 0.7702, 0.8581, 1.0161", \
            "0.6155, 0.664, 0.691, 0.7283, 0.7835, 0.8716, 1.0304", \
            "0.6365, 0.6851, 0.712, 0.7494, 0.8046, 0.8927, 1.0521", \
            "0.6675, 0.7161, 0.743, 0.7804, 0.8356, 0.9239, 1.0843", \
            "0.7092, 0.7579, 0.7848, 0.8223, 0.8776, 0.966, 1.1278" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.0791, 0.1061, 0.1247, 0.1569, 0.218, 0.3411, 0.6943", \
            "0.0793, 0.1063, 0.1249, 0.1572, 0.2178, 0.3427, 0.702", \
            "0.079, 0.1061, 0.1248, 0.1573, 0.2182, 0.3443, 0.7088", \
            "0.0789, 0.1061, 0.1247, 0.1572, 0.2184, 0.3456, 0.7135", \
            "0.0789, 0.1059, 0.1247, 0.1572, 0.2185, 0.3468, 0.718", \
            "0.0791, 0.1057, 0.1246, 0.1572, 0.2187, 0.3482, 0.7237", \
            "0.0792, 0.1057, 0.1244, 0.1575, 0.2189, 0.3505, 0.7325" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.3976, 0.434, 0.4594, 0.5007, 0.5693, 0.6834, 0.8728", \
            "0.401, 0.4373, 0.4628, 0.5041, 0.5727, 0.6868, 0.8761", \
            "0.4078, 0.4441, 0.4696, 0.5108, 0.5794, 0.6935, 0.883", \
            "0.4201, 0.4565, 0.4819, 0.5231, 0.5917, 0.7058, 0.8952", \
            "0.4409, 0.4772, 0.5027, 0.544, 0.6125, 0.7267, 0.9161", \
            "0.4749, 0.5112, 0.5366, 0.5779, 0.6465, 0.7607, 0.9499", \
            "0.5283, 0.5646, 0.5899, 0.6312, 0.6998, 0.814, 1.003" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.0466, 0.0886, 0.1225, 0.1791, 0.275, 0.4323, 0.6965", \
            "0.0466, 0.0886, 0.1223, 0.1792, 0.275, 0.4324, 0.6965", \
            "0.0466, 0.0888, 0.1226, 0.1791, 0.275, 0.4324, 0.6964", \
            "0.0466, 0.0888, 0.1223, 0.1791, 0.2749, 0.4324, 0.6965", \
            "0.0466, 0.0886, 0.1225, 0.1792, 0.2749, 0.4324, 0.6965", \
            "0.0466, 0.0885, 0.1224, 0.179, 0.275, 0.4322, 0.6964", \
            "0.0466, 0.0886, 0.1226, 0.179, 0.2748, 0.4314, 0.6966" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.58855, 0.63785, 0.6652, 0.7029, 0.7576, 0.8433, 0.9903", \
            "0.5918, 0.6412, 0.6686, 0.7062, 0.7609, 0.8467, 0.9936", \
            "0.59865, 0.6481, 0.6755, 0.713, 0.7678, 0.8535, 1.0003", \
            "0.6109, 0.6603, 0.6877, 0.7253, 0.78, 0.8658, 1.0125", \
            "0.6318, 0.6811, 0.7086, 0.7462, 0.8009, 0.8867, 1.0334", \
            "0.6659, 0.7151, 0.7426, 0.7801, 0.8348, 0.9206, 1.0677", \
            "0.7191, 0.7686, 0.7959, 0.8335, 0.8881, 0.974, 1.1234" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.08308, 0.1104, 0.1285, 0.1599, 0.2171, 0.3445, 0.6263", \
            "0.0831, 0.1104, 0.1285, 0.1598, 0.2168, 0.3436, 0.6252", \
            "0.0831, 0.1104, 0.1286, 0.1598, 0.2169, 0.343, 0.6247", \
            "0.0831, 0.1104, 0.1286, 0.1598, 0.2167, 0.3428, 0.6245", \
            "0.0831, 0.1104, 0.1287, 0.1597, 0.2169, 0.3431, 0.6247", \
            "0.083, 0.1104, 0.1287, 0.1598, 0.2169, 0.3466, 0.6283", \
            "0.0831, 0.11, 0.1283, 0.1598, 0.2169, 0.3609, 0.6459" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.0361351, 0.0363594, 0.0364426, 0.0365983, 0.036669, 0.0366954, 0.0364457", \
            "0.0358957, 0.0362188, 0.0363168, 0.036565, 0.0365155, 0.0365451, 0.0364893", \
            "0.0358896, 0.0360878, 0.0362473, 0.036367, 0.0363467, 0.0363772, 0.0363503", \
            "0.0358177, 0.0359113, 0.0360794, 0.0361429, 0.0361903, 0.0362127, 0.0362036", \
            "0.0357223, 0.0358556, 0.0359306, 0.0360445, 0.0360604, 0.0360477, 0.0360939", \
            "0.0356809, 0.0358292, 0.0358846, 0.035936, 0.0359808, 0.0359975, 0.0360281", \
            "0.0357107, 0.0358507, 0.035905, 0.0359918, 0.0359987, 0.0359964, 0.036087" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.0450593, 0.0453934, 0.0455567, 0.0459297, 0.0461978, 0.0463328, 0.0478841", \
            "0.0451329, 0.0451724, 0.0454319, 0.0456091, 0.0460027, 0.0462723, 0.0475801", \
            "0.0450796, 0.0451591, 0.0453595, 0.0454682, 0.0458062, 0.0463058, 0.0474399", \
            "0.0448911, 0.0450714, 0.0451523, 0.0453233, 0.0455792, 0.0460296, 0.0473415", \
            "0.0448165, 0.0449634, 0.0450758, 0.0452056, 0.0454247, 0.0459237, 0.0471773", \
            "0.0448075, 0.0448722, 0.0449958, 0.0451643, 0.045369, 0.0458639, 0.0471191", \
            "0.0448404, 0.0449355, 0.0450513, 0.0451859, 0.0454373, 0.0459611, 0.0472826" \
          );
        }
      }
    }
  }
}

/*----------------------------------------------------------------------
 kadet_typ_1p20V_25C.lib   KADET cells at tt, 1.20 V, 25 C

 Written by 'tclsh kadet.tcl char' from its own ngspice runs on the
 netlists that signoff extract gives; do not edit.
----------------------------------------------------------------------*/

library (kadet_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.20;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  operating_conditions (kadet_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : kadet_typ_1p20V_25C;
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
    cell_leakage_power : 91.2715;
    leakage_power () {
      value : 77.5704;
      when : "!A";
    }
    leakage_power () {
      value : 104.973;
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
      capacitance : 0.00646263;
      rise_capacitance : 0.00646697;
      fall_capacitance : 0.00645828;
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
            "0.01866, 0.08436, 0.1288, 0.2024, 0.3256, 0.5309, 0.8732", \
            "0.03845, 0.1174, 0.1621, 0.236, 0.3593, 0.5647, 0.907", \
            "0.04861, 0.1511, 0.1958, 0.2695, 0.3928, 0.5983, 0.9407", \
            "0.0619, 0.2087, 0.2632, 0.3374, 0.4606, 0.666, 1.0084", \
            "0.0786, 0.2883, 0.3686, 0.4684, 0.5972, 0.8025, 1.1447", \
            "0.0983, 0.3919, 0.5101, 0.6586, 0.8445, 1.0754, 1.4176", \
            "0.12, 0.5232, 0.6923, 0.9097, 1.1866, 1.5314, 1.9582" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.01101, 0.10445, 0.1686, 0.275, 0.4537, 0.7517, 1.2485", \
            "0.02827, 0.10489, 0.1685, 0.2751, 0.4537, 0.7516, 1.2484", \
            "0.04035, 0.1157, 0.1719, 0.275, 0.4537, 0.7517, 1.2485", \
            "0.05921, 0.1522, 0.1967, 0.2855, 0.454, 0.7517, 1.2485", \
            "0.0888, 0.2245, 0.2742, 0.3446, 0.4848, 0.756, 1.2484", \
            "0.1385, 0.3345, 0.4082, 0.4996, 0.6188, 0.8381, 1.2708", \
            "0.2228, 0.5, 0.6107, 0.7483, 0.9191, 1.1338, 1.4749" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.01638, 0.06238, 0.09397, 0.14582, 0.23279, 0.3777, 0.6192", \
            "0.03504, 0.09715, 0.12871, 0.18062, 0.26761, 0.4126, 0.6541", \
            "0.04508, 0.13144, 0.16381, 0.21574, 0.30268, 0.4476, 0.6892", \
            "0.05824, 0.18486, 0.2306, 0.28746, 0.3743, 0.5192, 0.7607", \
            "0.07448, 0.2601, 0.32873, 0.41287, 0.5172, 0.6622, 0.9035", \
            "0.09372, 0.3603, 0.4631, 0.5904, 0.7477, 0.9408, 1.1894", \
            "0.1138, 0.4888, 0.6398, 0.8301, 1.0687, 1.3619, 1.7206" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00779, 0.06824, 0.11094, 0.1814, 0.29898, 0.4949, 0.8218", \
            "0.02363, 0.0714, 0.11132, 0.18147, 0.29898, 0.4949, 0.8219", \
            "0.03502, 0.08544, 0.11869, 0.18267, 0.2989, 0.495, 0.8219", \
            "0.0538, 0.12324, 0.1496, 0.20036, 0.3033, 0.4949, 0.8218", \
            "0.08422, 0.18807, 0.22442, 0.27033, 0.3482, 0.5109, 0.8219", \
            "0.13337, 0.2914, 0.3465, 0.4134, 0.4977, 0.6193, 0.8733", \
            "0.2193, 0.453, 0.5387, 0.6423, 0.7684, 0.9238, 1.1257" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00710118, 0.00766504, 0.00790297, 0.00799291, 0.00804561, 0.00807785, 0.00809677", \
            "0.00719394, 0.00717458, 0.00753682, 0.00772169, 0.00785359, 0.00794342, 0.00800075", \
            "0.00762037, 0.0070902, 0.00739292, 0.00757766, 0.00772276, 0.0078354, 0.00791073", \
            "0.0086827, 0.00755539, 0.00752823, 0.00756562, 0.00763992, 0.00772855, 0.00780988", \
            "0.0111453, 0.00907053, 0.00863598, 0.00817992, 0.00798662, 0.00790006, 0.00788898", \
            "0.016474, 0.0123081, 0.0113478, 0.0104453, 0.00959323, 0.00896907, 0.00856199", \
            "0.0276283, 0.0205206, 0.018527, 0.0165026, 0.0145261, 0.0127199, 0.011216" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00174462, -0.00102316, -0.000971584, -0.000932962, -0.000918521, -0.000906115, -0.000898466", \
            "-0.00178337, -0.0013201, -0.00119026, -0.00109221, -0.00101832, -0.000968958, -0.000938264", \
            "-0.00137959, -0.00139628, -0.00127645, -0.00116816, -0.0010758, -0.00100995, -0.000964158", \
            "-0.000341978, -0.00117669, -0.00119302, -0.00115444, -0.00108794, -0.00102596, -0.000980839", \
            "0.00209676, -9.21632e-05, -0.000430786, -0.000672233, -0.000804224, -0.00086532, -0.000886493", \
            "0.00740879, 0.00309276, 0.00213492, 0.00127807, 0.00057557, 5.75424e-05, -0.000291855", \
            "0.0185639, 0.0111752, 0.00910089, 0.00705092, 0.00512505, 0.00345241, 0.00211229" \
          );
        }
      }
    }
  }
  cell (buf_x4) {
    area : 21.7728;
    cell_footprint : "buf";
    cell_leakage_power : 317.073;
    leakage_power () {
      value : 374.033;
      when : "!A";
    }
    leakage_power () {
      value : 260.113;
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
      capacitance : 0.00497501;
      rise_capacitance : 0.00497452;
      fall_capacitance : 0.00497551;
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
            "0.06295, 0.13312, 0.17787, 0.25169, 0.375, 0.5804, 0.9226", \
            "0.09742, 0.16731, 0.21227, 0.2861, 0.4094, 0.6149, 0.9572", \
            "0.12796, 0.19858, 0.24354, 0.3173, 0.4407, 0.6462, 0.9885", \
            "0.17305, 0.24768, 0.29236, 0.366, 0.4892, 0.6945, 1.0368", \
            "0.23792, 0.32022, 0.3646, 0.4379, 0.5608, 0.7657, 1.1077", \
            "0.33165, 0.4276, 0.4724, 0.5449, 0.6673, 0.8717, 1.2133", \
            "0.4723, 0.5894, 0.6377, 0.711, 0.8328, 1.0369, 1.3778" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.01972, 0.10891, 0.17267, 0.27917, 0.4579, 0.7558, 1.2526", \
            "0.02005, 0.1085, 0.17287, 0.2793, 0.4578, 0.7558, 1.2526", \
            "0.02429, 0.10915, 0.17292, 0.2792, 0.4578, 0.7559, 1.2526", \
            "0.03242, 0.11109, 0.17347, 0.2796, 0.4579, 0.7558, 1.2525", \
            "0.04482, 0.11727, 0.1771, 0.2812, 0.4589, 0.7561, 1.2526", \
            "0.06297, 0.1309, 0.1855, 0.2855, 0.4615, 0.7578, 1.2536", \
            "0.0905, 0.1591, 0.2065, 0.2983, 0.4685, 0.762, 1.2563" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.04885, 0.1003, 0.1322, 0.1842, 0.2713, 0.4163, 0.6578", \
            "0.08031, 0.1321, 0.1639, 0.216, 0.3031, 0.4481, 0.6897", \
            "0.10212, 0.1561, 0.1878, 0.2399, 0.327, 0.4719, 0.7135", \
            "0.13093, 0.1891, 0.2209, 0.2729, 0.3597, 0.5044, 0.7459", \
            "0.1649, 0.231, 0.263, 0.3148, 0.4015, 0.5461, 0.7871", \
            "0.1988, 0.2786, 0.3125, 0.3644, 0.4505, 0.5945, 0.8354", \
            "0.2207, 0.321, 0.3599, 0.4146, 0.5014, 0.6458, 0.8864" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0146, 0.0736, 0.1159, 0.1862, 0.3035, 0.4996, 0.8265", \
            "0.01638, 0.0737, 0.1158, 0.1861, 0.3036, 0.4996, 0.8264", \
            "0.02079, 0.0751, 0.1163, 0.1863, 0.3035, 0.4996, 0.8265", \
            "0.02861, 0.0788, 0.1187, 0.1875, 0.3043, 0.4996, 0.8265", \
            "0.0408, 0.0867, 0.1238, 0.1905, 0.306, 0.501, 0.8271", \
            "0.0592, 0.103, 0.1358, 0.1977, 0.3101, 0.5032, 0.8289", \
            "0.0876, 0.1338, 0.1617, 0.2167, 0.3223, 0.5111, 0.8336" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0122887, 0.0134667, 0.0140125, 0.0142209, 0.0143474, 0.0144075, 0.0144427", \
            "0.0118783, 0.0126843, 0.0133176, 0.0136316, 0.0138313, 0.013955, 0.0140347", \
            "0.0120879, 0.0125438, 0.0132083, 0.0135547, 0.0138108, 0.0139669, 0.0140706", \
            "0.0128561, 0.0127488, 0.0134806, 0.0139169, 0.0142211, 0.0144263, 0.0145624", \
            "0.0148948, 0.0142533, 0.014925, 0.0150878, 0.0154003, 0.0156512, 0.0158461", \
            "0.0195887, 0.0174914, 0.017946, 0.0182288, 0.0185293, 0.0186901, 0.0188934", \
            "0.0295701, 0.0252985, 0.0254495, 0.0254814, 0.0256116, 0.0258024, 0.0260081" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0208844, 0.022334, 0.0224377, 0.022494, 0.022523, 0.0225412, 0.0225505", \
            "0.0203939, 0.0217741, 0.0219594, 0.022106, 0.0221917, 0.0222467, 0.0222833", \
            "0.0205574, 0.0216921, 0.0219357, 0.0221216, 0.0222486, 0.022325, 0.0223773", \
            "0.0213002, 0.0220235, 0.022257, 0.0224739, 0.0226251, 0.0227334, 0.0228203", \
            "0.0234117, 0.0232755, 0.0234677, 0.0236949, 0.0238787, 0.024029, 0.0241436", \
            "0.0283015, 0.0265499, 0.0266657, 0.0268154, 0.0269944, 0.0271735, 0.0273155", \
            "0.0386075, 0.0341241, 0.0340197, 0.0340397, 0.0341484, 0.0342967, 0.0344382" \
          );
        }
      }
    }
  }
  cell (tiehilo) {
    area : 12.096;
    cell_footprint : "tiehilo";
    cell_leakage_power : 37.469;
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
    cell_leakage_power : 552.423;
    leakage_power () {
      value : 564.024;
      when : "!CK&!D&!Q";
    }
    leakage_power () {
      value : 638.443;
      when : "!CK&!D&Q";
    }
    leakage_power () {
      value : 562.846;
      when : "!CK&D&!Q";
    }
    leakage_power () {
      value : 538.495;
      when : "!CK&D&Q";
    }
    leakage_power () {
      value : 516.967;
      when : "CK&!D&!Q";
    }
    leakage_power () {
      value : 591.385;
      when : "CK&!D&Q";
    }
    leakage_power () {
      value : 515.788;
      when : "CK&D&!Q";
    }
    leakage_power () {
      value : 491.438;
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
      capacitance : 0.00223801;
      rise_capacitance : 0.00229426;
      fall_capacitance : 0.00218176;
      max_transition : 0.66;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00131596" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00192758" \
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
            "-0.186426, -0.226426, -0.358426", \
            "-0.124426, -0.166426, -0.304426", \
            "0.281574, 0.223574, 0.0675742" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "-0.19873, -0.23873, -0.37073", \
            "-0.14673, -0.18673, -0.32473", \
            "0.21727, 0.16127, 0.00526953" \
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
            "-0.189502, -0.229502, -0.439502", \
            "-0.125502, -0.163502, -0.387502", \
            "0.280498, 0.222498, -0.015502" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "-0.201465, -0.241465, -0.437465", \
            "-0.149465, -0.179465, -0.403465", \
            "0.214535, 0.160535, -0.0774648" \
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
            "0.329541, 0.363541, 0.489541", \
            "0.299541, 0.337541, 0.457541", \
            "0.649541, 0.675541, 0.771541" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "0.471484, 0.505484, 0.631484", \
            "0.431484, 0.465484, 0.585484", \
            "0.683484, 0.705484, 0.813484" \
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
            "0.425781, 0.461781, 0.551781", \
            "0.383781, 0.421781, 0.523781", \
            "0.649781, 0.675781, 0.831781" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1108, 0.66");
          index_2 ("0.0186, 0.1108, 0.66");
          values ( \
            "0.506641, 0.542641, 0.632641", \
            "0.462641, 0.498641, 0.588641", \
            "0.686641, 0.708641, 0.876641" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00818332;
      rise_capacitance : 0.00848058;
      fall_capacitance : 0.00788607;
      max_transition : 0.66;
      internal_power () {
        rise_power (passive_power_7x1) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          values ( \
            "0.0346234, 0.0345845, 0.0344792, 0.0344495, 0.0346364, 0.0352821, 0.0368241" \
          );
        }
        fall_power (passive_power_7x1) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          values ( \
            "0.0553948, 0.0553571, 0.0550083, 0.0546989, 0.0547376, 0.0549369, 0.0547814" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "0.136284" \
          );
        }
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "0.159941" \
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
            "0.25452, 0.31432, 0.35391, 0.4191, 0.528, 0.7095, 1.0118", \
            "0.26152, 0.32142, 0.36099, 0.4262, 0.535, 0.7165, 1.0188", \
            "0.27337, 0.33321, 0.37275, 0.43804, 0.5469, 0.7284, 1.0307", \
            "0.2929, 0.3528, 0.39227, 0.4575, 0.5664, 0.7479, 1.0503", \
            "0.32227, 0.38205, 0.4217, 0.4869, 0.5957, 0.7773, 1.0796", \
            "0.3615, 0.4213, 0.4609, 0.5261, 0.635, 0.8165, 1.1189", \
            "0.4113, 0.4711, 0.5107, 0.5759, 0.6848, 0.8663, 1.1686" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.01818, 0.09689, 0.15355, 0.24745, 0.4056, 0.6688, 1.1077", \
            "0.01819, 0.09706, 0.15356, 0.24742, 0.4056, 0.6688, 1.1077", \
            "0.01819, 0.09683, 0.15356, 0.24741, 0.4056, 0.6688, 1.1077", \
            "0.0182, 0.09713, 0.15353, 0.2474, 0.4056, 0.6688, 1.1076", \
            "0.0182, 0.09659, 0.1535, 0.2474, 0.4056, 0.6688, 1.1077", \
            "0.0182, 0.0973, 0.1535, 0.2474, 0.4055, 0.6689, 1.1078", \
            "0.0182, 0.0969, 0.1535, 0.2474, 0.4056, 0.6689, 1.1078" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.2597, 0.3071, 0.3354, 0.3815, 0.4584, 0.5866, 0.8", \
            "0.2666, 0.314, 0.3424, 0.3885, 0.4654, 0.5935, 0.8069", \
            "0.2784, 0.3259, 0.3541, 0.4003, 0.4772, 0.6053, 0.8187", \
            "0.2979, 0.3454, 0.3737, 0.4198, 0.4967, 0.6248, 0.8382", \
            "0.3273, 0.3748, 0.4031, 0.4492, 0.5261, 0.6542, 0.8676", \
            "0.3667, 0.4141, 0.4424, 0.4885, 0.5655, 0.6935, 0.907", \
            "0.4158, 0.4633, 0.4916, 0.5377, 0.6146, 0.7427, 0.9561" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0173, 0.068, 0.1046, 0.1661, 0.2697, 0.4432, 0.7319", \
            "0.0173, 0.068, 0.1046, 0.1661, 0.2698, 0.4432, 0.7319", \
            "0.0174, 0.068, 0.1047, 0.1661, 0.2698, 0.4432, 0.7318", \
            "0.0173, 0.0679, 0.1045, 0.166, 0.2697, 0.4431, 0.7319", \
            "0.0173, 0.068, 0.1046, 0.1661, 0.2697, 0.4431, 0.7319", \
            "0.0173, 0.0679, 0.1047, 0.166, 0.2697, 0.4431, 0.7319", \
            "0.0173, 0.0679, 0.1046, 0.166, 0.2697, 0.4433, 0.7319" \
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
            "0.2562, 0.3159, 0.3555, 0.4208, 0.5298, 0.7112, 1.0135", \
            "0.2616, 0.3213, 0.3609, 0.4262, 0.5352, 0.7166, 1.0189", \
            "0.2725, 0.3324, 0.3719, 0.4371, 0.5461, 0.7275, 1.0299", \
            "0.2931, 0.3528, 0.3924, 0.4577, 0.5667, 0.7481, 1.0504", \
            "0.3296, 0.3893, 0.4289, 0.4942, 0.6031, 0.7846, 1.0869", \
            "0.3911, 0.4509, 0.4905, 0.5557, 0.6645, 0.8461, 1.1484", \
            "0.4865, 0.5463, 0.5859, 0.6512, 0.76, 0.9415, 1.2439" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0182, 0.0966, 0.1533, 0.2474, 0.4056, 0.6688, 1.1076", \
            "0.0182, 0.0966, 0.1533, 0.2475, 0.4056, 0.6689, 1.1077", \
            "0.0181, 0.0967, 0.1533, 0.2474, 0.4056, 0.6688, 1.1076", \
            "0.0182, 0.0967, 0.1533, 0.2474, 0.4056, 0.6689, 1.1076", \
            "0.0182, 0.0967, 0.1533, 0.2474, 0.4055, 0.6689, 1.1076", \
            "0.0182, 0.0964, 0.1532, 0.2474, 0.4056, 0.6689, 1.1077", \
            "0.0182, 0.0965, 0.1532, 0.2476, 0.4056, 0.6689, 1.1077" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.26204, 0.3094, 0.3377, 0.3838, 0.4608, 0.589, 0.8023", \
            "0.26739, 0.3148, 0.3431, 0.3892, 0.4662, 0.5944, 0.8077", \
            "0.2784, 0.3258, 0.354, 0.4002, 0.4771, 0.6053, 0.8187", \
            "0.2989, 0.3463, 0.3746, 0.4207, 0.4977, 0.6259, 0.8392", \
            "0.3354, 0.3829, 0.4112, 0.4573, 0.5342, 0.6624, 0.8758", \
            "0.3958, 0.4432, 0.4716, 0.5176, 0.5946, 0.7227, 0.9361", \
            "0.4885, 0.5359, 0.5642, 0.6103, 0.6873, 0.8154, 1.0288" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0173, 0.0679, 0.1045, 0.166, 0.2697, 0.4432, 0.7319", \
            "0.0173, 0.0679, 0.1045, 0.166, 0.2697, 0.4431, 0.7319", \
            "0.0173, 0.068, 0.1045, 0.1659, 0.2696, 0.4431, 0.7319", \
            "0.0173, 0.0679, 0.1045, 0.166, 0.2697, 0.4432, 0.7319", \
            "0.0173, 0.0679, 0.1045, 0.1659, 0.2697, 0.4431, 0.7319", \
            "0.0173, 0.068, 0.1045, 0.1659, 0.2698, 0.4431, 0.7319", \
            "0.0172, 0.0678, 0.1045, 0.1659, 0.27, 0.4432, 0.7318" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0474557, 0.0478422, 0.0479454, 0.0476926, 0.0479643, 0.0477569, 0.0478972", \
            "0.0470613, 0.0474699, 0.0475492, 0.047662, 0.0476919, 0.0478571, 0.0476307", \
            "0.0470272, 0.0473668, 0.047517, 0.0474323, 0.0475388, 0.0475666, 0.0474897", \
            "0.0468667, 0.0472015, 0.047357, 0.0472899, 0.0473774, 0.0473319, 0.0473504", \
            "0.0468539, 0.0472894, 0.0473891, 0.0473436, 0.047385, 0.0474284, 0.0473652", \
            "0.0473196, 0.0477435, 0.0477926, 0.0477762, 0.0478419, 0.0478847, 0.0478749", \
            "0.0479681, 0.0484036, 0.0484218, 0.0484242, 0.0484863, 0.0485273, 0.0485314" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.03372, 0.06112, 0.1108, 0.2008, 0.3641, 0.66");
          index_2 ("0.001, 0.02067, 0.03445, 0.05724, 0.0954, 0.159, 0.265");
          values ( \
            "0.0606321, 0.0607951, 0.0612813, 0.061102, 0.0613534, 0.0611227, 0.0613645", \
            "0.0604912, 0.0608925, 0.0609326, 0.0607345, 0.0609953, 0.0608808, 0.0608897", \
            "0.0601375, 0.0604571, 0.0606449, 0.0605592, 0.0606325, 0.0607194, 0.0607224", \
            "0.0600039, 0.0603969, 0.0604403, 0.0604569, 0.0605007, 0.0604716, 0.0605593", \
            "0.0600491, 0.0604532, 0.060468, 0.0605497, 0.060559, 0.0605421, 0.0605693", \
            "0.0605435, 0.0609534, 0.0610046, 0.0610471, 0.0610553, 0.0610473, 0.0610581", \
            "0.0612871, 0.0616942, 0.0617646, 0.0617956, 0.0618047, 0.0618103, 0.0618076" \
          );
        }
      }
    }
  }
  cell (detff_pe_x1) {
    area : 62.8992;
    cell_footprint : "detff_pe";
    cell_leakage_power : 1103.09;
    leakage_power () {
      value : 578;
      when : "!CK&!D&!Q";
    }
    leakage_power () {
      value : 2727;
      when : "!CK&!D&Q";
    }
    leakage_power () {
      value : 576.281;
      when : "!CK&D&!Q";
    }
    leakage_power () {
      value : 568.487;
      when : "!CK&D&Q";
    }
    leakage_power () {
      value : 559.297;
      when : "CK&!D&!Q";
    }
    leakage_power () {
      value : 2708.3;
      when : "CK&!D&Q";
    }
    leakage_power () {
      value : 557.579;
      when : "CK&D&!Q";
    }
    leakage_power () {
      value : 549.784;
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
      capacitance : 0.00236718;
      rise_capacitance : 0.00231913;
      fall_capacitance : 0.00241523;
      max_transition : 0.33;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "-0.00253387" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00309833" \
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
            "-0.162842, -0.188842, -0.266842", \
            "-0.128842, -0.156842, -0.240842", \
            "0.0391582, 0.0031582, -0.0868418" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "-0.185742, -0.211742, -0.295742", \
            "-0.193742, -0.221742, -0.305742", \
            "-0.171742, -0.201742, -0.291742" \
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
            "-0.160107, -0.186107, -0.288107", \
            "-0.126107, -0.152107, -0.260107", \
            "0.0358926, 0.00789258, -0.106107" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "-0.182324, -0.206324, -0.314324", \
            "-0.190324, -0.214324, -0.322324", \
            "-0.166324, -0.196324, -0.310324" \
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
            "0.480273, 0.502273, 0.568273", \
            "0.456273, 0.478273, 0.544273", \
            "0.394273, 0.416273, 0.488273" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "0.359863, 0.381863, 0.447863", \
            "0.379863, 0.401863, 0.467863", \
            "0.409863, 0.431863, 0.497863" \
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
            "0.534326, 0.558326, 0.630326", \
            "0.512326, 0.538326, 0.604326", \
            "0.446326, 0.468326, 0.540326" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.07835, 0.33");
          index_2 ("0.0186, 0.07835, 0.33");
          values ( \
            "0.41084, 0.43484, 0.50684", \
            "0.42484, 0.45084, 0.51684", \
            "0.42084, 0.44284, 0.52084" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00828157;
      rise_capacitance : 0.00798072;
      fall_capacitance : 0.00858242;
      max_transition : 0.33;
      internal_power () {
        rise_power (passive_power_7x1) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          values ( \
            "0.0318958, 0.0313991, 0.0313016, 0.0313325, 0.0311914, 0.0313287, 0.031758" \
          );
        }
        fall_power (passive_power_7x1) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          values ( \
            "0.052774, 0.0523882, 0.0519158, 0.051742, 0.0516586, 0.0517574, 0.0520808" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "0.213406" \
          );
        }
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ( \
            "0.202051" \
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
            "0.24649, 0.26975, 0.286, 0.31238, 0.35628, 0.42915, 0.5486", \
            "0.25173, 0.27496, 0.29122, 0.31766, 0.3615, 0.43437, 0.5538", \
            "0.25979, 0.28302, 0.29922, 0.32568, 0.36952, 0.4425, 0.5619", \
            "0.27235, 0.29554, 0.31174, 0.33828, 0.38207, 0.455, 0.5744", \
            "0.29066, 0.31387, 0.33018, 0.35661, 0.40044, 0.4733, 0.5926", \
            "0.31506, 0.33829, 0.35455, 0.38094, 0.4249, 0.4977, 0.6171", \
            "0.34576, 0.369, 0.3853, 0.4116, 0.4556, 0.5284, 0.6477" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.02903, 0.05646, 0.07804, 0.11521, 0.17678, 0.27757, 0.45", \
            "0.029, 0.05642, 0.0784, 0.11493, 0.17662, 0.27756, 0.45", \
            "0.02904, 0.05638, 0.07846, 0.11497, 0.17669, 0.27746, 0.4501", \
            "0.02903, 0.05637, 0.07842, 0.11516, 0.17662, 0.2773, 0.4501", \
            "0.02901, 0.05646, 0.07828, 0.11518, 0.17648, 0.2773, 0.45", \
            "0.029, 0.05638, 0.07834, 0.11535, 0.1766, 0.2772, 0.4499", \
            "0.02896, 0.0562, 0.0781, 0.115, 0.1764, 0.2771, 0.45" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.3272, 0.354, 0.3691, 0.3904, 0.4226, 0.4743, 0.5623", \
            "0.3323, 0.3592, 0.3742, 0.3956, 0.4278, 0.4795, 0.5677", \
            "0.3403, 0.3673, 0.3823, 0.4036, 0.4358, 0.4876, 0.5758", \
            "0.3529, 0.3797, 0.3947, 0.4161, 0.4483, 0.5001, 0.5885", \
            "0.3711, 0.3979, 0.413, 0.4343, 0.4666, 0.5183, 0.6071", \
            "0.3955, 0.4223, 0.4373, 0.4586, 0.4909, 0.5428, 0.6319", \
            "0.4265, 0.4532, 0.4683, 0.4896, 0.5219, 0.5737, 0.6634" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.0419, 0.0584, 0.0701, 0.0903, 0.1276, 0.1967, 0.3729", \
            "0.042, 0.0585, 0.0701, 0.0904, 0.1276, 0.1969, 0.3746", \
            "0.042, 0.0585, 0.0699, 0.0904, 0.1276, 0.1971, 0.3754", \
            "0.0418, 0.0587, 0.0701, 0.0904, 0.1276, 0.1974, 0.3768", \
            "0.0417, 0.0586, 0.07, 0.0905, 0.1278, 0.1977, 0.3794", \
            "0.042, 0.0584, 0.0701, 0.0902, 0.1278, 0.1982, 0.3831", \
            "0.0417, 0.0582, 0.0699, 0.0905, 0.1279, 0.1988, 0.3867" \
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
            "0.2445, 0.2677, 0.2839, 0.3104, 0.3543, 0.4273, 0.548", \
            "0.2485, 0.2717, 0.2879, 0.3144, 0.3582, 0.4313, 0.552", \
            "0.2557, 0.2789, 0.2952, 0.3215, 0.3655, 0.4384, 0.5592", \
            "0.2679, 0.2912, 0.3075, 0.3337, 0.3777, 0.4507, 0.5715", \
            "0.288, 0.3112, 0.3275, 0.3539, 0.3978, 0.4708, 0.5915", \
            "0.3192, 0.3424, 0.3586, 0.3851, 0.429, 0.5019, 0.6224", \
            "0.364, 0.3873, 0.4035, 0.4298, 0.4737, 0.5466, 0.6663" \
          );
        }
        rise_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.029, 0.0565, 0.0784, 0.1152, 0.1771, 0.2783, 0.4497", \
            "0.029, 0.0564, 0.0784, 0.1152, 0.177, 0.2782, 0.4498", \
            "0.029, 0.0562, 0.0781, 0.1152, 0.1771, 0.2783, 0.4497", \
            "0.0289, 0.0563, 0.0781, 0.1152, 0.177, 0.2783, 0.4497", \
            "0.0291, 0.0562, 0.0782, 0.1152, 0.177, 0.2781, 0.4498", \
            "0.029, 0.0562, 0.0784, 0.1151, 0.1769, 0.2776, 0.4499", \
            "0.0291, 0.0562, 0.0784, 0.1151, 0.177, 0.2764, 0.4498" \
          );
        }
        cell_fall (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.32695, 0.35435, 0.3696, 0.3912, 0.4234, 0.4748, 0.56", \
            "0.33092, 0.3583, 0.3735, 0.3952, 0.4274, 0.4788, 0.5639", \
            "0.33815, 0.3655, 0.3808, 0.4023, 0.4346, 0.4859, 0.5711", \
            "0.3504, 0.3778, 0.3931, 0.4146, 0.4469, 0.4982, 0.5833", \
            "0.3705, 0.3978, 0.4131, 0.4347, 0.467, 0.5182, 0.6035", \
            "0.4018, 0.429, 0.4443, 0.4659, 0.4981, 0.5494, 0.6348", \
            "0.4469, 0.4741, 0.4894, 0.5109, 0.543, 0.5941, 0.6802" \
          );
        }
        fall_transition (timing_delay_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.04347, 0.0598, 0.0716, 0.0918, 0.1278, 0.1935, 0.3431", \
            "0.04329, 0.0599, 0.0716, 0.0918, 0.1279, 0.1935, 0.3429", \
            "0.0433, 0.06, 0.0715, 0.0917, 0.1278, 0.1935, 0.343", \
            "0.043, 0.06, 0.0713, 0.0917, 0.1279, 0.1936, 0.343", \
            "0.0433, 0.0598, 0.0717, 0.0916, 0.1277, 0.1935, 0.3437", \
            "0.0433, 0.0602, 0.0716, 0.0918, 0.1277, 0.1941, 0.3467", \
            "0.0433, 0.0601, 0.0716, 0.0916, 0.1278, 0.1952, 0.3549" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.0454195, 0.0455919, 0.0459043, 0.0457785, 0.045822, 0.0460775, 0.0459833", \
            "0.0450841, 0.0453951, 0.045322, 0.0454353, 0.0454833, 0.0457859, 0.0459107", \
            "0.0451228, 0.0451893, 0.0452547, 0.0452808, 0.0454265, 0.0455266, 0.0456526", \
            "0.0449179, 0.044973, 0.045095, 0.0452116, 0.0453117, 0.0452685, 0.0453897", \
            "0.0448285, 0.044925, 0.0450192, 0.0451322, 0.0451764, 0.0451525, 0.0453511", \
            "0.044859, 0.0449998, 0.0450892, 0.0452025, 0.0452306, 0.0452266, 0.0453808", \
            "0.0452276, 0.0453877, 0.0454676, 0.0455678, 0.0455863, 0.0455664, 0.0457098" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.03004, 0.04851, 0.07835, 0.1265, 0.2043, 0.33");
          index_2 ("0.001, 0.00819, 0.01365, 0.02268, 0.0378, 0.063, 0.105");
          values ( \
            "0.0575571, 0.0571453, 0.0574397, 0.0575162, 0.0574359, 0.0581752, 0.0593241", \
            "0.0571375, 0.0571604, 0.0573727, 0.0574534, 0.0574754, 0.0579636, 0.0591246", \
            "0.056924, 0.0569675, 0.0569408, 0.0571189, 0.05727, 0.0578668, 0.0588431", \
            "0.0568232, 0.0568625, 0.0569248, 0.056898, 0.0571113, 0.0576168, 0.058844", \
            "0.0566931, 0.0567703, 0.0568051, 0.056888, 0.0570539, 0.0575749, 0.0587656", \
            "0.0567796, 0.0567829, 0.0568966, 0.0569699, 0.0571772, 0.0576724, 0.0589183", \
            "0.0571381, 0.0571891, 0.0572703, 0.0573996, 0.057615, 0.0581934, 0.05952" \
          );
        }
      }
    }
  }
}

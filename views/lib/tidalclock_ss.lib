/* written by tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1 */
/* written by tclsh tidal.tcl char -corner tt,ss tidal_icg_ll_2 */
library (tidalclock_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  capacitive_load_unit (1,pf);
  operating_conditions (tidalclock_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : tidalclock_ss;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_power) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_width) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (tidal_dlhq_ll_1) {
    area : 34.4736;
    cell_leakage_power : 747.667;
    leakage_power () {
      value : 776;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 565;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 883.8;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 969.1;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 644.7;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 647.4;
      when : "D&GATE&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00223479;
      rise_capacitance : 0.00225148;
      fall_capacitance : 0.00221811;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.33, 0.2145, 0.166237, 0.141238", \
            "0.555394, 0.444315, 0.386361, 0.351238", \
            "0.805322, 0.684523, 0.633184, 0.601525", \
            "1.14636, 1.04214, 0.947402, 0.902288" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.185, 0.01375, -0.10625, -0.21625", \
            "0.377492, 0.197492, 0.0674922, -0.0500078", \
            "0.528489, 0.343518, 0.206111, 0.0798679", \
            "0.683035, 0.471058, 0.324868, 0.184868" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.29, -0.16675, -0.08425, -0.008625", \
            "-0.50335, -0.40268, -0.322144, -0.238625", \
            "-0.755024, -0.641771, -0.577594, -0.505394", \
            "-1.07406, -0.933969, -0.889494, -0.808631" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.15, 0.023125, 0.153125, 0.273125", \
            "-0.333734, -0.163734, -0.0337344, 0.0887656", \
            "-0.500602, -0.300361, -0.172708, -0.0464575", \
            "-0.623045, -0.429686, -0.286458, -0.156458" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000655722, 0.000496876, 0.000422749, 0.000357621, 0.00032885, 0.000389984, 0.000607728");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00323266, 0.0031417, 0.00310105, 0.00306985, 0.00307785, 0.00315909, 0.00338515");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.00162934;
      rise_capacitance : 0.00163387;
      fall_capacitance : 0.00162481;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.231, 4.179");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0036787, 0.003623, 0.00357005, 0.00354769, 0.0035986, 0.00380643, 0.00435062");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00470535, 0.00452291, 0.00446608, 0.00443895, 0.00448481, 0.00468386, 0.00520554");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00318844, 0.00313154, 0.00307631, 0.00305834, 0.00310215, 0.00330923, 0.00384915");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00536276, 0.0051728, 0.00512353, 0.00509557, 0.00514233, 0.00534182, 0.00586089");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.499731, 0.638689, 0.719083, 0.850381, 1.06942, 1.43461, 2.04329", \
            "0.533645, 0.672627, 0.752931, 0.884307, 1.10334, 1.46859, 2.07723", \
            "0.570384, 0.709346, 0.789737, 0.921039, 1.14007, 1.50536, 2.11388", \
            "0.646388, 0.785349, 0.865734, 0.997071, 1.21609, 1.58132, 2.18996", \
            "0.78005, 0.919033, 0.999373, 1.13075, 1.34978, 1.71482, 2.32367", \
            "0.983126, 1.12212, 1.20249, 1.33367, 1.55291, 1.91782, 2.52614", \
            "1.29033, 1.42937, 1.50983, 1.64115, 1.86, 2.22464, 2.83327" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0503156, 0.197446, 0.30703, 0.492282, 0.805709, 1.32921, 2.20189", \
            "0.0503115, 0.19743, 0.306989, 0.492282, 0.80572, 1.32932, 2.20192", \
            "0.0503193, 0.197507, 0.307011, 0.492299, 0.805709, 1.32933, 2.20207", \
            "0.0503224, 0.197527, 0.307027, 0.492119, 0.805688, 1.32932, 2.20179", \
            "0.0503015, 0.197536, 0.307063, 0.492235, 0.8055, 1.3292, 2.20139", \
            "0.0503568, 0.19753, 0.306913, 0.492198, 0.805832, 1.32812, 2.20209", \
            "0.0505121, 0.197557, 0.307094, 0.492429, 0.804948, 1.32853, 2.20113" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.419038, 0.547485, 0.627414, 0.758687, 0.978956, 1.34395, 1.95422", \
            "0.450387, 0.578823, 0.658727, 0.790206, 1.01028, 1.37519, 1.98556", \
            "0.483589, 0.611997, 0.691931, 0.823133, 1.04279, 1.40878, 2.01876", \
            "0.549535, 0.677976, 0.757844, 0.889402, 1.1092, 1.47441, 2.08405", \
            "0.65073, 0.779193, 0.859108, 0.990668, 1.21071, 1.5756, 2.18624", \
            "0.777537, 0.906002, 0.985925, 1.11728, 1.33701, 1.70335, 2.31234", \
            "0.920361, 1.049, 1.129, 1.26058, 1.48047, 1.84652, 2.45455" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376865, 0.181467, 0.286921, 0.463298, 0.759934, 1.2535, 2.07736", \
            "0.0377048, 0.181482, 0.286812, 0.462983, 0.759964, 1.25356, 2.07742", \
            "0.037686, 0.181446, 0.286822, 0.463306, 0.759774, 1.25295, 2.07766", \
            "0.0377141, 0.181403, 0.286817, 0.46335, 0.759266, 1.25348, 2.07523", \
            "0.0377521, 0.181471, 0.286909, 0.463342, 0.759939, 1.25361, 2.07736", \
            "0.0378797, 0.181415, 0.286903, 0.463013, 0.758617, 1.25308, 2.07599", \
            "0.0380978, 0.181358, 0.287011, 0.463298, 0.758971, 1.25332, 2.07414" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.399997, 0.539597, 0.620104, 0.751708, 0.970734, 1.33598, 1.94437", \
            "0.435715, 0.575311, 0.655795, 0.787317, 1.00643, 1.37128, 1.98004", \
            "0.471265, 0.61088, 0.691317, 0.822913, 1.04195, 1.40709, 2.01496", \
            "0.533434, 0.673037, 0.753533, 0.885041, 1.10408, 1.46974, 2.07722", \
            "0.628626, 0.768215, 0.848629, 0.980148, 1.19927, 1.56429, 2.17323", \
            "0.765943, 0.905469, 0.985993, 1.11711, 1.33626, 1.70143, 2.31034", \
            "0.956479, 1.09608, 1.17657, 1.30805, 1.52708, 1.89221, 2.5002" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050268, 0.197515, 0.307066, 0.49226, 0.805704, 1.32907, 2.19882", \
            "0.050271, 0.197517, 0.307078, 0.492263, 0.805704, 1.32809, 2.19881", \
            "0.0503238, 0.197508, 0.307091, 0.492235, 0.805714, 1.32674, 2.20075", \
            "0.0502814, 0.197494, 0.307081, 0.49172, 0.805703, 1.32699, 2.2006", \
            "0.0503742, 0.197537, 0.306995, 0.492357, 0.805731, 1.3285, 2.20213", \
            "0.0504059, 0.197554, 0.306464, 0.492335, 0.805283, 1.32802, 2.20189", \
            "0.0507754, 0.197611, 0.307103, 0.491767, 0.805648, 1.3266, 2.19996" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.404285, 0.53222, 0.611806, 0.743091, 0.962431, 1.32813, 1.9365", \
            "0.43984, 0.567787, 0.647428, 0.778765, 0.99763, 1.36379, 1.97149", \
            "0.475688, 0.603649, 0.683256, 0.814489, 1.03387, 1.39907, 2.00747", \
            "0.539223, 0.667224, 0.746924, 0.878053, 1.09731, 1.46334, 2.07242", \
            "0.634274, 0.76233, 0.842001, 0.973247, 1.19243, 1.55852, 2.16627", \
            "0.767649, 0.895678, 0.975377, 1.10639, 1.32577, 1.6918, 2.30149", \
            "0.944563, 1.07266, 1.15246, 1.28367, 1.50323, 1.86862, 2.47649" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0378223, 0.181342, 0.28681, 0.463318, 0.758927, 1.25326, 2.07575", \
            "0.0378176, 0.181558, 0.287003, 0.463092, 0.759561, 1.25408, 2.07656", \
            "0.0378212, 0.181373, 0.286798, 0.463315, 0.758917, 1.25369, 2.07649", \
            "0.0378188, 0.181441, 0.286784, 0.463214, 0.759772, 1.25407, 2.0776", \
            "0.0378207, 0.181398, 0.287009, 0.463109, 0.759367, 1.25371, 2.0766", \
            "0.0378287, 0.181391, 0.286543, 0.462847, 0.759084, 1.25342, 2.07727", \
            "0.0378502, 0.181397, 0.286895, 0.463179, 0.759825, 1.25304, 2.07613" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0079602, 0.00814894, 0.00817708, 0.00816116, 0.00811705, 0.00799219, 0.00788009", \
            "0.00793551, 0.00813293, 0.00815413, 0.00814467, 0.00809846, 0.00798337, 0.00784377", \
            "0.00787399, 0.00807426, 0.00809748, 0.00808362, 0.00803937, 0.00792325, 0.0077621", \
            "0.00781304, 0.0080132, 0.00802793, 0.00802471, 0.00797357, 0.0078581, 0.00772345", \
            "0.0077848, 0.00798346, 0.00800218, 0.0079953, 0.00794081, 0.00782716, 0.00771371", \
            "0.00782839, 0.00801691, 0.00803751, 0.00803029, 0.00797859, 0.00789442, 0.00771912", \
            "0.00802866, 0.00821927, 0.00824066, 0.00824828, 0.00815759, 0.00805286, 0.00786177" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112667, 0.0115437, 0.0115892, 0.0116229, 0.0116493, 0.0116751, 0.0116996", \
            "0.0110883, 0.011366, 0.0114099, 0.0114432, 0.011471, 0.011496, 0.0115205", \
            "0.0110361, 0.0113133, 0.0113575, 0.0113905, 0.0114184, 0.0114435, 0.0114675", \
            "0.0109921, 0.0112692, 0.0113129, 0.0113465, 0.0113739, 0.0113992, 0.0114233", \
            "0.0109748, 0.011249, 0.0112925, 0.0113273, 0.011355, 0.0113803, 0.0114043", \
            "0.0110315, 0.0113012, 0.0113441, 0.011378, 0.0114067, 0.0114321, 0.0114559", \
            "0.0112376, 0.0114988, 0.0115417, 0.0115765, 0.0116034, 0.0116278, 0.0116512" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105212, 0.0107133, 0.0108205, 0.0107325, 0.0106762, 0.0105935, 0.0104349", \
            "0.0104565, 0.0106502, 0.0106681, 0.0106579, 0.0106112, 0.0105285, 0.010371", \
            "0.0103885, 0.0105861, 0.0106006, 0.0105998, 0.0105408, 0.0104624, 0.0102985", \
            "0.0103399, 0.0105352, 0.0105559, 0.0105493, 0.0104961, 0.0104318, 0.0102518", \
            "0.0103566, 0.0105482, 0.0105651, 0.0105416, 0.0105179, 0.0104258, 0.0102307", \
            "0.0105335, 0.0107209, 0.0107329, 0.0107158, 0.010673, 0.0105963, 0.0104208", \
            "0.0110663, 0.0112414, 0.0112679, 0.0112803, 0.0112198, 0.0110939, 0.0108919" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111415, 0.011406, 0.0114386, 0.0114644, 0.0114826, 0.0114994, 0.0115165", \
            "0.0110803, 0.0113605, 0.0113784, 0.0114032, 0.0114205, 0.0114333, 0.0114435", \
            "0.0110285, 0.0112919, 0.0113283, 0.0113523, 0.0113695, 0.0113825, 0.0113933", \
            "0.0110101, 0.0112747, 0.0113124, 0.0113352, 0.0113535, 0.0113671, 0.0113789", \
            "0.0110662, 0.0113351, 0.0113679, 0.0113927, 0.0114123, 0.0114269, 0.0114384", \
            "0.0112784, 0.0115431, 0.0115821, 0.0116093, 0.0116263, 0.0116437, 0.0116551", \
            "0.0118251, 0.0120877, 0.0121296, 0.012152, 0.0121714, 0.0121859, 0.0122026" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (tidal_icg_ll_2) {
    area : 32.6592;
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 741.817;
    leakage_power () {
      value : 775.9;
      when : "!CLK&!E&!GCLK";
    }
    leakage_power () {
      value : 867.6;
      when : "!CLK&E&!GCLK";
    }
    leakage_power () {
      value : 744.8;
      when : "CLK&!E&!GCLK";
    }
    leakage_power () {
      value : 673;
      when : "CLK&!E&GCLK";
    }
    leakage_power () {
      value : 765.5;
      when : "CLK&E&!GCLK";
    }
    leakage_power () {
      value : 624.1;
      when : "CLK&E&GCLK";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK E", "IQ") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.00401906;
      rise_capacitance : 0.00399945;
      fall_capacitance : 0.00403867;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.101, 4.179");
        }
        fall_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.601, 4.179");
        }
      }
      internal_power () {
        when : "!E";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0021814, 0.00220994, 0.00214163, 0.00207945, 0.00209003, 0.00225024, 0.00274699");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00712792, 0.00683326, 0.00678158, 0.00675598, 0.00678499, 0.00694941, 0.00737976");
        }
      }
    }
    pin (E) {
      direction : "input";
      clock_gate_enable_pin : true;
      capacitance : 0.00124375;
      rise_capacitance : 0.00125339;
      fall_capacitance : 0.0012341;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.3, 0.2175, 0.228375, 0.262631", \
            "0.495585, 0.412988, 0.412988, 0.446473", \
            "0.693819, 0.589746, 0.589746, 0.619234", \
            "0.913292, 0.794167, 0.794167, 0.835965" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.26, 0.156, 0.086, 0.0135", \
            "0.444437, 0.341875, 0.2735, 0.1935", \
            "0.644434, 0.531658, 0.465201, 0.395421", \
            "0.880365, 0.765535, 0.695941, 0.632673" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.095, -0.02375, -0.01375, -0.035", \
            "-0.27, -0.2, -0.185, -0.2", \
            "-0.4455, -0.345263, -0.327999, -0.344399", \
            "-0.613487, -0.511239, -0.486895, -0.499379" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.17, -0.0075, 0.1025, 0.1725", \
            "-0.342344, -0.182344, -0.0773438, -0.00234375", \
            "-0.54775, -0.383425, -0.277983, -0.187639", \
            "-0.733749, -0.611458, -0.509548, -0.407639" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00425844, 0.00428383, 0.0042646, 0.00422759, 0.00419848, 0.0042216, 0.00441875");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00597428, 0.00595522, 0.00593504, 0.00590726, 0.0058875, 0.00592548, 0.00614365");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000488157, -0.000493495, -0.000494077, -0.000494583, -0.000494428, -0.000493278, -0.000488854");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000576244, 0.00057545, 0.000575726, 0.000575887, 0.000575839, 0.000576718, 0.000576233");
        }
      }
    }
    pin (GCLK) {
      direction : "output";
      clock_gate_out_pin : true;
      state_function : "CLK * IQ";
      max_capacitance : 0.3;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101574, 0.218589, 0.294151, 0.418742, 0.627308, 0.974428, 1.55289", \
            "0.131887, 0.248755, 0.324435, 0.449204, 0.657759, 1.00497, 1.5828", \
            "0.162215, 0.279077, 0.354838, 0.479622, 0.688133, 1.03548, 1.61381", \
            "0.210441, 0.330067, 0.405736, 0.530432, 0.739006, 1.08627, 1.66406", \
            "0.277643, 0.403341, 0.479344, 0.604108, 0.812171, 1.15966, 1.7385", \
            "0.365443, 0.505696, 0.581039, 0.705505, 0.914376, 1.2608, 1.83915", \
            "0.477105, 0.646905, 0.723234, 0.847122, 1.05481, 1.402, 1.98042" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0335789, 0.181535, 0.288842, 0.467212, 0.764801, 1.26424, 2.09405", \
            "0.0336606, 0.18149, 0.288877, 0.467111, 0.766006, 1.26432, 2.09292", \
            "0.0348085, 0.181391, 0.288885, 0.466906, 0.766181, 1.26402, 2.094", \
            "0.0418093, 0.182833, 0.289262, 0.466829, 0.766183, 1.2644, 2.09253", \
            "0.0553169, 0.18685, 0.291444, 0.46892, 0.766046, 1.26218, 2.09259", \
            "0.0768297, 0.194942, 0.296324, 0.471711, 0.768645, 1.26574, 2.09069", \
            "0.108483, 0.217919, 0.309797, 0.47843, 0.771944, 1.26732, 2.09346" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0884058, 0.198773, 0.270844, 0.389863, 0.589141, 0.921374, 1.47561", \
            "0.122838, 0.233297, 0.305467, 0.424539, 0.623897, 0.956017, 1.51031", \
            "0.156116, 0.266789, 0.339025, 0.458171, 0.657553, 0.989682, 1.544", \
            "0.207183, 0.321055, 0.393141, 0.512196, 0.711472, 1.04378, 1.59812", \
            "0.277084, 0.397712, 0.469945, 0.588977, 0.787744, 1.11976, 1.67432", \
            "0.367164, 0.501743, 0.573873, 0.692448, 0.891238, 1.22288, 1.77635", \
            "0.479525, 0.640476, 0.714345, 0.832539, 1.03064, 1.36133, 1.9143" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287554, 0.163466, 0.259852, 0.420495, 0.690707, 1.13924, 1.8867", \
            "0.0289177, 0.163506, 0.259891, 0.420897, 0.690618, 1.13955, 1.88687", \
            "0.0305977, 0.163559, 0.259895, 0.420924, 0.690811, 1.13958, 1.88688", \
            "0.0378795, 0.16484, 0.260195, 0.420718, 0.690566, 1.13933, 1.88646", \
            "0.0509125, 0.169817, 0.263213, 0.421722, 0.690951, 1.13944, 1.88546", \
            "0.071833, 0.180043, 0.269354, 0.425256, 0.692678, 1.14045, 1.88681", \
            "0.102796, 0.203452, 0.284813, 0.433893, 0.696604, 1.14346, 1.88761" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00545173, 0.00565742, 0.00563242, 0.00560854, 0.00555941, 0.00544483, 0.00527286", \
            "0.00533774, 0.00554186, 0.00554961, 0.00552814, 0.00547612, 0.00535724, 0.00522092", \
            "0.00524158, 0.00542792, 0.00544165, 0.00543392, 0.00538743, 0.00528477, 0.00512686", \
            "0.00522179, 0.00537719, 0.0053967, 0.00539756, 0.00535478, 0.00527591, 0.00511479", \
            "0.00541557, 0.00551763, 0.00552318, 0.00551516, 0.00549362, 0.00543533, 0.00528937", \
            "0.00608031, 0.00609151, 0.00611358, 0.00612078, 0.00606404, 0.00595076, 0.00584374", \
            "0.00774482, 0.00760767, 0.00761793, 0.00761888, 0.00762403, 0.00752276, 0.00731972" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113155, 0.0115477, 0.0115738, 0.0115781, 0.0115789, 0.0115917, 0.0115917", \
            "0.010832, 0.0110823, 0.0111026, 0.0111186, 0.0111289, 0.0111334, 0.0111366", \
            "0.0107267, 0.0109781, 0.0110115, 0.0110339, 0.0110472, 0.0110579, 0.0110636", \
            "0.0107206, 0.0109458, 0.010989, 0.0110201, 0.0110426, 0.0110579, 0.0110678", \
            "0.0109167, 0.0110846, 0.0111346, 0.0111717, 0.0112039, 0.0112268, 0.0112424", \
            "0.0115526, 0.0116204, 0.0116727, 0.0117141, 0.011751, 0.0117807, 0.0118037", \
            "0.0131, 0.0130159, 0.0130483, 0.0130905, 0.0131238, 0.0131563, 0.0131828" \
          );
        }
      }
    }
  }
}

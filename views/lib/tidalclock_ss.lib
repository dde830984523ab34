/* written by tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1 */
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
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.0186, 0.3294, 2.5074");
  }
  lu_table_template (pulse_width) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (tidal_dlhq_ll_1) {
    area : 29.0304;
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
      capacitance : 0.00259642;
      rise_capacitance : 0.0026023;
      fall_capacitance : 0.00259055;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.29, -0.3915, -1.21365", \
            "-0.168394, -0.280657, -1.12263", \
            "0.381606, 0.267124, -0.641098" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.09, 0.04, 0.105", \
            "0.19, 0.13, 0.075", \
            "0.47, 0.376, -0.1504" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.38, 0.494, 1.3338", \
            "0.259091, 0.37013, 1.23377", \
            "-0.194318, -0.086818, 0.853182" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.021875, 0.090625, 0.610625", \
            "-0.0975316, -0.0175316, 0.534297", \
            "-0.247532, -0.154707, 0.385293" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00244523, -0.00224679, -0.00222584, -0.0022163, -0.00221464, -0.00221639, -0.00221947");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00254367, 0.00240757, 0.00239173, 0.00238507, 0.00238247, 0.00238619, 0.00238994");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.00250428;
      rise_capacitance : 0.00250585;
      fall_capacitance : 0.00250271;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.171, 2.64312");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00353823, 0.00354278, 0.00347948, 0.00338728, 0.00330829, 0.0032789, 0.00337801");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00536496, 0.0051563, 0.00507307, 0.00500456, 0.00496793, 0.00498139, 0.00511657");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00299277, 0.00299641, 0.00293565, 0.00284886, 0.00277147, 0.00274406, 0.0028422");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00516762, 0.00490017, 0.00481678, 0.00475119, 0.00471522, 0.00473129, 0.00487272");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1411;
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
            "0.254124, 0.571489, 0.771002, 1.09264, 1.63049, 2.52584, 4.01597", \
            "0.280722, 0.598123, 0.797655, 1.11923, 1.65721, 2.55258, 4.04325", \
            "0.308898, 0.626214, 0.825758, 1.14743, 1.6854, 2.58077, 4.07137", \
            "0.366883, 0.683954, 0.883525, 1.20524, 1.74322, 2.6384, 4.12801", \
            "0.477476, 0.796453, 0.995947, 1.31765, 1.85585, 2.75142, 4.24286", \
            "0.652659, 0.984006, 1.18354, 1.50553, 2.04301, 2.93861, 4.43033", \
            "0.915691, 1.27441, 1.47555, 1.79762, 2.33464, 3.22905, 4.71957" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0634579, 0.451569, 0.721494, 1.1687, 1.92415, 3.19084, 5.30664", \
            "0.063298, 0.451259, 0.721667, 1.16852, 1.92229, 3.18841, 5.29707", \
            "0.0633316, 0.451581, 0.721429, 1.16871, 1.92431, 3.19231, 5.30594", \
            "0.0634754, 0.451583, 0.720859, 1.16868, 1.92441, 3.19242, 5.30682", \
            "0.0683538, 0.451759, 0.721598, 1.16856, 1.92281, 3.19275, 5.30525", \
            "0.0822358, 0.455621, 0.72306, 1.16921, 1.92434, 3.19223, 5.30397", \
            "0.106872, 0.467586, 0.730528, 1.17066, 1.92549, 3.18665, 5.30167" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.307615, 0.582041, 0.707599, 0.896694, 1.20388, 1.71078, 2.54664", \
            "0.339283, 0.613793, 0.739379, 0.928528, 1.23602, 1.74351, 2.5808", \
            "0.363666, 0.638193, 0.763815, 0.952982, 1.26051, 1.76896, 2.607", \
            "0.404849, 0.679228, 0.804863, 0.99411, 1.30227, 1.81119, 2.65119", \
            "0.471078, 0.752068, 0.877819, 1.06726, 1.37551, 1.88619, 2.72802", \
            "0.556974, 0.863753, 0.993651, 1.18548, 1.49465, 2.00555, 2.8514", \
            "0.6606, 1.00872, 1.14493, 1.34088, 1.65311, 2.16741, 3.01758" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0746512, 0.312497, 0.442182, 0.667834, 1.07163, 1.76309, 2.92281", \
            "0.0744878, 0.312531, 0.441961, 0.667953, 1.07188, 1.76312, 2.92252", \
            "0.0745891, 0.312489, 0.441934, 0.667284, 1.07176, 1.7631, 2.92259", \
            "0.0747068, 0.312281, 0.442129, 0.667202, 1.07182, 1.7617, 2.92142", \
            "0.0821742, 0.314049, 0.442733, 0.667978, 1.07181, 1.76313, 2.9226", \
            "0.0968711, 0.332497, 0.456119, 0.675986, 1.07544, 1.76382, 2.92269", \
            "0.123038, 0.361549, 0.479796, 0.692811, 1.08669, 1.77093, 2.92547" \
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
            "0.404057, 0.720449, 0.919939, 1.2416, 1.77925, 2.67446, 4.1623", \
            "0.441833, 0.75827, 0.957762, 1.27954, 1.81718, 2.71076, 4.20017", \
            "0.479337, 0.795842, 0.995349, 1.3169, 1.85487, 2.74835, 4.24083", \
            "0.551874, 0.868422, 1.06798, 1.38957, 1.92748, 2.8207, 4.3105", \
            "0.667555, 0.984198, 1.18382, 1.50568, 2.04343, 2.93668, 4.42688", \
            "0.832175, 1.14893, 1.34856, 1.67053, 2.20739, 3.10169, 4.59462", \
            "1.0517, 1.36849, 1.56818, 1.89014, 2.42729, 3.32141, 4.81302" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0633552, 0.451592, 0.721122, 1.16831, 1.92212, 3.18776, 5.30467", \
            "0.0633096, 0.451573, 0.72164, 1.16854, 1.92269, 3.19198, 5.30456", \
            "0.0632867, 0.451352, 0.720861, 1.16633, 1.92479, 3.19194, 5.30537", \
            "0.0633833, 0.451588, 0.720626, 1.16757, 1.92207, 3.1911, 5.30438", \
            "0.063266, 0.451479, 0.720182, 1.16851, 1.9219, 3.19085, 5.30491", \
            "0.0634522, 0.451472, 0.721164, 1.16814, 1.92293, 3.19071, 5.2962", \
            "0.0633309, 0.451554, 0.721434, 1.16707, 1.92072, 3.19047, 5.2982" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.345254, 0.619949, 0.745585, 0.934584, 1.24256, 1.75651, 2.6106", \
            "0.382892, 0.65765, 0.783304, 0.97236, 1.28079, 1.79357, 2.64858", \
            "0.42029, 0.695021, 0.820694, 1.00969, 1.31785, 1.83182, 2.68602", \
            "0.490723, 0.765426, 0.891111, 1.08011, 1.38869, 1.9023, 2.75655", \
            "0.603454, 0.878211, 1.00388, 1.1929, 1.50153, 2.01518, 2.86938", \
            "0.765131, 1.04073, 1.16649, 1.35572, 1.66427, 2.1778, 3.03079", \
            "0.985342, 1.26352, 1.38914, 1.57831, 1.88699, 2.39823, 3.25208" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0747308, 0.312995, 0.442519, 0.668195, 1.07149, 1.76299, 2.92265", \
            "0.0748347, 0.312987, 0.442679, 0.668201, 1.07189, 1.76125, 2.9226", \
            "0.0747176, 0.312965, 0.442685, 0.66796, 1.07158, 1.76332, 2.92242", \
            "0.074771, 0.31295, 0.442715, 0.667973, 1.07174, 1.76315, 2.92247", \
            "0.0750891, 0.312817, 0.442296, 0.667854, 1.07175, 1.76312, 2.92375", \
            "0.0762886, 0.313255, 0.443093, 0.668332, 1.07196, 1.76284, 2.92175", \
            "0.0803392, 0.314015, 0.443177, 0.668403, 1.06992, 1.76084, 2.91887" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0033481, 0.00339154, 0.0034005, 0.00322533, 0.00163903, -0.00381843, -0.0166584", \
            "0.00341631, 0.00347106, 0.00348203, 0.00333307, 0.00178576, -0.00356275, -0.0162578", \
            "0.00337713, 0.0034257, 0.00343798, 0.00331359, 0.00183128, -0.0034697, -0.0161274", \
            "0.00332123, 0.00335886, 0.00336986, 0.00327619, 0.00190439, -0.00327241, -0.0157023", \
            "0.0032972, 0.00330383, 0.00332142, 0.00329105, 0.00210463, -0.00274888, -0.0149379", \
            "0.0034073, 0.003381, 0.00338668, 0.00341073, 0.00263208, -0.00147428, -0.0128483", \
            "0.00386424, 0.003803, 0.00379636, 0.0037538, 0.003578, 0.000960644, -0.00830657" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00825316, 0.00853834, 0.00855011, 0.00857317, 0.00861917, 0.00869898, 0.0088087", \
            "0.00827416, 0.00838719, 0.0084025, 0.00842406, 0.00848141, 0.00860027, 0.00876082", \
            "0.00825347, 0.00836631, 0.00838214, 0.00840274, 0.0084696, 0.00861849, 0.00882486", \
            "0.00823167, 0.00833812, 0.00835603, 0.00837533, 0.00845374, 0.00864799, 0.00893451", \
            "0.00822323, 0.00830718, 0.00832465, 0.00834334, 0.00842545, 0.00867884, 0.00909312", \
            "0.00830513, 0.00834299, 0.00836108, 0.00837751, 0.00844105, 0.00871813, 0.00929916", \
            "0.0087144, 0.00867582, 0.00868893, 0.00870021, 0.00872065, 0.00891273, 0.00955522" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00825791, 0.00829189, 0.00831062, 0.00801712, 0.00613645, 0.000141229, -0.0131772", \
            "0.00825922, 0.00828956, 0.00830899, 0.00805119, 0.00617623, 0.000173064, -0.0130657", \
            "0.00819295, 0.00822964, 0.00825209, 0.00800008, 0.00614886, 0.000192756, -0.0131605", \
            "0.00810639, 0.00814309, 0.00817306, 0.007939, 0.00620483, 0.000304919, -0.0128034", \
            "0.00803976, 0.00806977, 0.00809783, 0.00796959, 0.00643621, 0.000887824, -0.011948", \
            "0.00802963, 0.00805921, 0.00808559, 0.00807642, 0.0070607, 0.00237361, -0.00963356", \
            "0.00815208, 0.008205, 0.00819396, 0.00817689, 0.00792095, 0.00515463, -0.00455047" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00854363, 0.00875701, 0.00867082, 0.00868094, 0.0086917, 0.00869749, 0.00870598", \
            "0.00853961, 0.00865723, 0.00866955, 0.00867965, 0.0086893, 0.00869857, 0.00870799", \
            "0.00846343, 0.00858048, 0.0085933, 0.0086033, 0.00861302, 0.0086223, 0.00863224", \
            "0.00835228, 0.00846704, 0.00847958, 0.00848998, 0.00850016, 0.00850968, 0.00851921", \
            "0.00824909, 0.00836001, 0.00837278, 0.00838373, 0.00839378, 0.00840298, 0.00841214", \
            "0.0082033, 0.00830439, 0.00831872, 0.00833055, 0.00834099, 0.00835119, 0.00835978", \
            "0.00830015, 0.00838148, 0.00839766, 0.00841071, 0.00842205, 0.00843259, 0.00844043" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}

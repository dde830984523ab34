/* written by tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1 */
library (tidalclock_tt) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  capacitive_load_unit (1,pf);
  operating_conditions (tidalclock_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tidalclock_tt;
  voltage_map (VDD, 1.2);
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
      capacitance : 0.00270908;
      rise_capacitance : 0.00272528;
      fall_capacitance : 0.00269288;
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
            "-0.15, -0.27, -0.891", \
            "-0.0629275, -0.180428, -0.8019", \
            "0.287072, 0.15789, -0.54211" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0725, 0.04, 0.11", \
            "0.1575, 0.0825, 0.0225", \
            "0.3875, 0.290625, -0.105352" \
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
            "0.2, 0.32, 0.96", \
            "0.1221, 0.2442, 0.888", \
            "-0.1429, -0.0204, 0.6996" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.02875, 0.06875, 0.44875", \
            "-0.0908047, -0.0133047, 0.370219", \
            "-0.240805, -0.138463, 0.251537" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0032004, -0.00293091, -0.00290375, -0.0028936, -0.00289329, -0.00289722, -0.00289895");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00328501, 0.00308324, 0.00308265, 0.00309624, 0.0030939, 0.00309541, 0.00309797");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.00258958;
      rise_capacitance : 0.00259137;
      fall_capacitance : 0.00258778;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.116, 2.43167");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00438193, 0.00431923, 0.00421849, 0.00412956, 0.00410062, 0.00424572, 0.00472958");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00672269, 0.00636872, 0.00627984, 0.00622635, 0.00625037, 0.00643955, 0.00694316");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00362661, 0.00358652, 0.00346671, 0.00338651, 0.00335431, 0.00349515, 0.00396991");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00638575, 0.00600954, 0.00593058, 0.00589054, 0.00592203, 0.00612353, 0.00663878");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2226;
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
            "0.152298, 0.350899, 0.475322, 0.677325, 1.01452, 1.57672, 2.51388", \
            "0.175786, 0.374323, 0.498773, 0.70081, 1.03864, 1.60019, 2.53771", \
            "0.200538, 0.398977, 0.523438, 0.725358, 1.06334, 1.62511, 2.56285", \
            "0.247868, 0.447104, 0.571536, 0.773502, 1.11151, 1.67357, 2.60904", \
            "0.321187, 0.526167, 0.650689, 0.852628, 1.19015, 1.75207, 2.68908", \
            "0.425368, 0.643428, 0.768402, 0.970576, 1.30784, 1.86958, 2.80625", \
            "0.569064, 0.812925, 0.939417, 1.1419, 1.47953, 2.04125, 2.97643" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390945, 0.284748, 0.456623, 0.740816, 1.22293, 2.02856, 3.37408", \
            "0.0390732, 0.284921, 0.456653, 0.740776, 1.22269, 2.02929, 3.37485", \
            "0.0391663, 0.284933, 0.456613, 0.740038, 1.22289, 2.02906, 3.37438", \
            "0.0415157, 0.284877, 0.456691, 0.740767, 1.22277, 2.02839, 3.37479", \
            "0.0483231, 0.286532, 0.456885, 0.740634, 1.22337, 2.02669, 3.37031", \
            "0.060672, 0.291863, 0.460376, 0.742156, 1.22324, 2.0288, 3.36972", \
            "0.0795092, 0.304276, 0.46759, 0.746356, 1.22209, 2.02742, 3.3715" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.200241, 0.370721, 0.446161, 0.558911, 0.741527, 1.04366, 1.54752", \
            "0.227963, 0.398482, 0.473947, 0.586731, 0.769321, 1.07234, 1.57602", \
            "0.248171, 0.418621, 0.494115, 0.606961, 0.78959, 1.09261, 1.59545", \
            "0.282401, 0.454166, 0.529665, 0.642536, 0.8252, 1.12794, 1.63123", \
            "0.329692, 0.514068, 0.591059, 0.704586, 0.887366, 1.19029, 1.69449", \
            "0.397396, 0.600768, 0.680883, 0.797041, 0.981968, 1.28527, 1.78919", \
            "0.493765, 0.728784, 0.813804, 0.933313, 1.11907, 1.42351, 1.92829" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0477091, 0.190271, 0.266449, 0.400045, 0.638812, 1.04898, 1.73791", \
            "0.0476444, 0.190331, 0.266464, 0.400031, 0.638586, 1.04809, 1.73636", \
            "0.0476588, 0.190253, 0.2663, 0.399958, 0.639055, 1.04804, 1.73798", \
            "0.0504409, 0.190464, 0.26631, 0.40021, 0.638743, 1.04885, 1.73738", \
            "0.0574348, 0.198174, 0.27153, 0.402436, 0.639814, 1.04808, 1.73638", \
            "0.0691474, 0.211693, 0.283044, 0.41215, 0.646114, 1.05238, 1.73766", \
            "0.0886561, 0.234376, 0.300659, 0.423158, 0.653348, 1.05753, 1.74159" \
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
            "0.240207, 0.438253, 0.562667, 0.76478, 1.10202, 1.66425, 2.59906", \
            "0.276547, 0.474643, 0.599059, 0.801055, 1.13854, 1.70097, 2.63731", \
            "0.31122, 0.509324, 0.633773, 0.835838, 1.17309, 1.73526, 2.67261", \
            "0.36688, 0.56503, 0.689498, 0.891589, 1.22882, 1.79026, 2.72864", \
            "0.445208, 0.643419, 0.76788, 0.969996, 1.30727, 1.87007, 2.80709", \
            "0.547234, 0.745531, 0.869925, 1.07179, 1.40939, 1.97176, 2.90731", \
            "0.663894, 0.862051, 0.986555, 1.18868, 1.52613, 2.08725, 3.02609" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0389791, 0.284878, 0.456606, 0.740768, 1.22237, 2.02874, 3.37482", \
            "0.0389871, 0.284698, 0.456658, 0.740655, 1.22266, 2.02846, 3.37181", \
            "0.0390466, 0.284651, 0.456375, 0.740829, 1.22235, 2.02505, 3.36572", \
            "0.0390898, 0.284887, 0.456414, 0.741197, 1.22221, 2.02819, 3.37145", \
            "0.0390204, 0.284768, 0.456621, 0.740739, 1.22201, 2.02789, 3.36625", \
            "0.0389923, 0.284536, 0.45531, 0.740381, 1.22227, 2.02919, 3.36759", \
            "0.0388368, 0.284889, 0.456534, 0.740684, 1.21974, 2.02721, 3.37146" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.219288, 0.389998, 0.465482, 0.578185, 0.760584, 1.06344, 1.56562", \
            "0.255415, 0.426101, 0.501594, 0.614309, 0.796813, 1.09937, 1.60317", \
            "0.289118, 0.459781, 0.535286, 0.648022, 0.830523, 1.13314, 1.63692", \
            "0.343833, 0.514474, 0.589993, 0.702749, 0.885111, 1.1881, 1.69141", \
            "0.421969, 0.593051, 0.668633, 0.781417, 0.963907, 1.2661, 1.76937", \
            "0.527017, 0.698694, 0.774228, 0.887064, 1.06937, 1.37157, 1.87533", \
            "0.653831, 0.829009, 0.904659, 1.01757, 1.19999, 1.50284, 2.00657" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0477871, 0.190482, 0.266793, 0.400171, 0.638569, 1.04783, 1.73786", \
            "0.0478684, 0.190519, 0.26681, 0.400184, 0.638776, 1.04884, 1.73719", \
            "0.0478654, 0.19054, 0.266738, 0.400165, 0.638782, 1.04881, 1.73595", \
            "0.0478019, 0.1905, 0.266763, 0.400024, 0.638914, 1.04778, 1.73778", \
            "0.0483123, 0.190774, 0.26688, 0.400215, 0.639138, 1.04898, 1.73759", \
            "0.0498392, 0.190894, 0.266699, 0.399632, 0.637879, 1.04904, 1.73793", \
            "0.0544893, 0.192156, 0.267754, 0.40053, 0.638909, 1.04854, 1.73543" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00395897, 0.00399847, 0.00395958, 0.00390759, 0.00378912, 0.00354679, 0.00296903", \
            "0.00403856, 0.00407312, 0.00403573, 0.00397841, 0.00390016, 0.00368199, 0.00299453", \
            "0.0039924, 0.00401368, 0.00398062, 0.00393763, 0.00383969, 0.00368188, 0.00301901", \
            "0.00397612, 0.00396222, 0.00393214, 0.00388597, 0.00377134, 0.00362609, 0.00305358", \
            "0.00413037, 0.00406768, 0.00403258, 0.00397829, 0.00388581, 0.00370257, 0.00315779", \
            "0.00471737, 0.00460678, 0.00454215, 0.00439935, 0.00431286, 0.00416373, 0.00376278", \
            "0.00621575, 0.00594142, 0.00593023, 0.00589398, 0.00566203, 0.00530527, 0.00514627" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107147, 0.010826, 0.0108449, 0.0108595, 0.0108745, 0.0108885, 0.0109007", \
            "0.0105303, 0.0106389, 0.0106593, 0.0106747, 0.0106873, 0.0107026, 0.0107176", \
            "0.0104763, 0.0106029, 0.0106242, 0.0106412, 0.0106531, 0.0106677, 0.0106857", \
            "0.0104868, 0.010566, 0.0105866, 0.0106043, 0.0106189, 0.0106333, 0.0106537", \
            "0.0105846, 0.0106095, 0.0106297, 0.0106485, 0.0106613, 0.0106735, 0.0106939", \
            "0.0110954, 0.0110172, 0.0110319, 0.0110472, 0.0110603, 0.0110669, 0.0110813", \
            "0.0126033, 0.0123537, 0.0123523, 0.0123572, 0.012367, 0.0123698, 0.0123703" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101302, 0.0101322, 0.0100829, 0.0100777, 0.00992343, 0.00978733, 0.00908963", \
            "0.010061, 0.0100744, 0.0100354, 0.00998693, 0.00984137, 0.00963392, 0.00888607", \
            "0.00996582, 0.00997973, 0.0099541, 0.00990023, 0.00977229, 0.00958867, 0.00893353", \
            "0.00988847, 0.00989458, 0.0098758, 0.00980265, 0.00969957, 0.00945492, 0.00880622", \
            "0.00987929, 0.00989545, 0.009857, 0.00980445, 0.00969427, 0.00952094, 0.00896548", \
            "0.0100443, 0.0101044, 0.00999209, 0.00990792, 0.00981609, 0.0097787, 0.00920776", \
            "0.0105505, 0.0105635, 0.0105636, 0.010542, 0.0102858, 0.010052, 0.00990185" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107308, 0.0107254, 0.0107423, 0.0107509, 0.010758, 0.0107665, 0.0107761", \
            "0.0105251, 0.0106432, 0.0106545, 0.0106676, 0.0106757, 0.0106843, 0.0106943", \
            "0.0104016, 0.0105162, 0.0105302, 0.0105416, 0.0105507, 0.0105599, 0.0105692", \
            "0.0102856, 0.0103957, 0.0104104, 0.0104216, 0.0104314, 0.0104409, 0.0104496", \
            "0.0102429, 0.0103424, 0.0103584, 0.0103705, 0.0103814, 0.0103908, 0.0103991", \
            "0.0103933, 0.0104696, 0.0104868, 0.0105004, 0.0105132, 0.0105225, 0.0105297", \
            "0.0109488, 0.0109775, 0.0109945, 0.011011, 0.0110233, 0.0110318, 0.0110406" \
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

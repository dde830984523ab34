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
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_width) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (tidal_dlhq_ll_1) {
    area : 29.0304;
    cell_leakage_power : 71.1833;
    leakage_power () {
      value : 84.49;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 64.92;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 109;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 66.47;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 42.67;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 59.55;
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
      capacitance : 0.00270834;
      rise_capacitance : 0.00270378;
      fall_capacitance : 0.0027129;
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
            "-0.15, -0.35, -0.595, -0.8925", \
            "-0.0192184, -0.219639, -0.488086, -0.780937", \
            "0.120782, -0.0917184, -0.371718, -0.669093", \
            "0.28624, 0.0662402, -0.220801, -0.535274" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.075, 0.04375, 0.06625, 0.11125", \
            "0.194375, 0.069375, 0.026875, -0.018125", \
            "0.294375, 0.136148, -0.00385156, -0.103852", \
            "0.397895, 0.241148, 0.0811484, -0.0963516" \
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
            "0.2, 0.4, 0.66, 0.957", \
            "0.0845016, 0.293919, 0.559845, 0.8613", \
            "-0.0248734, 0.190127, 0.490127, 0.784203", \
            "-0.144642, 0.0703577, 0.38818, 0.705782" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.02875, 0.11625, 0.26625, 0.439312", \
            "-0.109915, 0.0150852, 0.15321, 0.340467", \
            "-0.169915, -0.0205398, 0.11946, 0.28946", \
            "-0.234839, -0.0848387, 0.0676613, 0.246041" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00286599, -0.00286786, -0.00286977, -0.00287473, -0.00289299, -0.00289064, -0.00289861");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00314501, 0.00314231, 0.00314026, 0.00314091, 0.0031429, 0.00314314, 0.00314823");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.00259896;
      rise_capacitance : 0.00260099;
      fall_capacitance : 0.00259692;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.116, 4.179");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00440176, 0.00431925, 0.00421844, 0.00412946, 0.00410066, 0.00424541, 0.00473027");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00667814, 0.00636913, 0.0062804, 0.00622945, 0.00625093, 0.00643988, 0.00694238");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00362525, 0.00356384, 0.00346695, 0.00337938, 0.00335433, 0.00349495, 0.00396872");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00633845, 0.0060191, 0.00593609, 0.00589107, 0.00592244, 0.00612377, 0.00663956");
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
            "0.152313, 0.350896, 0.475297, 0.677156, 1.01463, 1.57642, 2.51421", \
            "0.175782, 0.37432, 0.498749, 0.700844, 1.0382, 1.60019, 2.53771", \
            "0.200529, 0.398976, 0.523452, 0.725477, 1.06291, 1.62511, 2.56285", \
            "0.247847, 0.447101, 0.571521, 0.773668, 1.11106, 1.67357, 2.60807", \
            "0.321188, 0.526213, 0.650661, 0.852804, 1.19045, 1.7524, 2.68758", \
            "0.425276, 0.643424, 0.768407, 0.970568, 1.30784, 1.8696, 2.80626", \
            "0.569041, 0.812968, 0.93943, 1.1419, 1.47953, 2.04099, 2.97643" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390956, 0.284756, 0.456637, 0.740678, 1.2229, 2.02561, 3.3712", \
            "0.0390953, 0.284901, 0.456661, 0.741067, 1.22288, 2.02399, 3.37483", \
            "0.0391052, 0.284931, 0.456653, 0.740696, 1.22167, 2.02902, 3.37112", \
            "0.0415168, 0.285001, 0.456687, 0.740902, 1.22255, 2.02653, 3.37479", \
            "0.0483769, 0.286497, 0.456973, 0.740741, 1.22273, 2.02669, 3.37425", \
            "0.0606385, 0.291895, 0.460034, 0.741368, 1.22284, 2.02889, 3.36972", \
            "0.0792828, 0.304268, 0.46759, 0.746208, 1.22209, 2.02707, 3.3711" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.200251, 0.370858, 0.446332, 0.559115, 0.741745, 1.04448, 1.54726", \
            "0.227967, 0.398661, 0.474182, 0.587004, 0.769703, 1.07252, 1.57535", \
            "0.248193, 0.418842, 0.494383, 0.607266, 0.789975, 1.09262, 1.596", \
            "0.282419, 0.454387, 0.529949, 0.642889, 0.825597, 1.12864, 1.63179", \
            "0.329727, 0.514254, 0.59132, 0.704911, 0.887634, 1.19068, 1.6938", \
            "0.397404, 0.600847, 0.681046, 0.7973, 0.982167, 1.2854, 1.78942", \
            "0.493785, 0.728821, 0.813918, 0.933373, 1.11928, 1.42325, 1.92898" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047711, 0.190277, 0.266529, 0.4, 0.638808, 1.04878, 1.73796", \
            "0.0476159, 0.190314, 0.266464, 0.400017, 0.638801, 1.04877, 1.73796", \
            "0.0476704, 0.190257, 0.266469, 0.399906, 0.638724, 1.04888, 1.73798", \
            "0.0504548, 0.190456, 0.266498, 0.400279, 0.638712, 1.04775, 1.738", \
            "0.0574394, 0.198172, 0.271502, 0.402518, 0.639384, 1.04831, 1.73826", \
            "0.0691627, 0.211794, 0.283084, 0.411792, 0.645463, 1.0522, 1.73728", \
            "0.0887466, 0.234415, 0.300726, 0.423556, 0.653621, 1.05785, 1.74198" \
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
            "0.240185, 0.438184, 0.562567, 0.764644, 1.10188, 1.66447, 2.60165", \
            "0.276547, 0.474553, 0.598987, 0.801034, 1.13826, 1.70027, 2.63629", \
            "0.311206, 0.509245, 0.633646, 0.835749, 1.17286, 1.73519, 2.67072", \
            "0.366885, 0.565003, 0.689433, 0.891535, 1.22894, 1.79049, 2.72648", \
            "0.445219, 0.643394, 0.767912, 0.970057, 1.3077, 1.87008, 2.80738", \
            "0.547258, 0.745508, 0.870047, 1.07184, 1.40968, 1.97087, 2.90851", \
            "0.663874, 0.862076, 0.986502, 1.1885, 1.52655, 2.08727, 3.0247" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390158, 0.28454, 0.45665, 0.740873, 1.22102, 2.02794, 3.36981", \
            "0.0390041, 0.284801, 0.456439, 0.741195, 1.22103, 2.02417, 3.37453", \
            "0.0389967, 0.284786, 0.456552, 0.739863, 1.22112, 2.02564, 3.37437", \
            "0.0390796, 0.284884, 0.45666, 0.739811, 1.22092, 2.02995, 3.3745", \
            "0.0390201, 0.284737, 0.456616, 0.741204, 1.22239, 2.02798, 3.37122", \
            "0.0390152, 0.284657, 0.455281, 0.739449, 1.22142, 2.0301, 3.36391", \
            "0.038841, 0.284773, 0.45664, 0.739173, 1.22008, 2.02658, 3.36787" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.219297, 0.390042, 0.465538, 0.578265, 0.76071, 1.06278, 1.56626", \
            "0.255418, 0.426169, 0.501684, 0.614395, 0.79692, 1.09966, 1.60251", \
            "0.289108, 0.459862, 0.535382, 0.648113, 0.830649, 1.13276, 1.63628", \
            "0.343871, 0.514564, 0.590085, 0.702863, 0.88539, 1.18806, 1.69183", \
            "0.421968, 0.593151, 0.668734, 0.781578, 0.964093, 1.26645, 1.77017", \
            "0.527015, 0.698724, 0.774322, 0.887087, 1.06952, 1.37248, 1.87565", \
            "0.653872, 0.829091, 0.904671, 1.01753, 1.19995, 1.50298, 2.00624" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0477896, 0.190506, 0.266624, 0.400108, 0.638781, 1.04898, 1.73795", \
            "0.0478641, 0.190495, 0.26665, 0.400207, 0.63878, 1.04848, 1.7375", \
            "0.0478431, 0.190484, 0.266646, 0.400214, 0.638801, 1.04898, 1.73753", \
            "0.0479235, 0.190468, 0.266999, 0.400152, 0.638741, 1.04943, 1.73721", \
            "0.0483097, 0.190662, 0.266939, 0.400189, 0.639074, 1.04895, 1.73765", \
            "0.0498167, 0.1908, 0.267006, 0.399819, 0.638222, 1.04862, 1.73811", \
            "0.054657, 0.192164, 0.267577, 0.400583, 0.638602, 1.04848, 1.73454" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00395992, 0.00400786, 0.00395552, 0.00390722, 0.00372664, 0.00345097, 0.00295125", \
            "0.00407385, 0.00407765, 0.00404393, 0.00395371, 0.00381891, 0.00352994, 0.00299904", \
            "0.0039937, 0.00401767, 0.0039892, 0.00391314, 0.00377737, 0.00347901, 0.0029954", \
            "0.00397639, 0.00396641, 0.00393579, 0.00386136, 0.00367987, 0.00344319, 0.00298187", \
            "0.00413123, 0.00407459, 0.00404361, 0.00397494, 0.00380476, 0.00354777, 0.00304498", \
            "0.00471745, 0.00460748, 0.00455162, 0.00440277, 0.00427006, 0.00400235, 0.00354134", \
            "0.00621598, 0.00594775, 0.0059397, 0.00589838, 0.00564911, 0.00512881, 0.00478347" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107026, 0.0108342, 0.0108526, 0.0108723, 0.0108893, 0.0108913, 0.0109044", \
            "0.0105311, 0.0106489, 0.0106694, 0.0106871, 0.0107043, 0.0107194, 0.0107307", \
            "0.0104996, 0.0106127, 0.0106124, 0.0106519, 0.0106699, 0.0106863, 0.0106997", \
            "0.0104878, 0.010573, 0.010596, 0.0106171, 0.0106359, 0.0106539, 0.0106687", \
            "0.0105857, 0.010615, 0.0106373, 0.0106584, 0.0106775, 0.0106945, 0.0107092", \
            "0.011096, 0.0110204, 0.011036, 0.0110519, 0.0110695, 0.0110841, 0.0110952", \
            "0.0126026, 0.0123565, 0.0123532, 0.0123601, 0.0123706, 0.0123824, 0.0123925" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101315, 0.010146, 0.0101072, 0.0100601, 0.00989669, 0.00959536, 0.00915006", \
            "0.0100612, 0.0100784, 0.0100539, 0.00996708, 0.00982685, 0.00954099, 0.00902776", \
            "0.0099673, 0.00998416, 0.00993131, 0.00990035, 0.00972941, 0.00944716, 0.00903583", \
            "0.00988911, 0.00990015, 0.00986787, 0.00982185, 0.00966542, 0.00938212, 0.00894923", \
            "0.00988002, 0.00990075, 0.00986531, 0.00978551, 0.00964808, 0.0093395, 0.00883484", \
            "0.0100433, 0.0101118, 0.0100249, 0.00992833, 0.00979717, 0.00949824, 0.00902877", \
            "0.0105505, 0.0105758, 0.0105617, 0.0105479, 0.0102783, 0.00990066, 0.00948103" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106181, 0.0107315, 0.0107518, 0.0107604, 0.010776, 0.0107798, 0.010792", \
            "0.0105253, 0.0106467, 0.0106615, 0.010673, 0.0106844, 0.0106944, 0.0107051", \
            "0.0104018, 0.0105198, 0.0105361, 0.0105482, 0.0105599, 0.0105695, 0.0105794", \
            "0.0102859, 0.0103993, 0.0104221, 0.0104286, 0.0104468, 0.0104501, 0.0104601", \
            "0.010243, 0.0103458, 0.0103631, 0.0103767, 0.0103884, 0.0103987, 0.0104079", \
            "0.0103954, 0.0104716, 0.0104903, 0.0105042, 0.0105179, 0.0105286, 0.010537", \
            "0.0109495, 0.0109786, 0.0109982, 0.0110144, 0.0110275, 0.0110368, 0.0110452" \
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

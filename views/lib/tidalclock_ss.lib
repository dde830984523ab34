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
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_width) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (tidal_dlhq_ll_1) {
    area : 29.0304;
    cell_leakage_power : 332.317;
    leakage_power () {
      value : 315.6;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 347.2;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 277.7;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 326.3;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 309.1;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 418;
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
      capacitance : 0.00259566;
      rise_capacitance : 0.0026024;
      fall_capacitance : 0.00258891;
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
            "-0.29, -0.4785, -0.81345, -1.22018", \
            "-0.111103, -0.296274, -0.640592, -1.06765", \
            "0.103897, -0.0961027, -0.436103, -0.872205", \
            "0.386104, 0.176104, -0.173896, -0.632349" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0925, 0.0225, 0.045, 0.1", \
            "0.23375, 0.11375, 0.06375, 0.03875", \
            "0.362313, 0.20833, 0.020833, -0.066667", \
            "0.474041, 0.305833, 0.085833, -0.151667" \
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
            "0.38, 0.57, 0.912, 1.3224", \
            "0.214787, 0.409117, 0.74385, 1.19016", \
            "0.0308756, 0.230876, 0.600277, 1.02047", \
            "-0.198668, 0.00133189, 0.37885, 0.841888" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.021875, 0.158125, 0.368125, 0.625813", \
            "-0.125601, 0.0143986, 0.230377, 0.485005", \
            "-0.195601, -0.0381014, 0.161899, 0.421899", \
            "-0.252356, -0.0823556, 0.137644, 0.379709" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0021918, -0.00219521, -0.00219848, -0.00220163, -0.00221566, -0.00221688, -0.0022187");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00241331, 0.00241102, 0.00241057, 0.00240988, 0.00241015, 0.00241425, 0.00241393");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.00250021;
      rise_capacitance : 0.00250633;
      fall_capacitance : 0.00249409;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.171, 4.179");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00354501, 0.0035411, 0.00347868, 0.00338728, 0.00330805, 0.00327878, 0.00337796");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00536805, 0.00515091, 0.00507083, 0.00500652, 0.00496983, 0.0049829, 0.00511646");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0029895, 0.00299638, 0.00293541, 0.00284896, 0.0027716, 0.00274482, 0.00284158");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00516587, 0.00490074, 0.00481299, 0.00475177, 0.00471567, 0.0047317, 0.00487285");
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
            "0.25413, 0.571486, 0.771012, 1.09263, 1.63065, 2.52584, 4.01689", \
            "0.280731, 0.598118, 0.797655, 1.11926, 1.65717, 2.55258, 4.0436", \
            "0.308898, 0.62622, 0.825768, 1.14743, 1.68528, 2.58077, 4.07063", \
            "0.366913, 0.683958, 0.88352, 1.20528, 1.7433, 2.6384, 4.12903", \
            "0.477445, 0.796451, 0.995929, 1.31766, 1.85582, 2.75142, 4.24286", \
            "0.65263, 0.984011, 1.18363, 1.50554, 2.04301, 2.93861, 4.43033", \
            "0.915704, 1.27439, 1.47555, 1.79762, 2.33464, 3.22905, 4.72089" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0634591, 0.451621, 0.721551, 1.1687, 1.9228, 3.18898, 5.30556", \
            "0.0634135, 0.451567, 0.721508, 1.16884, 1.92358, 3.19148, 5.30542", \
            "0.0633274, 0.451597, 0.721332, 1.16874, 1.92445, 3.1906, 5.30102", \
            "0.0635649, 0.451598, 0.721435, 1.16792, 1.92309, 3.19247, 5.3004", \
            "0.0682727, 0.451827, 0.721615, 1.16858, 1.92321, 3.19217, 5.30547", \
            "0.0823082, 0.455649, 0.72321, 1.16928, 1.92533, 3.19117, 5.30446", \
            "0.106778, 0.467557, 0.730727, 1.17082, 1.92138, 3.18665, 5.30337" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.307635, 0.582355, 0.707978, 0.897242, 1.20558, 1.71811, 2.57445", \
            "0.339341, 0.614137, 0.739806, 0.929126, 1.23752, 1.75103, 2.60522", \
            "0.363698, 0.638594, 0.764339, 0.953739, 1.2624, 1.77496, 2.63047", \
            "0.404884, 0.679704, 0.805471, 0.994914, 1.30388, 1.81695, 2.67048", \
            "0.471078, 0.75253, 0.87848, 1.06793, 1.37688, 1.88948, 2.7439", \
            "0.557017, 0.864161, 0.994236, 1.18617, 1.49553, 2.0093, 2.86416", \
            "0.660607, 1.0089, 1.14521, 1.34122, 1.65367, 2.16832, 3.0222" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0746587, 0.312542, 0.44226, 0.667976, 1.07167, 1.76101, 2.92114", \
            "0.074692, 0.312508, 0.442355, 0.668145, 1.07168, 1.76272, 2.92274", \
            "0.0746043, 0.31249, 0.442319, 0.668029, 1.07173, 1.761, 2.92279", \
            "0.0746192, 0.312361, 0.44174, 0.66806, 1.0718, 1.76205, 2.9224", \
            "0.0822318, 0.314004, 0.442436, 0.66761, 1.07186, 1.76101, 2.92205", \
            "0.096843, 0.332115, 0.456057, 0.676052, 1.07509, 1.76356, 2.92074", \
            "0.123007, 0.361402, 0.479561, 0.69301, 1.08613, 1.76961, 2.92583" \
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
            "0.404026, 0.720234, 0.919628, 1.24135, 1.77884, 2.67284, 4.1622", \
            "0.441826, 0.758067, 0.957516, 1.27921, 1.8168, 2.71143, 4.19989", \
            "0.479352, 0.795655, 0.995075, 1.3168, 1.85359, 2.74889, 4.24048", \
            "0.55187, 0.868302, 1.06773, 1.38952, 1.92705, 2.82022, 4.31069", \
            "0.667539, 0.98416, 1.1837, 1.50558, 2.04338, 2.9377, 4.42701", \
            "0.832176, 1.14895, 1.34854, 1.67054, 2.20803, 3.1032, 4.59339", \
            "1.05168, 1.36853, 1.56824, 1.89012, 2.42679, 3.32233, 4.81342" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0633569, 0.451384, 0.721648, 1.16839, 1.92256, 3.19181, 5.30545", \
            "0.0633079, 0.451597, 0.720853, 1.16754, 1.92214, 3.19282, 5.30487", \
            "0.0632893, 0.451531, 0.721646, 1.16852, 1.92437, 3.19267, 5.30531", \
            "0.063293, 0.451456, 0.721433, 1.16755, 1.92295, 3.19025, 5.30575", \
            "0.0632655, 0.451612, 0.721661, 1.16799, 1.92486, 3.19244, 5.30578", \
            "0.0634523, 0.451491, 0.721641, 1.16802, 1.92139, 3.19273, 5.30718", \
            "0.0633524, 0.451487, 0.721587, 1.16572, 1.924, 3.1922, 5.30193" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.345259, 0.620021, 0.745648, 0.934699, 1.24301, 1.7564, 2.60721", \
            "0.382938, 0.657762, 0.783454, 0.972551, 1.28095, 1.79401, 2.64768", \
            "0.420303, 0.695145, 0.820851, 1.00986, 1.31832, 1.83074, 2.6858", \
            "0.490731, 0.765578, 0.891267, 1.08042, 1.38884, 1.902, 2.75641", \
            "0.603466, 0.878362, 1.00406, 1.19317, 1.50159, 2.01532, 2.86629", \
            "0.765136, 1.04089, 1.16671, 1.35601, 1.66457, 2.1783, 3.03053", \
            "0.985335, 1.26355, 1.3894, 1.57859, 1.88697, 2.39867, 3.25379" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0747141, 0.312884, 0.442686, 0.6682, 1.07189, 1.76232, 2.92189", \
            "0.0749192, 0.312834, 0.442628, 0.668203, 1.07189, 1.76307, 2.92238", \
            "0.0747248, 0.312838, 0.442657, 0.66818, 1.07189, 1.76117, 2.92256", \
            "0.0747394, 0.313001, 0.442761, 0.668205, 1.07189, 1.76307, 2.92249", \
            "0.0750861, 0.312886, 0.442728, 0.668144, 1.07242, 1.76235, 2.92183", \
            "0.076289, 0.313233, 0.443102, 0.668622, 1.07196, 1.76305, 2.92122", \
            "0.0804347, 0.314107, 0.443123, 0.668398, 1.07067, 1.76291, 2.92135" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00334703, 0.00353513, 0.00338047, 0.00335491, 0.00324843, 0.00308551, 0.00288989", \
            "0.00341722, 0.00347294, 0.00345798, 0.00344055, 0.00334998, 0.00316392, 0.0029174", \
            "0.00337773, 0.00343055, 0.00341088, 0.00339986, 0.00329059, 0.0031812, 0.00293416", \
            "0.00332099, 0.00336338, 0.00335315, 0.00332396, 0.00319455, 0.00308749, 0.00291527", \
            "0.00329361, 0.00330951, 0.00329746, 0.00327918, 0.00320309, 0.00306726, 0.00272626", \
            "0.00340824, 0.00338787, 0.00337207, 0.00333589, 0.00329675, 0.0031839, 0.00286773", \
            "0.00386429, 0.00381102, 0.00379912, 0.00367198, 0.0035983, 0.00345576, 0.00323743" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00842056, 0.00854662, 0.00856513, 0.00858216, 0.00859688, 0.00861672, 0.00860656", \
            "0.00827289, 0.0083964, 0.00841681, 0.00843248, 0.00844824, 0.00846762, 0.00847815", \
            "0.00825418, 0.00837501, 0.00839582, 0.00841221, 0.00842907, 0.00844586, 0.00845892", \
            "0.00823374, 0.00834823, 0.00836797, 0.00838669, 0.008405, 0.0084223, 0.00843797", \
            "0.0082236, 0.00831543, 0.00833787, 0.00835792, 0.00837634, 0.00839378, 0.0084095", \
            "0.0083051, 0.00834946, 0.00837102, 0.00839192, 0.00840948, 0.00842488, 0.0084393", \
            "0.00871458, 0.00868092, 0.00869391, 0.00870971, 0.0087244, 0.00873608, 0.00874631" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00826411, 0.00829472, 0.0082724, 0.00824448, 0.00818224, 0.00805857, 0.0078192", \
            "0.00825992, 0.00829574, 0.00828488, 0.00825667, 0.00819113, 0.0080423, 0.00782437", \
            "0.00819351, 0.00822626, 0.00820965, 0.00817482, 0.00813168, 0.00798125, 0.00770717", \
            "0.00810773, 0.00814736, 0.0081193, 0.0081051, 0.00803294, 0.0079311, 0.00767425", \
            "0.00804047, 0.00807928, 0.00805743, 0.00802934, 0.00795476, 0.00784027, 0.00760905", \
            "0.00803031, 0.00806734, 0.00804873, 0.00802298, 0.00794199, 0.00781922, 0.00757935", \
            "0.00815282, 0.00821036, 0.00819388, 0.00806864, 0.00804182, 0.00792891, 0.00762511" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00864027, 0.0086738, 0.00868767, 0.00868886, 0.00869846, 0.00870777, 0.0087169", \
            "0.0085415, 0.00866543, 0.0086772, 0.00868795, 0.00869943, 0.00870934, 0.0087203", \
            "0.00846388, 0.00859667, 0.00860039, 0.00861192, 0.00862316, 0.00863363, 0.00864395", \
            "0.00835252, 0.00847296, 0.0084868, 0.00849884, 0.00850955, 0.00852057, 0.00853055", \
            "0.0082494, 0.00836518, 0.00837941, 0.00839211, 0.00840281, 0.00841312, 0.008424", \
            "0.00820511, 0.00830922, 0.00832443, 0.00833789, 0.00835098, 0.00836017, 0.00836993", \
            "0.00830058, 0.0083847, 0.00840259, 0.00841635, 0.00842857, 0.00843971, 0.00844887" \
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

/* written by tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1 */
/* written by tclsh tidal.tcl char -corner tt,ss tidal_icg_ll_2 */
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
    area : 34.4736;
    cell_leakage_power : 146.367;
    leakage_power () {
      value : 140.9;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 143.1;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 159.9;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 156.4;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 135.9;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 142;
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
      capacitance : 0.00233062;
      rise_capacitance : 0.00234675;
      fall_capacitance : 0.00231449;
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
            "0.195, 0.12, 0.1, 0.1", \
            "0.389813, 0.31185, 0.2835, 0.27", \
            "0.545737, 0.463877, 0.440683, 0.418649", \
            "0.769652, 0.669263, 0.637393, 0.607041" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11, -0.016875, -0.091875, -0.161875", \
            "0.271875, 0.131875, 0.046875, -0.028125", \
            "0.380625, 0.228375, 0.137025, 0.054525", \
            "0.466592, 0.311061, 0.214525, 0.124525" \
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
            "-0.175, -0.0875, -0.03375, 0.015", \
            "-0.3588, -0.276, -0.23, -0.18", \
            "-0.52026, -0.442221, -0.397999, -0.348249", \
            "-0.706458, -0.614311, -0.585058, -0.557198" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.09, 0.0375, 0.1175, 0.1975", \
            "-0.25, -0.11, -0.03, 0.05", \
            "-0.35, -0.21, -0.1155, -0.038", \
            "-0.43865, -0.283, -0.193, -0.108" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000721146, 0.000482584, 0.00040338, 0.000367464, 0.000428768, 0.000684834, 0.00133983");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00407461, 0.00392993, 0.00389212, 0.00389782, 0.00399279, 0.00426986, 0.00491472");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.00167941;
      rise_capacitance : 0.00168111;
      fall_capacitance : 0.00167771;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.141, 4.179");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00446981, 0.00437162, 0.00435486, 0.00442919, 0.00470254, 0.00541536, 0.00706671");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00578084, 0.00554204, 0.00551809, 0.00559139, 0.00586935, 0.00658066, 0.00821778");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00385998, 0.00376097, 0.00374269, 0.00381301, 0.00408622, 0.00479829, 0.00644261");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00661322, 0.00637346, 0.00634884, 0.00641929, 0.00669979, 0.00741068, 0.00904619");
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
            "0.301389, 0.389768, 0.441138, 0.5251, 0.665004, 0.898145, 1.28696", \
            "0.334897, 0.423282, 0.474677, 0.558581, 0.69865, 0.93163, 1.32041", \
            "0.370225, 0.45861, 0.509964, 0.593913, 0.733837, 0.967027, 1.35556", \
            "0.43157, 0.519975, 0.571289, 0.655259, 0.795286, 1.02829, 1.4171", \
            "0.522916, 0.611271, 0.662668, 0.74657, 0.886679, 1.11966, 1.50853", \
            "0.656461, 0.744894, 0.796232, 0.880212, 1.02009, 1.25319, 1.64216", \
            "0.854187, 0.942732, 0.994154, 1.07804, 1.21813, 1.45114, 1.84018" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309953, 0.126712, 0.197904, 0.318144, 0.521047, 0.859424, 1.42356", \
            "0.0309892, 0.126722, 0.197918, 0.318151, 0.521047, 0.859568, 1.42322", \
            "0.0309918, 0.126687, 0.19794, 0.318137, 0.521047, 0.859927, 1.42507", \
            "0.0309857, 0.126736, 0.197984, 0.31802, 0.521047, 0.859766, 1.42446", \
            "0.0310329, 0.12665, 0.198038, 0.318016, 0.520921, 0.859768, 1.42383", \
            "0.0311013, 0.126871, 0.197945, 0.317334, 0.52094, 0.859217, 1.42483", \
            "0.0313214, 0.126999, 0.197852, 0.318044, 0.521067, 0.85929, 1.42378" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.258111, 0.335928, 0.383472, 0.46169, 0.592128, 0.809947, 1.17194", \
            "0.289151, 0.366969, 0.414515, 0.492653, 0.623235, 0.840722, 1.20335", \
            "0.321432, 0.39923, 0.44675, 0.524899, 0.655636, 0.87286, 1.23557", \
            "0.374583, 0.452378, 0.499923, 0.578055, 0.708833, 0.926404, 1.28872", \
            "0.444199, 0.522091, 0.569694, 0.647831, 0.778555, 0.995756, 1.35788", \
            "0.529649, 0.607612, 0.6552, 0.733371, 0.864216, 1.08116, 1.44391", \
            "0.625805, 0.703887, 0.751474, 0.829752, 0.960422, 1.17803, 1.53977" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022999, 0.109063, 0.171995, 0.277672, 0.454751, 0.751583, 1.24494", \
            "0.0230001, 0.109068, 0.172005, 0.277627, 0.454922, 0.751159, 1.24506", \
            "0.0230003, 0.109039, 0.171963, 0.277289, 0.455292, 0.750945, 1.24516", \
            "0.0230217, 0.109038, 0.171997, 0.277403, 0.455225, 0.751565, 1.24521", \
            "0.0231052, 0.108962, 0.172023, 0.277358, 0.455424, 0.750678, 1.24373", \
            "0.0232218, 0.109129, 0.172037, 0.277607, 0.454537, 0.750808, 1.2439", \
            "0.0234696, 0.109191, 0.171969, 0.277524, 0.455102, 0.751249, 1.24283" \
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
            "0.242856, 0.331625, 0.38308, 0.46711, 0.607035, 0.840384, 1.22916", \
            "0.276725, 0.365477, 0.416932, 0.500754, 0.64101, 0.87423, 1.2629", \
            "0.305719, 0.394466, 0.445932, 0.529807, 0.669888, 0.903394, 1.292", \
            "0.350109, 0.438858, 0.490328, 0.574179, 0.714239, 0.947493, 1.33639", \
            "0.413618, 0.502371, 0.553762, 0.637682, 0.77791, 1.01131, 1.39993", \
            "0.500791, 0.589582, 0.641018, 0.724905, 0.865148, 1.09811, 1.48756", \
            "0.615304, 0.704308, 0.755701, 0.839845, 0.979909, 1.21313, 1.60242" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309911, 0.126886, 0.197946, 0.318153, 0.520375, 0.858412, 1.42562", \
            "0.0309939, 0.126889, 0.197946, 0.317767, 0.520144, 0.858409, 1.42539", \
            "0.0309797, 0.126692, 0.197945, 0.31786, 0.520404, 0.859175, 1.42318", \
            "0.0309833, 0.126631, 0.19795, 0.317801, 0.520632, 0.859581, 1.42419", \
            "0.0310381, 0.126895, 0.197579, 0.317417, 0.520007, 0.860122, 1.4224", \
            "0.0311945, 0.126946, 0.197635, 0.317439, 0.520279, 0.859793, 1.42355", \
            "0.0316735, 0.12682, 0.198035, 0.318008, 0.520883, 0.860012, 1.42561" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.244902, 0.322512, 0.369923, 0.447984, 0.578557, 0.7954, 1.15763", \
            "0.278863, 0.356472, 0.403902, 0.481958, 0.61237, 0.829589, 1.19121", \
            "0.308466, 0.386094, 0.433557, 0.511557, 0.642071, 0.859393, 1.22096", \
            "0.35266, 0.430288, 0.477774, 0.55573, 0.686268, 0.903765, 1.26582", \
            "0.414343, 0.491975, 0.539412, 0.617422, 0.747984, 0.965271, 1.32677", \
            "0.495071, 0.572727, 0.620193, 0.698267, 0.828891, 1.04584, 1.40766", \
            "0.595816, 0.673485, 0.72101, 0.798948, 0.929423, 1.14718, 1.50862" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230599, 0.108983, 0.172081, 0.277634, 0.45529, 0.750596, 1.24439", \
            "0.0230371, 0.108979, 0.172091, 0.277636, 0.454871, 0.75075, 1.24356", \
            "0.0230647, 0.109041, 0.171995, 0.277623, 0.455102, 0.751244, 1.24375", \
            "0.0230673, 0.108991, 0.171995, 0.277459, 0.454979, 0.751548, 1.24491", \
            "0.0230551, 0.108958, 0.172079, 0.277579, 0.454967, 0.750901, 1.24359", \
            "0.023066, 0.108983, 0.17209, 0.277633, 0.45458, 0.751021, 1.24343", \
            "0.0230986, 0.108991, 0.172005, 0.27758, 0.45497, 0.751501, 1.24294" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00981332, 0.0100321, 0.0100523, 0.0100444, 0.0099759, 0.00982896, 0.00961497", \
            "0.0097493, 0.00996976, 0.00999565, 0.0099835, 0.00990556, 0.00977066, 0.0095525", \
            "0.00968007, 0.00990259, 0.00992333, 0.00991538, 0.00984543, 0.00970456, 0.00948043", \
            "0.00964481, 0.00986761, 0.00988839, 0.00987458, 0.00981515, 0.00967738, 0.00946349", \
            "0.00969646, 0.00990819, 0.00993156, 0.00991501, 0.00984705, 0.00970401, 0.00943683", \
            "0.00994193, 0.0101673, 0.0101941, 0.0101614, 0.0100526, 0.00986834, 0.00968715", \
            "0.0105989, 0.0108021, 0.0108271, 0.0108227, 0.0107974, 0.0106778, 0.0102311" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140093, 0.014346, 0.0143989, 0.0144411, 0.0144704, 0.0144891, 0.0145119", \
            "0.0137576, 0.0140985, 0.0141474, 0.0141847, 0.014214, 0.0142383, 0.0142621", \
            "0.0137011, 0.0140413, 0.014091, 0.0141276, 0.0141565, 0.0141818, 0.0142052", \
            "0.0136784, 0.0140168, 0.0140662, 0.0141044, 0.0141336, 0.0141586, 0.0141818", \
            "0.0137424, 0.0140777, 0.0141276, 0.0141648, 0.0141952, 0.0142204, 0.014244", \
            "0.0139919, 0.0143203, 0.014372, 0.0144099, 0.0144392, 0.0144651, 0.0144895", \
            "0.014638, 0.0149551, 0.0150067, 0.0150461, 0.0150759, 0.0151011, 0.0151244" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0129581, 0.0131777, 0.0131978, 0.0131909, 0.0131122, 0.012967, 0.0127794", \
            "0.0128319, 0.0130507, 0.0130752, 0.0130588, 0.012974, 0.0128457, 0.0126461", \
            "0.0127895, 0.0130108, 0.0130312, 0.0130165, 0.0129451, 0.0127484, 0.0125945", \
            "0.0128277, 0.0130469, 0.0130682, 0.0130519, 0.0129832, 0.0128538, 0.0126399", \
            "0.0130762, 0.01328, 0.0132996, 0.0132915, 0.0132179, 0.0131019, 0.0128605", \
            "0.0137882, 0.013994, 0.0140348, 0.0140234, 0.0138999, 0.0137672, 0.0135812", \
            "0.0155188, 0.0156927, 0.0157154, 0.0157202, 0.0156897, 0.0155838, 0.0151869" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0136911, 0.0140177, 0.0140599, 0.014089, 0.0141091, 0.0141283, 0.0141445", \
            "0.0135894, 0.0139168, 0.0139598, 0.0139895, 0.0140095, 0.0140241, 0.0140359", \
            "0.013577, 0.0139045, 0.0139477, 0.0139774, 0.0140091, 0.0140138, 0.0140254", \
            "0.0136526, 0.0139812, 0.0140243, 0.0140539, 0.0140752, 0.0140917, 0.014103", \
            "0.0139355, 0.0142644, 0.014308, 0.0143385, 0.0143614, 0.0143759, 0.0143907", \
            "0.0146537, 0.0149824, 0.0150283, 0.0150545, 0.0150795, 0.015096, 0.015108", \
            "0.0163001, 0.0166233, 0.0166704, 0.0166979, 0.0167197, 0.0167376, 0.0167514" \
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
    cell_leakage_power : 150.1;
    leakage_power () {
      value : 159.1;
      when : "!CLK&!E&!GCLK";
    }
    leakage_power () {
      value : 169;
      when : "!CLK&E&!GCLK";
    }
    leakage_power () {
      value : 142.7;
      when : "CLK&!E&!GCLK";
    }
    leakage_power () {
      value : 146.7;
      when : "CLK&!E&GCLK";
    }
    leakage_power () {
      value : 146.9;
      when : "CLK&E&!GCLK";
    }
    leakage_power () {
      value : 136.2;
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
      capacitance : 0.00412184;
      rise_capacitance : 0.00409566;
      fall_capacitance : 0.00414801;
      max_transition : 2.5074;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.0635, 4.179");
        }
        fall_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.361, 4.179");
        }
      }
      internal_power () {
        when : "!E";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00256253, 0.00253742, 0.00247143, 0.00246909, 0.00264205, 0.00318979, 0.00449538");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0088339, 0.00848019, 0.00844171, 0.00845725, 0.00866198, 0.0091594, 0.0103019");
        }
      }
    }
    pin (E) {
      direction : "input";
      clock_gate_enable_pin : true;
      capacitance : 0.00128302;
      rise_capacitance : 0.0012924;
      fall_capacitance : 0.00127363;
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
            "0.18, 0.14, 0.16, 0.21", \
            "0.330372, 0.28728, 0.3024, 0.336", \
            "0.446002, 0.401402, 0.421472, 0.442546", \
            "0.578075, 0.525523, 0.525523, 0.553182" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.155, 0.0825, 0.035, -0.0096875", \
            "0.305906, 0.235312, 0.185312, 0.140313", \
            "0.443564, 0.36594, 0.320198, 0.272168", \
            "0.605955, 0.526918, 0.479016, 0.435469" \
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
            "-0.0525, -0.01625, -0.03125, -0.08625", \
            "-0.189531, -0.139531, -0.149531, -0.20625", \
            "-0.289531, -0.224387, -0.235606, -0.282727", \
            "-0.376275, -0.313562, -0.321602, -0.367545" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.11, 0.0075, 0.0575, 0.055", \
            "-0.2575, -0.1375, -0.0875, -0.075", \
            "-0.373375, -0.280031, -0.224025, -0.207223", \
            "-0.503572, -0.437888, -0.380772, -0.36264" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00530142, 0.00531013, 0.00527214, 0.00524555, 0.00529642, 0.00559313, 0.00647272");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00753609, 0.00742896, 0.00739828, 0.0073829, 0.00746241, 0.00780303, 0.0086988");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000626525, -0.000632536, -0.000633902, -0.000634533, -0.000637111, -0.000634286, -0.000630314");
        }
        fall_power (passive_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000734328, 0.000734087, 0.000734302, 0.00073398, 0.000734399, 0.000735386, 0.000735073");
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
            "0.0633883, 0.13824, 0.186578, 0.266141, 0.399423, 0.621209, 0.990727", \
            "0.0928165, 0.167537, 0.215866, 0.295639, 0.428805, 0.650801, 1.02061", \
            "0.116136, 0.19214, 0.240443, 0.320175, 0.453374, 0.675301, 1.04493", \
            "0.149131, 0.22791, 0.27653, 0.356176, 0.489261, 0.711279, 1.08072", \
            "0.19297, 0.277936, 0.326184, 0.405926, 0.539302, 0.760941, 1.13041", \
            "0.249491, 0.347672, 0.395893, 0.475153, 0.608127, 0.829849, 1.19916", \
            "0.320978, 0.442858, 0.493972, 0.573847, 0.707198, 0.929095, 1.29848" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208686, 0.116779, 0.186391, 0.301848, 0.495318, 0.81722, 1.35554", \
            "0.0214659, 0.116837, 0.186024, 0.301967, 0.495553, 0.817745, 1.35522", \
            "0.024906, 0.117283, 0.18613, 0.301872, 0.494407, 0.817837, 1.35373", \
            "0.0313876, 0.119143, 0.187851, 0.302223, 0.49448, 0.8175, 1.35601", \
            "0.0418622, 0.122558, 0.189411, 0.303453, 0.49597, 0.818389, 1.3561", \
            "0.0572685, 0.132001, 0.194225, 0.30632, 0.498591, 0.819374, 1.35469", \
            "0.0799563, 0.155535, 0.210792, 0.315927, 0.503763, 0.823996, 1.35686" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0575566, 0.124272, 0.167248, 0.238146, 0.356805, 0.554648, 0.884852", \
            "0.0899633, 0.156805, 0.199874, 0.270848, 0.389517, 0.587497, 0.917461", \
            "0.114789, 0.183323, 0.226337, 0.297283, 0.415992, 0.61392, 0.944054", \
            "0.149271, 0.221346, 0.264583, 0.335428, 0.453899, 0.651675, 0.981833", \
            "0.194577, 0.273364, 0.316505, 0.387364, 0.505912, 0.7034, 1.033", \
            "0.252401, 0.343895, 0.387699, 0.458296, 0.576493, 0.773706, 1.10315", \
            "0.324475, 0.437776, 0.485154, 0.557354, 0.676258, 0.873674, 1.20234" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176188, 0.0982662, 0.15598, 0.252544, 0.414229, 0.683884, 1.13385", \
            "0.0185058, 0.0982621, 0.155996, 0.252609, 0.414157, 0.684292, 1.13334", \
            "0.0221984, 0.098818, 0.156082, 0.252575, 0.414306, 0.684387, 1.13357", \
            "0.0286074, 0.101436, 0.15763, 0.252927, 0.413966, 0.684494, 1.1343", \
            "0.0388037, 0.106281, 0.160641, 0.254825, 0.415425, 0.684015, 1.1333", \
            "0.0539241, 0.117161, 0.167604, 0.258374, 0.417071, 0.685095, 1.13453", \
            "0.0767279, 0.141138, 0.186187, 0.271002, 0.424577, 0.68947, 1.13593" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00649933, 0.00710607, 0.00683304, 0.00674557, 0.00666477, 0.00647465, 0.00628413", \
            "0.00642104, 0.00659138, 0.00661718, 0.00660629, 0.00654471, 0.00640501, 0.0061785", \
            "0.00638133, 0.00654013, 0.00657064, 0.00659853, 0.00650746, 0.00638097, 0.00610047", \
            "0.00656276, 0.00667863, 0.00670522, 0.00670663, 0.00666576, 0.00653569, 0.00634161", \
            "0.00732631, 0.00735158, 0.00737499, 0.00734167, 0.00727877, 0.00718595, 0.0070015", \
            "0.00926773, 0.00909734, 0.0091092, 0.00909996, 0.00908323, 0.00885488, 0.00863088", \
            "0.0136331, 0.0131216, 0.0131165, 0.0130527, 0.012997, 0.013004, 0.0127273" \
          );
        }
        fall_power (power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0139003, 0.0142302, 0.0142631, 0.0142752, 0.0142737, 0.0142902, 0.0142937", \
            "0.0132921, 0.0136671, 0.0137106, 0.0137365, 0.0137486, 0.0137674, 0.0137745", \
            "0.0133054, 0.0136321, 0.0136867, 0.0137234, 0.0137494, 0.0137682, 0.0137789", \
            "0.013574, 0.0138059, 0.0138685, 0.0139138, 0.0139517, 0.0139777, 0.0139941", \
            "0.0143526, 0.014465, 0.0145338, 0.0145849, 0.0146311, 0.0146654, 0.0146897", \
            "0.0162517, 0.0161603, 0.0162127, 0.0162654, 0.0163101, 0.016352, 0.016383", \
            "0.0204658, 0.0200259, 0.0200405, 0.0200771, 0.0201138, 0.0201518, 0.0201904" \
          );
        }
      }
    }
  }
}

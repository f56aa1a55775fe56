/* Vuscel library, corner ss -40 C, VPWR 1.8 V, VDDL 0.5 V.
   Characterized by flow/characterize (ngspice on Magic R+C extracted netlists).
   Delays: input at 50 % of its own supply (VDDL/2 for VDDL-level pins) to output at 50 % of its own
   supply. Transitions: 20-80 % of the pin's supply. Internal power: energy per transition in pJ,
   supply energy less C*V^2 delivered to the load on a rising output. */
library ("vuscel__ss_n40C_1v80_vddl0v50") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_max_transition : 4.0;
  voltage_map (VPWR, 1.8);
  voltage_map (VDDL, 0.5);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("vuscel__ss_n40C_1v80_vddl0v50") {
    process : 1;
    temperature : -40;
    voltage : 1.8;
  }
  default_operating_conditions : "vuscel__ss_n40C_1v80_vddl0v50";
  lu_table_template ("del_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5, 4");
    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
  }
  power_lut_template ("pwr_5x5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5, 4");
    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
  }
  cell ("decap") {
    area : 15.0144;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      std_cell_main_rail : true;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell ("fill_1") {
    area : 2.5024;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      std_cell_main_rail : true;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell ("fill_2") {
    area : 5.0048;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      std_cell_main_rail : true;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell ("fill_4") {
    area : 10.0096;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      std_cell_main_rail : true;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell ("isohi_1") {
    area : 12.512;
    cell_leakage_power : 0.00971491;
    leakage_power () {
      value : 0.0116487;
      when : "!A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0103932;
      when : "!A&ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00840887;
      when : "A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00840886;
      when : "A&ISO";
      related_pg_pin : "VPWR";
    }
    is_isolation_cell : true;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      std_cell_main_rail : true;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002195;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      capacitance : 0.002128;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      function : "(!A&ISO)|(A&!ISO)|(A&ISO)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "!VPWR + VGND";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.101197, 0.118156, 0.1617, 0.257444, 0.520621", \
          "0.158229, 0.175295, 0.218573, 0.314332, 0.577996", \
          "0.250085, 0.268029, 0.311566, 0.407349, 0.67127", \
          "0.36985, 0.390958, 0.436347, 0.531728, 0.795347", \
          "0.526984, 0.55804, 0.615212, 0.713341, 0.975473");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0345367, 0.0551673, 0.11239, 0.242356, 0.603706", \
          "0.0356424, 0.056061, 0.112517, 0.242352, 0.603689", \
          "0.041073, 0.0597885, 0.114276, 0.243419, 0.604115", \
          "0.0530695, 0.0695237, 0.119374, 0.244555, 0.605149", \
          "0.0844147, 0.102096, 0.143506, 0.253493, 0.606371");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.166486, 0.178677, 0.20317, 0.245431, 0.342922", \
          "0.241367, 0.253499, 0.277939, 0.320245, 0.417797", \
          "0.434928, 0.448314, 0.474319, 0.518061, 0.616527", \
          "0.768386, 0.786683, 0.819857, 0.8696, 0.972501", \
          "1.46927, 1.49631, 1.54449, 1.61358, 1.73451");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0298993, 0.0375727, 0.0577219, 0.0980182, 0.209319", \
          "0.029951, 0.0376772, 0.057827, 0.0980784, 0.209327", \
          "0.0351449, 0.0430034, 0.0615633, 0.101057, 0.210439", \
          "0.0517333, 0.0607554, 0.0791104, 0.11465, 0.21873", \
          "0.0856849, 0.0973498, 0.120732, 0.158414, 0.247355");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00789898, 0.0080523, 0.00827712, 0.00847998, 0.00860652", \
          "0.00734467, 0.00745447, 0.00761994, 0.00782496, 0.00803358", \
          "0.00696289, 0.00704619, 0.00717462, 0.00734598, 0.00757386", \
          "0.00679135, 0.00685427, 0.0069534, 0.00709056, 0.00729972", \
          "0.00675362, 0.00679766, 0.0068715, 0.0069741, 0.00713934");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0133998, 0.0135678, 0.0137908, 0.0139547, 0.0140433", \
          "0.0132304, 0.0133332, 0.0135491, 0.0137263, 0.0138436", \
          "0.0130226, 0.0131099, 0.0132903, 0.0134956, 0.0136746", \
          "0.0128924, 0.0129786, 0.0131183, 0.0133092, 0.0135261", \
          "0.0128733, 0.0129269, 0.0130316, 0.0131835, 0.0134007");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.10868, 0.12573, 0.16938, 0.265305, 0.528812", \
          "0.169345, 0.186403, 0.229703, 0.325566, 0.589395", \
          "0.27153, 0.289302, 0.332822, 0.42868, 0.692659", \
          "0.407402, 0.427633, 0.472508, 0.568031, 0.831824", \
          "0.599042, 0.627707, 0.681593, 0.778684, 1.04135");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0346461, 0.0554419, 0.11283, 0.24272, 0.604054", \
          "0.0356708, 0.0560803, 0.112716, 0.242699, 0.60402", \
          "0.0399215, 0.0591408, 0.114139, 0.243489, 0.604337", \
          "0.0502118, 0.0671952, 0.118012, 0.244534, 0.605263", \
          "0.0766657, 0.0939412, 0.136753, 0.250949, 0.606485");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.184636, 0.196952, 0.221386, 0.263635, 0.361123", \
          "0.258468, 0.270768, 0.295209, 0.337477, 0.434998", \
          "0.440461, 0.453556, 0.479234, 0.522769, 0.621015", \
          "0.781271, 0.79707, 0.827096, 0.875723, 0.979172", \
          "1.53334, 1.5558, 1.59685, 1.65978, 1.77921");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.029565, 0.0376421, 0.0576649, 0.0981116, 0.209303", \
          "0.0291523, 0.0378909, 0.0575894, 0.0981487, 0.209276", \
          "0.0323299, 0.0410818, 0.0603295, 0.100377, 0.210224", \
          "0.0423946, 0.051362, 0.0715366, 0.111182, 0.218078", \
          "0.0674737, 0.0778789, 0.101049, 0.143342, 0.243177");
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00915631, 0.00928526, 0.00948906, 0.00968328, 0.00982566", \
          "0.00883312, 0.0089392, 0.00909576, 0.0092826, 0.00948276", \
          "0.00854622, 0.0086227, 0.00874152, 0.00889902, 0.00911268", \
          "0.00836537, 0.00843073, 0.00853452, 0.00866592, 0.0088587", \
          "0.00831074, 0.00835684, 0.008433, 0.0085374, 0.0086949");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.015083, 0.015256, 0.0154763, 0.0156325, 0.0157181", \
          "0.0149365, 0.0151134, 0.0153172, 0.015487, 0.0155874", \
          "0.014842, 0.0149458, 0.0151334, 0.0153368, 0.0154861", \
          "0.0146888, 0.0147983, 0.014957, 0.0151637, 0.0153663", \
          "0.0145947, 0.0146629, 0.0147917, 0.0149616, 0.01519");
        }
      }
    }
  }
  cell ("isolo_1") {
    area : 10.0096;
    cell_leakage_power : 0.0115514;
    leakage_power () {
      value : 0.0084087;
      when : "!A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0084087;
      when : "!A&ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0143575;
      when : "A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0150306;
      when : "A&ISO";
      related_pg_pin : "VPWR";
    }
    is_isolation_cell : true;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      std_cell_main_rail : true;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001495;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      capacitance : 0.002134;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
    }
    pin ("X") {
      direction : output;
      function : "(A&!ISO)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "!VPWR + VGND";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.113741, 0.147448, 0.235069, 0.429426, 0.966845", \
          "0.162849, 0.196433, 0.284085, 0.479009, 1.01713", \
          "0.237685, 0.270954, 0.358498, 0.553713, 1.09217", \
          "0.332923, 0.366277, 0.453023, 0.647614, 1.18657", \
          "0.441805, 0.482393, 0.570101, 0.762777, 1.30031");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0668432, 0.10941, 0.222816, 0.477504, 1.1844", \
          "0.0670589, 0.109769, 0.222889, 0.477535, 1.1844", \
          "0.0682495, 0.11045, 0.223786, 0.478121, 1.1844", \
          "0.0753503, 0.113548, 0.224338, 0.478742, 1.18531", \
          "0.104343, 0.135837, 0.231815, 0.480037, 1.18613");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.163799, 0.178384, 0.208876, 0.266488, 0.416309", \
          "0.244481, 0.258953, 0.289503, 0.347226, 0.497122", \
          "0.451798, 0.467428, 0.499434, 0.558125, 0.708314", \
          "0.817936, 0.83801, 0.876076, 0.939477, 1.09189", \
          "1.60259, 1.63146, 1.6844, 1.76346, 1.92357");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0327926, 0.0443116, 0.0733272, 0.139026, 0.329624", \
          "0.0328731, 0.0443778, 0.073491, 0.139058, 0.329572", \
          "0.0382887, 0.0491674, 0.0768118, 0.140702, 0.329831", \
          "0.0542168, 0.0658032, 0.0918087, 0.150951, 0.334342", \
          "0.0877211, 0.102281, 0.131495, 0.184706, 0.348183");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00737955, 0.00747873, 0.00759906, 0.00767394, 0.00771012", \
          "0.00709493, 0.00718011, 0.00730314, 0.00742266, 0.00751158", \
          "0.0068915, 0.00695464, 0.00705636, 0.00717786, 0.00730422", \
          "0.00678854, 0.00683611, 0.00691866, 0.00702486, 0.0071631", \
          "0.00675833, 0.00679644, 0.00685962, 0.0069435, 0.00706842");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00940277, 0.00961601, 0.00984607, 0.00997546, 0.010043", \
          "0.00923283, 0.00941029, 0.0096397, 0.00980231, 0.00989626", \
          "0.00897268, 0.00913171, 0.00937391, 0.00960403, 0.00977387", \
          "0.00882752, 0.00893761, 0.00914445, 0.00939544, 0.00963788", \
          "0.00872903, 0.00880652, 0.00896076, 0.00918326, 0.00946823");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.103354, 0.136581, 0.223921, 0.418335, 0.955994", \
          "0.176773, 0.209889, 0.296812, 0.491372, 1.02978", \
          "0.33962, 0.385984, 0.486257, 0.681935, 1.22051", \
          "0.635321, 0.712044, 0.859519, 1.10141, 1.64992", \
          "1.28509, 1.43371, 1.70301, 2.09258, 2.80646");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0669494, 0.109367, 0.222849, 0.477501, 1.18441", \
          "0.0713266, 0.111059, 0.222893, 0.477526, 1.18441", \
          "0.104502, 0.143675, 0.241244, 0.480182, 1.1844", \
          "0.179251, 0.226229, 0.330321, 0.541775, 1.19286", \
          "0.362587, 0.432533, 0.569655, 0.805483, 1.38276");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0459448, 0.0557386, 0.0806224, 0.134885, 0.284045", \
          "0.09284, 0.109609, 0.143046, 0.199079, 0.348115", \
          "0.15919, 0.189511, 0.250434, 0.346133, 0.520344", \
          "0.237041, 0.289101, 0.392375, 0.551917, 0.836367", \
          "0.310385, 0.408832, 0.59927, 0.88472, 1.3793");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0246208, 0.0358937, 0.0660056, 0.135596, 0.330169", \
          "0.0471112, 0.0589773, 0.0828346, 0.140567, 0.330148", \
          "0.0894457, 0.111066, 0.152364, 0.216016, 0.361391", \
          "0.163687, 0.199837, 0.266702, 0.36658, 0.546141", \
          "0.335493, 0.399564, 0.512846, 0.676723, 0.965479");
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00881566, 0.00888584, 0.00898758, 0.00907128, 0.00912744", \
          "0.00873288, 0.00876461, 0.00882972, 0.00892278, 0.00903672", \
          "0.00868761, 0.00870943, 0.00874692, 0.0088038, 0.00890316", \
          "0.00865744, 0.00867413, 0.0087021, 0.00873972, 0.00880434", \
          "0.00863384, 0.00864707, 0.00866808, 0.00869508, 0.00873684");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00097758, 0.00104136, 0.00106661, 0.00109554, 0.00110814", \
          "0.000738828, 0.000801202, 0.000884335, 0.000972212, 0.00103352", \
          "0.0005332, 0.00057947, 0.000671173, 0.000795973, 0.000927922", \
          "0.000443594, 0.000467968, 0.000525371, 0.00062262, 0.000778869", \
          "0.000449024, 0.000452648, 0.000468887, 0.000511225, 0.00061117");
        }
      }
    }
  }
  cell ("tap") {
    area : 2.5024;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      std_cell_main_rail : true;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
  }
}

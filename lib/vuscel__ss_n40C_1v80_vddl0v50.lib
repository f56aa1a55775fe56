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
    area : 10.0096;
    cell_leakage_power : 0.00971495;
    leakage_power () {
      value : 0.0116488;
      when : "!A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0103932;
      when : "!A&ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0084089;
      when : "A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0084089;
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
      capacitance : 0.002192;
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
          "0.101129, 0.118089, 0.161645, 0.257396, 0.520577", \
          "0.158152, 0.175223, 0.218507, 0.31427, 0.577936", \
          "0.249965, 0.267908, 0.311449, 0.407234, 0.671159", \
          "0.369662, 0.390765, 0.436147, 0.53153, 0.795151", \
          "0.52665, 0.557695, 0.614855, 0.712972, 0.975104");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0345569, 0.0551844, 0.112416, 0.242382, 0.603733", \
          "0.0356576, 0.0560808, 0.112545, 0.242379, 0.603717", \
          "0.0410908, 0.0598029, 0.114305, 0.243449, 0.604146", \
          "0.0531141, 0.0695438, 0.119391, 0.244577, 0.605179", \
          "0.0844496, 0.10208, 0.143513, 0.253513, 0.606402");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.166354, 0.178549, 0.203025, 0.245273, 0.342755", \
          "0.241245, 0.253379, 0.277802, 0.320095, 0.417638", \
          "0.434776, 0.448168, 0.474153, 0.517887, 0.616343", \
          "0.768162, 0.786453, 0.819605, 0.869328, 0.972211", \
          "1.46886, 1.4959, 1.54405, 1.61312, 1.73401");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.029895, 0.0375748, 0.0577101, 0.0980155, 0.209313", \
          "0.0299458, 0.0376785, 0.0578139, 0.0980747, 0.20932", \
          "0.035156, 0.0430126, 0.0615621, 0.101034, 0.210444", \
          "0.0517536, 0.060777, 0.0790994, 0.114636, 0.218729", \
          "0.0857242, 0.0973758, 0.120717, 0.158355, 0.247329");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00781682, 0.00797071, 0.00819576, 0.00839898, 0.0085257", \
          "0.00726334, 0.00737332, 0.00753912, 0.00774432, 0.00795312", \
          "0.00688244, 0.00696575, 0.00709416, 0.0072657, 0.00749376", \
          "0.00671125, 0.00677419, 0.0068733, 0.00701064, 0.00721944", \
          "0.00667368, 0.00671773, 0.00679176, 0.00689436, 0.00705888");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0134645, 0.0136327, 0.0138559, 0.0140198, 0.0141082", \
          "0.0132949, 0.0133991, 0.0136145, 0.0137917, 0.0139089", \
          "0.013087, 0.0131752, 0.0133557, 0.013561, 0.01374", \
          "0.012958, 0.0130439, 0.013184, 0.0133747, 0.0135915", \
          "0.0129385, 0.0129922, 0.013097, 0.013249, 0.0134661");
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
          "0.108605, 0.125665, 0.169321, 0.265252, 0.528762", \
          "0.169271, 0.186334, 0.229641, 0.325506, 0.589338", \
          "0.271418, 0.289191, 0.332715, 0.428576, 0.692558", \
          "0.407232, 0.427457, 0.47233, 0.567852, 0.831648", \
          "0.598743, 0.6274, 0.68127, 0.778356, 1.04102");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0346523, 0.0554717, 0.112856, 0.242745, 0.604081", \
          "0.0356953, 0.0561037, 0.112738, 0.242726, 0.604047", \
          "0.0399514, 0.0591636, 0.114158, 0.24352, 0.604365", \
          "0.0502383, 0.0672247, 0.118017, 0.244563, 0.605296", \
          "0.0766646, 0.0939705, 0.136779, 0.250958, 0.606512");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.184528, 0.196843, 0.22126, 0.263496, 0.360975", \
          "0.258366, 0.270654, 0.295087, 0.337342, 0.434853", \
          "0.440342, 0.453425, 0.479095, 0.522617, 0.620856", \
          "0.781094, 0.796891, 0.8269, 0.875513, 0.978948", \
          "1.53303, 1.55546, 1.59649, 1.6594, 1.77882");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0295384, 0.037642, 0.0576433, 0.0981024, 0.209294", \
          "0.0291092, 0.0379094, 0.0575602, 0.0981355, 0.209265", \
          "0.0323061, 0.0410975, 0.0603002, 0.100373, 0.210219", \
          "0.0424105, 0.0513654, 0.0715253, 0.111161, 0.218072", \
          "0.067468, 0.0778737, 0.101064, 0.143331, 0.243156");
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00906671, 0.00919571, 0.00939978, 0.00959454, 0.00973746", \
          "0.00874429, 0.00885033, 0.00900702, 0.00919404, 0.00939438", \
          "0.00845833, 0.00853488, 0.00865386, 0.00881154, 0.0090252", \
          "0.00827798, 0.00834338, 0.00844722, 0.00857862, 0.0087714", \
          "0.00822346, 0.00826958, 0.00834588, 0.0084501, 0.00860778");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.015156, 0.0153283, 0.0155487, 0.015705, 0.0157906", \
          "0.0150093, 0.0151857, 0.0153898, 0.0155596, 0.01566", \
          "0.0149139, 0.0150182, 0.0152061, 0.0154095, 0.0155588", \
          "0.0147615, 0.014871, 0.0150299, 0.0152365, 0.015439", \
          "0.0146675, 0.0147357, 0.0148645, 0.0150343, 0.0152628");
        }
      }
    }
  }
  cell ("isolo_1") {
    area : 10.0096;
    cell_leakage_power : 0.0115514;
    leakage_power () {
      value : 0.00840869;
      when : "!A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00840869;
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
  cell ("lsdn_1") {
    area : 30.0288;
    cell_leakage_power : 0.000886999;
    leakage_power () {
      value : -0;
      when : "!A";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.000523498;
      when : "!A";
      related_pg_pin : "VDDL";
    }
    leakage_power () {
      value : -0;
      when : "A";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0012505;
      when : "A";
      related_pg_pin : "VDDL";
    }
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (1.8, 1.8);
    output_voltage_range (0.5, 0.5);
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
    pg_pin ("VDDL") {
      pg_type : "primary_power";
      voltage_name : "VDDL";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.004162;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      level_shifter_data_pin : true;
      input_signal_level : "VPWR";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      power_down_function : "!VDDL + VGND";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "13.1677, 16.6868, 25.9148, 46.4777, 103.395", \
          "13.2306, 16.7481, 25.9733, 46.5325, 103.447", \
          "13.3212, 16.8364, 26.0551, 46.6066, 103.514", \
          "13.4058, 16.9216, 26.1346, 46.6747, 103.571", \
          "13.3919, 16.925, 26.1495, 46.682, 103.559");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "14.095, 19.5623, 34.1421, 66.9471, 158.072", \
          "14.095, 19.5623, 34.1421, 66.9471, 158.072", \
          "14.095, 19.5623, 34.1421, 66.9471, 158.072", \
          "14.095, 19.5623, 34.1421, 66.9471, 158.072", \
          "14.095, 19.5623, 34.1421, 66.9471, 158.072");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "32.675, 36.4682, 46.3439, 68.3065, 129.077", \
          "32.6479, 36.4377, 46.3121, 68.2756, 129.049", \
          "32.8722, 36.6608, 46.5339, 68.4964, 129.269", \
          "33.5385, 37.3257, 47.1946, 69.1525, 129.921", \
          "35.4895, 39.2774, 49.1403, 71.0882, 131.848");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "15.0669, 19.8342, 32.5621, 61.2547, 140.997", \
          "15.0673, 19.8344, 32.5622, 61.2547, 140.997", \
          "15.0673, 19.8344, 32.5622, 61.2547, 140.997", \
          "15.0669, 19.8341, 32.5621, 61.2547, 140.997", \
          "15.0661, 19.8336, 32.5619, 61.2547, 140.997");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "-0.000968263, -0.000969034, -0.000968789, -0.000969159, -0.000969872", \
          "-0.000974285, -0.000974729, -0.000975437, -0.000976054, -0.000976906", \
          "-0.000973722, -0.000974506, -0.000975852, -0.000977144, -0.000978583", \
          "-0.000969846, -0.000970753, -0.000972736, -0.000974933, -0.000977222", \
          "-0.00096726, -0.000967028, -0.00096851, -0.00097154, -0.000975318");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00426341, 0.0042661, 0.00426818, 0.00426901, 0.00427045", \
          "0.00422311, 0.00422494, 0.00422617, 0.00422654, 0.00422659", \
          "0.00420293, 0.00420468, 0.00420565, 0.00420579, 0.00420579", \
          "0.00419235, 0.00419399, 0.00419486, 0.00419496, 0.00419476", \
          "0.0041852, 0.00418684, 0.00418741, 0.00418683, 0.00418613");
        }
      }
    }
  }
  cell ("lsdn_2") {
    area : 30.0288;
    cell_leakage_power : 0.00115348;
    leakage_power () {
      value : -0;
      when : "!A";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.000556277;
      when : "!A";
      related_pg_pin : "VDDL";
    }
    leakage_power () {
      value : -0;
      when : "A";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00175068;
      when : "A";
      related_pg_pin : "VDDL";
    }
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (1.8, 1.8);
    output_voltage_range (0.5, 0.5);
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
    pg_pin ("VDDL") {
      pg_type : "primary_power";
      voltage_name : "VDDL";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.004162;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      level_shifter_data_pin : true;
      input_signal_level : "VPWR";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      power_down_function : "!VDDL + VGND";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "11.0018, 13.1344, 18.7306, 31.1731, 65.5563", \
          "11.0598, 13.1922, 18.787, 31.2282, 65.6095", \
          "11.1493, 13.2816, 18.8742, 31.3112, 65.688", \
          "11.2328, 13.3672, 18.9593, 31.3912, 65.7603", \
          "11.2331, 13.3801, 18.9856, 31.4195, 65.7788");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "11.0126, 14.2162, 22.7595, 41.9823, 95.3795", \
          "11.0126, 14.2162, 22.7595, 41.9823, 95.3795", \
          "11.0126, 14.2162, 22.7595, 41.9823, 95.3795", \
          "11.0126, 14.2162, 22.7595, 41.9823, 95.3795", \
          "11.0126, 14.2162, 22.7595, 41.9823, 95.3795");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "36.801, 39.4667, 46.2625, 61.0889, 101.742", \
          "36.7494, 39.4098, 46.2009, 61.0258, 101.68", \
          "36.9591, 39.6182, 46.4076, 61.2312, 101.884", \
          "37.6119, 40.271, 47.0586, 61.8789, 102.528", \
          "39.5455, 42.207, 48.994, 63.8087, 104.451");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "14.7333, 17.9151, 26.3769, 45.452, 98.5923", \
          "14.734, 17.9157, 26.3772, 45.4521, 98.5923", \
          "14.7339, 17.9157, 26.3772, 45.452, 98.5923", \
          "14.7334, 17.9152, 26.3769, 45.452, 98.5923", \
          "14.7324, 17.9142, 26.3763, 45.4519, 98.5923");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "-0.000491676, -0.000491497, -0.000491067, -0.000491365, -0.000491711", \
          "-0.00049627, -0.000496594, -0.00049717, -0.000497787, -0.000498441", \
          "-0.000495975, -0.000496422, -0.00049746, -0.00049873, -0.000499935", \
          "-0.000492443, -0.000492823, -0.000494085, -0.000496144, -0.000498275", \
          "-0.000491375, -0.000490281, -0.000490258, -0.000492352, -0.000495822");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00488313, 0.00488828, 0.00489351, 0.00489643, 0.00489781", \
          "0.00483759, 0.00484171, 0.00484573, 0.00484788, 0.00484884", \
          "0.00481478, 0.00481877, 0.00482243, 0.0048243, 0.00482506", \
          "0.00480248, 0.00480645, 0.00481013, 0.00481192, 0.00481254", \
          "0.00479425, 0.00479836, 0.00480214, 0.00480352, 0.00480344");
        }
      }
    }
  }
  cell ("scldly_1") {
    area : 20.0192;
    /* low-swing differential inputs: no NLDM timing here; its delay, swing and current are measured by cells/scldly_1/bench.py and reported in reports/clamps_and_downshifters.md */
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
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A_N") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A&!A_N)|(A&A_N)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "!VPWR + VGND";
    }
    pin ("X_N") {
      direction : output;
      function : "(!A&!A_N)|(!A&A_N)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "!VPWR + VGND";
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

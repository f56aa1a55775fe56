/* Vuscel library, corner tt 25 C, VPWR 1.8 V, VDDL 0.5 V.
   Characterized by flow/characterize (ngspice on Magic R+C extracted netlists).
   Delays: input at 50 % of its own supply (VDDL/2 for VDDL-level pins) to output at 50 % of its own
   supply. Transitions: 20-80 % of the pin's supply. Internal power: energy per transition in pJ,
   supply energy less C*V^2 delivered to the load on a rising output. */
library ("vuscel__tt_025C_1v80_vddl0v50") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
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
  operating_conditions ("vuscel__tt_025C_1v80_vddl0v50") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "vuscel__tt_025C_1v80_vddl0v50";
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
    cell_leakage_power : 0.0107035;
    leakage_power () {
      value : 0.0125374;
      when : "!A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0114914;
      when : "!A&ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00939297;
      when : "A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0093922;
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
      capacitance : 0.002282;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      capacitance : 0.002233;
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
          "0.0830728, 0.0962385, 0.129489, 0.20209, 0.401433", \
          "0.125303, 0.138869, 0.172124, 0.244769, 0.444489", \
          "0.173493, 0.189078, 0.223311, 0.295868, 0.495989", \
          "0.201834, 0.222488, 0.261762, 0.335013, 0.534446", \
          "0.145014, 0.175314, 0.23051, 0.314324, 0.514433");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0281235, 0.0440804, 0.0885976, 0.190862, 0.475672", \
          "0.0311532, 0.0458233, 0.0893308, 0.190987, 0.475659", \
          "0.0395158, 0.0525993, 0.0925902, 0.192132, 0.476359", \
          "0.0556513, 0.0685955, 0.103263, 0.195575, 0.477093", \
          "0.0854611, 0.103443, 0.138947, 0.216491, 0.482024");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.126578, 0.137812, 0.16041, 0.199618, 0.290987", \
          "0.188855, 0.200129, 0.222805, 0.262113, 0.353602", \
          "0.314462, 0.328425, 0.354618, 0.396887, 0.491552", \
          "0.494796, 0.513531, 0.547743, 0.597981, 0.697235", \
          "0.846272, 0.871735, 0.918404, 0.986033, 1.10378");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0269228, 0.0346492, 0.0532511, 0.0920647, 0.199812", \
          "0.0265151, 0.0350425, 0.053759, 0.0923645, 0.199942", \
          "0.0378569, 0.0457847, 0.0627101, 0.0992343, 0.205082", \
          "0.0543985, 0.0644143, 0.0831471, 0.11636, 0.213464", \
          "0.0813895, 0.0949423, 0.119512, 0.157234, 0.243263");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00765889, 0.00785731, 0.00811962, 0.00834498, 0.00848178", \
          "0.00717291, 0.00724901, 0.00743292, 0.00766458, 0.0078948", \
          "0.00712449, 0.00716922, 0.00730008, 0.0074853, 0.00773316", \
          "0.00807604, 0.0080815, 0.00814302, 0.00826398, 0.00847998", \
          "0.0118786, 0.0118256, 0.0117832, 0.0117952, 0.0119086");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0137102, 0.013881, 0.0141196, 0.0143031, 0.0144189", \
          "0.0135009, 0.0136092, 0.0138285, 0.0140455, 0.0142147", \
          "0.0137181, 0.0137649, 0.0139185, 0.0141298, 0.0143541", \
          "0.0147607, 0.0147543, 0.0148165, 0.0149744, 0.0152037", \
          "0.0184529, 0.0183283, 0.0182536, 0.0183001, 0.0184687");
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
          "0.0909962, 0.104274, 0.137548, 0.210352, 0.410001", \
          "0.139034, 0.152565, 0.185783, 0.258483, 0.458405", \
          "0.199917, 0.214989, 0.248982, 0.321631, 0.521839", \
          "0.247068, 0.266282, 0.303889, 0.376883, 0.576565", \
          "0.223327, 0.250827, 0.301218, 0.380846, 0.580292");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0282276, 0.044614, 0.0889678, 0.191214, 0.475976", \
          "0.030852, 0.0458454, 0.0895575, 0.191296, 0.475987", \
          "0.0378463, 0.0514267, 0.0921292, 0.19228, 0.476557", \
          "0.0513716, 0.064248, 0.100022, 0.194704, 0.477249", \
          "0.0761845, 0.0929902, 0.127441, 0.208797, 0.48017");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.142777, 0.154057, 0.176764, 0.215926, 0.30727", \
          "0.200997, 0.212244, 0.234858, 0.274149, 0.365586", \
          "0.31974, 0.33296, 0.358678, 0.401301, 0.495652", \
          "0.500464, 0.517579, 0.549944, 0.600293, 0.701815", \
          "0.859738, 0.8829, 0.926556, 0.993242, 1.11494");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0263925, 0.0346441, 0.0534672, 0.0922188, 0.199926", \
          "0.0271467, 0.0349596, 0.0535244, 0.0922109, 0.199862", \
          "0.0333313, 0.0421283, 0.0609067, 0.0989672, 0.203988", \
          "0.0470511, 0.057026, 0.0776765, 0.115307, 0.215077", \
          "0.0708417, 0.0839348, 0.110202, 0.153177, 0.247567");
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00919186, 0.00933466, 0.00957654, 0.00979596, 0.00995688", \
          "0.00878593, 0.00885445, 0.00903348, 0.00924768, 0.00947448", \
          "0.0087664, 0.00882758, 0.00894816, 0.00912042, 0.00935712", \
          "0.00958853, 0.00960313, 0.00965898, 0.00977742, 0.00998226", \
          "0.0129049, 0.0128664, 0.0128444, 0.0128718, 0.0129917");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0158019, 0.0159479, 0.0161986, 0.0163931, 0.0165033", \
          "0.0156398, 0.0157984, 0.0160214, 0.0162297, 0.0163719", \
          "0.015568, 0.0156247, 0.0158085, 0.0160412, 0.0162473", \
          "0.0159164, 0.0159427, 0.0160406, 0.0162229, 0.0164575", \
          "0.0185929, 0.0185141, 0.0184939, 0.0185771, 0.0187695");
        }
      }
    }
  }
  cell ("isolo_1") {
    area : 10.0096;
    cell_leakage_power : 0.0119267;
    leakage_power () {
      value : 0.0092433;
      when : "!A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00924253;
      when : "!A&ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0138821;
      when : "A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.0153389;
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
      capacitance : 0.001555;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin ("ISO") {
      direction : input;
      capacitance : 0.002238;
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
          "0.0885629, 0.113351, 0.177489, 0.319344, 0.711015", \
          "0.12211, 0.146688, 0.210945, 0.353165, 0.745376", \
          "0.154728, 0.179257, 0.242931, 0.385254, 0.777904", \
          "0.159175, 0.186389, 0.249844, 0.391238, 0.783711", \
          "0.0427053, 0.0806209, 0.153692, 0.294384, 0.685693");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0528951, 0.0855873, 0.172095, 0.366336, 0.905395", \
          "0.0538714, 0.0861735, 0.172423, 0.366349, 0.905399", \
          "0.0582812, 0.0880815, 0.173044, 0.367192, 0.905719", \
          "0.0715664, 0.0974166, 0.175641, 0.367676, 0.906531", \
          "0.102717, 0.129636, 0.195875, 0.372766, 0.908094");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.127495, 0.140231, 0.166944, 0.21715, 0.347481", \
          "0.196782, 0.209575, 0.236396, 0.286816, 0.417295", \
          "0.341502, 0.357077, 0.387358, 0.440508, 0.572319", \
          "0.558299, 0.578932, 0.617041, 0.676573, 0.811249", \
          "0.990931, 1.0189, 1.07052, 1.14613, 1.2915");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0289263, 0.0387002, 0.0641355, 0.122197, 0.290656", \
          "0.0286946, 0.0391245, 0.0644235, 0.122179, 0.290653", \
          "0.0401723, 0.049586, 0.0729131, 0.127725, 0.292481", \
          "0.0576002, 0.0691172, 0.0919621, 0.141465, 0.298395", \
          "0.0862168, 0.101238, 0.129322, 0.176628, 0.316209");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00734069, 0.0074614, 0.0076095, 0.0077094, 0.00776286", \
          "0.00704552, 0.00713079, 0.00728046, 0.00742608, 0.00754038", \
          "0.007099, 0.00715646, 0.00727164, 0.00741474, 0.00756936", \
          "0.00776693, 0.0077906, 0.0078597, 0.00797364, 0.0081324", \
          "0.0102939, 0.0102744, 0.0102749, 0.0103237, 0.0104431");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0095819, 0.00980348, 0.0100546, 0.0102155, 0.0103087", \
          "0.00930985, 0.00951539, 0.00978286, 0.0100062, 0.0101566", \
          "0.00932022, 0.00944692, 0.00969871, 0.00997321, 0.0102063", \
          "0.00989467, 0.00995301, 0.0101173, 0.0103732, 0.0106609", \
          "0.0120765, 0.0120408, 0.0120873, 0.0122599, 0.0125451");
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
          "0.080302, 0.104579, 0.168369, 0.310182, 0.701976", \
          "0.133134, 0.161388, 0.225962, 0.367865, 0.760265", \
          "0.225601, 0.271441, 0.362563, 0.519842, 0.913098", \
          "0.361652, 0.437999, 0.584193, 0.808921, 1.25571", \
          "0.659737, 0.779354, 1.01619, 1.38446, 2.04877");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.05329, 0.0856013, 0.172065, 0.366322, 0.905388", \
          "0.0667941, 0.0942365, 0.17442, 0.366336, 0.905405", \
          "0.114249, 0.145338, 0.219695, 0.385881, 0.905436", \
          "0.20487, 0.245962, 0.335667, 0.503969, 0.958308", \
          "0.375414, 0.438633, 0.577544, 0.80803, 1.29167");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0414696, 0.0499979, 0.0718112, 0.119255, 0.249078", \
          "0.0743701, 0.0906976, 0.123554, 0.176365, 0.306001", \
          "0.104946, 0.133672, 0.192607, 0.286402, 0.457762", \
          "0.108372, 0.155245, 0.251596, 0.40547, 0.684627", \
          "0.0120207, 0.089611, 0.251028, 0.511193, 0.985814");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0252158, 0.0336274, 0.0599721, 0.121555, 0.293495", \
          "0.0500373, 0.0613003, 0.0844297, 0.131961, 0.293461", \
          "0.0952143, 0.11594, 0.155824, 0.218191, 0.345495", \
          "0.16914, 0.204408, 0.270742, 0.369731, 0.547745", \
          "0.320162, 0.383444, 0.500645, 0.671341, 0.964918");
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00929516, 0.00936949, 0.0094842, 0.00958536, 0.00965556", \
          "0.0092381, 0.00926987, 0.00934236, 0.00944316, 0.00957474", \
          "0.00920763, 0.00922639, 0.00926316, 0.0093186, 0.0094212", \
          "0.00966141, 0.00956756, 0.0094725, 0.00941508, 0.00940338", \
          "0.0125251, 0.0120735, 0.0114433, 0.0108364, 0.0102433");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.000982499, 0.00103686, 0.00110166, 0.00115173, 0.00117692", \
          "0.000698299, 0.000763868, 0.000868847, 0.000980667, 0.00107062", \
          "0.000802251, 0.000790636, 0.000799295, 0.00086458, 0.000977855", \
          "0.00168668, 0.001565, 0.00136756, 0.00118542, 0.00108719", \
          "0.00501934, 0.00471541, 0.00412321, 0.0033413, 0.00243351");
        }
      }
    }
  }
  cell ("lsdn_1") {
    area : 30.0288;
    cell_leakage_power : 0.227657;
    leakage_power () {
      value : -0;
      when : "!A";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.453707;
      when : "!A";
      related_pg_pin : "VDDL";
    }
    leakage_power () {
      value : -0;
      when : "A";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00160572;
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
      capacitance : 0.003891;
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
          "0.838572, 1.01156, 1.46622, 2.48209, 5.29833", \
          "0.87588, 1.04988, 1.50415, 2.51804, 5.33194", \
          "0.889425, 1.06762, 1.52576, 2.53982, 5.35113", \
          "0.821877, 1.0053, 1.4732, 2.49267, 5.30471", \
          "0.493137, 0.678346, 1.15099, 2.18172, 5.00388");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.636473, 0.885367, 1.5494, 3.04384, 7.19532", \
          "0.63645, 0.885368, 1.5494, 3.04383, 7.19532", \
          "0.636448, 0.885354, 1.54939, 3.04383, 7.19532", \
          "0.641073, 0.89102, 1.55329, 3.0451, 7.19532", \
          "0.644766, 0.892951, 1.55638, 3.05127, 7.19909");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "3.01364, 3.4873, 4.65673, 7.20502, 14.2313", \
          "3.11004, 3.58368, 4.75325, 7.30133, 14.3275", \
          "3.39849, 3.87309, 5.04404, 7.59241, 14.6175", \
          "4.05571, 4.53088, 5.7051, 8.25647, 15.2822", \
          "5.87761, 6.35128, 7.53302, 10.0968, 17.1317");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "1.5517, 2.08353, 3.50344, 6.69831, 15.5688", \
          "1.5517, 2.08354, 3.50344, 6.69834, 15.5689", \
          "1.5517, 2.08353, 3.50344, 6.69834, 15.5689", \
          "1.55176, 2.08357, 3.50344, 6.69834, 15.5689", \
          "1.55212, 2.08378, 3.50348, 6.69834, 15.5689");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "-0.000428179, -0.000430249, -0.000434032, -0.000437784, -0.000440736", \
          "-0.000431198, -0.000432385, -0.000437574, -0.000444258, -0.000450504", \
          "-0.000444129, -0.000440176, -0.000440661, -0.000447418, -0.000457075", \
          "-0.000481862, -0.000471741, -0.000462289, -0.000461844, -0.000470515", \
          "-0.000546688, -0.000533689, -0.000516329, -0.000504526, -0.000503011");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.004188, 0.00421136, 0.00423124, 0.00423976, 0.00424107", \
          "0.00414152, 0.00416296, 0.0041813, 0.00418866, 0.00418918", \
          "0.00411595, 0.00413752, 0.00415603, 0.00416314, 0.004163", \
          "0.00409858, 0.00412028, 0.00414016, 0.00414852, 0.0041486", \
          "0.00407329, 0.00409406, 0.00411712, 0.00413108, 0.00413531");
        }
      }
    }
  }
  cell ("lsdn_2") {
    area : 30.0288;
    cell_leakage_power : 0.333207;
    leakage_power () {
      value : -0;
      when : "!A";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.66413;
      when : "!A";
      related_pg_pin : "VDDL";
    }
    leakage_power () {
      value : -0;
      when : "A";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00228328;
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
      capacitance : 0.003891;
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
          "0.80067, 0.917149, 1.22327, 1.90572, 3.79455", \
          "0.838708, 0.9564, 1.26323, 1.94501, 3.83236", \
          "0.862175, 0.982989, 1.29374, 1.97713, 3.86337", \
          "0.814902, 0.939337, 1.25804, 1.94731, 3.8357", \
          "0.530102, 0.655915, 0.977503, 1.67532, 3.57574");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.571154, 0.737916, 1.18295, 2.18476, 4.96806", \
          "0.571156, 0.737903, 1.18295, 2.18475, 4.96806", \
          "0.571157, 0.737909, 1.18294, 2.18475, 4.96806", \
          "0.576305, 0.744548, 1.18782, 2.18735, 4.96806", \
          "0.581615, 0.747425, 1.19134, 2.19288, 4.97385");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "3.1898, 3.52494, 4.33944, 6.06636, 10.7678", \
          "3.28416, 3.619, 4.43333, 6.16009, 10.8613", \
          "3.57087, 3.90597, 4.72116, 6.44866, 11.1495", \
          "4.22947, 4.56427, 5.38057, 7.11049, 11.8127", \
          "6.06116, 6.39274, 7.20955, 8.94705, 13.6586");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "1.46374, 1.81765, 2.76314, 4.89312, 10.8096", \
          "1.46374, 1.81764, 2.76313, 4.89312, 10.8096", \
          "1.46375, 1.81764, 2.76312, 4.89312, 10.8096", \
          "1.46383, 1.8177, 2.76314, 4.89312, 10.8096", \
          "1.46437, 1.81818, 2.76336, 4.89314, 10.8096");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.000122333, 0.000121747, 0.000119291, 0.000116162, 0.000112593", \
          "0.00012008, 0.000120703, 0.000118252, 0.000112759, 0.000106123", \
          "0.000105599, 0.00011222, 0.000116428, 0.000113135, 0.000103782", \
          "6.58499e-05, 7.79603e-05, 9.35408e-05, 0.000100971, 9.59894e-05", \
          "-5.19371e-06, 1.02537e-05, 3.41997e-05, 5.49392e-05, 6.6535e-05");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00488504, 0.00491622, 0.00495386, 0.00497696, 0.00498687", \
          "0.00483224, 0.00486193, 0.0048977, 0.00491936, 0.00492817", \
          "0.00480226, 0.00483181, 0.00486761, 0.00488929, 0.00489745", \
          "0.00478295, 0.00481219, 0.00484859, 0.00487176, 0.0048808", \
          "0.00475684, 0.00478371, 0.00481998, 0.00484799, 0.00486332");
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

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
    area : 12.512;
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
      value : 0.00939296;
      when : "A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00939227;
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
      capacitance : 0.002284;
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
          "0.0831305, 0.0962912, 0.129538, 0.202135, 0.401476", \
          "0.125376, 0.138943, 0.172191, 0.244834, 0.444552", \
          "0.173606, 0.189189, 0.223423, 0.295982, 0.496099", \
          "0.201996, 0.222656, 0.261937, 0.335194, 0.534623", \
          "0.145257, 0.175567, 0.230785, 0.314612, 0.514724");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0281314, 0.0440719, 0.0885846, 0.190846, 0.475655", \
          "0.0311611, 0.0458042, 0.0893205, 0.190971, 0.475642", \
          "0.0394864, 0.0526048, 0.0925714, 0.192112, 0.476341", \
          "0.0556528, 0.0685862, 0.103246, 0.195559, 0.477072", \
          "0.085455, 0.103459, 0.138961, 0.216486, 0.482008");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.126675, 0.137906, 0.160515, 0.199734, 0.29111", \
          "0.188942, 0.200222, 0.222904, 0.262223, 0.35372", \
          "0.314599, 0.328557, 0.35477, 0.397047, 0.491724", \
          "0.494999, 0.51374, 0.547958, 0.598217, 0.697493", \
          "0.846554, 0.872026, 0.918724, 0.986376, 1.10416");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0269324, 0.0346473, 0.0532505, 0.0920666, 0.19981", \
          "0.0265072, 0.0350539, 0.0537668, 0.0923728, 0.199944", \
          "0.0378212, 0.0457777, 0.0627089, 0.0992693, 0.205088", \
          "0.0543698, 0.0644187, 0.0831488, 0.116375, 0.213489", \
          "0.0813773, 0.0949521, 0.119517, 0.157277, 0.243302");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00773977, 0.00793858, 0.00820044, 0.00842508, 0.00856152", \
          "0.00725393, 0.00732983, 0.00751392, 0.00774522, 0.00797526", \
          "0.00720421, 0.00724905, 0.00738, 0.00756522, 0.0078129", \
          "0.00815513, 0.00816062, 0.00822222, 0.00834318, 0.008559", \
          "0.011957, 0.0119039, 0.0118615, 0.0118735, 0.0119867");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.013646, 0.0138167, 0.0140546, 0.014238, 0.014354", \
          "0.0134362, 0.013544, 0.0137633, 0.0139802, 0.0141495", \
          "0.0136528, 0.0136991, 0.0138531, 0.0140642, 0.0142883", \
          "0.0146945, 0.0146884, 0.0147507, 0.0149084, 0.0151378", \
          "0.0183859, 0.0182615, 0.018187, 0.0182335, 0.0184021");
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
          "0.0910599, 0.104332, 0.137602, 0.210401, 0.410047", \
          "0.139109, 0.152632, 0.185846, 0.258543, 0.458463", \
          "0.200017, 0.215094, 0.249085, 0.321731, 0.521937", \
          "0.247207, 0.266428, 0.304046, 0.377044, 0.576725", \
          "0.223535, 0.251054, 0.301463, 0.381103, 0.580552");
        }
        rise_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0282098, 0.0446018, 0.0889554, 0.191198, 0.475959", \
          "0.030836, 0.0458363, 0.0895412, 0.191279, 0.475969", \
          "0.0378474, 0.0514171, 0.0921203, 0.192262, 0.476538", \
          "0.0513613, 0.0642567, 0.100037, 0.194695, 0.477232", \
          "0.0761804, 0.0930009, 0.127444, 0.208805, 0.480148");
        }
        cell_fall ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.142854, 0.154142, 0.176856, 0.216029, 0.30738", \
          "0.20108, 0.212324, 0.234949, 0.274251, 0.365695", \
          "0.319845, 0.333075, 0.358799, 0.401433, 0.495792", \
          "0.500632, 0.517751, 0.55013, 0.600492, 0.702026", \
          "0.860006, 0.88317, 0.926847, 0.993546, 1.11527");
        }
        fall_transition ("del_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0263806, 0.0346371, 0.0534774, 0.09223, 0.199929", \
          "0.0271597, 0.034959, 0.0535253, 0.0922142, 0.199861", \
          "0.0333118, 0.0421186, 0.0609293, 0.0989768, 0.20399", \
          "0.0470057, 0.0570282, 0.0776795, 0.115311, 0.215089", \
          "0.0708167, 0.083937, 0.110219, 0.153179, 0.247599");
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.00927995, 0.00942277, 0.00966474, 0.00988362, 0.010044", \
          "0.00887371, 0.00894244, 0.00912132, 0.00933552, 0.00956214", \
          "0.00885321, 0.00891486, 0.00903546, 0.00920754, 0.00944424", \
          "0.00967516, 0.00968971, 0.00974538, 0.00986382, 0.0100688", \
          "0.0129908, 0.0129523, 0.0129303, 0.0129577, 0.0130774");
        }
        fall_power ("pwr_5x5") {
          index_1("0.05, 0.2, 0.6, 1.5, 4");
          index_2("0.0005, 0.002, 0.006, 0.015, 0.04");
          values( \
          "0.0157296, 0.0158753, 0.0161254, 0.0163204, 0.0164307", \
          "0.0155673, 0.0157261, 0.0159488, 0.0161569, 0.0162991", \
          "0.0154963, 0.0155522, 0.0157355, 0.0159682, 0.0161745", \
          "0.0158428, 0.0158697, 0.0159677, 0.01615, 0.0163846", \
          "0.0185189, 0.0184399, 0.0184203, 0.0185036, 0.0186959");
        }
      }
    }
  }
  cell ("isolo_1") {
    area : 10.0096;
    cell_leakage_power : 0.0119267;
    leakage_power () {
      value : 0.00924329;
      when : "!A&!ISO";
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      value : 0.00924257;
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

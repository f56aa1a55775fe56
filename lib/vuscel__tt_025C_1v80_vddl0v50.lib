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

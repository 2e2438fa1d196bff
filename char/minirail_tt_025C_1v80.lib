/* minirail_tt_025C_1v80: minirail 7-track (2.38 um) low-energy cells, sky130A.
   Characterized with ngspice (char/characterize.py), tt, 25 C, 1.8 V.
   Netlists: ../pex/inv_1/minirail__inv_1.pex.spice
   Slew 20-80 %, delay 50 %, internal power in pJ (load C*V^2 excluded). */
library (minirail_tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 0.5;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_1v80;
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.5");
    index_2 ("5.000000e-04, 0.002, 0.005, 0.01, 0.02");
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.5");
    index_2 ("5.000000e-04, 0.002, 0.005, 0.01, 0.02");
  }
  cell (minirail__inv_1) {
    area : 3.2844;
    cell_footprint : "minirail__inv";
    cell_leakage_power : 1.314523e-06;
    leakage_power () {
      when : "!A";
      value : 7.386668e-08;
    }
    leakage_power () {
      when : "A";
      value : 2.555179e-06;
    }
    pg_pin (VPWR) {
        pg_type : primary_power;
        voltage_name : "VPWR";
        related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
        pg_type : primary_ground;
        voltage_name : "VGND";
        related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
        pg_type : nwell;
        voltage_name : "VPB";
        physical_connection : "device_layer";
    }
    pg_pin (VNB) {
        pg_type : pwell;
        voltage_name : "VNB";
        physical_connection : "device_layer";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00149755;
      rise_capacitance : 0.0014976;
      fall_capacitance : 0.00149751;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      max_transition : 0.413188;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
            values ( \
            "0.0305885, 0.0520571, 0.0934098, 0.161393, 0.296758", \
            "0.043341, 0.0644203, 0.105957, 0.174351, 0.310138", \
            "0.0689849, 0.0920093, 0.133102, 0.201384, 0.337354", \
            "0.11359, 0.151843, 0.203154, 0.271154, 0.406782", \
            "0.167995, 0.224311, 0.299907, 0.387348, 0.524112" );
        }
        rise_transition (del_5x5) {
            values ( \
            "0.0274644, 0.056386, 0.114203, 0.210556, 0.403251", \
            "0.02784, 0.0563838, 0.114204, 0.210556, 0.403252", \
            "0.0385471, 0.0604238, 0.114208, 0.210556, 0.403252", \
            "0.0647506, 0.0899724, 0.131123, 0.214451, 0.403252", \
            "0.0961938, 0.132998, 0.182337, 0.24988, 0.413188" );
        }
        cell_fall (del_5x5) {
            values ( \
            "0.0146142, 0.0226064, 0.0381962, 0.064013, 0.115559", \
            "0.0232955, 0.0331746, 0.0488624, 0.0747497, 0.126344", \
            "0.0309571, 0.0471751, 0.069368, 0.0964863, 0.148035", \
            "0.0357507, 0.0623336, 0.0986293, 0.141372, 0.202874", \
            "0.0303735, 0.0688956, 0.121572, 0.183486, 0.271871" );
        }
        fall_transition (del_5x5) {
            values ( \
            "0.00946735, 0.0194599, 0.0394969, 0.0729121, 0.139747", \
            "0.0143263, 0.0218605, 0.0397959, 0.0729124, 0.139747", \
            "0.024745, 0.035015, 0.0499234, 0.0768383, 0.139777", \
            "0.0441014, 0.0603445, 0.0827432, 0.110065, 0.158327", \
            "0.06928, 0.0926326, 0.124397, 0.162265, 0.218055" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x5) {
            values ( \
            "0.00423692, 0.00438461, 0.00448467, 0.00453685, 0.00456852", \
            "0.00404167, 0.00414938, 0.00427995, 0.00438849, 0.00447668", \
            "0.00400317, 0.00405383, 0.00413706, 0.00423624, 0.0043509", \
            "0.00408989, 0.00408009, 0.00409435, 0.00413539, 0.00421371", \
            "0.00433609, 0.00426709, 0.00421045, 0.00418315, 0.00419016" );
        }
        fall_power (pwr_5x5) {
            values ( \
            "-2.399004e-04, -1.702530e-04, -1.367622e-04, -1.224108e-04, -1.145466e-04", \
            "-4.493556e-04, -3.166092e-04, -2.220210e-04, -1.720098e-04, -1.416672e-04", \
            "-5.737014e-04, -4.585950e-04, -3.336120e-04, -2.470788e-04, -1.859634e-04", \
            "-5.526954e-04, -5.212728e-04, -4.413168e-04, -3.487050e-04, -2.589642e-04", \
            "-3.160008e-04, -3.788676e-04, -3.967272e-04, -3.649320e-04, -2.977056e-04" );
        }
      }
    }
  }
  cell (minirail__tap_1) {
    area : 1.0948;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
        pg_type : primary_power;
        voltage_name : "VPWR";
    }
    pg_pin (VGND) {
        pg_type : primary_ground;
        voltage_name : "VGND";
    }
  }
  cell (minirail__fill_1) {
    area : 1.0948;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
        pg_type : primary_power;
        voltage_name : "VPWR";
        related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
        pg_type : primary_ground;
        voltage_name : "VGND";
        related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
        pg_type : nwell;
        voltage_name : "VPB";
        physical_connection : "device_layer";
    }
    pg_pin (VNB) {
        pg_type : pwell;
        voltage_name : "VNB";
        physical_connection : "device_layer";
    }
  }
}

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
    cell_leakage_power : 8.693695e-07;
    leakage_power () {
      when : "!A";
      value : 7.712968e-08;
    }
    leakage_power () {
      when : "A";
      value : 1.661609e-06;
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
      capacitance : 0.00155693;
      rise_capacitance : 0.00155698;
      fall_capacitance : 0.00155688;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      max_transition : 0.37311;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
            values ( \
            "0.0279739, 0.0472705, 0.0844001, 0.145412, 0.266876", \
            "0.0410809, 0.0599663, 0.0972408, 0.158618, 0.280464", \
            "0.0664471, 0.0880499, 0.124834, 0.186071, 0.30806", \
            "0.109439, 0.146507, 0.195431, 0.256859, 0.378408", \
            "0.161402, 0.216223, 0.289517, 0.373115, 0.4974" );
        }
        rise_transition (del_5x5) {
            values ( \
            "0.0245154, 0.0502226, 0.101652, 0.187369, 0.358804", \
            "0.0251735, 0.0502254, 0.101653, 0.18737, 0.358804", \
            "0.0372247, 0.055367, 0.101887, 0.18737, 0.358804", \
            "0.0640388, 0.0872089, 0.122143, 0.193199, 0.358804", \
            "0.0963186, 0.131509, 0.176971, 0.234415, 0.37311" );
        }
        cell_fall (del_5x5) {
            values ( \
            "0.0147579, 0.0227701, 0.0383789, 0.0642055, 0.115757", \
            "0.0234389, 0.0332988, 0.0490087, 0.0749181, 0.126529", \
            "0.0311211, 0.0473074, 0.0694947, 0.0966208, 0.148197", \
            "0.0359109, 0.0624672, 0.0987513, 0.141497, 0.202999", \
            "0.0305126, 0.0690052, 0.121673, 0.183593, 0.27199" );
        }
        fall_transition (del_5x5) {
            values ( \
            "0.00944776, 0.0194742, 0.0395186, 0.0729352, 0.139773", \
            "0.0142762, 0.0218183, 0.0397974, 0.0729364, 0.139773", \
            "0.0246856, 0.0349677, 0.0498698, 0.076816, 0.1398", \
            "0.0440114, 0.0603017, 0.0827102, 0.110014, 0.158285", \
            "0.0691851, 0.0925774, 0.124381, 0.162248, 0.21801" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x5) {
            values ( \
            "0.00441424, 0.00456865, 0.0046728, 0.00472694, 0.00475968", \
            "0.00421894, 0.00432935, 0.00446399, 0.00457557, 0.00466575", \
            "0.00418895, 0.00423741, 0.00432073, 0.00442135, 0.00453835", \
            "0.00430168, 0.00428432, 0.0042913, 0.00432784, 0.00440398", \
            "0.00459739, 0.00451504, 0.00444324, 0.00440239, 0.00439763" );
        }
        fall_power (pwr_5x5) {
            values ( \
            "-3.894300e-04, -3.068676e-04, -2.648178e-04, -2.463354e-04, -2.360628e-04", \
            "-6.102378e-04, -4.691124e-04, -3.617082e-04, -3.034620e-04, -2.674098e-04", \
            "-7.366788e-04, -6.205608e-04, -4.864986e-04, -3.892518e-04, -3.185658e-04", \
            "-7.190640e-04, -6.880860e-04, -6.051780e-04, -5.055930e-04, -4.045752e-04", \
            "-4.736826e-04, -5.459526e-04, -5.654412e-04, -5.312556e-04, -4.559526e-04" );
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

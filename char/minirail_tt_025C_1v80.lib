/* minirail_tt_025C_1v80: minirail 7-track (2.38 um) low-energy cells, sky130A.
   Characterized with ngspice (char/characterize.py), tt, 25 C, 1.8 V.
   Netlists: ../cells/inv_1/inv_1.cdl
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
    cell_leakage_power : 8.864894e-07;
    leakage_power () {
      when : "!A";
      value : 9.435766e-08;
    }
    leakage_power () {
      when : "A";
      value : 1.678621e-06;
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
      capacitance : 0.00120826;
      rise_capacitance : 0.00120843;
      fall_capacitance : 0.0012081;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.02;
      max_transition : 0.364031;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
            values ( \
            "0.0191839, 0.0388731, 0.0761082, 0.137123, 0.258574", \
            "0.0328983, 0.0518023, 0.089069, 0.150421, 0.272226", \
            "0.0531108, 0.0798524, 0.116826, 0.177999, 0.299919", \
            "0.0871342, 0.132762, 0.186425, 0.248939, 0.370404", \
            "0.129886, 0.196022, 0.276309, 0.363821, 0.489502" );
        }
        rise_transition (del_5x5) {
            values ( \
            "0.0141179, 0.0398241, 0.0912511, 0.176967, 0.348402", \
            "0.0168066, 0.0398244, 0.0912513, 0.176968, 0.348402", \
            "0.0289814, 0.0474391, 0.0919736, 0.176968, 0.348402", \
            "0.0501714, 0.0789885, 0.114828, 0.184011, 0.348402", \
            "0.0748438, 0.119162, 0.169159, 0.227306, 0.364031" );
        }
        cell_fall (del_5x5) {
            values ( \
            "0.0108444, 0.0190795, 0.0347309, 0.0605624, 0.112114", \
            "0.0172207, 0.0292383, 0.0453709, 0.0712844, 0.122891", \
            "0.0211871, 0.0409132, 0.0650958, 0.0930186, 0.144575", \
            "0.0199558, 0.052262, 0.091838, 0.136442, 0.199295", \
            "0.00763701, 0.0544226, 0.111842, 0.176475, 0.266852" );
        }
        fall_transition (del_5x5) {
            values ( \
            "0.00541067, 0.0154327, 0.0354739, 0.0688893, 0.135726", \
            "0.010749, 0.0188126, 0.0360328, 0.0688892, 0.135727", \
            "0.0191689, 0.0314675, 0.0472522, 0.073405, 0.135814", \
            "0.0349672, 0.0547866, 0.0790143, 0.107284, 0.155228", \
            "0.0561721, 0.0846194, 0.119134, 0.158475, 0.215269" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x5) {
            values ( \
            "0.00283361, 0.00304584, 0.00316531, 0.00322038, 0.00325169", \
            "0.00272204, 0.00283867, 0.00297402, 0.00308255, 0.00316733", \
            "0.00273749, 0.00277725, 0.00285364, 0.0029467, 0.00305398", \
            "0.00289135, 0.00285252, 0.00284671, 0.00287407, 0.00293941", \
            "0.00323209, 0.00310822, 0.00301629, 0.00296356, 0.00294778" );
        }
        fall_power (pwr_5x5) {
            values ( \
            "-0.00109449, -9.423861e-04, -8.863031e-04, -8.657516e-04, -8.553038e-04", \
            "-0.00130736, -0.00111354, -9.828564e-04, -9.202534e-04, -8.846204e-04", \
            "-0.00137137, -0.00124875, -0.00110374, -0.00100237, -9.324974e-04", \
            "-0.00127574, -0.00127424, -0.00120233, -0.00110681, -0.00101042", \
            "-9.529935e-04, -0.00108958, -0.00113699, -0.00111609, -0.00105072" );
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

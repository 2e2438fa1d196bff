/* minirail_tt_025C_1v80: minirail 7-track (2.38 um) low-energy cells, sky130A.
   Characterized with ngspice (char/characterize.py), tt, 25 C, 1.8 V.
   Netlists: ../pex/buf_1/minirail__buf_1.pex.spice, ../pex/buf_2/minirail__buf_2.pex.spice, ../pex/buf_4/minirail__buf_4.pex.spice, ../pex/inv_1/minirail__inv_1.pex.spice, ../pex/inv_2/minirail__inv_2.pex.spice, ../pex/inv_4/minirail__inv_4.pex.spice, ../pex/nand2_1/minirail__nand2_1.pex.spice, ../pex/nor2_1/minirail__nor2_1.pex.spice
   Slew 20-80 %, delay 50 %, internal power in pJ (load C*V^2 excluded).
   Output max_capacitance: the load at which the output transition at the largest input slew
   reaches max_transition; each cell's load index reaches past it. */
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
  lu_table_template (del_5x6_30ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.5");
    index_2 ("5.000000e-04, 0.002, 0.005, 0.01, 0.02, 0.03");
  }
  power_lut_template (pwr_5x6_30ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.5");
    index_2 ("5.000000e-04, 0.002, 0.005, 0.01, 0.02, 0.03");
  }
  lu_table_template (del_5x6_60ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.5");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.06");
  }
  power_lut_template (pwr_5x6_60ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.5");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.06");
  }
  lu_table_template (del_5x6_120ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.5");
    index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.12");
  }
  power_lut_template (pwr_5x6_120ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.5");
    index_2 ("0.002, 0.008, 0.02, 0.04, 0.08, 0.12");
  }
  cell (minirail__buf_1) {
    area : 4.3792;
    cell_footprint : "minirail__buf";
    cell_leakage_power : 3.377624e-06;
    leakage_power () {
      when : "!A";
      value : 2.628830e-06;
    }
    leakage_power () {
      when : "A";
      value : 4.126419e-06;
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
      capacitance : 0.00153404;
      rise_capacitance : 0.00153401;
      fall_capacitance : 0.00153407;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.0249992;
      max_transition : 0.5;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x6_30ff) {
            values ( \
            "0.0533839, 0.0752959, 0.117071, 0.185246, 0.320673, 0.455875", \
            "0.0635992, 0.0852487, 0.127042, 0.195429, 0.331061, 0.46634", \
            "0.0793541, 0.100922, 0.142607, 0.211108, 0.346985, 0.482402", \
            "0.0985944, 0.120111, 0.16179, 0.230473, 0.366427, 0.501958", \
            "0.110488, 0.132572, 0.173959, 0.242406, 0.378656, 0.51431" );
        }
        rise_transition (del_5x6_30ff) {
            values ( \
            "0.0274895, 0.0562072, 0.113995, 0.210349, 0.403046, 0.595739", \
            "0.027513, 0.0562122, 0.113995, 0.210349, 0.403046, 0.59574", \
            "0.0282514, 0.0564955, 0.114012, 0.210349, 0.403046, 0.595739", \
            "0.0301342, 0.0574022, 0.114759, 0.210823, 0.403183, 0.59574", \
            "0.034424, 0.0593207, 0.115203, 0.211259, 0.403782, 0.596249" );
        }
        cell_fall (del_5x6_30ff) {
            values ( \
            "0.0835896, 0.0967611, 0.116753, 0.145089, 0.197737, 0.249433", \
            "0.095336, 0.108454, 0.128437, 0.156779, 0.209433, 0.26113", \
            "0.123005, 0.13608, 0.156091, 0.184475, 0.237163, 0.288875", \
            "0.188215, 0.202388, 0.223296, 0.252089, 0.304931, 0.356664", \
            "0.269436, 0.286421, 0.309875, 0.340609, 0.394857, 0.447065" );
        }
        fall_transition (del_5x6_30ff) {
            values ( \
            "0.0196578, 0.0299374, 0.0488109, 0.0798838, 0.143983, 0.209707", \
            "0.0196771, 0.0299569, 0.0488263, 0.0798893, 0.143985, 0.209708", \
            "0.0197791, 0.030064, 0.0488831, 0.0799101, 0.14399, 0.209709", \
            "0.0234179, 0.0331526, 0.0509812, 0.0810363, 0.144374, 0.209862", \
            "0.0307886, 0.0407068, 0.0577614, 0.0865876, 0.148046, 0.212125" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x6_30ff) {
            values ( \
            "0.00416274, 0.0043516, 0.00449757, 0.00456959, 0.00460596, 0.00461677", \
            "0.00395445, 0.00410929, 0.00425962, 0.00436044, 0.00442414, 0.0044452", \
            "0.00373917, 0.00386473, 0.00400573, 0.0041235, 0.00421981, 0.00425905", \
            "0.00362197, 0.00371517, 0.00383291, 0.00394737, 0.00406222, 0.00411926", \
            "0.00371772, 0.00378361, 0.00387808, 0.00398015, 0.00409625, 0.00416142" );
        }
        fall_power (pwr_5x6_30ff) {
            values ( \
            "0.00866257, 0.00883252, 0.0089525, 0.00900949, 0.00904114, 0.00905163", \
            "0.00838896, 0.00854863, 0.00866831, 0.00873035, 0.00876407, 0.00877543", \
            "0.00825148, 0.00839536, 0.00852222, 0.00859684, 0.00864408, 0.00866103", \
            "0.00818983, 0.00830442, 0.00843492, 0.00853306, 0.00860593, 0.0086352", \
            "0.00830811, 0.00838923, 0.00850475, 0.00860901, 0.00869901, 0.00873864" );
        }
      }
    }
  }
  cell (minirail__buf_2) {
    area : 5.4740;
    cell_footprint : "minirail__buf";
    cell_leakage_power : 3.923548e-06;
    leakage_power () {
      when : "!A";
      value : 5.182659e-06;
    }
    leakage_power () {
      when : "A";
      value : 2.664438e-06;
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
      capacitance : 0.00166222;
      rise_capacitance : 0.00166225;
      fall_capacitance : 0.00166219;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.0504516;
      max_transition : 0.5;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x6_60ff) {
            values ( \
            "0.0617982, 0.0841876, 0.126285, 0.194713, 0.330332, 0.465613", \
            "0.0722604, 0.0944719, 0.136487, 0.205005, 0.340738, 0.476063", \
            "0.0920362, 0.113998, 0.155854, 0.224463, 0.360427, 0.495884", \
            "0.120902, 0.143407, 0.185218, 0.253826, 0.389841, 0.525406", \
            "0.144016, 0.168084, 0.209816, 0.278224, 0.414442, 0.55001" );
        }
        rise_transition (del_5x6_60ff) {
            values ( \
            "0.0241549, 0.052212, 0.109753, 0.206079, 0.398775, 0.591469", \
            "0.0241582, 0.052225, 0.109754, 0.206078, 0.398775, 0.591469", \
            "0.0247584, 0.0523781, 0.109769, 0.206079, 0.398775, 0.591469", \
            "0.0281106, 0.0541247, 0.110556, 0.206427, 0.398794, 0.591469", \
            "0.0340983, 0.0574912, 0.111698, 0.207104, 0.399426, 0.591882" );
        }
        cell_fall (del_5x6_60ff) {
            values ( \
            "0.0935418, 0.108897, 0.130677, 0.160252, 0.213605, 0.265323", \
            "0.105554, 0.120863, 0.142637, 0.172218, 0.225576, 0.277296", \
            "0.132755, 0.147999, 0.169772, 0.199382, 0.252766, 0.304497", \
            "0.199833, 0.215845, 0.238049, 0.267899, 0.321411, 0.373172", \
            "0.285381, 0.304692, 0.329882, 0.361787, 0.41672, 0.468759" );
        }
        fall_transition (del_5x6_60ff) {
            values ( \
            "0.021166, 0.0320891, 0.0514438, 0.0827242, 0.146828, 0.212783", \
            "0.0211714, 0.0321022, 0.0514522, 0.0827267, 0.146828, 0.212783", \
            "0.0212127, 0.0321839, 0.0515075, 0.08275, 0.146833, 0.212784", \
            "0.0241041, 0.0343412, 0.0527721, 0.0834081, 0.147087, 0.212897", \
            "0.0322031, 0.0428891, 0.0603914, 0.0894409, 0.150743, 0.215055" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x6_60ff) {
            values ( \
            "0.00727602, 0.00766978, 0.00802494, 0.008226, 0.00834337, 0.00838333", \
            "0.00710279, 0.0074469, 0.00778211, 0.00800879, 0.00815682, 0.0082094", \
            "0.00683498, 0.00710346, 0.00740598, 0.00766099, 0.00787097, 0.00795774", \
            "0.00666021, 0.00685146, 0.00709767, 0.00734109, 0.00758735, 0.0077101", \
            "0.00675334, 0.00688399, 0.00707776, 0.00729148, 0.00753773, 0.00767613" );
        }
        fall_power (pwr_5x6_60ff) {
            values ( \
            "0.0125839, 0.0129554, 0.0132477, 0.0133983, 0.0134855, 0.0135158", \
            "0.0122994, 0.0126593, 0.012951, 0.0131066, 0.0131965, 0.0132284", \
            "0.012134, 0.0124489, 0.0127389, 0.0129129, 0.0130253, 0.0130658", \
            "0.0120277, 0.0122657, 0.0125451, 0.01276, 0.0129224, 0.0129883", \
            "0.0121791, 0.0123327, 0.0125702, 0.0127917, 0.0129872, 0.013075" );
        }
      }
    }
  }
  cell (minirail__buf_4) {
    area : 7.6636;
    cell_footprint : "minirail__buf";
    cell_leakage_power : 6.535486e-06;
    leakage_power () {
      when : "!A";
      value : 1.027288e-05;
    }
    leakage_power () {
      when : "A";
      value : 2.798096e-06;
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
      capacitance : 0.00187631;
      rise_capacitance : 0.0018763;
      fall_capacitance : 0.00187631;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.100631;
      max_transition : 0.5;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x6_120ff) {
            values ( \
            "0.0837434, 0.10747, 0.150068, 0.218796, 0.354696, 0.490103", \
            "0.0947956, 0.118492, 0.161034, 0.229771, 0.365715, 0.501141", \
            "0.117313, 0.140822, 0.183173, 0.251885, 0.387958, 0.523484", \
            "0.161873, 0.186203, 0.228673, 0.297202, 0.433284, 0.568903", \
            "0.205741, 0.232314, 0.275365, 0.343905, 0.479992, 0.615527" );
        }
        rise_transition (del_5x6_120ff) {
            values ( \
            "0.0282838, 0.0554239, 0.111726, 0.207565, 0.40018, 0.592873", \
            "0.0282831, 0.0554297, 0.11173, 0.207566, 0.40018, 0.592873", \
            "0.0283885, 0.055508, 0.111759, 0.20757, 0.40018, 0.592873", \
            "0.0321911, 0.0578413, 0.112679, 0.207789, 0.400184, 0.592873", \
            "0.0394934, 0.0628638, 0.115234, 0.209094, 0.400765, 0.593168" );
        }
        cell_fall (del_5x6_120ff) {
            values ( \
            "0.122671, 0.140903, 0.165782, 0.198049, 0.253675, 0.30615", \
            "0.135068, 0.153285, 0.178171, 0.210446, 0.266077, 0.318554", \
            "0.16192, 0.180088, 0.204951, 0.237237, 0.292882, 0.345365", \
            "0.231255, 0.249388, 0.274283, 0.306643, 0.362364, 0.41488", \
            "0.329949, 0.351148, 0.378592, 0.41255, 0.469117, 0.521733" );
        }
        fall_transition (del_5x6_120ff) {
            values ( \
            "0.0281859, 0.0399585, 0.0596752, 0.0906922, 0.153332, 0.217936", \
            "0.0281892, 0.0399597, 0.0596749, 0.090693, 0.153331, 0.217936", \
            "0.028196, 0.0400014, 0.0597144, 0.0907123, 0.153337, 0.217937", \
            "0.0287787, 0.0404863, 0.0600438, 0.0909007, 0.153415, 0.217976", \
            "0.0376901, 0.0491288, 0.067127, 0.0959445, 0.156083, 0.219425" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x6_120ff) {
            values ( \
            "0.013896, 0.0144767, 0.0151559, 0.0156571, 0.0160107, 0.0161475", \
            "0.0137623, 0.0143261, 0.0149744, 0.0154819, 0.0158586, 0.0160062", \
            "0.0135297, 0.0139845, 0.0145325, 0.0150324, 0.0154821, 0.0156819", \
            "0.0132717, 0.0135793, 0.0140069, 0.0144583, 0.0149507, 0.0152099", \
            "0.0132938, 0.0134817, 0.0138002, 0.0141791, 0.0146481, 0.014929" );
        }
        fall_power (pwr_5x6_120ff) {
            values ( \
            "0.02045, 0.0210373, 0.0216426, 0.0220135, 0.0222539, 0.0223429", \
            "0.0201935, 0.0207773, 0.0213836, 0.0217615, 0.0220029, 0.0220917", \
            "0.0199846, 0.020525, 0.0211042, 0.0214978, 0.0217617, 0.0218622", \
            "0.0197913, 0.0201896, 0.0207118, 0.0211443, 0.0214917, 0.0216366", \
            "0.0199306, 0.0201336, 0.020543, 0.0209649, 0.0213657, 0.0215534" );
        }
      }
    }
  }
  cell (minirail__inv_1) {
    area : 3.2844;
    cell_footprint : "minirail__inv";
    cell_leakage_power : 1.314444e-06;
    leakage_power () {
      when : "!A";
      value : 7.390577e-08;
    }
    leakage_power () {
      when : "A";
      value : 2.554982e-06;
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
      capacitance : 0.00151232;
      rise_capacitance : 0.00151233;
      fall_capacitance : 0.00151231;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.0247908;
      max_transition : 0.5;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x6_30ff) {
            values ( \
            "0.0298423, 0.0513569, 0.0927302, 0.160721, 0.29609, 0.431289", \
            "0.0426189, 0.063708, 0.105261, 0.173666, 0.309462, 0.444859", \
            "0.0679979, 0.0913054, 0.132401, 0.200691, 0.33667, 0.472247", \
            "0.111911, 0.150738, 0.20241, 0.270456, 0.406089, 0.541635", \
            "0.165535, 0.222664, 0.298811, 0.38657, 0.523416, 0.658651" );
        }
        rise_transition (del_5x6_30ff) {
            values ( \
            "0.0263747, 0.0552954, 0.113115, 0.209467, 0.402162, 0.594855", \
            "0.0268226, 0.0552968, 0.113115, 0.209467, 0.402162, 0.594855", \
            "0.0378286, 0.059478, 0.11312, 0.209467, 0.402162, 0.594855", \
            "0.0634639, 0.0890896, 0.130237, 0.21343, 0.402162, 0.594855", \
            "0.0942483, 0.131746, 0.181473, 0.249019, 0.412179, 0.595492" );
        }
        cell_fall (del_5x6_30ff) {
            values ( \
            "0.0142913, 0.0222984, 0.0378917, 0.0637097, 0.115256, 0.16678", \
            "0.0228011, 0.0328451, 0.0485563, 0.0744457, 0.126041, 0.177584", \
            "0.0301205, 0.0466191, 0.0689935, 0.0961818, 0.147731, 0.199265", \
            "0.0343714, 0.061406, 0.0980033, 0.140927, 0.202561, 0.253954", \
            "0.0283749, 0.0675435, 0.120652, 0.182831, 0.271413, 0.339441" );
        }
        fall_transition (del_5x6_30ff) {
            values ( \
            "0.00908036, 0.0190755, 0.0391092, 0.0725259, 0.139361, 0.206199", \
            "0.0140377, 0.0215553, 0.0394306, 0.0725248, 0.139361, 0.206199", \
            "0.0243048, 0.0347049, 0.049667, 0.0765077, 0.139397, 0.206199", \
            "0.0434107, 0.0598767, 0.0824106, 0.109809, 0.158032, 0.214577", \
            "0.0683007, 0.0919757, 0.12394, 0.161924, 0.217798, 0.263451" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x6_30ff) {
            values ( \
            "0.00422129, 0.00437534, 0.00447843, 0.0045317, 0.00456392, 0.00457562", \
            "0.00402848, 0.00413848, 0.00427155, 0.00438189, 0.00447099, 0.00450897", \
            "0.00399242, 0.00404365, 0.00412794, 0.0042282, 0.0043443, 0.00440658", \
            "0.00408164, 0.00407117, 0.00408542, 0.004127, 0.00420602, 0.00426759", \
            "0.00433047, 0.00425962, 0.00420205, 0.00417469, 0.00418208, 0.00420818" );
        }
        fall_power (pwr_5x6_30ff) {
            values ( \
            "-4.262850e-04, -3.502836e-04, -3.148254e-04, -2.998890e-04, -2.917728e-04, -2.889810e-04", \
            "-6.393654e-04, -4.994262e-04, -4.011570e-04, -3.498210e-04, -3.188484e-04, -3.076506e-04", \
            "-7.608726e-04, -6.423894e-04, -5.139738e-04, -4.256100e-04, -3.634488e-04, -3.390552e-04", \
            "-7.336188e-04, -7.029504e-04, -6.221322e-04, -5.281056e-04, -4.371282e-04, -3.947742e-04", \
            "-4.910418e-04, -5.573466e-04, -5.764896e-04, -5.445072e-04, -4.764222e-04, -4.327794e-04" );
        }
      }
    }
  }
  cell (minirail__inv_2) {
    area : 3.2844;
    cell_footprint : "minirail__inv";
    cell_leakage_power : 2.609103e-06;
    leakage_power () {
      when : "!A";
      value : 1.093390e-07;
    }
    leakage_power () {
      when : "A";
      value : 5.108866e-06;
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
      capacitance : 0.00307235;
      rise_capacitance : 0.00307234;
      fall_capacitance : 0.00307236;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.0500528;
      max_transition : 0.5;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x6_60ff) {
            values ( \
            "0.0268498, 0.0487097, 0.0901871, 0.158189, 0.293551, 0.428745", \
            "0.03964, 0.0609186, 0.102649, 0.171134, 0.306948, 0.44234", \
            "0.0635418, 0.0884216, 0.129652, 0.198072, 0.334138, 0.469734", \
            "0.103762, 0.145744, 0.199233, 0.267632, 0.403413, 0.539035", \
            "0.152096, 0.214327, 0.293613, 0.383088, 0.520492, 0.655841" );
        }
        rise_transition (del_5x6_60ff) {
            values ( \
            "0.0218671, 0.0507829, 0.1086, 0.204951, 0.397645, 0.590338", \
            "0.0226932, 0.0507841, 0.108602, 0.204951, 0.397645, 0.590338", \
            "0.034519, 0.055552, 0.10865, 0.204951, 0.397645, 0.590338", \
            "0.058368, 0.0855625, 0.126604, 0.209178, 0.397645, 0.590338", \
            "0.0875965, 0.127638, 0.178398, 0.24563, 0.407997, 0.591037" );
        }
        cell_fall (del_5x6_60ff) {
            values ( \
            "0.0132609, 0.0213347, 0.0368934, 0.0626164, 0.113961, 0.165281", \
            "0.0217348, 0.0323351, 0.0480743, 0.073878, 0.125277, 0.176617", \
            "0.0292184, 0.0467835, 0.0695334, 0.0966516, 0.148019, 0.199356", \
            "0.0347422, 0.0638532, 0.101422, 0.144473, 0.20549, 0.256647", \
            "0.0314328, 0.0740791, 0.129114, 0.191941, 0.280159, 0.347375" );
        }
        fall_transition (del_5x6_60ff) {
            values ( \
            "0.00762491, 0.0177427, 0.0380377, 0.0718603, 0.139511, 0.207164", \
            "0.0126034, 0.0203126, 0.0383413, 0.0718607, 0.139511, 0.207164", \
            "0.0221324, 0.033074, 0.0483834, 0.0756126, 0.139516, 0.207164", \
            "0.0402178, 0.057572, 0.0804107, 0.107988, 0.157132, 0.214769", \
            "0.0640353, 0.0892204, 0.121611, 0.159495, 0.215254, 0.261612" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x6_60ff) {
            values ( \
            "0.0076688, 0.00806436, 0.00829472, 0.00840306, 0.00846514, 0.00848692", \
            "0.00727708, 0.00755003, 0.00786249, 0.00810314, 0.00828566, 0.0083609", \
            "0.00719957, 0.00733153, 0.00753816, 0.00777305, 0.00802756, 0.00815735", \
            "0.00734444, 0.00734193, 0.00740006, 0.00751634, 0.00771344, 0.00785675", \
            "0.00776349, 0.00763837, 0.00755612, 0.00753938, 0.00760114, 0.00768249" );
        }
        fall_power (pwr_5x6_60ff) {
            values ( \
            "-0.00165173, -0.00144111, -0.00135508, -0.00132142, -0.00130376, -0.00129778", \
            "-0.00211743, -0.00177059, -0.0015397, -0.00142594, -0.0013598, -0.00133621", \
            "-0.00235047, -0.00207646, -0.00178478, -0.00158923, -0.00145448, -0.00140274", \
            "-0.00230544, -0.00222605, -0.0020361, -0.00182251, -0.00161993, -0.00152722", \
            "-0.00188563, -0.00200165, -0.00200675, -0.00190872, -0.00173856, -0.00163432" );
        }
      }
    }
  }
  cell (minirail__inv_4) {
    area : 5.4740;
    cell_footprint : "minirail__inv";
    cell_leakage_power : 5.218250e-06;
    leakage_power () {
      when : "!A";
      value : 2.188937e-07;
    }
    leakage_power () {
      when : "A";
      value : 1.021761e-05;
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
      capacitance : 0.00600156;
      rise_capacitance : 0.00600156;
      fall_capacitance : 0.00600156;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.100099;
      max_transition : 0.5;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x6_120ff) {
            values ( \
            "0.0269746, 0.04886, 0.0903541, 0.158363, 0.29373, 0.428926", \
            "0.0397494, 0.0610445, 0.102793, 0.171292, 0.307117, 0.442514", \
            "0.063681, 0.0885373, 0.129779, 0.198212, 0.334292, 0.469896", \
            "0.10394, 0.145887, 0.199357, 0.267756, 0.403549, 0.53918", \
            "0.152313, 0.214499, 0.293755, 0.383213, 0.520617, 0.655972" );
        }
        rise_transition (del_5x6_120ff) {
            values ( \
            "0.021905, 0.0508246, 0.108642, 0.204992, 0.397686, 0.590378", \
            "0.0227061, 0.0508261, 0.108642, 0.204992, 0.397686, 0.590379", \
            "0.0345444, 0.0555675, 0.108682, 0.204992, 0.397686, 0.590379", \
            "0.0584101, 0.0855828, 0.126617, 0.209205, 0.397686, 0.590379", \
            "0.0876709, 0.127672, 0.178414, 0.245643, 0.408024, 0.591074" );
        }
        cell_fall (del_5x6_120ff) {
            values ( \
            "0.0133212, 0.021401, 0.0369627, 0.0626866, 0.114032, 0.165352", \
            "0.0218055, 0.0323997, 0.0481398, 0.0739461, 0.125346, 0.176687", \
            "0.0293024, 0.0468579, 0.0696013, 0.0967163, 0.148087, 0.199425", \
            "0.0348506, 0.0639415, 0.1015, 0.144545, 0.205555, 0.256713", \
            "0.0315686, 0.0741844, 0.129203, 0.192021, 0.280232, 0.347443" );
        }
        fall_transition (del_5x6_120ff) {
            values ( \
            "0.00763764, 0.0177597, 0.0380521, 0.0718751, 0.139525, 0.207178", \
            "0.0126045, 0.0203119, 0.0383494, 0.0718751, 0.139526, 0.207178", \
            "0.0221409, 0.03307, 0.048377, 0.0756156, 0.139529, 0.207178", \
            "0.0402358, 0.0575749, 0.0804049, 0.10798, 0.15713, 0.214773", \
            "0.064067, 0.0892329, 0.121611, 0.159488, 0.215244, 0.261604" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x6_120ff) {
            values ( \
            "0.0151167, 0.0159212, 0.0163898, 0.0166097, 0.0167366, 0.0167798", \
            "0.0143247, 0.0148785, 0.0155126, 0.0160013, 0.0163715, 0.0165227", \
            "0.0141669, 0.0144349, 0.0148544, 0.0153312, 0.0158475, 0.0161103", \
            "0.0144552, 0.0144523, 0.0145718, 0.0148089, 0.0152103, 0.0155001", \
            "0.015292, 0.0150436, 0.0148812, 0.0148506, 0.0149781, 0.0151462" );
        }
        fall_power (pwr_5x6_120ff) {
            values ( \
            "-0.00301401, -0.00258643, -0.00241173, -0.00234346, -0.00230765, -0.00229554", \
            "-0.00395617, -0.00325425, -0.00278573, -0.00255553, -0.00242148, -0.00237368", \
            "-0.00442845, -0.00387373, -0.0032821, -0.00288592, -0.0026134, -0.00250844", \
            "-0.00434172, -0.00417924, -0.00379323, -0.00335993, -0.00294914, -0.00276113", \
            "-0.00350438, -0.00373383, -0.00373981, -0.00353875, -0.00319196, -0.00298016" );
        }
      }
    }
  }
  cell (minirail__nand2_1) {
    area : 4.3792;
    cell_footprint : "minirail__nand2";
    cell_leakage_power : 1.344101e-06;
    leakage_power () {
      when : "!A & !B";
      value : 1.037295e-08;
    }
    leakage_power () {
      when : "!A & B";
      value : 1.183709e-07;
    }
    leakage_power () {
      when : "A & !B";
      value : 9.053845e-08;
    }
    leakage_power () {
      when : "A & B";
      value : 5.157121e-06;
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
      capacitance : 0.00188536;
      rise_capacitance : 0.00188534;
      fall_capacitance : 0.00188539;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00180313;
      rise_capacitance : 0.00181476;
      fall_capacitance : 0.0017915;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.0279534;
      max_transition : 0.5;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x6_30ff) {
            values ( \
            "0.0334023, 0.0524223, 0.0883999, 0.147206, 0.264109, 0.380814", \
            "0.0452578, 0.0640912, 0.100625, 0.160079, 0.277525, 0.394461", \
            "0.0707784, 0.0908985, 0.126958, 0.18652, 0.304408, 0.421629", \
            "0.115508, 0.148995, 0.195491, 0.255249, 0.372936, 0.490298", \
            "0.169179, 0.21881, 0.287503, 0.368102, 0.489231, 0.606285" );
        }
        rise_transition (del_5x6_30ff) {
            values ( \
            "0.0284173, 0.0533724, 0.103276, 0.186443, 0.352776, 0.519108", \
            "0.0284423, 0.0533723, 0.103276, 0.186443, 0.352776, 0.519108", \
            "0.0385351, 0.0574087, 0.103355, 0.186444, 0.352776, 0.519108", \
            "0.0656283, 0.0873663, 0.12227, 0.19211, 0.352776, 0.519108", \
            "0.0990178, 0.130562, 0.1744, 0.231939, 0.367571, 0.521821" );
        }
        cell_fall (del_5x6_30ff) {
            values ( \
            "0.0217804, 0.0327139, 0.0539804, 0.0891359, 0.159283, 0.229388", \
            "0.0313279, 0.0426084, 0.0641345, 0.0994667, 0.169733, 0.239884", \
            "0.042838, 0.0602099, 0.0851271, 0.120492, 0.190844, 0.26104", \
            "0.0542447, 0.0823886, 0.122439, 0.170879, 0.244278, 0.314366", \
            "0.0569845, 0.0974974, 0.15521, 0.224634, 0.325481, 0.404155" );
        }
        fall_transition (del_5x6_30ff) {
            values ( \
            "0.0171425, 0.031288, 0.0595289, 0.106578, 0.200661, 0.294738", \
            "0.019643, 0.0319021, 0.0595274, 0.106579, 0.200661, 0.294738", \
            "0.0306885, 0.0434937, 0.0652228, 0.107584, 0.20066, 0.294738", \
            "0.0523114, 0.0702517, 0.0971491, 0.132981, 0.209992, 0.296861", \
            "0.0803705, 0.105688, 0.141793, 0.187157, 0.259379, 0.331168" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x6_30ff) {
            values ( \
            "0.00560305, 0.00582121, 0.00595913, 0.00602769, 0.00606869, 0.00608344", \
            "0.00523935, 0.0054448, 0.00567824, 0.00584976, 0.0059754, 0.00602562", \
            "0.0051138, 0.00522114, 0.00539933, 0.00559606, 0.0057937, 0.00588856", \
            "0.00515297, 0.00517157, 0.00523515, 0.0053489, 0.00553142, 0.00565383", \
            "0.00537104, 0.00532345, 0.00529652, 0.005312, 0.00539463, 0.00548173" );
        }
        fall_power (pwr_5x6_30ff) {
            values ( \
            "-2.001114e-04, -1.185984e-04, -7.402680e-05, -5.366160e-05, -4.215600e-05, -3.812400e-05", \
            "-4.654908e-04, -3.122154e-04, -1.910250e-04, -1.229292e-04, -8.023500e-05, -6.444000e-05", \
            "-6.349176e-04, -5.002740e-04, -3.457350e-04, -2.300994e-04, -1.449234e-04, -1.102788e-04", \
            "-6.584742e-04, -6.081354e-04, -5.046318e-04, -3.826494e-04, -2.579040e-04, -1.973142e-04", \
            "-4.667832e-04, -5.041998e-04, -4.987044e-04, -4.429404e-04, -3.414060e-04, -2.751408e-04" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x6_30ff) {
            values ( \
            "0.0451276, 0.0633726, 0.0989601, 0.157647, 0.274532, 0.391251", \
            "0.0574795, 0.075963, 0.111907, 0.170899, 0.288029, 0.404852", \
            "0.0848895, 0.103128, 0.13901, 0.198128, 0.315487, 0.432444", \
            "0.140416, 0.167522, 0.20878, 0.267622, 0.384901, 0.501922", \
            "0.207111, 0.247168, 0.307702, 0.382804, 0.50177, 0.618593" );
        }
        rise_transition (del_5x6_30ff) {
            values ( \
            "0.0382752, 0.0633628, 0.113427, 0.196766, 0.363306, 0.529769", \
            "0.038274, 0.0633615, 0.113427, 0.196767, 0.363307, 0.529768", \
            "0.0432446, 0.0651538, 0.113429, 0.196767, 0.363306, 0.529768", \
            "0.0699312, 0.0908496, 0.128157, 0.200878, 0.363306, 0.529769", \
            "0.105401, 0.134801, 0.177744, 0.237043, 0.37614, 0.531872" );
        }
        cell_fall (del_5x6_30ff) {
            values ( \
            "0.0261389, 0.0369305, 0.0581161, 0.0932344, 0.16336, 0.233457", \
            "0.0353159, 0.0463968, 0.0678093, 0.103067, 0.173284, 0.243415", \
            "0.0474868, 0.061836, 0.0854306, 0.120966, 0.191379, 0.26159", \
            "0.0624716, 0.0852576, 0.118815, 0.162282, 0.235877, 0.306416", \
            "0.0693746, 0.103483, 0.152388, 0.211851, 0.302183, 0.379234" );
        }
        fall_transition (del_5x6_30ff) {
            values ( \
            "0.0171528, 0.0312879, 0.05953, 0.106577, 0.200661, 0.294738", \
            "0.0181478, 0.0315181, 0.0595301, 0.106578, 0.200661, 0.294738", \
            "0.0254266, 0.0378632, 0.0625566, 0.107271, 0.200661, 0.294738", \
            "0.043231, 0.0578857, 0.0829842, 0.122094, 0.206333, 0.296443", \
            "0.0684863, 0.0874985, 0.117451, 0.159416, 0.236902, 0.316755" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (pwr_5x6_30ff) {
            values ( \
            "0.00784552, 0.00788503, 0.00791331, 0.00792821, 0.0079361, 0.00793736", \
            "0.00757789, 0.00765853, 0.00774513, 0.00780848, 0.00785473, 0.00787202", \
            "0.00744634, 0.00750257, 0.00758784, 0.0076755, 0.00775974, 0.00779863", \
            "0.00744782, 0.00745896, 0.00749186, 0.00754748, 0.00763154, 0.00768484", \
            "0.00762185, 0.00758872, 0.00756061, 0.0075545, 0.00758115, 0.00761427" );
        }
        fall_power (pwr_5x6_30ff) {
            values ( \
            "-1.336518e-04, -8.083440e-05, -5.126580e-05, -3.732300e-05, -2.931120e-05, -2.648160e-05", \
            "-3.451320e-04, -2.273382e-04, -1.383030e-04, -8.872200e-05, -5.750280e-05, -4.590540e-05", \
            "-5.096970e-04, -3.922038e-04, -2.654856e-04, -1.738224e-04, -1.084734e-04, -8.212860e-05", \
            "-6.053724e-04, -5.317398e-04, -4.234626e-04, -3.131172e-04, -2.067858e-04, -1.564236e-04", \
            "-5.690160e-04, -5.417964e-04, -4.851414e-04, -4.049208e-04, -2.985516e-04, -2.360196e-04" );
        }
      }
    }
  }
  cell (minirail__nor2_1) {
    area : 4.3792;
    cell_footprint : "minirail__nor2";
    cell_leakage_power : 1.358384e-06;
    leakage_power () {
      when : "!A & !B";
      value : 1.468622e-07;
    }
    leakage_power () {
      when : "!A & B";
      value : 2.579298e-06;
    }
    leakage_power () {
      when : "A & !B";
      value : 1.370154e-07;
    }
    leakage_power () {
      when : "A & B";
      value : 2.570362e-06;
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
      capacitance : 0.00159353;
      rise_capacitance : 0.00159354;
      fall_capacitance : 0.00159351;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (B) {
      direction : input;
      capacitance : 0.00167437;
      rise_capacitance : 0.00167438;
      fall_capacitance : 0.00167436;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      max_capacitance : 0.0134919;
      max_transition : 0.5;
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x6_30ff) {
            values ( \
            "0.0682171, 0.105819, 0.179146, 0.300129, 0.541248, 0.782122", \
            "0.0797744, 0.117107, 0.190783, 0.312377, 0.554122, 0.795289", \
            "0.103095, 0.140032, 0.213295, 0.334823, 0.576885, 0.818333", \
            "0.149963, 0.194048, 0.268564, 0.389809, 0.631692, 0.873219", \
            "0.207937, 0.265933, 0.355989, 0.48169, 0.723608, 0.965075" );
        }
        rise_transition (del_5x6_30ff) {
            values ( \
            "0.0592958, 0.109166, 0.208697, 0.374429, 0.705791, 1.03712", \
            "0.0593211, 0.109169, 0.208697, 0.374429, 0.70579, 1.03712", \
            "0.0610307, 0.109282, 0.208697, 0.374429, 0.70579, 1.03712", \
            "0.0794001, 0.121193, 0.212432, 0.374443, 0.705783, 1.03712", \
            "0.11038, 0.154799, 0.237379, 0.385854, 0.706087, 1.03712" );
        }
        cell_fall (del_5x6_30ff) {
            values ( \
            "0.0193892, 0.0280247, 0.0442231, 0.0704624, 0.122346, 0.174028", \
            "0.0301778, 0.0386887, 0.0548088, 0.0810609, 0.132958, 0.184645", \
            "0.0434917, 0.056678, 0.0764216, 0.102805, 0.154637, 0.206303", \
            "0.0575685, 0.0788932, 0.110814, 0.150538, 0.209607, 0.261016", \
            "0.0628924, 0.093585, 0.139767, 0.197146, 0.281807, 0.348002" );
        }
        fall_transition (del_5x6_30ff) {
            values ( \
            "0.0148753, 0.0250153, 0.0450118, 0.0783655, 0.145189, 0.212048", \
            "0.0172501, 0.0258582, 0.0449244, 0.0783547, 0.145189, 0.212048", \
            "0.0283435, 0.0377657, 0.0527889, 0.0811243, 0.145185, 0.212047", \
            "0.0489155, 0.063719, 0.0852741, 0.112147, 0.161788, 0.219323", \
            "0.0753988, 0.0968459, 0.127409, 0.164668, 0.220072, 0.266171" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pwr_5x6_30ff) {
            values ( \
            "0.00650127, 0.00659641, 0.00666771, 0.00670732, 0.00673213, 0.00673326", \
            "0.00632776, 0.00640536, 0.00650273, 0.00658644, 0.00665575, 0.00667707", \
            "0.00625719, 0.00630808, 0.00637784, 0.00645796, 0.00655039, 0.00659059", \
            "0.00620306, 0.00624089, 0.00628841, 0.00634269, 0.00641931, 0.006459", \
            "0.00621334, 0.00622879, 0.00625581, 0.00629066, 0.00634236, 0.00635393" );
        }
        fall_power (pwr_5x6_30ff) {
            values ( \
            "7.481898e-04, 7.526628e-04, 7.554042e-04, 7.566246e-04, 7.570692e-04, 7.569630e-04", \
            "5.900670e-04, 6.238386e-04, 6.493194e-04, 6.644124e-04, 6.736950e-04, 6.768504e-04", \
            "4.517442e-04, 5.091462e-04, 5.637852e-04, 6.016842e-04, 6.282954e-04, 6.384942e-04", \
            "3.802572e-04, 4.189554e-04, 4.773600e-04, 5.318082e-04, 5.793408e-04, 6.000120e-04", \
            "5.091048e-04, 4.921164e-04, 4.973994e-04, 5.245272e-04, 5.637276e-04, 5.852034e-04" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x6_30ff) {
            values ( \
            "0.0556784, 0.0938955, 0.167624, 0.288812, 0.530059, 0.770984", \
            "0.0648448, 0.102636, 0.176851, 0.298873, 0.540961, 0.782276", \
            "0.0896153, 0.126441, 0.199955, 0.321845, 0.564338, 0.80602", \
            "0.141415, 0.189173, 0.262897, 0.383826, 0.625723, 0.867381", \
            "0.202968, 0.270442, 0.367194, 0.490689, 0.731326, 0.972384" );
        }
        rise_transition (del_5x6_30ff) {
            values ( \
            "0.0592534, 0.109164, 0.208697, 0.374429, 0.705791, 1.03712", \
            "0.0590977, 0.109154, 0.208697, 0.374429, 0.705791, 1.03712", \
            "0.0631443, 0.109087, 0.208695, 0.374429, 0.70579, 1.03712", \
            "0.0905701, 0.128959, 0.213686, 0.374414, 0.705783, 1.03712", \
            "0.124108, 0.17521, 0.251895, 0.389608, 0.705747, 1.03712" );
        }
        cell_fall (del_5x6_30ff) {
            values ( \
            "0.0164041, 0.0244172, 0.0400392, 0.0658758, 0.117435, 0.168964", \
            "0.0258191, 0.0351021, 0.0508549, 0.0767872, 0.128413, 0.179968", \
            "0.0346733, 0.0501044, 0.0716567, 0.0985192, 0.150129, 0.201686", \
            "0.0409322, 0.0664076, 0.101892, 0.144021, 0.204952, 0.256335", \
            "0.0370014, 0.0739782, 0.12563, 0.186863, 0.274592, 0.342167" );
        }
        fall_transition (del_5x6_30ff) {
            values ( \
            "0.0107299, 0.0207324, 0.0407706, 0.0741855, 0.14102, 0.207858", \
            "0.014785, 0.0225045, 0.0409019, 0.0741851, 0.14102, 0.207858", \
            "0.025418, 0.0352508, 0.0501266, 0.0775928, 0.141021, 0.207858", \
            "0.0456423, 0.0609929, 0.0828704, 0.110007, 0.158737, 0.215701", \
            "0.0721213, 0.0941737, 0.124992, 0.162359, 0.217941, 0.263734" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (pwr_5x6_30ff) {
            values ( \
            "0.00518569, 0.00532364, 0.0054223, 0.00547595, 0.005509, 0.00551365", \
            "0.00495572, 0.00506712, 0.00520292, 0.00531686, 0.00541005, 0.00544175", \
            "0.00489489, 0.00495224, 0.00504307, 0.00515, 0.00527315, 0.00532984", \
            "0.00496218, 0.00496129, 0.00498387, 0.0050327, 0.00512003, 0.00517241", \
            "0.00518594, 0.00513199, 0.00508649, 0.00506761, 0.00508371, 0.00508561" );
        }
        fall_power (pwr_5x6_30ff) {
            values ( \
            "-2.656404e-04, -1.903770e-04, -1.492794e-04, -1.299294e-04, -1.189692e-04, -1.151334e-04", \
            "-4.437072e-04, -2.880810e-04, -1.768482e-04, -1.166526e-04, -7.897320e-05, -6.511140e-05", \
            "-6.238566e-04, -4.583124e-04, -2.941164e-04, -1.858770e-04, -1.109232e-04, -8.143740e-05", \
            "-6.944688e-04, -6.075216e-04, -4.610214e-04, -3.199374e-04, -1.969668e-04, -1.428030e-04", \
            "-5.195628e-04, -5.396346e-04, -4.946652e-04, -3.975138e-04, -2.720574e-04, -2.043162e-04" );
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

/* nested_ctl__ff_n40C_1v05: the nested_ratio control-domain cells at ff -40 C 1.05 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models ff, typical R and C),
   -40 C, VPWR 1.05 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__ff_n40C_1v05) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.05;
  operating_conditions (ff_n40C_1v05) {
    process : 1;
    temperature : -40;
    voltage : 1.05;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ff_n40C_1v05;
  voltage_map (VPWR, 1.05);
  voltage_map (VGND, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 3;
  default_max_capacitance : 0.04;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 3");
    index_2 ("0.0005, 0.006, 0.04");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 3");
    index_2 ("0.02, 3");
  }
  cell (inv_x1) {
    area : 10.1016;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.370618;
    leakage_power () {
      when : "!A";
      value : 0.00110361;
    }
    leakage_power () {
      when : "A";
      value : 0.740132;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0048473;
      rise_capacitance : 0.00485478;
      fall_capacitance : 0.00483982;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0501886, 0.0986065, 0.388935", \
            "0.127313, 0.237746, 0.551842", \
            "-0.214969, 0.233597, 1.29496" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0385341, 0.10857, 0.541395", \
            "0.126698, 0.185165, 0.541972", \
            "0.538546, 0.766665, 1.26478" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0498866, 0.0954084, 0.353233", \
            "0.251542, 0.318846, 0.583833", \
            "1.21691, 1.49334, 2.11483" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0290292, 0.087399, 0.448312", \
            "0.0708979, 0.107009, 0.44831", \
            "0.386862, 0.493379, 0.750158" \
          );
        }
      }
    }
  }
  cell (inv_x2) {
    area : 16.836;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.741238;
    leakage_power () {
      when : "!A";
      value : 0.00220722;
    }
    leakage_power () {
      when : "A";
      value : 1.48027;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00948897;
      rise_capacitance : 0.0094919;
      fall_capacitance : 0.00948604;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.039413, 0.0646035, 0.209678", \
            "0.0894, 0.169946, 0.372549", \
            "-0.355023, -0.0407014, 0.78659" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0255804, 0.0606485, 0.277323", \
            "0.109472, 0.150566, 0.300938", \
            "0.460078, 0.633288, 1.02695" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0393441, 0.063962, 0.193926", \
            "0.229031, 0.277292, 0.422616", \
            "1.12424, 1.32657, 1.81752" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0182047, 0.0474082, 0.227894", \
            "0.0618467, 0.0840649, 0.229255", \
            "0.349959, 0.432829, 0.621147" \
          );
        }
      }
    }
  }
  cell (nand2_x1) {
    area : 20.2032;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.371257;
    leakage_power () {
      when : "!A&!B";
      value : 0.0011052;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00110537;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00255921;
    }
    leakage_power () {
      when : "A&B";
      value : 1.48026;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00550702;
      rise_capacitance : 0.00549152;
      fall_capacitance : 0.00552252;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00496181;
      rise_capacitance : 0.00498597;
      fall_capacitance : 0.00493765;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!(A&B)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.071383, 0.119653, 0.410311", \
            "0.180271, 0.267924, 0.572781", \
            "-0.00965718, 0.349703, 1.33767" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0629941, 0.132989, 0.56569", \
            "0.149209, 0.194853, 0.565871", \
            "0.632842, 0.810709, 1.27845" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.105552, 0.178068, 0.60057", \
            "0.302406, 0.378198, 0.811551", \
            "1.33722, 1.58003, 2.28558" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0743355, 0.163942, 0.717623", \
            "0.0971904, 0.168502, 0.717642", \
            "0.440346, 0.548939, 0.918262" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0775418, 0.126006, 0.417843", \
            "0.19966, 0.278975, 0.580596", \
            "0.0909066, 0.413892, 1.361" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0680923, 0.138184, 0.57152", \
            "0.139585, 0.190028, 0.571449", \
            "0.585145, 0.777514, 1.26689" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.116616, 0.187449, 0.608624", \
            "0.332166, 0.405848, 0.837846", \
            "1.52938, 1.74187, 2.37139" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0743315, 0.163946, 0.717598", \
            "0.0804226, 0.164371, 0.717643", \
            "0.303304, 0.405562, 0.822756" \
          );
        }
      }
    }
  }
  cell (nor2_x1) {
    area : 20.2032;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.574283;
    leakage_power () {
      when : "!A&!B";
      value : 0.00220722;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.985206;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.17336;
    }
    leakage_power () {
      when : "A&B";
      value : 0.136354;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00666458;
      rise_capacitance : 0.00666346;
      fall_capacitance : 0.0066657;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00611479;
      rise_capacitance : 0.00610198;
      fall_capacitance : 0.0061276;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!(A|B)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.088963, 0.156562, 0.565733", \
            "0.170768, 0.275565, 0.69306", \
            "-0.137048, 0.235688, 1.30923" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0999203, 0.196578, 0.785386", \
            "0.175717, 0.248852, 0.785267", \
            "0.617233, 0.819228, 1.42231" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0719511, 0.118235, 0.377744", \
            "0.280923, 0.337379, 0.607605", \
            "1.33443, 1.55525, 2.13876" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0464659, 0.104962, 0.465835", \
            "0.0796162, 0.116879, 0.465859", \
            "0.421391, 0.507287, 0.753296" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.121657, 0.189337, 0.598402", \
            "0.231048, 0.321963, 0.738367", \
            "0.0364372, 0.36276, 1.31339" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.102824, 0.197346, 0.785319", \
            "0.163751, 0.229623, 0.785474", \
            "0.699061, 0.790703, 1.29482" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.116024, 0.16352, 0.428727", \
            "0.337621, 0.385368, 0.656457", \
            "1.60616, 1.74154, 2.21851" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0898974, 0.150964, 0.513333", \
            "0.0951274, 0.151577, 0.513398", \
            "0.407512, 0.494468, 0.75591" \
          );
        }
      }
    }
  }
  cell (xor2_x1) {
    area : 60.6096;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1.22733;
    leakage_power () {
      when : "!A&!B";
      value : 1.36716;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.546687;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.546687;
    }
    leakage_power () {
      when : "A&B";
      value : 2.4488;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0102892;
      rise_capacitance : 0.0102957;
      fall_capacitance : 0.0102828;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.009621;
      rise_capacitance : 0.00963914;
      fall_capacitance : 0.00960286;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "(A^B)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        /* non-unate: each table the larger over the side states !B, B */
        cell_rise (delay_3x3) {
          values ( \
            "0.360073, 0.45989, 1.07351", \
            "0.575221, 0.680095, 1.30891", \
            "1.87839, 1.98842, 2.61697" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.218733, 0.367558, 1.27797", \
            "0.21883, 0.3677, 1.27795", \
            "0.712674, 0.982651, 1.82877" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.391517, 0.461323, 0.879703", \
            "0.55571, 0.62652, 1.04561", \
            "1.35928, 1.57958, 2.29138" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.470741, 0.296636, 0.846381", \
            "0.205933, 0.295563, 0.846217", \
            "0.463155, 0.601119, 1.00305" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        /* non-unate: each table the larger over the side states !A, A */
        cell_rise (delay_3x3) {
          values ( \
            "0.383027, 0.484508, 1.10592", \
            "0.60721, 0.712328, 1.34499", \
            "1.90326, 2.01409, 2.6489" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.221288, 0.364088, 1.27255", \
            "0.23283, 0.37057, 1.27398", \
            "0.716694, 0.883545, 1.64123" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.448567, 0.525453, 0.961724", \
            "0.605238, 0.682772, 1.12064", \
            "1.78111, 1.92079, 2.46843" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.197684, 0.2903, 0.845928", \
            "0.197722, 0.290309, 0.845928", \
            "0.368144, 0.45324, 0.883896" \
          );
        }
      }
    }
  }
  cell (mux2_x1) {
    area : 60.6096;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1.32341;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.743443;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 1.28426;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.744865;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 2.02305;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 1.2521;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 1.28568;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 1.2311;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 2.0228;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00513596;
      rise_capacitance : 0.00512452;
      fall_capacitance : 0.0051474;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00526449;
      rise_capacitance : 0.00526127;
      fall_capacitance : 0.0052677;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.010215;
      rise_capacitance : 0.0102448;
      fall_capacitance : 0.0101851;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.533306, 0.62001, 0.933495", \
            "0.73346, 0.820383, 1.13581", \
            "2.13916, 2.2531, 2.58018" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.122206, 0.185371, 0.574561", \
            "0.122304, 0.185409, 0.57454", \
            "0.18949, 0.244749, 0.589834" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.581232, 0.672052, 0.996743", \
            "0.72517, 0.816112, 1.1437", \
            "1.20724, 1.32612, 1.7078" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.121005, 0.18707, 0.533004", \
            "0.121027, 0.187254, 0.533099", \
            "0.199252, 0.270046, 0.601453" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.358224, 0.443389, 0.769114", \
            "0.553763, 0.638522, 0.965963", \
            "1.82222, 1.95558, 2.33893" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0995351, 0.175754, 0.570526", \
            "0.0997133, 0.176089, 0.570673", \
            "0.20115, 0.267194, 0.60902" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.532109, 0.622141, 0.945759", \
            "0.658799, 0.748201, 1.07261", \
            "1.08918, 1.19463, 1.55756" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.122024, 0.188294, 0.534748", \
            "0.122006, 0.18856, 0.53488", \
            "0.181686, 0.249165, 0.599569" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        /* non-unate: each table the larger over the side states !A0&A1, A0&!A1 */
        cell_rise (delay_3x3) {
          values ( \
            "0.707932, 0.796002, 1.11072", \
            "0.864317, 0.951558, 1.26816", \
            "1.98266, 2.08602, 2.41115" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.122357, 0.17573, 0.56872", \
            "0.12239, 0.175789, 0.568882", \
            "0.1547, 0.206017, 0.573406" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.72856, 0.818067, 1.13949", \
            "0.951711, 1.04136, 1.36595", \
            "2.25011, 2.33898, 2.66165" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.122009, 0.188403, 0.53484", \
            "0.122004, 0.188435, 0.534811", \
            "0.186625, 0.253332, 0.602516" \
          );
        }
      }
    }
  }
  cell (dffr_x1) {
    area : 131.321;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 2.60399;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 1.96026;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 3.10682;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 1.96026;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 2.79589;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 2.3873;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 2.79589;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 3.45474;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 3.51945;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 1.83224;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 2.79479;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 1.84546;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 2.79479;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0123625;
      rise_capacitance : 0.0124068;
      fall_capacitance : 0.0123182;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.341303, -1.40355", \
            "1.95937, 0.151127" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.296725, -0.9337", \
            "1.84741, 0.461198" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.295332, 1.8754", \
            "1.49952, 1.8005" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.387274, 1.88939", \
            "1.77543, 2.64472" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00362033;
      rise_capacitance : 0.00361944;
      fall_capacitance : 0.00362122;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0085035;
      rise_capacitance : 0.00806318;
      fall_capacitance : 0.00894382;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.164383, -1.63547", \
            "1.84941, 0" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.349662, 2.03935", \
            "-1.14563, 0.513311" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.954221, 1.13351, 1.60894", \
            "1.1778, 1.3575, 1.8339", \
            "2.65619, 2.83635, 3.31419" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.228068, 0.332044, 0.692361", \
            "0.228053, 0.33203, 0.692681", \
            "0.226744, 0.332992, 0.693766" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.992834, 1.13091, 1.52325", \
            "1.219, 1.35735, 1.75044", \
            "2.66895, 2.80654, 3.19916" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.177704, 0.268623, 0.587006", \
            "0.177832, 0.268659, 0.586784", \
            "0.177455, 0.268603, 0.586312" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "1.5933, 1.80325, 2.35098", \
            "1.73305, 1.94311, 2.49115", \
            "2.42664, 2.64421, 3.19134" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.297971, 0.443428, 0.735806", \
            "0.297946, 0.443401, 0.735824", \
            "0.32408, 0.459405, 0.739417" \
          );
        }
      }
    }
  }
  cell (dffs_x1) {
    area : 131.321;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 2.50951;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 2.58559;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 2.26627;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 3.21371;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 4.26179;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 1.76196;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 1.76198;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 3.45474;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 2.05355;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 2.05355;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 4.26069;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 1.22012;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 1.22012;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      preset : "!SET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0114591;
      rise_capacitance : 0.0113642;
      fall_capacitance : 0.0115541;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0142494, -1.55389", \
            "1.62498, -0.1266" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.267889, -0.857176", \
            "1.96013, 0.735862" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.418932, 1.99263", \
            "2.05357, 2.80894" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.273588, 1.70623", \
            "1.01764, 2.0467" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00366279;
      rise_capacitance : 0.00366192;
      fall_capacitance : 0.00366365;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00705168;
      rise_capacitance : 0.0071707;
      fall_capacitance : 0.00693265;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.403258, -2.14091", \
            "-0.49765, -2.41859" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.753793, 2.41309", \
            "1.30201, 2.89334" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "IQ";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.864904, 0.988924, 1.37079", \
            "1.08775, 1.21212, 1.59527", \
            "2.56646, 2.69136, 3.0759" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.164012, 0.235886, 0.614044", \
            "0.163918, 0.235879, 0.614014", \
            "0.16366, 0.23693, 0.614937" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.1021, 1.23025, 1.63146", \
            "1.32772, 1.45648, 1.85873", \
            "2.77271, 2.90161, 3.30643" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.178601, 0.263485, 0.611315", \
            "0.178908, 0.263797, 0.611593", \
            "0.177772, 0.26334, 0.612084" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "1.95764, 2.1003, 2.4836", \
            "2.09159, 2.23485, 2.61911", \
            "2.74997, 2.89597, 3.2813" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.213469, 0.264693, 0.605412", \
            "0.213443, 0.264595, 0.60539", \
            "0.223908, 0.269929, 0.606443" \
          );
        }
      }
    }
  }
  cell (tiehi) {
    area : 10.1016;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pin (HI) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "1";
    }
  }
  cell (tielo) {
    area : 10.1016;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pin (LO) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "0";
    }
  }
  cell (fill_x1) {
    area : 3.3672;
    dont_use : true;
    dont_touch : true;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0;
  }
}

/* nested_ctl__ss_125C_0v95: the nested_ratio control-domain cells at ss 125 C 0.95 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models ss, typical R and C),
   125 C, VPWR 0.95 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__ss_125C_0v95) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 0.95;
  operating_conditions (ss_125C_0v95) {
    process : 1;
    temperature : 125;
    voltage : 0.95;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ss_125C_0v95;
  voltage_map (VPWR, 0.95);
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
    cell_leakage_power : 12.4573;
    leakage_power () {
      when : "!A";
      value : 0.0143746;
    }
    leakage_power () {
      when : "A";
      value : 24.9003;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00486984;
      rise_capacitance : 0.0048626;
      fall_capacitance : 0.00487708;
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
            "0.080873, 0.159383, 0.635102", \
            "0.16223, 0.29508, 0.778096", \
            "-0.274301, 0.233467, 1.52459" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0718337, 0.189705, 0.91814", \
            "0.165763, 0.243625, 0.918167", \
            "0.632283, 0.925031, 1.61212" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.127885, 0.249394, 0.948494", \
            "0.338672, 0.462732, 1.18052", \
            "1.5702, 1.92149, 2.79553" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0824294, 0.234079, 1.17159", \
            "0.0920705, 0.234082, 1.17165", \
            "0.45839, 0.59931, 1.22192" \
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
    cell_leakage_power : 24.9072;
    leakage_power () {
      when : "!A";
      value : 0.0177956;
    }
    leakage_power () {
      when : "A";
      value : 49.7965;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00952822;
      rise_capacitance : 0.00952158;
      fall_capacitance : 0.00953485;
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
            "0.0619755, 0.102532, 0.340471", \
            "0.113701, 0.209372, 0.483403", \
            "-0.440631, -0.0925007, 0.892384" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0477898, 0.106756, 0.471134", \
            "0.139636, 0.19632, 0.477953", \
            "0.527942, 0.74387, 1.27724" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0967242, 0.162744, 0.515784", \
            "0.307226, 0.373906, 0.74216", \
            "1.44565, 1.69831, 2.35106" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0514677, 0.127308, 0.596079", \
            "0.0726271, 0.130158, 0.596144", \
            "0.407371, 0.515507, 0.790414" \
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
    cell_leakage_power : 12.4641;
    leakage_power () {
      when : "!A&!B";
      value : 0.0153686;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0161625;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0382114;
    }
    leakage_power () {
      when : "A&B";
      value : 49.7866;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00552439;
      rise_capacitance : 0.00552441;
      fall_capacitance : 0.00552438;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00498873;
      rise_capacitance : 0.00504064;
      fall_capacitance : 0.00493681;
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
            "0.1172, 0.195334, 0.670666", \
            "0.230578, 0.33609, 0.813866", \
            "-0.0289459, 0.380524, 1.58081" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.116527, 0.234271, 0.962219", \
            "0.199294, 0.271355, 0.962263", \
            "0.759718, 0.990149, 1.63524" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.30025, 0.501387, 1.68089", \
            "0.461326, 0.669929, 1.87899", \
            "1.74612, 2.08265, 3.32735" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.221424, 0.466216, 1.97847", \
            "0.221319, 0.466212, 1.9785", \
            "0.580469, 0.754076, 1.98506" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.127686, 0.207566, 0.687", \
            "0.25239, 0.348246, 0.828881", \
            "0.0912047, 0.462264, 1.61197" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.128103, 0.246024, 0.975505", \
            "0.1899, 0.274571, 0.975382", \
            "0.718973, 0.95992, 1.62491" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.329103, 0.526946, 1.70288", \
            "0.525369, 0.730989, 1.93276", \
            "1.89939, 2.18366, 3.4157" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.221415, 0.466219, 1.97848", \
            "0.221407, 0.466222, 1.97849", \
            "0.397543, 0.60684, 1.97941" \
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
    cell_leakage_power : 21.37;
    leakage_power () {
      when : "!A&!B";
      value : 0.0287492;
    }
    leakage_power () {
      when : "!A&B";
      value : 35.1297;
    }
    leakage_power () {
      when : "A&!B";
      value : 41.4402;
    }
    leakage_power () {
      when : "A&B";
      value : 8.88128;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00675999;
      rise_capacitance : 0.00676065;
      fall_capacitance : 0.00675934;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00624682;
      rise_capacitance : 0.00623647;
      fall_capacitance : 0.00625717;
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
            "0.150521, 0.260955, 0.932737", \
            "0.231118, 0.362842, 1.03608", \
            "-0.164372, 0.268299, 1.61516" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.192788, 0.356221, 1.35124", \
            "0.262994, 0.382725, 1.35125", \
            "0.754748, 1.0277, 1.92666" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.195121, 0.318244, 1.02073", \
            "0.393245, 0.523523, 1.25696", \
            "1.7409, 2.01954, 2.85069" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.133317, 0.285164, 1.22325", \
            "0.133507, 0.285187, 1.22325", \
            "0.498888, 0.614013, 1.26071" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.208803, 0.320757, 0.994111", \
            "0.318837, 0.440688, 1.1174", \
            "0.0386234, 0.398932, 1.59096" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.198654, 0.35788, 1.35122", \
            "0.239594, 0.373871, 1.35123", \
            "0.86812, 1.01107, 1.81252" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.338807, 0.463074, 1.1768", \
            "0.544889, 0.673594, 1.39837", \
            "2.09358, 2.26963, 3.01112" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.266224, 0.42478, 1.37156", \
            "0.265907, 0.424735, 1.37158", \
            "0.522629, 0.629148, 1.38814" \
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
    cell_leakage_power : 38.3355;
    leakage_power () {
      when : "!A&!B";
      value : 45.7442;
    }
    leakage_power () {
      when : "!A&B";
      value : 15.4992;
    }
    leakage_power () {
      when : "A&!B";
      value : 15.4992;
    }
    leakage_power () {
      when : "A&B";
      value : 76.5994;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0102998;
      rise_capacitance : 0.0103107;
      fall_capacitance : 0.0102889;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00963956;
      rise_capacitance : 0.00967609;
      fall_capacitance : 0.00960302;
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
            "0.87738, 1.04767, 2.06482", \
            "1.08264, 1.25663, 2.28263", \
            "2.68435, 2.86028, 3.90257" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.440409, 0.684121, 2.2206", \
            "0.439888, 0.68357, 2.22108", \
            "0.910329, 1.2787, 2.57275" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.861815, 1.05054, 2.22302", \
            "1.02344, 1.212, 2.37864", \
            "1.81047, 2.10452, 3.34904" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "1.10469, 0.816823, 2.33465", \
            "0.566917, 0.815293, 2.33471", \
            "0.610694, 0.812236, 2.32214" \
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
            "0.893919, 1.06597, 2.09359", \
            "1.10883, 1.28442, 2.32205", \
            "2.7127, 2.89135, 3.93669" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.439849, 0.67402, 2.20424", \
            "0.440639, 0.676197, 2.20477", \
            "0.950779, 1.20105, 2.46677" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.03949, 1.24743, 2.45621", \
            "1.1805, 1.38812, 2.59523", \
            "2.25324, 2.47519, 3.68869" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.558476, 0.810348, 2.33466", \
            "0.558258, 0.810359, 2.33471", \
            "0.588999, 0.832598, 2.34696" \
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
    cell_leakage_power : 42.8831;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 24.9361;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 40.3652;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 24.9555;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 64.9288;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 41.9919;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 40.3846;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 40.8692;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 64.6333;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00513966;
      rise_capacitance : 0.00510505;
      fall_capacitance : 0.00517427;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00529333;
      rise_capacitance : 0.00529109;
      fall_capacitance : 0.00529556;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0102372;
      rise_capacitance : 0.0102823;
      fall_capacitance : 0.0101922;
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
            "1.35598, 1.59733, 2.22674", \
            "1.5319, 1.77324, 2.40444", \
            "2.97099, 3.21159, 3.84255" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.378111, 0.484329, 1.08756", \
            "0.377893, 0.484306, 1.08747", \
            "0.380537, 0.487821, 1.08983" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.13927, 1.3584, 2.19298", \
            "1.2722, 1.49043, 2.32627", \
            "1.73763, 1.98111, 2.86305" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.263365, 0.426002, 1.32682", \
            "0.263407, 0.42609, 1.32691", \
            "0.332716, 0.496077, 1.36361" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.871153, 1.05491, 1.69227", \
            "1.03935, 1.22306, 1.86175", \
            "2.45814, 2.65555, 3.30056" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.259567, 0.384653, 1.06515", \
            "0.259567, 0.384766, 1.06514", \
            "0.314321, 0.41896, 1.07486" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.04441, 1.26102, 2.09487", \
            "1.15093, 1.36703, 2.20107", \
            "1.57893, 1.81622, 2.72147" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.26608, 0.429256, 1.33115", \
            "0.266065, 0.429408, 1.33136", \
            "0.326201, 0.501404, 1.40128" \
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
            "1.58924, 1.83642, 2.47427", \
            "1.73863, 1.98247, 2.61982", \
            "2.56699, 2.75195, 3.33015" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.378247, 0.484707, 1.0443", \
            "0.378221, 0.484697, 1.04501", \
            "0.357869, 0.466928, 1.04374" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.634, 1.84934, 2.67996", \
            "1.8409, 2.05669, 2.88992", \
            "3.44364, 3.65907, 4.49271" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.266253, 0.429761, 1.33133", \
            "0.266247, 0.429717, 1.33135", \
            "0.331316, 0.506325, 1.41333" \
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
    cell_leakage_power : 62.2936;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 57.7157;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 46.8987;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 57.7153;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 63.0966;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 64.6556;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 63.0964;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 102.485;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 60.5249;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 55.8431;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 63.0937;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 49.3043;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 63.0935;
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
      capacitance : 0.0125496;
      rise_capacitance : 0.0122621;
      fall_capacitance : 0.0128372;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.15122, -0.985422", \
            "2.5913, 0.447201" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.578913, -0.92085", \
            "2.09718, 0.331133" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.891482, 2.6699", \
            "1.32232, 2.55007" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.77702, 2.44811", \
            "1.65079, 3.01434" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00360031;
      rise_capacitance : 0.0036008;
      fall_capacitance : 0.00359981;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00827324;
      rise_capacitance : 0.00790096;
      fall_capacitance : 0.00864553;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.840854, -1.28582", \
            "2.52953, 0.382339" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.611931, 2.45373", \
            "-0.892776, 0.952435" \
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
            "2.13498, 2.63286, 4.057", \
            "2.35342, 2.85136, 4.27651", \
            "3.99344, 4.49137, 5.9173" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.619089, 1.01399, 1.83896", \
            "0.618874, 1.0136, 1.83864", \
            "0.61822, 1.01327, 1.83905" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "2.30641, 2.60992, 3.59453", \
            "2.52831, 2.83204, 3.81796", \
            "4.15931, 4.46313, 5.44967" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.371287, 0.584416, 1.42283", \
            "0.371358, 0.584475, 1.42276", \
            "0.371588, 0.584783, 1.42292" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "3.44983, 3.89409, 5.32784", \
            "3.58206, 4.02611, 5.45972", \
            "4.21424, 4.65679, 6.08678" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.631618, 0.950812, 1.89507", \
            "0.631614, 0.950797, 1.89506", \
            "0.631261, 0.950496, 1.89688" \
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
    cell_leakage_power : 56.1338;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 74.2018;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 41.0531;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 46.6005;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 85.4343;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 48.1724;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 48.1924;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 102.505;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 38.1872;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 38.1872;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 85.4308;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 32.8206;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 32.8205;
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
      capacitance : 0.0119348;
      rise_capacitance : 0.0118375;
      fall_capacitance : 0.0120322;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0749212, -1.83528", \
            "1.64255, -0.35874" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.558503, -0.765179", \
            "2.18047, 0.623441" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.0943, 2.85072", \
            "2.02801, 3.3018" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.899054, 2.56306", \
            "2.11143, 3.36449" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00363675;
      rise_capacitance : 0.00364214;
      fall_capacitance : 0.00363136;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00726138;
      rise_capacitance : 0.00713016;
      fall_capacitance : 0.00739261;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-1.18058, -3.19016", \
            "-1.50734, -3.75458" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "2.11369, 3.95246", \
            "2.681, 4.51385" \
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
            "1.9831, 2.31812, 3.30577", \
            "2.20046, 2.53571, 3.52459", \
            "3.83992, 4.17526, 5.16512" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.460618, 0.677023, 1.39237", \
            "0.460608, 0.677005, 1.39241", \
            "0.4598, 0.677068, 1.39301" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "2.48883, 2.7812, 3.77073", \
            "2.70827, 3.00098, 3.99227", \
            "4.339, 4.63299, 5.62837" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.389821, 0.585398, 1.48083", \
            "0.389784, 0.585442, 1.4808", \
            "0.390072, 0.586111, 1.48205" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "4.41992, 4.87796, 5.93914", \
            "4.54719, 5.00548, 6.06713", \
            "5.13769, 5.59602, 6.65786" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.640314, 0.888646, 1.40944", \
            "0.640305, 0.8886, 1.40941", \
            "0.641251, 0.889822, 1.41009" \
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
    cell_leakage_power : 1.52439e-08;
    leakage_power () {
      value : 1.52439e-08;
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
    cell_leakage_power : 1.52439e-08;
    leakage_power () {
      value : 1.52439e-08;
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

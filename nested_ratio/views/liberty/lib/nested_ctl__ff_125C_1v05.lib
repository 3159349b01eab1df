/* nested_ctl__ff_125C_1v05: the nested_ratio control-domain cells at ff 125 C 1.05 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models ff, typical R and C),
   125 C, VPWR 1.05 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__ff_125C_1v05) {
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
  nom_voltage : 1.05;
  operating_conditions (ff_125C_1v05) {
    process : 1;
    temperature : 125;
    voltage : 1.05;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ff_125C_1v05;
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
    cell_leakage_power : 396.464;
    leakage_power () {
      when : "!A";
      value : 0.0605219;
    }
    leakage_power () {
      when : "A";
      value : 792.868;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00562272;
      rise_capacitance : 0.00563138;
      fall_capacitance : 0.00561407;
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
            "0.0467863, 0.091814, 0.357635", \
            "0.0156833, 0.133927, 0.461123", \
            "-0.72327, -0.458824, 0.472107" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.044356, 0.113819, 0.543076", \
            "0.145258, 0.232686, 0.561457", \
            "0.452022, 0.666395, 1.42112" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0557013, 0.103269, 0.369737", \
            "0.23292, 0.303065, 0.575803", \
            "1.14161, 1.34084, 1.9428" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0302728, 0.0898277, 0.458002", \
            "0.0780994, 0.118609, 0.458059", \
            "0.436755, 0.548879, 0.856397" \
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
    cell_leakage_power : 792.92;
    leakage_power () {
      when : "!A";
      value : 0.108938;
    }
    leakage_power () {
      when : "A";
      value : 1585.73;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0110122;
      rise_capacitance : 0.0110057;
      fall_capacitance : 0.0110188;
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
            "0.036347, 0.0603423, 0.193895", \
            "-0.019091, 0.0587721, 0.292699", \
            "-0.791449, -0.630263, -0.0233868" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0312037, 0.0659678, 0.280822", \
            "0.116871, 0.179694, 0.345578", \
            "0.40417, 0.525138, 1.03334" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0444911, 0.0702161, 0.205724", \
            "0.21122, 0.258569, 0.410427", \
            "1.08719, 1.21314, 1.63586" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0189646, 0.0487639, 0.233044", \
            "0.0662353, 0.0936782, 0.236894", \
            "0.405475, 0.480211, 0.701555" \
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
    cell_leakage_power : 395.203;
    leakage_power () {
      when : "!A&!B";
      value : 0.039298;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0889378;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0979847;
    }
    leakage_power () {
      when : "A&B";
      value : 1580.59;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00627578;
      rise_capacitance : 0.00626951;
      fall_capacitance : 0.00628204;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0057642;
      rise_capacitance : 0.0057864;
      fall_capacitance : 0.00574199;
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
            "0.0659042, 0.109629, 0.370902", \
            "0.0637975, 0.162695, 0.471902", \
            "-0.664001, -0.426665, 0.465434" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.068502, 0.137248, 0.562246", \
            "0.18497, 0.25399, 0.579718", \
            "0.546598, 0.742352, 1.46228" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.121617, 0.201975, 0.662617", \
            "0.299669, 0.378813, 0.846377", \
            "1.3257, 1.52243, 2.21693" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0841057, 0.182338, 0.788788", \
            "0.111456, 0.189197, 0.788867", \
            "0.513451, 0.632126, 1.05286" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0734863, 0.117407, 0.380101", \
            "0.0903055, 0.17977, 0.481009", \
            "-0.589934, -0.364433, 0.501099" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0769511, 0.145757, 0.571793", \
            "0.182587, 0.251531, 0.587539", \
            "0.497657, 0.71689, 1.45783" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.133288, 0.212875, 0.672324", \
            "0.320815, 0.400166, 0.86959", \
            "1.36965, 1.55864, 2.21557" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0841052, 0.182337, 0.788836", \
            "0.0943415, 0.184197, 0.788868", \
            "0.389911, 0.493464, 0.957379" \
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
    cell_leakage_power : 577.277;
    leakage_power () {
      when : "!A&!B";
      value : 0.121044;
    }
    leakage_power () {
      when : "!A&B";
      value : 969.892;
    }
    leakage_power () {
      when : "A&!B";
      value : 1047.55;
    }
    leakage_power () {
      when : "A&B";
      value : 291.547;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00784473;
      rise_capacitance : 0.0078516;
      fall_capacitance : 0.00783786;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00733287;
      rise_capacitance : 0.00732191;
      fall_capacitance : 0.00734383;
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
            "0.0887194, 0.152353, 0.5294", \
            "0.0608647, 0.173916, 0.586919", \
            "-0.679645, -0.445556, 0.481615" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.12846, 0.225412, 0.81757", \
            "0.224945, 0.326894, 0.824388", \
            "0.528076, 0.729724, 1.56603" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0839161, 0.132452, 0.401579", \
            "0.270852, 0.329255, 0.606463", \
            "1.25332, 1.42308, 1.9862" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0491148, 0.108482, 0.477538", \
            "0.0847664, 0.124666, 0.477556", \
            "0.455967, 0.554066, 0.852763" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.130164, 0.193017, 0.568897", \
            "0.133572, 0.225818, 0.622388", \
            "-0.588123, -0.403959, 0.404833" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.133959, 0.227318, 0.817642", \
            "0.252193, 0.309878, 0.825016", \
            "0.746541, 0.867008, 1.53651" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.138059, 0.186185, 0.458646", \
            "0.33602, 0.383892, 0.660764", \
            "1.48917, 1.60595, 2.07966" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.117854, 0.18128, 0.555874", \
            "0.128163, 0.185005, 0.555791", \
            "0.546559, 0.624295, 0.897109" \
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
    cell_leakage_power : 1323.86;
    leakage_power () {
      when : "!A&!B";
      value : 1430.01;
    }
    leakage_power () {
      when : "!A&B";
      value : 609.279;
    }
    leakage_power () {
      when : "A&!B";
      value : 609.28;
    }
    leakage_power () {
      when : "A&B";
      value : 2646.87;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0115873;
      rise_capacitance : 0.0115916;
      fall_capacitance : 0.011583;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0109536;
      rise_capacitance : 0.0109998;
      fall_capacitance : 0.0109073;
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
            "0.337262, 0.427161, 0.977627", \
            "0.523533, 0.617758, 1.18005", \
            "1.53908, 1.66398, 2.23437" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.25353, 0.398975, 1.29414", \
            "0.287756, 0.407329, 1.29448", \
            "0.627491, 0.902301, 2.01762" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.438122, 0.520613, 0.990082", \
            "0.543618, 0.624817, 1.08957", \
            "1.31445, 1.4864, 2.20153" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.55208, 0.356585, 0.960045", \
            "0.259902, 0.35682, 0.960101", \
            "0.582967, 0.717132, 1.20288" \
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
            "0.357268, 0.446277, 0.996017", \
            "0.558083, 0.650144, 1.20603", \
            "1.56248, 1.6732, 2.23586" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.258526, 0.395236, 1.27768", \
            "0.302431, 0.418881, 1.27924", \
            "0.7911, 0.987738, 1.93786" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.488712, 0.57216, 1.04435", \
            "0.580568, 0.664678, 1.13921", \
            "1.58559, 1.72625, 2.32219" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.249619, 0.350528, 0.959406", \
            "0.250126, 0.350909, 0.959684", \
            "0.499937, 0.590615, 1.05561" \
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
    cell_leakage_power : 1399.37;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 793.007;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 1402.01;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 793.056;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 2085.85;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 1380.54;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 1402.07;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 1335.05;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 2003.4;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00595071;
      rise_capacitance : 0.00594966;
      fall_capacitance : 0.00595176;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00603063;
      rise_capacitance : 0.0060299;
      fall_capacitance : 0.00603135;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0115183;
      rise_capacitance : 0.0115549;
      fall_capacitance : 0.0114818;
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
            "0.481418, 0.60564, 0.964712", \
            "0.651548, 0.775832, 1.13588", \
            "1.85515, 2.01573, 2.45311" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.180427, 0.27073, 0.623877", \
            "0.180796, 0.270838, 0.623914", \
            "0.268732, 0.386995, 0.703831" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.590756, 0.684879, 1.03186", \
            "0.649435, 0.74258, 1.09016", \
            "0.40743, 0.531843, 0.961038" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.138568, 0.20704, 0.557061", \
            "0.13884, 0.207518, 0.557291", \
            "0.245533, 0.323552, 0.666229" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.333996, 0.423481, 0.754554", \
            "0.503761, 0.592677, 0.924414", \
            "1.58251, 1.72601, 2.14487" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.127681, 0.202809, 0.599893", \
            "0.128047, 0.203529, 0.600443", \
            "0.248678, 0.351012, 0.701087" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.53537, 0.629575, 0.978488", \
            "0.593522, 0.687, 1.03623", \
            "0.343546, 0.452502, 0.84935" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.140167, 0.208725, 0.55938", \
            "0.140033, 0.209126, 0.559595", \
            "0.220478, 0.293451, 0.647521" \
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
            "0.637406, 0.765001, 1.12528", \
            "0.730472, 0.855689, 1.21742", \
            "1.63463, 1.76251, 2.12719" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.181548, 0.271754, 0.620446", \
            "0.18178, 0.271986, 0.620471", \
            "0.214333, 0.300592, 0.635213" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.722447, 0.816109, 1.1637", \
            "0.915473, 1.00902, 1.35812", \
            "1.94464, 2.03796, 2.38524" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.14007, 0.208919, 0.559493", \
            "0.140117, 0.208969, 0.559448", \
            "0.2208, 0.294353, 0.651462" \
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
    cell_leakage_power : 2456.98;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 2151.41;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 2132.97;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 2151.36;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 2437.92;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 2631.81;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 2437.89;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 3979.97;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 2639.92;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 2011.13;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 2437.66;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 2034.1;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 2437.63;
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
      capacitance : 0.013912;
      rise_capacitance : 0.0135921;
      fall_capacitance : 0.014232;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.325659, -1.15192", \
            "1.81328, 0.232627" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.263917, -0.853948", \
            "1.31363, -0.324708" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.253021, 1.47897", \
            "1.18826, 1.47088" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.276023, 1.46261", \
            "1.36087, 2.1518" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00411699;
      rise_capacitance : 0.00411698;
      fall_capacitance : 0.00411699;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00933434;
      rise_capacitance : 0.00887925;
      fall_capacitance : 0.00978943;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.169488, -1.3754", \
            "1.6225, 0.0387711" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.253021, 1.64249", \
            "-1.03201, 0.312592" \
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
            "0.670638, 0.832353, 1.3437", \
            "0.867443, 1.02944, 1.54091", \
            "2.10446, 2.25793, 2.75831" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.229556, 0.363347, 0.787498", \
            "0.229199, 0.363117, 0.787318", \
            "0.21636, 0.349893, 0.78644" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.956238, 1.08514, 1.51113", \
            "1.1529, 1.2821, 1.70832", \
            "2.33412, 2.4627, 2.89035" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.210375, 0.296681, 0.638939", \
            "0.210504, 0.296832, 0.638873", \
            "0.211788, 0.299732, 0.642536" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "1.59236, 1.76128, 2.2914", \
            "1.64341, 1.81233, 2.3428", \
            "1.73572, 1.9121, 2.4578" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.355136, 0.471648, 0.779522", \
            "0.355091, 0.471619, 0.779768", \
            "0.419865, 0.53152, 0.820238" \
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
    cell_leakage_power : 2288.97;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 2829.35;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 1816.82;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 2047.47;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 3432.77;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 1957.31;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 1956.06;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 3989.32;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 1645.07;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 1645.05;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 3432;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 1358.22;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 1358.18;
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
      capacitance : 0.0130067;
      rise_capacitance : 0.0124644;
      fall_capacitance : 0.013549;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.00374421, -1.34441", \
            "1.3611, -0.260828" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.202187, -0.83075", \
            "1.53726, 0.0147639" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.336979, 1.58362", \
            "1.64852, 2.0448" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.262094, 1.4056", \
            "1.13301, 1.85287" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00415891;
      rise_capacitance : 0.0041593;
      fall_capacitance : 0.00415852;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00777389;
      rise_capacitance : 0.00792193;
      fall_capacitance : 0.00762584;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.539166, -2.088", \
            "-0.248483, -1.95375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.808749, 2.23079", \
            "0.580412, 1.95621" \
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
            "0.634361, 0.766964, 1.17341", \
            "0.830734, 0.96352, 1.3701", \
            "2.07048, 2.19962, 2.60406" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.200942, 0.297171, 0.665479", \
            "0.200358, 0.296618, 0.665492", \
            "0.193384, 0.294255, 0.67034" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.03632, 1.16034, 1.59806", \
            "1.23238, 1.3568, 1.79468", \
            "2.41594, 2.53938, 2.97696" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.213974, 0.294931, 0.668353", \
            "0.214189, 0.29519, 0.668301", \
            "0.211978, 0.294286, 0.669935" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "1.71196, 1.85896, 2.27705", \
            "1.7534, 1.90056, 2.31897", \
            "1.78994, 1.9443, 2.37394" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.22396, 0.32878, 0.670372", \
            "0.224099, 0.328743, 0.670599", \
            "0.238344, 0.348225, 0.67999" \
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
    cell_leakage_power : 1.18395e-08;
    leakage_power () {
      value : 1.18395e-08;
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
    cell_leakage_power : 1.18395e-08;
    leakage_power () {
      value : 1.18395e-08;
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

/* nested_ctl__ff_027C_1v05: the nested_ratio control-domain cells at ff 27 C 1.05 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models ff, typical R and C),
   27 C, VPWR 1.05 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__ff_027C_1v05) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.05;
  operating_conditions (ff_027C_1v05) {
    process : 1;
    temperature : 27;
    voltage : 1.05;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ff_027C_1v05;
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
    cell_leakage_power : 22.3675;
    leakage_power () {
      when : "!A";
      value : 0.00146008;
    }
    leakage_power () {
      when : "A";
      value : 44.7336;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00519059;
      rise_capacitance : 0.00519243;
      fall_capacitance : 0.00518875;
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
            "0.0489744, 0.0959713, 0.375935", \
            "0.0754649, 0.194425, 0.513575", \
            "-0.511818, -0.143696, 0.928771" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0408579, 0.11058, 0.541373", \
            "0.140193, 0.208484, 0.546568", \
            "0.470741, 0.733748, 1.37699" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0522428, 0.098625, 0.35973", \
            "0.238899, 0.309343, 0.578371", \
            "1.13975, 1.3822, 2.01488" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0293842, 0.0878926, 0.449652", \
            "0.0741649, 0.112367, 0.449745", \
            "0.386988, 0.505426, 0.80159" \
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
    cell_leakage_power : 44.735;
    leakage_power () {
      when : "!A";
      value : 0.00291909;
    }
    leakage_power () {
      when : "A";
      value : 89.4671;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0101363;
      rise_capacitance : 0.010137;
      fall_capacitance : 0.0101356;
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
            "0.03825, 0.0630108, 0.203133", \
            "0.0360845, 0.120845, 0.340691", \
            "-0.610699, -0.37831, 0.394415" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0278203, 0.0627033, 0.278414", \
            "0.117674, 0.167939, 0.318068", \
            "0.400039, 0.568516, 1.07643" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.041415, 0.0665114, 0.19874", \
            "0.216166, 0.265388, 0.41531", \
            "1.06726, 1.23105, 1.70339" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0184239, 0.0476934, 0.228801", \
            "0.0633943, 0.0887283, 0.231295", \
            "0.351095, 0.434906, 0.654581" \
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
    cell_leakage_power : 22.3641;
    leakage_power () {
      when : "!A&!B";
      value : 0.00127374;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00179943;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00328825;
    }
    leakage_power () {
      when : "A&B";
      value : 89.4502;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00584089;
      rise_capacitance : 0.00583696;
      fall_capacitance : 0.00584482;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00531395;
      rise_capacitance : 0.00535242;
      fall_capacitance : 0.00527549;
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
            "0.0696838, 0.116355, 0.396345", \
            "0.132004, 0.227305, 0.53357", \
            "-0.350343, -0.0350094, 0.973196" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0654333, 0.135074, 0.565696", \
            "0.168466, 0.2223, 0.56914", \
            "0.574788, 0.794757, 1.39556" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.111327, 0.186391, 0.619123", \
            "0.295667, 0.373691, 0.817253", \
            "1.27348, 1.49865, 2.21807" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0769194, 0.168433, 0.733693", \
            "0.103157, 0.17466, 0.733626", \
            "0.450145, 0.569355, 0.970258" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0766519, 0.123481, 0.404779", \
            "0.155787, 0.241355, 0.542073", \
            "-0.262056, 0.0321447, 1.00217" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0719577, 0.141689, 0.572925", \
            "0.159985, 0.216276, 0.575808", \
            "0.547889, 0.777406, 1.38665" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.12347, 0.197222, 0.628612", \
            "0.324089, 0.400007, 0.843018", \
            "1.40534, 1.61499, 2.27114" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0769176, 0.16843, 0.733649", \
            "0.0847767, 0.169527, 0.733625", \
            "0.324888, 0.431099, 0.868505" \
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
    cell_leakage_power : 32.2902;
    leakage_power () {
      when : "!A&!B";
      value : 0.00292021;
    }
    leakage_power () {
      when : "!A&B";
      value : 54.4648;
    }
    leakage_power () {
      when : "A&!B";
      value : 64.4789;
    }
    leakage_power () {
      when : "A&B";
      value : 10.2143;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00717927;
      rise_capacitance : 0.00718812;
      fall_capacitance : 0.00717042;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00666696;
      rise_capacitance : 0.00665568;
      fall_capacitance : 0.00667824;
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
            "0.0887272, 0.154522, 0.549656", \
            "0.120962, 0.23268, 0.646425", \
            "-0.45605, -0.141309, 0.929215" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.111688, 0.208331, 0.797358", \
            "0.200222, 0.282496, 0.797145", \
            "0.552116, 0.787755, 1.52974" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0765667, 0.123834, 0.386872", \
            "0.27204, 0.330958, 0.604611", \
            "1.25585, 1.45435, 2.04527" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0470062, 0.105649, 0.467582", \
            "0.0824363, 0.120343, 0.467519", \
            "0.418719, 0.517204, 0.801772" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.126155, 0.191968, 0.586538", \
            "0.190202, 0.28391, 0.690969", \
            "-0.336416, -0.0599568, 0.895486" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.115614, 0.209452, 0.797385", \
            "0.198262, 0.258898, 0.797969", \
            "0.755856, 0.869365, 1.43612" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.12628, 0.174193, 0.442397", \
            "0.335601, 0.383548, 0.657447", \
            "1.51762, 1.64702, 2.1355" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.100746, 0.163016, 0.529012", \
            "0.10838, 0.164929, 0.528984", \
            "0.458366, 0.544718, 0.821568" \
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
    cell_leakage_power : 75.7782;
    leakage_power () {
      when : "!A&!B";
      value : 82.0372;
    }
    leakage_power () {
      when : "!A&B";
      value : 34.7645;
    }
    leakage_power () {
      when : "A&!B";
      value : 34.7645;
    }
    leakage_power () {
      when : "A&B";
      value : 151.547;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0108609;
      rise_capacitance : 0.0108694;
      fall_capacitance : 0.0108524;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0102176;
      rise_capacitance : 0.0102522;
      fall_capacitance : 0.010183;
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
            "0.35012, 0.445561, 1.03208", \
            "0.550514, 0.65069, 1.24984", \
            "1.69661, 1.81237, 2.4115" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.232542, 0.379738, 1.28158", \
            "0.253579, 0.379931, 1.28169", \
            "0.655434, 0.96468, 1.96309" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.402512, 0.473923, 0.90428", \
            "0.541508, 0.614166, 1.04509", \
            "1.28754, 1.49991, 2.21788" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.492883, 0.317138, 0.879508", \
            "0.22437, 0.316048, 0.879388", \
            "0.496281, 0.63977, 1.08302" \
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
            "0.3725, 0.468816, 1.06012", \
            "0.586066, 0.685754, 1.28589", \
            "1.72693, 1.83795, 2.44331" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.236963, 0.377092, 1.27128", \
            "0.259141, 0.388343, 1.27233", \
            "0.796711, 0.97805, 1.79023" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.465076, 0.544082, 0.990701", \
            "0.59438, 0.674128, 1.1228", \
            "1.66192, 1.80431, 2.37882" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.21427, 0.309463, 0.878961", \
            "0.214382, 0.309545, 0.878925", \
            "0.413575, 0.501352, 0.943735" \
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
    cell_leakage_power : 80.4523;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 44.7376;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 79.4943;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 44.7393;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 123.601;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 75.2192;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 79.4961;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 73.3176;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 123.014;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00551071;
      rise_capacitance : 0.00550113;
      fall_capacitance : 0.0055203;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00560241;
      rise_capacitance : 0.00559928;
      fall_capacitance : 0.00560554;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0107863;
      rise_capacitance : 0.0108257;
      fall_capacitance : 0.010747;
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
            "0.51848, 0.625763, 0.948286", \
            "0.703431, 0.810849, 1.13492", \
            "1.97437, 2.13268, 2.49259" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.159824, 0.213381, 0.587787", \
            "0.159705, 0.213403, 0.587817", \
            "0.249145, 0.308682, 0.623269" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.584989, 0.679375, 1.01486", \
            "0.695682, 0.789786, 1.12719", \
            "0.818458, 0.942382, 1.36036" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.125086, 0.19197, 0.537726", \
            "0.125136, 0.192209, 0.537856", \
            "0.218835, 0.294198, 0.628997" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.345967, 0.433198, 0.761147", \
            "0.527574, 0.614325, 0.943533", \
            "1.65852, 1.80586, 2.21351" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.109975, 0.186751, 0.578299", \
            "0.110267, 0.187263, 0.578483", \
            "0.231491, 0.306149, 0.641503" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.531244, 0.624521, 0.959622", \
            "0.628224, 0.720732, 1.05629", \
            "0.719544, 0.829528, 1.21052" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.126166, 0.193243, 0.53949", \
            "0.1261, 0.19355, 0.539809", \
            "0.195671, 0.264934, 0.615189" \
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
            "0.684925, 0.79418, 1.11825", \
            "0.814357, 0.922375, 1.24797", \
            "1.78868, 1.90906, 2.24631" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.160221, 0.213691, 0.579753", \
            "0.160248, 0.213769, 0.579844", \
            "0.190345, 0.246603, 0.588296" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.724321, 0.817085, 1.15048", \
            "0.932757, 1.02566, 1.36132", \
            "2.08185, 2.17398, 2.5074" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.126145, 0.19336, 0.539679", \
            "0.126172, 0.193397, 0.539636", \
            "0.201379, 0.270052, 0.619286" \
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
    cell_leakage_power : 147.204;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 121.345;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 146.805;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 121.345;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 150.567;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 150.453;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 150.567;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 219.354;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 174.733;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 114.259;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 150.565;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 115.892;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 150.565;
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
      capacitance : 0.012957;
      rise_capacitance : 0.0129446;
      fall_capacitance : 0.0129694;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.301142, -1.29114", \
            "1.83038, 0.142787" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.280462, -0.873419", \
            "1.57215, 0.152807" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.272708, 1.66329", \
            "1.29114, 1.64079" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.329576, 1.60823", \
            "1.46393, 2.17687" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00383726;
      rise_capacitance : 0.00383633;
      fall_capacitance : 0.00383819;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00889324;
      rise_capacitance : 0.00844116;
      fall_capacitance : 0.00934531;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.139585, -1.52089", \
            "1.68798, -0.0200402" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.307604, 1.83988", \
            "-1.0462, 0.44339" \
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
            "0.81354, 0.995615, 1.48908", \
            "1.0238, 1.20626, 1.70026", \
            "2.36847, 2.5472, 3.04007" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.235615, 0.352195, 0.721134", \
            "0.235486, 0.352212, 0.721154", \
            "0.224588, 0.346889, 0.721798" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.975484, 1.11165, 1.51526", \
            "1.18713, 1.32361, 1.7277", \
            "2.49462, 2.63028, 3.03439" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.185419, 0.271737, 0.596184", \
            "0.185516, 0.271789, 0.596248", \
            "0.185043, 0.271997, 0.597093" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "1.6089, 1.80599, 2.35305", \
            "1.71499, 1.91186, 2.45888", \
            "2.12747, 2.33564, 2.89051" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.316817, 0.447928, 0.743737", \
            "0.31677, 0.447914, 0.743771", \
            "0.364018, 0.48858, 0.757547" \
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
    cell_leakage_power : 139.343;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 160.633;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 117.202;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 148.694;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 219.469;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 111.174;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 111.218;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 219.383;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 105.832;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 105.831;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 219.465;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 76.6108;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 76.6106;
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
      capacitance : 0.012051;
      rise_capacitance : 0.011873;
      fall_capacitance : 0.0122291;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.00397609, -1.42942", \
            "1.45067, -0.195421" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.235915, -0.82095", \
            "1.7578, 0.545657" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.360499, 1.76939", \
            "1.81382, 2.25115" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.263747, 1.52793", \
            "1.03729, 1.93645" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00387958;
      rise_capacitance : 0.00387885;
      fall_capacitance : 0.0038803;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00738545;
      rise_capacitance : 0.00751207;
      fall_capacitance : 0.00725884;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.447973, -2.07845", \
            "-0.307132, -2.25623" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.789917, 2.30832", \
            "0.954234, 2.39328" \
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
            "0.761578, 0.89622, 1.28798", \
            "0.971135, 1.10611, 1.4985", \
            "2.31924, 2.45327, 2.84661" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.189615, 0.2643, 0.62951", \
            "0.189292, 0.264136, 0.629414", \
            "0.184042, 0.263407, 0.631363" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.05514, 1.18213, 1.59525", \
            "1.26587, 1.39347, 1.80739", \
            "2.5701, 2.69768, 3.11339" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.18421, 0.266423, 0.621402", \
            "0.184334, 0.266603, 0.621494", \
            "0.182756, 0.265831, 0.622257" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "1.83531, 1.99448, 2.39288", \
            "1.93265, 2.09208, 2.49081", \
            "2.29053, 2.45789, 2.86236" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.238685, 0.304895, 0.626185", \
            "0.23877, 0.304905, 0.626198", \
            "0.253431, 0.318788, 0.630102" \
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

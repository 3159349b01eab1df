/* nested_ctl__tt_125C_1v00: the nested_ratio control-domain cells at tt 125 C 1.00 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models tt, typical R and C),
   125 C, VPWR 1 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__tt_125C_1v00) {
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
  nom_voltage : 1;
  operating_conditions (tt_125C_1v00) {
    process : 1;
    temperature : 125;
    voltage : 1;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_125C_1v00;
  voltage_map (VPWR, 1);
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
    cell_leakage_power : 84.7435;
    leakage_power () {
      when : "!A";
      value : 0.0230514;
    }
    leakage_power () {
      when : "A";
      value : 169.464;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.005275;
      rise_capacitance : 0.00527365;
      fall_capacitance : 0.00527634;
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
            "0.0602074, 0.11787, 0.463267", \
            "0.0764973, 0.206275, 0.584403", \
            "-0.603701, -0.226351, 0.924071" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0550805, 0.143083, 0.68694", \
            "0.1611, 0.242495, 0.689212", \
            "0.498153, 0.786303, 1.54852" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0818228, 0.155616, 0.572808", \
            "0.281971, 0.364054, 0.792155", \
            "1.33016, 1.59969, 2.32691" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0480162, 0.139169, 0.702741", \
            "0.0808553, 0.145965, 0.702786", \
            "0.415946, 0.550876, 0.914903" \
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
    cell_leakage_power : 169.479;
    leakage_power () {
      when : "!A";
      value : 0.0345728;
    }
    leakage_power () {
      when : "A";
      value : 338.923;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0103381;
      rise_capacitance : 0.0103623;
      fall_capacitance : 0.0103139;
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
            "0.0464337, 0.0768014, 0.249814", \
            "0.0327582, 0.123756, 0.370736", \
            "-0.710207, -0.471523, 0.339479" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0377395, 0.0817748, 0.353945", \
            "0.132964, 0.192849, 0.387468", \
            "0.416341, 0.601374, 1.18233" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0636102, 0.103683, 0.315227", \
            "0.255157, 0.310747, 0.530742", \
            "1.24685, 1.4274, 1.96498" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0300348, 0.075628, 0.357593", \
            "0.0679027, 0.0979655, 0.357664", \
            "0.372635, 0.469053, 0.723343" \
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
    cell_leakage_power : 84.6588;
    leakage_power () {
      when : "!A&!B";
      value : 0.0226232;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0294994;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0501265;
    }
    leakage_power () {
      when : "A&B";
      value : 338.533;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00592899;
      rise_capacitance : 0.00592597;
      fall_capacitance : 0.00593201;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00541656;
      rise_capacitance : 0.00546119;
      fall_capacitance : 0.00537194;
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
            "0.0860954, 0.143032, 0.486683", \
            "0.13879, 0.243472, 0.607225", \
            "-0.441885, -0.119547, 0.963162" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0873263, 0.175045, 0.717367", \
            "0.196746, 0.256733, 0.718296", \
            "0.623487, 0.863861, 1.57818" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.182584, 0.304796, 1.0093", \
            "0.356572, 0.478013, 1.20026", \
            "1.48476, 1.74271, 2.61362" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.130156, 0.277792, 1.18978", \
            "0.137677, 0.277788, 1.18981", \
            "0.517701, 0.663271, 1.30085" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0950172, 0.152755, 0.49893", \
            "0.164793, 0.259126, 0.618736", \
            "-0.346837, -0.045366, 0.997367" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0971576, 0.184964, 0.728536", \
            "0.190193, 0.253917, 0.729064", \
            "0.597366, 0.84877, 1.57141" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.200759, 0.321469, 1.02362", \
            "0.394667, 0.516878, 1.23684", \
            "1.56993, 1.80403, 2.64358" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.130148, 0.2778, 1.18979", \
            "0.130546, 0.277824, 1.18979", \
            "0.375948, 0.517539, 1.25235" \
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
    cell_leakage_power : 128.996;
    leakage_power () {
      when : "!A&!B";
      value : 0.0461029;
    }
    leakage_power () {
      when : "!A&B";
      value : 213.814;
    }
    leakage_power () {
      when : "A&!B";
      value : 245.4;
    }
    leakage_power () {
      when : "A&B";
      value : 56.7232;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00732465;
      rise_capacitance : 0.00731828;
      fall_capacitance : 0.00733103;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00684127;
      rise_capacitance : 0.00683917;
      fall_capacitance : 0.00684337;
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
            "0.112271, 0.193397, 0.681235", \
            "0.133017, 0.2581, 0.759249", \
            "-0.533176, -0.206015, 0.955779" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.154149, 0.276515, 1.02211", \
            "0.257778, 0.342525, 1.02162", \
            "0.599534, 0.862823, 1.75849" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.124029, 0.199209, 0.619465", \
            "0.323937, 0.400002, 0.839249", \
            "1.46966, 1.6904, 2.36774" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0774426, 0.168685, 0.732967", \
            "0.0917944, 0.169709, 0.733027", \
            "0.448624, 0.561668, 0.921912" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.161388, 0.242836, 0.729906", \
            "0.214358, 0.321092, 0.81496", \
            "-0.404734, -0.13166, 0.893697" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.159815, 0.278374, 1.0221", \
            "0.244032, 0.324361, 1.02252", \
            "0.833104, 0.971648, 1.68126" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.211718, 0.286627, 0.713006", \
            "0.413583, 0.491168, 0.92598", \
            "1.76641, 1.9121, 2.47297" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.172034, 0.268762, 0.840137", \
            "0.169818, 0.268148, 0.840224", \
            "0.519718, 0.613159, 0.987803" \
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
    cell_leakage_power : 277.588;
    leakage_power () {
      when : "!A&!B";
      value : 309.322;
    }
    leakage_power () {
      when : "!A&B";
      value : 123.001;
    }
    leakage_power () {
      when : "A&!B";
      value : 123.001;
    }
    leakage_power () {
      when : "A&B";
      value : 555.028;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0109832;
      rise_capacitance : 0.0109879;
      fall_capacitance : 0.0109786;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0103428;
      rise_capacitance : 0.0103852;
      fall_capacitance : 0.0103003;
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
            "0.493047, 0.612022, 1.33741", \
            "0.695968, 0.819313, 1.55482", \
            "2.00612, 2.14106, 2.88208" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.31997, 0.504326, 1.64508", \
            "0.320172, 0.504744, 1.64513", \
            "0.737197, 1.0855, 2.28263" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.584838, 0.701137, 1.41212", \
            "0.717111, 0.833833, 1.54244", \
            "1.50948, 1.7474, 2.61123" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.744111, 0.51808, 1.4298", \
            "0.367528, 0.516337, 1.42976", \
            "0.568526, 0.740202, 1.46211" \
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
            "0.517624, 0.636609, 1.36539", \
            "0.733065, 0.855678, 1.59211", \
            "2.03203, 2.16462, 2.90587" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.325871, 0.5004, 1.62677", \
            "0.334819, 0.503217, 1.62875", \
            "0.908168, 1.12655, 2.1423" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.68756, 0.81361, 1.53574", \
            "0.802227, 0.928444, 1.65187", \
            "1.86115, 2.03275, 2.80661" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.357798, 0.51028, 1.42931", \
            "0.357805, 0.510354, 1.42953", \
            "0.514209, 0.641662, 1.45127" \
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
    cell_leakage_power : 298.787;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 169.519;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 292.414;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 169.543;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 452.928;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 288.388;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 292.438;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 279.837;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 445.23;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00559718;
      rise_capacitance : 0.00558846;
      fall_capacitance : 0.0056059;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00568884;
      rise_capacitance : 0.00569045;
      fall_capacitance : 0.00568723;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0109222;
      rise_capacitance : 0.0109623;
      fall_capacitance : 0.010882;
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
            "0.769808, 0.945131, 1.4088", \
            "0.944274, 1.11962, 1.58483", \
            "2.30549, 2.50346, 2.98351" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.257792, 0.359694, 0.797407", \
            "0.257449, 0.360042, 0.797278", \
            "0.313503, 0.413515, 0.817514" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.792137, 0.940576, 1.46217", \
            "0.892409, 1.03347, 1.5555", \
            "0.937877, 1.108, 1.70832" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.180403, 0.281788, 0.819696", \
            "0.180553, 0.282005, 0.819908", \
            "0.275567, 0.385671, 0.905583" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.512513, 0.63651, 1.07996", \
            "0.682716, 0.806553, 1.25118", \
            "1.93655, 2.11068, 2.60813" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.174519, 0.267667, 0.772114", \
            "0.174581, 0.267937, 0.772193", \
            "0.283827, 0.380339, 0.819893" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.728103, 0.868634, 1.39053", \
            "0.809029, 0.947727, 1.46984", \
            "0.831894, 0.989917, 1.56917" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.182225, 0.283841, 0.822531", \
            "0.182145, 0.284099, 0.822754", \
            "0.253641, 0.362688, 0.91472" \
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
            "0.940502, 1.13482, 1.60349", \
            "1.07184, 1.24937, 1.71786", \
            "2.00365, 2.15547, 2.59093" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.258427, 0.360383, 0.780084", \
            "0.258361, 0.360408, 0.780087", \
            "0.246545, 0.338816, 0.771827" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.02493, 1.16366, 1.68323", \
            "1.23338, 1.37147, 1.89335", \
            "2.53453, 2.67248, 3.19426" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.182177, 0.284068, 0.822588", \
            "0.18204, 0.284067, 0.822647", \
            "0.258522, 0.367633, 0.91977" \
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
    cell_leakage_power : 491.786;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 436.501;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 411.321;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 436.497;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 491.652;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 522.373;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 491.649;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 795.229;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 516.127;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 415.368;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 491.636;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 401.44;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 491.634;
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
      capacitance : 0.0133928;
      rise_capacitance : 0.0133113;
      fall_capacitance : 0.0134743;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.525961, -1.3062", \
            "2.02406, 0.173697" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.354348, -0.972514", \
            "1.61354, 0.0224125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.422676, 1.96039", \
            "1.24473, 1.98911" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.413142, 1.8638", \
            "1.3962, 2.5158" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00387874;
      rise_capacitance : 0.00387743;
      fall_capacitance : 0.00388005;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00889293;
      rise_capacitance : 0.00849759;
      fall_capacitance : 0.00928827;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.314623, -1.5367", \
            "1.86161, -0.0224125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.363882, 2.01308", \
            "-1.04496, 0.579923" \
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
            "1.0598, 1.31265, 2.06238", \
            "1.2699, 1.52299, 2.27331", \
            "2.75154, 2.9986, 3.74392" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.330695, 0.527242, 1.06909", \
            "0.33053, 0.527145, 1.069", \
            "0.320844, 0.517965, 1.06862" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.38923, 1.58482, 2.20671", \
            "1.60256, 1.79783, 2.42033", \
            "3.04346, 3.23762, 3.85989" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.264223, 0.392677, 0.901478", \
            "0.26427, 0.392659, 0.901338", \
            "0.263497, 0.392699, 0.902702" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "2.27763, 2.55141, 3.39097", \
            "2.37358, 2.64517, 3.48319", \
            "2.71933, 2.98732, 3.8208" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.449899, 0.643573, 1.13576", \
            "0.449886, 0.643553, 1.13583", \
            "0.464108, 0.651266, 1.14225" \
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
    cell_leakage_power : 454.173;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 571.022;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 352.038;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 405.304;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 685.597;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 388.019;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 388.308;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 795.811;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 322.181;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 322.18;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 685.559;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 267.028;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 267.025;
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
      capacitance : 0.0124736;
      rise_capacitance : 0.012231;
      fall_capacitance : 0.0127163;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.00816869, -1.63746", \
            "1.50529, -0.338711" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.305509, -0.904969", \
            "1.7741, 0.392791" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.5375, 2.09218", \
            "1.78306, 2.57591" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.418237, 1.84802", \
            "1.35073, 2.41367" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00392067;
      rise_capacitance : 0.00391983;
      fall_capacitance : 0.0039215;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00743391;
      rise_capacitance : 0.0075602;
      fall_capacitance : 0.00730762;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.694339, -2.5245", \
            "-0.577926, -2.8207" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.21223, 2.87171", \
            "1.31265, 2.9317" \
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
            "1.00337, 1.1986, 1.76905", \
            "1.21299, 1.40828, 1.97947", \
            "2.69633, 2.88897, 3.45997" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.281588, 0.405665, 0.879524", \
            "0.281204, 0.405401, 0.879575", \
            "0.274474, 0.402946, 0.882059" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.49757, 1.68146, 2.31315", \
            "1.70795, 1.89256, 2.52561", \
            "3.14427, 3.32923, 3.96411" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.267896, 0.387828, 0.93844", \
            "0.267774, 0.387877, 0.938501", \
            "0.266126, 0.387005, 0.93965" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "2.57074, 2.8065, 3.40655", \
            "2.65287, 2.88875, 3.4891", \
            "2.94786, 3.18744, 3.79245" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.338689, 0.482996, 0.889141", \
            "0.338663, 0.482997, 0.889149", \
            "0.34622, 0.492163, 0.893196" \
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
    cell_leakage_power : 1.21431e-08;
    leakage_power () {
      value : 1.21431e-08;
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
    cell_leakage_power : 1.21431e-08;
    leakage_power () {
      value : 1.21431e-08;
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

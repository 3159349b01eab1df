/* nested_ctl__tt_n40C_1v00: the nested_ratio control-domain cells at tt -40 C 1.00 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models tt, typical R and C),
   -40 C, VPWR 1 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__tt_n40C_1v00) {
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
  nom_voltage : 1;
  operating_conditions (tt_n40C_1v00) {
    process : 1;
    temperature : -40;
    voltage : 1;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_n40C_1v00;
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
    cell_leakage_power : 0.00832111;
    leakage_power () {
      when : "!A";
      value : 0.00100012;
    }
    leakage_power () {
      when : "A";
      value : 0.0156421;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00441517;
      rise_capacitance : 0.00440786;
      fall_capacitance : 0.00442247;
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
            "0.0703578, 0.141717, 0.573975", \
            "0.218397, 0.325847, 0.760747", \
            "0.38668, 0.862343, 1.92803" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0546927, 0.156186, 0.783365", \
            "0.122116, 0.187772, 0.783302", \
            "0.59195, 0.778476, 1.2597" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0826015, 0.165247, 0.645731", \
            "0.318162, 0.403759, 0.895478", \
            "1.62116, 1.93331, 2.60866" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0552597, 0.162614, 0.826343", \
            "0.071433, 0.162856, 0.826358", \
            "0.409772, 0.503773, 0.903089" \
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
    cell_leakage_power : 0.0166423;
    leakage_power () {
      when : "!A";
      value : 0.00200023;
    }
    leakage_power () {
      when : "A";
      value : 0.0312843;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0086267;
      rise_capacitance : 0.00861877;
      fall_capacitance : 0.00863462;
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
            "0.0542356, 0.0908254, 0.306524", \
            "0.179922, 0.258114, 0.493215", \
            "0.214107, 0.571363, 1.41797" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0352083, 0.0859787, 0.399652", \
            "0.104513, 0.14684, 0.400955", \
            "0.534526, 0.667604, 1.02264" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0627162, 0.107163, 0.348364", \
            "0.293176, 0.344617, 0.595233", \
            "1.50145, 1.74437, 2.2821" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0346245, 0.0883057, 0.420239", \
            "0.0615286, 0.0959066, 0.420234", \
            "0.38112, 0.450446, 0.633184" \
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
    cell_leakage_power : 0.00887157;
    leakage_power () {
      when : "!A&!B";
      value : 0.0010002;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0010002;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0022016;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0312843;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00506781;
      rise_capacitance : 0.00506422;
      fall_capacitance : 0.0050714;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00450558;
      rise_capacitance : 0.00454482;
      fall_capacitance : 0.00446634;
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
            "0.102188, 0.173406, 0.605887", \
            "0.272312, 0.357186, 0.792773", \
            "0.613468, 0.983909, 1.97311" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0912247, 0.192676, 0.819799", \
            "0.143797, 0.212244, 0.819861", \
            "0.665784, 0.817649, 1.27257" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.189719, 0.324245, 1.12624", \
            "0.392943, 0.533167, 1.35204", \
            "1.75416, 2.03575, 2.93421" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.144551, 0.313763, 1.35969", \
            "0.145023, 0.313765, 1.35967", \
            "0.479991, 0.601555, 1.38495" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.109334, 0.181411, 0.616472", \
            "0.285912, 0.365685, 0.802658", \
            "0.703664, 1.03785, 1.99132" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0970717, 0.198623, 0.8265", \
            "0.135927, 0.2131, 0.826497", \
            "0.600053, 0.778377, 1.26086" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.206189, 0.338228, 1.13747", \
            "0.436276, 0.574151, 1.38874", \
            "1.95869, 2.18518, 3.04849" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.144559, 0.313762, 1.35971", \
            "0.14453, 0.313764, 1.3597", \
            "0.312897, 0.454512, 1.36462" \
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
    cell_leakage_power : 0.0170538;
    leakage_power () {
      when : "!A&!B";
      value : 0.00200024;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0287958;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0325624;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00485672;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00603345;
      rise_capacitance : 0.00603392;
      fall_capacitance : 0.00603297;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00546479;
      rise_capacitance : 0.00545748;
      fall_capacitance : 0.0054721;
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
            "0.128915, 0.23026, 0.849427", \
            "0.272506, 0.383101, 1.00444", \
            "0.482672, 0.88585, 2.02578" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.135022, 0.276632, 1.13931", \
            "0.181129, 0.289858, 1.13929", \
            "0.677636, 0.863336, 1.51888" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.121859, 0.205165, 0.687445", \
            "0.351058, 0.438571, 0.938869", \
            "1.75636, 2.00163, 2.64021" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0890423, 0.196496, 0.860245", \
            "0.0939565, 0.196519, 0.860225", \
            "0.440821, 0.518312, 0.926067" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.167916, 0.269625, 0.889264", \
            "0.335944, 0.442927, 1.06669", \
            "0.699283, 1.0345, 2.05916" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.137529, 0.277204, 1.13929", \
            "0.162406, 0.284152, 1.13937", \
            "0.608985, 0.744934, 1.41322" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.195782, 0.281863, 0.772462", \
            "0.430312, 0.518943, 1.01707", \
            "2.01703, 2.17309, 2.72796" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.148426, 0.257357, 0.920851", \
            "0.147488, 0.257186, 0.920815", \
            "0.377156, 0.475138, 0.961707" \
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
    cell_leakage_power : 0.0262464;
    leakage_power () {
      when : "!A&!B";
      value : 0.0324578;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0126184;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0126184;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0472908;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00956436;
      rise_capacitance : 0.0095695;
      fall_capacitance : 0.00955921;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00886652;
      rise_capacitance : 0.00888089;
      fall_capacitance : 0.00885214;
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
            "0.620311, 0.773762, 1.71496", \
            "0.85837, 1.01805, 1.97524", \
            "2.52569, 2.68556, 3.65704" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.315962, 0.534953, 1.87975", \
            "0.315909, 0.53496, 1.87978", \
            "0.767934, 1.04051, 2.09482" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.617274, 0.748147, 1.54039", \
            "0.816101, 0.946218, 1.73548", \
            "1.79757, 2.03445, 2.95017" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.760352, 0.519767, 1.56301", \
            "0.349143, 0.518524, 1.56297", \
            "0.484643, 0.627527, 1.56405" \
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
            "0.648989, 0.805826, 1.76229", \
            "0.886509, 1.04772, 2.01847", \
            "2.55788, 2.71969, 3.69497" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.313092, 0.532702, 1.87819", \
            "0.316198, 0.532484, 1.87867", \
            "0.676444, 0.895009, 2.00591" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.719267, 0.860945, 1.68152", \
            "0.907633, 1.0486, 1.86755", \
            "2.20499, 2.37359, 3.20633" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.342837, 0.515011, 1.56296", \
            "0.342737, 0.514952, 1.56295", \
            "0.389459, 0.530389, 1.57311" \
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
    cell_leakage_power : 0.0294988;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.0186424;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.026059;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.0198225;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.0407008;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.0316315;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.027239;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.0311948;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.0407006;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00466357;
      rise_capacitance : 0.00465297;
      fall_capacitance : 0.00467418;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00483818;
      rise_capacitance : 0.00483579;
      fall_capacitance : 0.00484057;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00949085;
      rise_capacitance : 0.00951906;
      fall_capacitance : 0.00946263;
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
            "0.973732, 1.10041, 1.56708", \
            "1.18773, 1.31445, 1.78309", \
            "2.76408, 2.89037, 3.3592" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.174937, 0.277383, 0.840413", \
            "0.175062, 0.277548, 0.840343", \
            "0.17738, 0.278981, 0.840852" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.900519, 1.05465, 1.62471", \
            "1.08496, 1.23564, 1.80889", \
            "2.03709, 2.20375, 2.80319" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.195899, 0.312985, 0.953182", \
            "0.195909, 0.313057, 0.953145", \
            "0.23695, 0.355027, 0.973039" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.67362, 0.804108, 1.30332", \
            "0.881029, 1.01153, 1.51278", \
            "2.44828, 2.58626, 3.09154" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.161405, 0.271279, 0.839521", \
            "0.161352, 0.271388, 0.839667", \
            "0.192899, 0.28863, 0.844629" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.84033, 0.990847, 1.5589", \
            "0.996214, 1.14557, 1.71511", \
            "1.91029, 2.07244, 2.68297" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.197608, 0.31509, 0.956183", \
            "0.19761, 0.315228, 0.956268", \
            "0.237973, 0.362381, 0.997006" \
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
            "1.18664, 1.34132, 1.81236", \
            "1.4029, 1.53139, 2.00267", \
            "2.57144, 2.6952, 3.16052" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.174045, 0.258327, 0.827873", \
            "0.174095, 0.258406, 0.827982", \
            "0.174881, 0.259457, 0.829285" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.20882, 1.35823, 1.92219", \
            "1.45147, 1.60093, 2.16954", \
            "3.12149, 3.2705, 3.83982" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.197571, 0.315259, 0.956205", \
            "0.197564, 0.315261, 0.95629", \
            "0.241217, 0.365106, 1.00293" \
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
    cell_leakage_power : 0.0480567;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 0.0429809;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 0.0489563;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 0.042981;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 0.0519036;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 0.0450285;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 0.0519036;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 0.0618349;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 0.0529771;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 0.0396948;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 0.0509036;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 0.0366122;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 0.0509036;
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
      capacitance : 0.0118536;
      rise_capacitance : 0.0118998;
      fall_capacitance : 0.0118073;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.852725, -1.32388", \
            "2.50485, 0.333561" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.516233, -0.954486", \
            "2.34577, 0.627492" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.604014, 2.52103", \
            "1.76877, 2.73454" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "1.23938, 2.63158", \
            "2.51025, 4.0886" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00333081;
      rise_capacitance : 0.00333013;
      fall_capacitance : 0.00333148;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00795183;
      rise_capacitance : 0.00758835;
      fall_capacitance : 0.00831531;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.549673, -1.60699", \
            "2.42936, 0.254299" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.576843, 2.53721", \
            "-1.10548, 0.865278" \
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
            "1.98108, 2.28939, 3.08612", \
            "2.22374, 2.53221, 3.33054", \
            "3.95481, 4.26368, 5.06284" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.409202, 0.589054, 1.09649", \
            "0.409214, 0.589076, 1.09648", \
            "0.409966, 0.589676, 1.09673" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.68975, 1.92161, 2.61314", \
            "1.93885, 2.16973, 2.86213", \
            "3.66143, 3.89146, 4.58137" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.28139, 0.450084, 1.02992", \
            "0.281567, 0.450116, 1.02952", \
            "0.282007, 0.450241, 1.02747" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "2.57216, 2.92841, 3.9325", \
            "2.75162, 3.10565, 4.10741", \
            "3.76162, 4.11337, 5.11135" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.470028, 0.749821, 1.32592", \
            "0.470033, 0.749814, 1.32596", \
            "0.469812, 0.74983, 1.32789" \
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
    cell_leakage_power : 0.0448066;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 0.0522543;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 0.0395142;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 0.0491256;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 0.0706193;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 0.0357553;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 0.0357552;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 0.0618351;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 0.0342618;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 0.0342618;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 0.0696191;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 0.0273388;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 0.0273387;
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
      capacitance : 0.0109507;
      rise_capacitance : 0.0109005;
      fall_capacitance : 0.0110009;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0568428, -1.83492", \
            "1.82174, -0.236715" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.513615, -0.798822", \
            "2.36483, 0.810669" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.18152, 2.83674", \
            "2.37801, 3.89121" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.558278, 2.40438", \
            "1.68464, 3.10648" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00337291;
      rise_capacitance : 0.00337265;
      fall_capacitance : 0.00337317;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0066316;
      rise_capacitance : 0.00672408;
      fall_capacitance : 0.00653912;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.651662, -2.68647", \
            "-1.11519, -3.31077" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.28708, 3.23483", \
            "2.34901, 4.29006" \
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
            "1.65842, 1.86209, 2.4823", \
            "1.90069, 2.10462, 2.72643", \
            "3.62705, 3.83123, 4.45383" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.263748, 0.392846, 0.938663", \
            "0.263793, 0.392832, 0.938769", \
            "0.264049, 0.393094, 0.938902" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.93768, 2.16108, 2.87174", \
            "2.18396, 2.40773, 3.12032", \
            "3.91553, 4.14098, 4.85571" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.303444, 0.451793, 1.07414", \
            "0.303719, 0.45207, 1.07424", \
            "0.306765, 0.45519, 1.07561" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "3.58247, 3.80026, 4.39897", \
            "3.75574, 3.97392, 4.5735", \
            "4.73814, 4.95654, 5.55779" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.310957, 0.412396, 0.907459", \
            "0.31094, 0.412389, 0.907417", \
            "0.311134, 0.41251, 0.907396" \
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
    cell_leakage_power : 4.33681e-10;
    leakage_power () {
      value : 4.33681e-10;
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
    cell_leakage_power : 4.33681e-10;
    leakage_power () {
      value : 4.33681e-10;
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

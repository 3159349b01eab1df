/* nested_ctl__ss_n40C_0v95: the nested_ratio control-domain cells at ss -40 C 0.95 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models ss, typical R and C),
   -40 C, VPWR 0.95 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__ss_n40C_0v95) {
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
  nom_voltage : 0.95;
  operating_conditions (ss_n40C_0v95) {
    process : 1;
    temperature : -40;
    voltage : 0.95;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ss_n40C_0v95;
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
    cell_leakage_power : 0.00103181;
    leakage_power () {
      when : "!A";
      value : 0.000902517;
    }
    leakage_power () {
      when : "A";
      value : 0.00116111;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00397159;
      rise_capacitance : 0.00396968;
      fall_capacitance : 0.00397349;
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
            "0.111979, 0.234615, 0.982385", \
            "0.32072, 0.445449, 1.19678", \
            "1.1222, 1.58475, 2.65118" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0922722, 0.263785, 1.32401", \
            "0.11678, 0.264309, 1.32406", \
            "0.568727, 0.763551, 1.45641" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.161718, 0.340266, 1.40789", \
            "0.404908, 0.590897, 1.67284", \
            "2.06766, 2.38497, 3.47491" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.127796, 0.368531, 1.8568", \
            "0.127799, 0.368531, 1.8568", \
            "0.401078, 0.515228, 1.85685" \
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
    cell_leakage_power : 0.00206364;
    leakage_power () {
      when : "!A";
      value : 0.00180507;
    }
    leakage_power () {
      when : "A";
      value : 0.00232221;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00773428;
      rise_capacitance : 0.00773216;
      fall_capacitance : 0.0077364;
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
            "0.0838276, 0.146111, 0.519086", \
            "0.28211, 0.357049, 0.73337", \
            "0.946964, 1.29496, 2.13208" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0582377, 0.144014, 0.674122", \
            "0.0994437, 0.157409, 0.674157", \
            "0.510933, 0.649578, 1.0179" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.11865, 0.21245, 0.747168", \
            "0.363067, 0.458894, 1.00908", \
            "1.94155, 2.18792, 2.81055" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0800012, 0.200366, 0.944497", \
            "0.0808624, 0.200374, 0.944482", \
            "0.37075, 0.448005, 0.962612" \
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
    cell_leakage_power : 0.00150278;
    leakage_power () {
      when : "!A&!B";
      value : 0.000902537;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00090254;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00188384;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0023222;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00461514;
      rise_capacitance : 0.00461323;
      fall_capacitance : 0.00461705;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00403552;
      rise_capacitance : 0.00406951;
      fall_capacitance : 0.00400154;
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
            "0.167399, 0.28989, 1.03667", \
            "0.37657, 0.500499, 1.25251", \
            "1.35272, 1.71178, 2.70563" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.155714, 0.327193, 1.38741", \
            "0.162268, 0.327193, 1.38746", \
            "0.640777, 0.799858, 1.50223" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.419696, 0.72804, 2.59968", \
            "0.617143, 0.940071, 2.8331", \
            "2.26726, 2.60431, 4.49533" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.34701, 0.742424, 3.18632", \
            "0.347064, 0.742453, 3.18636", \
            "0.520227, 0.798091, 3.18633" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.176066, 0.300532, 1.052", \
            "0.386177, 0.510779, 1.26628", \
            "1.41627, 1.74898, 2.7204" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.163481, 0.335149, 1.39604", \
            "0.166232, 0.334999, 1.39593", \
            "0.590316, 0.769298, 1.5017" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.445999, 0.750936, 2.6178", \
            "0.682817, 0.998985, 2.88451", \
            "2.45765, 2.77204, 4.66561" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.34701, 0.74243, 3.18632", \
            "0.347078, 0.742465, 3.18637", \
            "0.390994, 0.74944, 3.18631" \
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
    cell_leakage_power : 0.00187083;
    leakage_power () {
      when : "!A&!B";
      value : 0.00180504;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00291931;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00169937;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00105962;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00538601;
      rise_capacitance : 0.00538415;
      fall_capacitance : 0.00538787;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00477775;
      rise_capacitance : 0.00476714;
      fall_capacitance : 0.00478836;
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
            "0.219932, 0.40081, 1.51203", \
            "0.39862, 0.581033, 1.69631", \
            "1.24285, 1.66281, 2.9683" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.220284, 0.465576, 1.96684", \
            "0.221889, 0.46479, 1.96695", \
            "0.689601, 0.909287, 2.03826" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.242511, 0.42136, 1.49082", \
            "0.478868, 0.669944, 1.76196", \
            "2.21074, 2.46022, 3.55021" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.206893, 0.447696, 1.93595", \
            "0.206966, 0.447723, 1.93599", \
            "0.435281, 0.553943, 1.93603" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.267549, 0.449491, 1.56279", \
            "0.478999, 0.662109, 1.7801", \
            "1.47492, 1.82726, 3.08707" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.222147, 0.465803, 1.96689", \
            "0.223951, 0.465976, 1.9669", \
            "0.541488, 0.761766, 2.00802" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.370664, 0.554198, 1.63562", \
            "0.616081, 0.802686, 1.89151", \
            "2.41239, 2.59954, 3.69238" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.285836, 0.526355, 2.01433", \
            "0.285541, 0.526224, 2.01416", \
            "0.356234, 0.552567, 2.01412" \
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
    cell_leakage_power : 0.0050992;
    leakage_power () {
      when : "!A&!B";
      value : 0.00542805;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00468086;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00468087;
    }
    leakage_power () {
      when : "A&B";
      value : 0.005607;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00880033;
      rise_capacitance : 0.00880427;
      fall_capacitance : 0.00879638;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00805424;
      rise_capacitance : 0.00806834;
      fall_capacitance : 0.00804015;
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
            "1.63305, 1.91413, 3.62527", \
            "1.88259, 2.17118, 3.90099", \
            "3.71002, 4.00111, 5.76023" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.592282, 0.958019, 3.30956", \
            "0.590897, 0.956951, 3.3097", \
            "0.790636, 1.12331, 3.30974" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.14824, 1.45168, 3.30179", \
            "1.40556, 1.70043, 3.53438", \
            "2.84512, 3.15089, 5.00206" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.722085, 1.11682, 3.5636", \
            "0.719569, 1.11598, 3.56345", \
            "0.726482, 1.11798, 3.56347" \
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
            "1.61453, 1.90713, 3.66167", \
            "1.8565, 2.1518, 3.91881", \
            "3.68899, 3.98411, 5.75686" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.564549, 0.951518, 3.30966", \
            "0.564847, 0.951683, 3.30993", \
            "0.7423, 1.06979, 3.31057" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.36151, 1.68237, 3.58516", \
            "1.59556, 1.912, 3.80422", \
            "2.99523, 3.31965, 5.22318" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.716199, 1.11461, 3.56396", \
            "0.715999, 1.11452, 3.56358", \
            "0.717055, 1.11488, 3.56359" \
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
    cell_leakage_power : 0.00492826;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.00386869;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00395815;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.00484065;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00421675;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.00672887;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00493016;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.00666605;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00421679;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00409604;
      rise_capacitance : 0.00403686;
      fall_capacitance : 0.00415522;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00436492;
      rise_capacitance : 0.00433962;
      fall_capacitance : 0.00439021;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00866044;
      rise_capacitance : 0.00869276;
      fall_capacitance : 0.00862812;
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
            "2.10004, 2.32505, 3.1378", \
            "2.3188, 2.54325, 3.35828", \
            "3.96034, 4.18473, 5.00084" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.33077, 0.508504, 1.45415", \
            "0.330805, 0.50848, 1.45423", \
            "0.331113, 0.509157, 1.45486" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.62867, 1.92653, 3.12033", \
            "1.85775, 2.14367, 3.33916", \
            "3.18488, 3.46662, 4.66278" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.382018, 0.636354, 2.08841", \
            "0.382038, 0.636349, 2.0884", \
            "0.382824, 0.637695, 2.08767" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "1.57059, 1.80698, 2.70345", \
            "1.78504, 2.0212, 2.91971", \
            "3.42077, 3.65601, 4.55348" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.320398, 0.504987, 1.4644", \
            "0.320395, 0.505003, 1.46455", \
            "0.321624, 0.506579, 1.46586" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.54357, 1.83263, 3.02413", \
            "1.73182, 2.01756, 3.21113", \
            "3.01564, 3.29613, 4.48883" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.385676, 0.641079, 2.09505", \
            "0.385694, 0.641076, 2.09502", \
            "0.386356, 0.642806, 2.09403" \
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
            "2.40898, 2.70823, 3.53151", \
            "2.72686, 2.95663, 3.77982", \
            "4.09849, 4.32367, 5.14279" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.326214, 0.471865, 1.41896", \
            "0.326258, 0.471904, 1.41947", \
            "0.32644, 0.472227, 1.41959" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "2.66444, 2.94786, 4.13603", \
            "2.9167, 3.20075, 4.39425", \
            "4.75193, 5.03607, 6.22898" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.385769, 0.641547, 2.09506", \
            "0.385718, 0.641491, 2.09507", \
            "0.385855, 0.641608, 2.09507" \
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
    cell_leakage_power : 0.0110472;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 0.0112394;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 0.0122433;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 0.0112394;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 0.011756;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 0.0120709;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 0.0117561;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 0.00966235;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 0.0104877;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 0.00932555;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 0.0108532;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 0.0110789;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 0.0108534;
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
      capacitance : 0.0105841;
      rise_capacitance : 0.0101495;
      fall_capacitance : 0.0110187;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "3.31521, 0.942371", \
            "4.96469, 2.6045" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "1.45972, 0.476932", \
            "3.28681, 1.32131" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.98399, 4.00508", \
            "2.20653, 3.94487" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "4.19927, 5.44737", \
            "4.43029, 6.30797" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00297486;
      rise_capacitance : 0.00293924;
      fall_capacitance : 0.00301047;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00694288;
      rise_capacitance : 0.00676633;
      fall_capacitance : 0.00711944;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "2.69329, 0.339024", \
            "4.71186, 2.36946" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.4186, 3.51665", \
            "-0.0804463, 2.0709" \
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
            "7.5615, 8.41869, 10.4963", \
            "7.81922, 8.67655, 10.7565", \
            "9.65243, 10.5098, 12.5906" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "1.30894, 1.78163, 2.66294", \
            "1.30907, 1.78164, 2.66309", \
            "1.30901, 1.78161, 2.66308" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "4.06735, 4.48536, 5.9633", \
            "4.33145, 4.74918, 6.22889", \
            "6.17695, 6.59381, 8.07209" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.527126, 0.879916, 2.26744", \
            "0.527334, 0.880108, 2.2672", \
            "0.528108, 0.880929, 2.26567" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "5.00597, 5.62803, 7.85464", \
            "5.21763, 5.8386, 8.06374", \
            "6.58011, 7.1992, 9.42286" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.866811, 1.40223, 3.14577", \
            "0.86681, 1.40222, 3.14566", \
            "0.866676, 1.40198, 3.14587" \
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
    cell_leakage_power : 0.01091;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 0.0122397;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 0.0115459;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 0.0115909;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 0.0134535;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 0.0110703;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 0.0110702;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 0.00966245;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 0.00878969;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 0.00878975;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 0.012551;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 0.0100782;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 0.0100782;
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
      capacitance : 0.0103025;
      rise_capacitance : 0.0102246;
      fall_capacitance : 0.0103803;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.00389351, -2.1059", \
            "1.76841, -0.485075" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "1.5613, 0.764963", \
            "3.40633, 1.6033" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "4.27507, 6.25469", \
            "4.85076, 6.69404" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "1.82995, 3.83381", \
            "3.67182, 5.58602" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00301146;
      rise_capacitance : 0.00298486;
      fall_capacitance : 0.00303806;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00652494;
      rise_capacitance : 0.00625474;
      fall_capacitance : 0.00679514;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-1.68199, -3.85631", \
            "-2.69537, -4.91713" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "3.57813, 5.64722", \
            "5.00826, 7.0821" \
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
            "5.3054, 5.86356, 7.44913", \
            "5.56345, 6.12177, 7.70938", \
            "7.39902, 7.95721, 9.54542" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.809236, 1.14944, 2.12982", \
            "0.809231, 1.14942, 2.12977", \
            "0.809367, 1.14952, 2.1297" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "4.78923, 5.25788, 6.82422", \
            "5.05165, 5.52065, 7.08974", \
            "6.90879, 7.38104, 8.95496" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.663243, 0.988382, 2.40053", \
            "0.663521, 0.988644, 2.40064", \
            "0.668896, 0.994854, 2.4046" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "9.33408, 9.85123, 11.2138", \
            "9.5485, 10.0657, 11.428", \
            "10.8661, 11.3834, 12.7484" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.791742, 1.0356, 1.8986", \
            "0.791723, 1.03561, 1.89834", \
            "0.791706, 1.03558, 1.89801" \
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
    cell_leakage_power : 1.15359e-08;
    leakage_power () {
      value : 1.15359e-08;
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
    cell_leakage_power : 1.15359e-08;
    leakage_power () {
      value : 1.15359e-08;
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

/* nested_ctl__ss_027C_0v95: the nested_ratio control-domain cells at ss 27 C 0.95 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models ss, typical R and C),
   27 C, VPWR 0.95 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__ss_027C_0v95) {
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
  nom_voltage : 0.95;
  operating_conditions (ss_027C_0v95) {
    process : 1;
    temperature : 27;
    voltage : 0.95;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ss_027C_0v95;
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
    cell_leakage_power : 0.0724621;
    leakage_power () {
      when : "!A";
      value : 0.000918503;
    }
    leakage_power () {
      when : "A";
      value : 0.144006;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00433799;
      rise_capacitance : 0.00433754;
      fall_capacitance : 0.00433844;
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
            "0.0951939, 0.193213, 0.789717", \
            "0.256857, 0.374932, 0.973877", \
            "0.48279, 1.00732, 2.19498" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0784706, 0.218766, 1.08589", \
            "0.138129, 0.234605, 1.08594", \
            "0.662342, 0.869184, 1.44315" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.140769, 0.285082, 1.13473", \
            "0.367949, 0.518422, 1.38503", \
            "1.8113, 2.1661, 3.10064" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.100294, 0.28726, 1.44312", \
            "0.102021, 0.287258, 1.44313", \
            "0.450817, 0.560815, 1.44705" \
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
    cell_leakage_power : 0.144923;
    leakage_power () {
      when : "!A";
      value : 0.00183603;
    }
    leakage_power () {
      when : "A";
      value : 0.288011;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00843974;
      rise_capacitance : 0.00842522;
      fall_capacitance : 0.00845425;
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
            "0.0722951, 0.122307, 0.420175", \
            "0.213219, 0.298499, 0.604252", \
            "0.285564, 0.679573, 1.62345" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0502714, 0.12046, 0.554044", \
            "0.116854, 0.163147, 0.554239", \
            "0.595591, 0.744288, 1.1454" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.104676, 0.181927, 0.608678", \
            "0.334392, 0.411407, 0.854704", \
            "1.67129, 1.94589, 2.57225" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0626896, 0.156182, 0.734176", \
            "0.0716653, 0.156198, 0.734166", \
            "0.417393, 0.496957, 0.820104" \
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
    cell_leakage_power : 0.0729871;
    leakage_power () {
      when : "!A&!B";
      value : 0.000914435;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00091679;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00210682;
    }
    leakage_power () {
      when : "A&B";
      value : 0.288011;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00498694;
      rise_capacitance : 0.00498403;
      fall_capacitance : 0.00498984;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00443541;
      rise_capacitance : 0.00447993;
      fall_capacitance : 0.00439088;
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
            "0.140124, 0.237948, 0.834657", \
            "0.318341, 0.41917, 1.0194", \
            "0.741207, 1.14842, 2.24833" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.130974, 0.27123, 1.13829", \
            "0.162897, 0.277436, 1.13837", \
            "0.745861, 0.913798, 1.46955" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.345144, 0.585955, 2.03376", \
            "0.524653, 0.778947, 2.25289", \
            "1.99986, 2.34329, 3.81691" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.268833, 0.571299, 2.44037", \
            "0.268846, 0.571264, 2.44037", \
            "0.560904, 0.734117, 2.44036" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.149909, 0.249602, 0.850671", \
            "0.331292, 0.430692, 1.03394", \
            "0.840456, 1.20814, 2.2682" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.140103, 0.280556, 1.14877", \
            "0.161213, 0.28379, 1.14877", \
            "0.676779, 0.872739, 1.46249" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.375067, 0.612355, 2.05618", \
            "0.592205, 0.840863, 2.30697", \
            "2.19876, 2.48456, 3.95655" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.268849, 0.571304, 2.44037", \
            "0.268879, 0.571277, 2.44038", \
            "0.381016, 0.626549, 2.44041" \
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
    cell_leakage_power : 0.158148;
    leakage_power () {
      when : "!A&!B";
      value : 0.00183703;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.263911;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.315615;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0512278;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00594742;
      rise_capacitance : 0.00594447;
      fall_capacitance : 0.00595037;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00537758;
      rise_capacitance : 0.00536763;
      fall_capacitance : 0.00538754;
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
            "0.179336, 0.319132, 1.1758", \
            "0.327095, 0.466243, 1.32586", \
            "0.599298, 1.05042, 2.36117" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.194627, 0.390921, 1.58713", \
            "0.219626, 0.39177, 1.5872", \
            "0.769993, 0.989119, 1.85304" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.212497, 0.357495, 1.20959", \
            "0.429269, 0.585644, 1.46535", \
            "1.9721, 2.25039, 3.1625" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.162302, 0.349373, 1.50526", \
            "0.162349, 0.3494, 1.50529", \
            "0.486414, 0.5776, 1.50643" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.232525, 0.37353, 1.23215", \
            "0.405268, 0.548339, 1.41119", \
            "0.843575, 1.21129, 2.41296" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.198102, 0.391692, 1.58715", \
            "0.21022, 0.393404, 1.58718", \
            "0.674636, 0.849346, 1.77389" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.34922, 0.498898, 1.36457", \
            "0.5767, 0.730264, 1.60531", \
            "2.26302, 2.44409, 3.31926" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.265401, 0.455943, 1.61566", \
            "0.265206, 0.455927, 1.61561", \
            "0.426161, 0.553968, 1.61547" \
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
    cell_leakage_power : 0.204424;
    leakage_power () {
      when : "!A&!B";
      value : 0.267529;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0730745;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0730745;
    }
    leakage_power () {
      when : "A&B";
      value : 0.404017;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00940814;
      rise_capacitance : 0.00941569;
      fall_capacitance : 0.00940059;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00871404;
      rise_capacitance : 0.00873957;
      fall_capacitance : 0.00868852;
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
            "1.16986, 1.38705, 2.69886", \
            "1.39813, 1.62092, 2.94634", \
            "3.13687, 3.36226, 4.71236" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.484477, 0.780168, 2.64826", \
            "0.483637, 0.77921, 2.64867", \
            "0.883717, 1.20887, 2.72154" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.973654, 1.20502, 2.63286", \
            "1.18282, 1.41196, 2.83036", \
            "2.25049, 2.49885, 3.93143" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.616692, 0.920327, 2.79368", \
            "0.61395, 0.919107, 2.79372", \
            "0.627626, 0.926073, 2.79554" \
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
            "1.18254, 1.40514, 2.74018", \
            "1.41114, 1.6381, 2.9878", \
            "3.15944, 3.38681, 4.74423" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.466258, 0.77386, 2.64499", \
            "0.469728, 0.77373, 2.64539", \
            "0.793988, 1.0764, 2.70423" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.16525, 1.41719, 2.89706", \
            "1.35636, 1.6067, 3.08134", \
            "2.51196, 2.76218, 4.24557" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.607818, 0.915902, 2.79377", \
            "0.607507, 0.91581, 2.79379", \
            "0.621797, 0.927581, 2.79426" \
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
    cell_leakage_power : 0.240976;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.146743;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.214987;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.147925;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.358061;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.24527;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.21617;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.240611;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.358045;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00453571;
      rise_capacitance : 0.00448656;
      fall_capacitance : 0.00458486;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00475714;
      rise_capacitance : 0.00475211;
      fall_capacitance : 0.00476218;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00933371;
      rise_capacitance : 0.00937971;
      fall_capacitance : 0.00928771;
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
            "1.70201, 1.9098, 2.59192", \
            "1.90298, 2.1108, 2.79441", \
            "3.45021, 3.65732, 4.34182" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.306015, 0.444278, 1.22163", \
            "0.305939, 0.444263, 1.22156", \
            "0.30664, 0.445514, 1.22241" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.33863, 1.58767, 2.56688", \
            "1.5241, 1.77116, 2.75214", \
            "2.53172, 2.78248, 3.76783" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.306868, 0.505636, 1.62555", \
            "0.306888, 0.505667, 1.6256", \
            "0.330754, 0.521554, 1.62691" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "1.15417, 1.35792, 2.10884", \
            "1.3484, 1.55204, 2.30476", \
            "2.89539, 3.09842, 3.85047" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.274756, 0.42445, 1.22385", \
            "0.274757, 0.424502, 1.22385", \
            "0.278755, 0.428223, 1.22583" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.24575, 1.49209, 2.46827", \
            "1.39837, 1.64428, 2.6216", \
            "2.37786, 2.63662, 3.62237" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.309884, 0.50941, 1.63071", \
            "0.309897, 0.50947, 1.63082", \
            "0.346725, 0.542741, 1.63523" \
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
            "1.99411, 2.21344, 2.90437", \
            "2.20358, 2.41387, 3.10472", \
            "3.17593, 3.38418, 4.07254" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.306103, 0.426187, 1.17743", \
            "0.306124, 0.426188, 1.17819", \
            "0.306201, 0.426396, 1.17837" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "2.03953, 2.2848, 3.25651", \
            "2.27038, 2.51551, 3.49154", \
            "4.02029, 4.26517, 5.24191" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.309975, 0.509819, 1.63083", \
            "0.309915, 0.509787, 1.63085", \
            "0.350131, 0.551137, 1.63643" \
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
    cell_leakage_power : 0.315965;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 0.299075;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 0.243604;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 0.299075;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 0.334996;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 0.298447;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 0.334996;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 0.493497;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 0.301524;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 0.288875;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 0.334093;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 0.229302;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 0.334093;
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
      capacitance : 0.0114637;
      rise_capacitance : 0.0110596;
      fall_capacitance : 0.0118679;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "2.24793, -0.0117948", \
            "3.79401, 1.54743" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.904493, -0.530768", \
            "2.64205, 0.748756" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.30686, 3.22786", \
            "1.7653, 3.1357" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "2.49401, 3.507", \
            "3.4323, 5.19137" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00324104;
      rise_capacitance : 0.00323901;
      fall_capacitance : 0.00324307;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00759531;
      rise_capacitance : 0.00725646;
      fall_capacitance : 0.00793416;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.79901, -0.444273", \
            "3.68786, 1.44759" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.944397, 2.93299", \
            "-0.613332, 1.39768" \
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
            "4.08931, 4.80493, 6.46366", \
            "4.32914, 5.04491, 6.70547", \
            "6.07773, 6.79364, 8.45491" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "1.08219, 1.3923, 2.09656", \
            "1.08192, 1.39214, 2.09658", \
            "1.08225, 1.39234, 2.09662" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "2.97965, 3.33503, 4.51471", \
            "3.22445, 3.57994, 4.7612", \
            "4.97542, 5.33077, 6.51144" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.428094, 0.701364, 1.74479", \
            "0.428232, 0.701477, 1.74453", \
            "0.42886, 0.702082, 1.74343" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "4.08792, 4.62289, 6.39319", \
            "4.26607, 4.80045, 6.56988", \
            "5.32892, 5.86232, 7.6319" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.716108, 1.13188, 2.37552", \
            "0.7161, 1.13188, 2.37549", \
            "0.715869, 1.13155, 2.37622" \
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
    cell_leakage_power : 0.278953;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 0.373294;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 0.205497;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 0.244381;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 0.447321;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 0.224228;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 0.224229;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 0.493498;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 0.189199;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 0.189198;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 0.446418;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 0.155084;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 0.155084;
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
      capacitance : 0.0110178;
      rise_capacitance : 0.0109762;
      fall_capacitance : 0.0110594;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.117629, -1.91812", \
            "1.76821, -0.353164" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.929827, -0.248708", \
            "2.68128, 0.987255" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "2.21254, 3.84305", \
            "2.56885, 4.29015" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "1.30512, 3.18551", \
            "2.87207, 4.60318" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00327303;
      rise_capacitance : 0.00327502;
      fall_capacitance : 0.00327103;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00680041;
      rise_capacitance : 0.00661123;
      fall_capacitance : 0.00698958;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-1.37514, -3.46828", \
            "-2.05099, -4.24199" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "2.59063, 4.56192", \
            "3.66589, 5.63859" \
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
            "3.23026, 3.65914, 4.87345", \
            "3.46996, 3.89904, 5.11509", \
            "5.21683, 5.64613, 6.86294" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.593323, 0.847224, 1.65478", \
            "0.593326, 0.847206, 1.65479", \
            "0.593581, 0.847476, 1.65471" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "3.35202, 3.71715, 4.93793", \
            "3.59491, 3.96033, 5.18312", \
            "5.35207, 5.71912, 6.94541" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.486475, 0.733072, 1.82877", \
            "0.486559, 0.733165, 1.82881", \
            "0.489339, 0.736331, 1.83101" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "6.43476, 6.90515, 8.04295", \
            "6.61259, 7.08312, 8.22124", \
            "7.63452, 8.10542, 9.2468" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.78701, 0.903812, 1.54872", \
            "0.786997, 0.903787, 1.54877", \
            "0.787104, 0.903829, 1.54869" \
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
    cell_leakage_power : 1.77159e-08;
    leakage_power () {
      value : 1.77159e-08;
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
    cell_leakage_power : 1.77159e-08;
    leakage_power () {
      value : 1.77159e-08;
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

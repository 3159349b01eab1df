/* nested_ctl__tt_027C_1v00: the nested_ratio control-domain cells at tt 27 C 1.00 V.
   Characterised by nested_ratio.views.liberty with ngspice (kit models tt, typical R and C),
   27 C, VPWR 1 V; netlists: given; tables: short form.
   Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.
   Non-unate arcs: every table the larger over the side-input states that sensitise the arc.
   Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point.
*/
library (nested_ctl__tt_027C_1v00) {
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
  nom_voltage : 1;
  operating_conditions (tt_027C_1v00) {
    process : 1;
    temperature : 27;
    voltage : 1;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_027C_1v00;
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
    cell_leakage_power : 1.4799;
    leakage_power () {
      when : "!A";
      value : 0.00105854;
    }
    leakage_power () {
      when : "A";
      value : 2.95874;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00477502;
      rise_capacitance : 0.00477148;
      fall_capacitance : 0.00477856;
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
            "0.0657224, 0.130141, 0.519046", \
            "0.158512, 0.278262, 0.678307", \
            "-0.151405, 0.34132, 1.51239" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0538315, 0.148069, 0.730287", \
            "0.141779, 0.206379, 0.730355", \
            "0.603339, 0.849715, 1.40933" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0814687, 0.159265, 0.605564", \
            "0.299024, 0.382887, 0.841205", \
            "1.42195, 1.74354, 2.47157" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0511075, 0.149389, 0.756965", \
            "0.077224, 0.151987, 0.757049", \
            "0.423002, 0.541079, 0.896749" \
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
    cell_leakage_power : 2.9598;
    leakage_power () {
      when : "!A";
      value : 0.00211603;
    }
    leakage_power () {
      when : "A";
      value : 5.91748;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00933781;
      rise_capacitance : 0.00934719;
      fall_capacitance : 0.00932844;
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
            "0.0508295, 0.0841539, 0.278574", \
            "0.115788, 0.202899, 0.437723", \
            "-0.314134, 0.0343999, 0.948543" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0355176, 0.0826847, 0.373943", \
            "0.121378, 0.168312, 0.384489", \
            "0.514151, 0.702955, 1.13798" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0624692, 0.10461, 0.329568", \
            "0.271962, 0.327427, 0.561678", \
            "1.30847, 1.54527, 2.12198" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0319831, 0.0811438, 0.385009", \
            "0.0665618, 0.0959838, 0.385055", \
            "0.381027, 0.472736, 0.686684" \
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
    cell_leakage_power : 1.4805;
    leakage_power () {
      when : "!A&!B";
      value : 0.00104663;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00108801;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00248873;
    }
    leakage_power () {
      when : "A&B";
      value : 5.91736;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00542285;
      rise_capacitance : 0.00542253;
      fall_capacitance : 0.00542316;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00488618;
      rise_capacitance : 0.00493946;
      fall_capacitance : 0.00483291;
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
            "0.0947883, 0.158974, 0.548156", \
            "0.218371, 0.313401, 0.707378", \
            "0.0817788, 0.474108, 1.5621" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0881409, 0.182316, 0.764547", \
            "0.168156, 0.224588, 0.764544", \
            "0.708743, 0.899968, 1.42582" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.183706, 0.309762, 1.05116", \
            "0.37081, 0.500865, 1.26128", \
            "1.56556, 1.85666, 2.75482" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.134552, 0.290009, 1.25067", \
            "0.138303, 0.29001, 1.25066", \
            "0.506408, 0.640433, 1.31516" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.102838, 0.16791, 0.559599", \
            "0.237959, 0.324429, 0.718228", \
            "0.192805, 0.545355, 1.58781" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0955974, 0.189896, 0.773043", \
            "0.159276, 0.223589, 0.773083", \
            "0.655632, 0.863458, 1.41359" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.202656, 0.326142, 1.06495", \
            "0.414727, 0.543412, 1.29953", \
            "1.75288, 1.99101, 2.83837" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.134559, 0.290004, 1.25069", \
            "0.134574, 0.290023, 1.25071", \
            "0.333781, 0.478421, 1.27699" \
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
    cell_leakage_power : 2.51934;
    leakage_power () {
      when : "!A&!B";
      value : 0.0021171;
    }
    leakage_power () {
      when : "!A&B";
      value : 4.23486;
    }
    leakage_power () {
      when : "A&!B";
      value : 5.05771;
    }
    leakage_power () {
      when : "A&B";
      value : 0.782671;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00656712;
      rise_capacitance : 0.00656483;
      fall_capacitance : 0.0065694;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00604939;
      rise_capacitance : 0.00603867;
      fall_capacitance : 0.00606011;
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
            "0.120097, 0.210695, 0.761617", \
            "0.21356, 0.331752, 0.883708", \
            "-0.0592407, 0.354078, 1.56659" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.140644, 0.271542, 1.06803", \
            "0.219864, 0.304836, 1.06801", \
            "0.69936, 0.926478, 1.64869" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.121436, 0.200267, 0.648814", \
            "0.335418, 0.417143, 0.885537", \
            "1.56573, 1.8209, 2.50286" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0822604, 0.180688, 0.788396", \
            "0.0926081, 0.18072, 0.788409", \
            "0.460086, 0.556055, 0.912711" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.164071, 0.25528, 0.806821", \
            "0.285429, 0.391392, 0.947089", \
            "0.141732, 0.491944, 1.56384" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.144429, 0.272508, 1.06804", \
            "0.1899, 0.29208, 1.06804", \
            "0.760402, 0.876934, 1.52231" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.202888, 0.283671, 0.741145", \
            "0.421452, 0.505126, 0.971083", \
            "1.87777, 2.03612, 2.59921" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.156908, 0.259264, 0.870476", \
            "0.155073, 0.258921, 0.870501", \
            "0.449432, 0.546085, 0.959017" \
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
    cell_leakage_power : 4.6147;
    leakage_power () {
      when : "!A&!B";
      value : 5.44201;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.8965;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.8965;
    }
    leakage_power () {
      when : "A&B";
      value : 9.22378;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0101502;
      rise_capacitance : 0.0101603;
      fall_capacitance : 0.0101401;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00949704;
      rise_capacitance : 0.00952815;
      fall_capacitance : 0.00946592;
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
            "0.55401, 0.689538, 1.51946", \
            "0.774239, 0.91488, 1.75737", \
            "2.26863, 2.41014, 3.26303" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.311073, 0.511651, 1.74419", \
            "0.311101, 0.511979, 1.74442", \
            "0.817234, 1.12369, 2.15215" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.592287, 0.712815, 1.44418", \
            "0.760876, 0.881211, 1.61056", \
            "1.60418, 1.86066, 2.76731" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.736161, 0.50776, 1.46752", \
            "0.349675, 0.506359, 1.46755", \
            "0.52764, 0.693902, 1.47225" \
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
            "0.581847, 0.719288, 1.55908", \
            "0.809172, 0.95081, 1.80206", \
            "2.29921, 2.44395, 3.30035" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.313038, 0.506309, 1.73564", \
            "0.316125, 0.509726, 1.73685", \
            "0.805075, 1.01145, 2.00896" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.697259, 0.82962, 1.5911", \
            "0.853509, 0.985664, 1.74707", \
            "2.03724, 2.20927, 3.00247" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.341408, 0.501356, 1.46729", \
            "0.341374, 0.501322, 1.46736", \
            "0.44096, 0.57212, 1.48397" \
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
    cell_leakage_power : 5.13436;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 2.96185;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 4.85275;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 2.96326;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 7.80598;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 4.96893;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 4.85416;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 4.86623;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 7.80171;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0050627;
      rise_capacitance : 0.0050497;
      fall_capacitance : 0.00507571;
      max_transition : 3;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0051926;
      rise_capacitance : 0.00519021;
      fall_capacitance : 0.00519498;
      max_transition : 3;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0100947;
      rise_capacitance : 0.0101332;
      fall_capacitance : 0.0100563;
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
            "0.899709, 1.03997, 1.48376", \
            "1.09505, 1.23532, 1.68136", \
            "2.57577, 2.71845, 3.16473" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.210905, 0.287938, 0.802797", \
            "0.210705, 0.288122, 0.802808", \
            "0.23218, 0.305253, 0.806416" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.837711, 0.989542, 1.53402", \
            "0.987966, 1.13587, 1.68321", \
            "1.55653, 1.73081, 2.32847" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.183042, 0.291181, 0.874897", \
            "0.183056, 0.291299, 0.874889", \
            "0.253092, 0.363499, 0.925804" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.58921, 0.715727, 1.18628", \
            "0.777629, 0.904055, 1.37617", \
            "2.18393, 2.3419, 2.83737" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.163355, 0.26467, 0.796082", \
            "0.163379, 0.264871, 0.796179", \
            "0.242489, 0.323458, 0.816043" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.774278, 0.921071, 1.46284", \
            "0.898272, 1.04369, 1.58621", \
            "1.41886, 1.58185, 2.17592" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.184656, 0.293146, 0.877675", \
            "0.184636, 0.293344, 0.877796", \
            "0.239468, 0.354664, 0.955985" \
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
            "1.09374, 1.25452, 1.70281", \
            "1.26933, 1.41147, 1.85998", \
            "2.3038, 2.43881, 2.87744" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.211072, 0.282739, 0.784072", \
            "0.211063, 0.282745, 0.784208", \
            "0.202652, 0.278503, 0.783045" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.1056, 1.25087, 1.78968", \
            "1.3307, 1.47572, 2.01794", \
            "2.8193, 2.96437, 3.50684" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.184616, 0.293316, 0.877621", \
            "0.18455, 0.293309, 0.877788", \
            "0.244086, 0.358719, 0.961567" \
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
    cell_leakage_power : 8.17704;
    leakage_power () {
      when : "!D&!CLK&RESET_B&!Q";
      value : 7.06112;
    }
    leakage_power () {
      when : "!D&!CLK&RESET_B&Q";
      value : 7.50576;
    }
    leakage_power () {
      when : "!D&!CLK&!RESET_B&!Q";
      value : 7.06111;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&!Q";
      value : 8.49185;
    }
    leakage_power () {
      when : "!D&CLK&RESET_B&Q";
      value : 8.07839;
    }
    leakage_power () {
      when : "!D&CLK&!RESET_B&!Q";
      value : 8.49184;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&!Q";
      value : 12.4279;
    }
    leakage_power () {
      when : "D&!CLK&RESET_B&Q";
      value : 9.08682;
    }
    leakage_power () {
      when : "D&!CLK&!RESET_B&!Q";
      value : 6.75028;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&!Q";
      value : 8.49084;
    }
    leakage_power () {
      when : "D&CLK&RESET_B&Q";
      value : 6.1877;
    }
    leakage_power () {
      when : "D&CLK&!RESET_B&!Q";
      value : 8.49084;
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
      capacitance : 0.0124727;
      rise_capacitance : 0.0125083;
      fall_capacitance : 0.0124371;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.688104, -1.33781", \
            "2.24321, 0.218651" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.422489, -0.957964", \
            "2.02343, 0.440297" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.504491, 2.25755", \
            "1.47636, 2.21646" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.648886, 2.31249", \
            "2.13093, 3.33068" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00355856;
      rise_capacitance : 0.00355795;
      fall_capacitance : 0.00355916;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00836527;
      rise_capacitance : 0.00798164;
      fall_capacitance : 0.0087489;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.433185, -1.58625", \
            "2.15243, 0.0928517" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.468838, 2.2886", \
            "-1.07263, 0.739818" \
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
            "1.48576, 1.79067, 2.56136", \
            "1.71276, 2.01787, 2.78968", \
            "3.32875, 3.63421, 4.40746" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.399376, 0.575282, 1.05702", \
            "0.399286, 0.575225, 1.05702", \
            "0.398236, 0.575953, 1.05804" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.51835, 1.73628, 2.38338", \
            "1.75006, 1.96742, 2.61524", \
            "3.3461, 3.56262, 4.20885" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.262854, 0.409884, 0.943923", \
            "0.262941, 0.409827, 0.943617", \
            "0.262788, 0.409605, 0.942281" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "2.39754, 2.7273, 3.65107", \
            "2.54517, 2.87289, 3.79465", \
            "3.27656, 3.60156, 4.51851" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.441428, 0.677046, 1.19981", \
            "0.441421, 0.67704, 1.19993", \
            "0.441545, 0.677546, 1.20249" \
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
    cell_leakage_power : 7.54845;
    leakage_power () {
      when : "!D&!CLK&SET_B&!Q";
      value : 9.14643;
    }
    leakage_power () {
      when : "!D&!CLK&SET_B&Q";
      value : 6.03546;
    }
    leakage_power () {
      when : "!D&!CLK&!SET_B&Q";
      value : 7.62385;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&!Q";
      value : 12.0475;
    }
    leakage_power () {
      when : "!D&CLK&SET_B&Q";
      value : 5.99311;
    }
    leakage_power () {
      when : "!D&CLK&!SET_B&Q";
      value : 5.99341;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&!Q";
      value : 12.428;
    }
    leakage_power () {
      when : "D&!CLK&SET_B&Q";
      value : 5.53115;
    }
    leakage_power () {
      when : "D&!CLK&!SET_B&Q";
      value : 5.53114;
    }
    leakage_power () {
      when : "D&CLK&SET_B&!Q";
      value : 12.0465;
    }
    leakage_power () {
      when : "D&CLK&SET_B&Q";
      value : 4.10242;
    }
    leakage_power () {
      when : "D&CLK&!SET_B&Q";
      value : 4.10242;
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
      capacitance : 0.0115757;
      rise_capacitance : 0.0114966;
      fall_capacitance : 0.0116548;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.056187, -1.71007", \
            "1.727, -0.190578" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.396934, -0.846568", \
            "2.09707, 0.698786" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.674244, 2.40425", \
            "2.0874, 3.1884" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.48937, 2.14787", \
            "1.48754, 2.75884" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00360068;
      rise_capacitance : 0.00360043;
      fall_capacitance : 0.00360093;
      max_transition : 3;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00696746;
      rise_capacitance : 0.00707293;
      fall_capacitance : 0.00686199;
      max_transition : 3;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.659744, -2.57841", \
            "-0.875594, -3.00387" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "1.23249, 3.04039", \
            "1.90599, 3.68753" \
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
            "1.3338, 1.5361, 2.12321", \
            "1.56016, 1.76274, 2.35101", \
            "3.17439, 3.37733, 3.96688" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.274738, 0.389631, 0.891786", \
            "0.274702, 0.389622, 0.891784", \
            "0.274135, 0.39021, 0.892749" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "1.6664, 1.86922, 2.52523", \
            "1.8953, 2.09855, 2.75601", \
            "3.49096, 3.6953, 4.35546" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.269148, 0.402973, 0.983123", \
            "0.269302, 0.403131, 0.98316", \
            "0.269953, 0.404141, 0.984263" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "3.05106, 3.29524, 3.88652", \
            "3.19038, 3.43507, 4.02734", \
            "3.89121, 4.13641, 4.72916" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.390152, 0.456023, 0.879302", \
            "0.390122, 0.456023, 0.879275", \
            "0.392059, 0.457133, 0.879518" \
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
    cell_leakage_power : 1.51788e-08;
    leakage_power () {
      value : 1.51788e-08;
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
    cell_leakage_power : 1.51788e-08;
    leakage_power () {
      value : 1.51788e-08;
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

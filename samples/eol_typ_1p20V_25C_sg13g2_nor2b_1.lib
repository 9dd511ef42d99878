library (icwear_eol_typ_1p20V_25C) {
  comment : "icwear end-of-life corner eol_typ_1p20V_25C, NBTI shift from profile eol.toml sha256 7b93057f9216ee4c8058c2a7fd1fac28f417f3d45061027dae88b7f8d00dbece, lifetime 10 y, mission 125 degC 1.32 V";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (icwear_delay_11x11_2e3b5ebb) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (icwear_delay_8x8_75b42bd4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_nor2b_1) {
    area : 9.072;
    cell_footprint : "nor2b";
    pin (A) {
      direction : input;
      capacitance : 0.0026987;
      rise_capacitance : 0.00277559;
      fall_capacitance : 0.00262181;
      max_transition : 2.5074;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.00208504;
      rise_capacitance : 0.00214331;
      fall_capacitance : 0.00202677;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A+!B_N)";
      max_capacitance : 0.284178;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (icwear_delay_11x11_2e3b5ebb) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373614, 0.0468677, 0.0561175, 0.0741859, 0.109544, 0.179264, 0.275386, 0.434703, 0.701239, 1.14532, 1.88536", \
            "0.0439911, 0.0532409, 0.0623965, 0.0804304, 0.115911, 0.185817, 0.282511, 0.442002, 0.708661, 1.15282, 1.89291", \
            "0.0514213, 0.0604118, 0.0694198, 0.0873243, 0.122725, 0.19291, 0.289666, 0.449287, 0.716049, 1.16028, 1.90042", \
            "0.0635367, 0.0748971, 0.0843657, 0.101959, 0.137136, 0.207207, 0.304119, 0.46389, 0.730803, 1.17516, 1.91538", \
            "0.0803802, 0.0956482, 0.108715, 0.130875, 0.166934, 0.236531, 0.333335, 0.49314, 0.760185, 1.20468, 1.94503", \
            "0.103876, 0.124656, 0.142626, 0.173212, 0.222145, 0.29719, 0.393391, 0.552788, 0.81969, 1.26422, 2.00467", \
            "0.13684, 0.164637, 0.188971, 0.231024, 0.299318, 0.403771, 0.515711, 0.674571, 0.940525, 1.38451, 2.12473", \
            "0.162261, 0.195089, 0.22392, 0.274006, 0.356277, 0.483649, 0.620374, 0.797756, 1.06267, 1.50571, 2.24532", \
            "0.18391, 0.220846, 0.253315, 0.309852, 0.403212, 0.549244, 0.707043, 0.911494, 1.18571, 1.6277, 2.36648", \
            "0.220845, 0.264422, 0.302802, 0.369737, 0.480737, 0.656282, 0.848592, 1.09917, 1.42599, 1.87339, 2.61018", \
            "0.252737, 0.301698, 0.34488, 0.420288, 0.545553, 0.744547, 0.964535, 1.25357, 1.63128, 2.12049, 2.85537" \
          );
        }
        cell_fall (icwear_delay_11x11_2e3b5ebb) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200731, 0.0235081, 0.0268123, 0.0332287, 0.0457533, 0.0704792, 0.104583, 0.160917, 0.255407, 0.413149, 0.676035", \
            "0.0280573, 0.0320595, 0.0353602, 0.0418209, 0.054438, 0.0792463, 0.113519, 0.170005, 0.264599, 0.422362, 0.685258", \
            "0.0340242, 0.0392342, 0.0435385, 0.0505275, 0.063162, 0.0880522, 0.122376, 0.178944, 0.273595, 0.431371, 0.694278", \
            "0.0429973, 0.0502087, 0.0561697, 0.0659151, 0.0807786, 0.105687, 0.14008, 0.196728, 0.291445, 0.449246, 0.712169", \
            "0.0552511, 0.0656305, 0.0742562, 0.0883774, 0.109857, 0.140754, 0.175322, 0.232014, 0.326783, 0.484613, 0.747556", \
            "0.0706232, 0.0857515, 0.0984463, 0.119407, 0.151477, 0.19744, 0.243912, 0.303103, 0.397827, 0.555633, 0.81857", \
            "0.0875687, 0.10944, 0.127978, 0.15894, 0.207024, 0.276673, 0.347014, 0.433352, 0.540711, 0.698286, 0.961059", \
            "0.0967505, 0.123671, 0.146629, 0.185205, 0.245678, 0.334278, 0.424361, 0.534813, 0.671212, 0.841202, 1.1037", \
            "0.102001, 0.133092, 0.159715, 0.204633, 0.275483, 0.380156, 0.487361, 0.619183, 0.781636, 0.980979, 1.24658", \
            "0.105883, 0.143772, 0.176395, 0.231745, 0.319757, 0.451263, 0.587549, 0.756499, 0.965091, 1.21979, 1.53215", \
            "0.104505, 0.147944, 0.185466, 0.24941, 0.351646, 0.505509, 0.666283, 0.867111, 1.11625, 1.42037, 1.79153" \
          );
        }
        rise_transition (icwear_delay_11x11_2e3b5ebb) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0308868, 0.0429296, 0.0549221, 0.0788548, 0.126672, 0.222278, 0.355461, 0.575665, 0.944381, 1.55892, 2.58316", \
            "0.0307988, 0.0428194, 0.0548624, 0.0788556, 0.126693, 0.222313, 0.355463, 0.575662, 0.944384, 1.55892, 2.58316", \
            "0.033979, 0.0441655, 0.0551175, 0.078817, 0.126712, 0.222278, 0.355463, 0.575659, 0.944385, 1.55892, 2.58316", \
            "0.043484, 0.0515714, 0.0608351, 0.0813077, 0.12664, 0.222279, 0.355453, 0.575665, 0.944382, 1.55892, 2.58316", \
            "0.0583453, 0.0693547, 0.0789904, 0.0954267, 0.134108, 0.222639, 0.355455, 0.575665, 0.944383, 1.55892, 2.58316", \
            "0.0810574, 0.095792, 0.108489, 0.130224, 0.165687, 0.239942, 0.359478, 0.575665, 0.944383, 1.55892, 2.58316", \
            "0.115947, 0.136102, 0.153641, 0.183584, 0.231628, 0.306477, 0.405003, 0.593155, 0.94461, 1.55892, 2.58316", \
            "0.145228, 0.169125, 0.190089, 0.226231, 0.284643, 0.37412, 0.473099, 0.640456, 0.963052, 1.55892, 2.58316", \
            "0.171701, 0.198633, 0.222263, 0.263293, 0.330333, 0.433104, 0.544601, 0.703263, 1.00178, 1.5666, 2.58316", \
            "0.219955, 0.251778, 0.279778, 0.328508, 0.409026, 0.53439, 0.66927, 0.846914, 1.11465, 1.62635, 2.58722", \
            "0.264572, 0.300322, 0.331851, 0.386835, 0.477945, 0.621478, 0.777074, 0.97958, 1.25312, 1.72365, 2.62643" \
          );
        }
        fall_transition (icwear_delay_11x11_2e3b5ebb) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0098524, 0.0140184, 0.0181841, 0.0264969, 0.0431148, 0.0763508, 0.122668, 0.199255, 0.327477, 0.541163, 0.897319", \
            "0.0131969, 0.0160395, 0.0193683, 0.0267895, 0.0431167, 0.0763615, 0.122665, 0.19926, 0.32747, 0.541161, 0.897319", \
            "0.0177081, 0.0205049, 0.0230198, 0.0292002, 0.0437625, 0.0763521, 0.122666, 0.199253, 0.327476, 0.541162, 0.89732", \
            "0.0255212, 0.0291887, 0.0323422, 0.0376394, 0.0490862, 0.0776603, 0.122674, 0.19926, 0.327477, 0.541163, 0.897319", \
            "0.038777, 0.0440351, 0.0483974, 0.0556309, 0.0671595, 0.0890078, 0.127273, 0.199388, 0.327476, 0.541163, 0.897317", \
            "0.0605081, 0.0685506, 0.0751631, 0.0858682, 0.102164, 0.126345, 0.15505, 0.213747, 0.329538, 0.541159, 0.897321", \
            "0.0954963, 0.107891, 0.118141, 0.134772, 0.159727, 0.195095, 0.231547, 0.278998, 0.368805, 0.552038, 0.897318", \
            "0.125257, 0.141119, 0.154298, 0.175809, 0.208195, 0.253803, 0.299585, 0.357056, 0.435264, 0.592312, 0.907072", \
            "0.152253, 0.171059, 0.18674, 0.212427, 0.251365, 0.306352, 0.360984, 0.428279, 0.514604, 0.650791, 0.937617", \
            "0.201403, 0.225107, 0.245038, 0.27791, 0.328117, 0.399589, 0.47058, 0.556528, 0.663472, 0.800337, 1.03842", \
            "0.246739, 0.27445, 0.297935, 0.336896, 0.396808, 0.48263, 0.568291, 0.671641, 0.798226, 0.956538, 1.17342" \
          );
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (icwear_delay_8x8_75b42bd4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0734095, 0.144668, 0.214097, 0.310218, 0.469406, 0.735848, 1.17986, 1.91986", \
            "0.105154, 0.176287, 0.245913, 0.342554, 0.501931, 0.768507, 1.21261, 1.95266", \
            "0.127993, 0.199301, 0.268893, 0.365698, 0.525159, 0.791817, 1.23598, 1.97607", \
            "0.160434, 0.23203, 0.301755, 0.398524, 0.55804, 0.824777, 1.26902, 2.00917", \
            "0.203321, 0.276333, 0.345963, 0.44277, 0.602392, 0.869157, 1.31345, 2.05366", \
            "0.256461, 0.334391, 0.403904, 0.500536, 0.660082, 0.926967, 1.37133, 2.11156", \
            "0.291791, 0.375492, 0.445313, 0.541895, 0.701379, 0.968186, 1.41261, 2.15289", \
            "0.318243, 0.407718, 0.478353, 0.575019, 0.734574, 1.00137, 1.44574, 2.18611" \
          );
        }
        cell_fall (icwear_delay_8x8_75b42bd4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0582581, 0.0861766, 0.111487, 0.145954, 0.202589, 0.297363, 0.455284, 0.718302", \
            "0.0914379, 0.119641, 0.145022, 0.179702, 0.236574, 0.331476, 0.489409, 0.752434", \
            "0.116584, 0.145963, 0.171464, 0.206123, 0.263015, 0.357925, 0.515846, 0.778864", \
            "0.152379, 0.183398, 0.209294, 0.244294, 0.301423, 0.396135, 0.553924, 0.81686", \
            "0.200955, 0.235696, 0.262145, 0.297065, 0.354054, 0.449142, 0.607105, 0.869734", \
            "0.265192, 0.307257, 0.335819, 0.371315, 0.428136, 0.5228, 0.680563, 0.943622", \
            "0.311759, 0.360304, 0.391622, 0.4285, 0.485811, 0.580563, 0.738171, 1.00088", \
            "0.349612, 0.40386, 0.438062, 0.476791, 0.535056, 0.630337, 0.788303, 1.05096" \
          );
        }
        rise_transition (icwear_delay_8x8_75b42bd4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0312343, 0.126675, 0.222278, 0.355461, 0.575665, 0.944381, 1.55892, 2.58316", \
            "0.0313519, 0.126715, 0.222278, 0.355462, 0.57566, 0.944385, 1.55892, 2.58316", \
            "0.0321004, 0.126827, 0.22228, 0.355463, 0.575662, 0.944384, 1.55892, 2.58316", \
            "0.0339622, 0.127229, 0.22253, 0.355577, 0.575665, 0.944382, 1.55892, 2.58316", \
            "0.038905, 0.12811, 0.222905, 0.355909, 0.575955, 0.944503, 1.55892, 2.58316", \
            "0.0488258, 0.131719, 0.224065, 0.356378, 0.576362, 0.944861, 1.55919, 2.58322", \
            "0.0578498, 0.136955, 0.226457, 0.357346, 0.57682, 0.945197, 1.55942, 2.58342", \
            "0.0661401, 0.142995, 0.229845, 0.358994, 0.577657, 0.945649, 1.5597, 2.58359" \
          );
        }
        fall_transition (icwear_delay_8x8_75b42bd4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185488, 0.0511306, 0.0839839, 0.130135, 0.206719, 0.334992, 0.54877, 0.905042", \
            "0.0192195, 0.0512816, 0.084027, 0.13015, 0.206715, 0.334986, 0.54877, 0.905042", \
            "0.0219558, 0.0528991, 0.0848554, 0.130445, 0.206745, 0.334996, 0.548774, 0.90504", \
            "0.0269243, 0.0560764, 0.0872965, 0.13238, 0.20797, 0.335535, 0.548774, 0.905042", \
            "0.0357522, 0.0626036, 0.0914551, 0.135004, 0.210035, 0.337411, 0.550228, 0.905593", \
            "0.0498672, 0.0761751, 0.1016, 0.141652, 0.213688, 0.339591, 0.552434, 0.907558", \
            "0.0613997, 0.0892677, 0.1129, 0.150169, 0.219234, 0.34283, 0.55425, 0.909206", \
            "0.0714547, 0.101512, 0.124403, 0.159617, 0.226087, 0.34744, 0.557256, 0.910896" \
          );
        }
      }
    }
  }
}

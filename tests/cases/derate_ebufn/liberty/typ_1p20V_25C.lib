library (icwear_typ_1p20V_25C) {
  comment : "icwear fresh corner typ_1p20V_25C, characterised in ngspice from the kit netlists, inputs sha256 d0c7859aa7a15414def458558c9c1747877bb83d2ff9df98996e847aaa9292c2";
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
  lu_table_template (icwear_delay_12x12_ae6d1274) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (icwear_delay_8x15_2fb59f62) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
  }
  lu_table_template (icwear_delay_9x14_2503c8b5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0054993, 0.00840361, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
  }
  lu_table_template (icwear_delay_12x19_24627616) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.0054993, 0.00695146, 0.00840361, 0.0110846, 0.0137656, 0.0191275, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    pin (A) {
      direction : input;
      capacitance : 0.00273694;
      rise_capacitance : 0.00279104;
      fall_capacitance : 0.00268284;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194028, 0.0236078, 0.0277218, 0.031768, 0.0357759, 0.0515471, 0.0826584, 0.125475, 0.196356, 0.3153, 0.513481, 0.843747", \
            "0.0267349, 0.0318503, 0.0358755, 0.0398759, 0.0438576, 0.0596369, 0.0907814, 0.133791, 0.204933, 0.323925, 0.522138, 0.852424", \
            "0.0318424, 0.0383942, 0.0437028, 0.0482428, 0.0522034, 0.0679389, 0.0991187, 0.142221, 0.213422, 0.332455, 0.530703, 0.861009", \
            "0.03932, 0.0482246, 0.0554533, 0.0616419, 0.0671228, 0.0847667, 0.115923, 0.159114, 0.230358, 0.349437, 0.547718, 0.878057", \
            "0.0492821, 0.0616922, 0.0718797, 0.0806548, 0.0884341, 0.113497, 0.149534, 0.192737, 0.263975, 0.383094, 0.581426, 0.911805", \
            "0.0618506, 0.0790874, 0.0934566, 0.105986, 0.1172, 0.153663, 0.206246, 0.259771, 0.331767, 0.450842, 0.649163, 0.979559", \
            "0.0702513, 0.0910339, 0.108503, 0.123817, 0.137576, 0.182852, 0.248846, 0.316138, 0.39966, 0.518913, 0.717153, 1.04751", \
            "0.0765338, 0.100212, 0.120185, 0.13776, 0.153636, 0.206157, 0.283571, 0.362893, 0.461253, 0.58701, 0.785275, 1.11555", \
            "0.0855104, 0.11387, 0.137906, 0.159168, 0.178424, 0.24271, 0.33888, 0.43874, 0.563024, 0.718263, 0.921566, 1.25167", \
            "0.0916516, 0.123786, 0.151175, 0.175419, 0.197432, 0.271277, 0.382877, 0.499926, 0.646626, 0.830044, 1.05764, 1.388", \
            "0.0992327, 0.137448, 0.170162, 0.199271, 0.22576, 0.315096, 0.451431, 0.596683, 0.781021, 1.01329, 1.30122, 1.66069", \
            "0.103186, 0.146224, 0.183224, 0.216237, 0.246363, 0.348302, 0.50486, 0.672961, 0.888479, 1.16248, 1.50324, 1.9245" \
          );
        }
        cell_fall (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180537, 0.02147, 0.0247769, 0.0280097, 0.0312056, 0.0437528, 0.0684958, 0.102619, 0.158946, 0.25337, 0.411114, 0.673998", \
            "0.0253438, 0.0298024, 0.0333206, 0.0365419, 0.0397384, 0.052331, 0.0771313, 0.111358, 0.167865, 0.262574, 0.420338, 0.683238", \
            "0.0306623, 0.0363973, 0.041028, 0.0449916, 0.0484805, 0.0610595, 0.0859042, 0.120222, 0.176814, 0.271535, 0.429324, 0.692234", \
            "0.0387464, 0.0466118, 0.0529706, 0.0584088, 0.0632079, 0.0786271, 0.103559, 0.137933, 0.194584, 0.289359, 0.447169, 0.710104", \
            "0.0501111, 0.0612501, 0.0703295, 0.0781163, 0.0849988, 0.107077, 0.138576, 0.173221, 0.2299, 0.324678, 0.482518, 0.745469", \
            "0.065515, 0.0813402, 0.0944166, 0.105742, 0.115814, 0.14833, 0.194771, 0.241669, 0.301105, 0.395769, 0.55354, 0.816474", \
            "0.07671, 0.0960479, 0.112143, 0.126158, 0.138688, 0.179481, 0.238228, 0.297562, 0.370658, 0.467249, 0.624849, 0.88769", \
            "0.0857653, 0.107985, 0.12657, 0.142783, 0.157368, 0.205123, 0.274452, 0.344762, 0.431236, 0.538895, 0.696316, 0.959011", \
            "0.100185, 0.127074, 0.149711, 0.169616, 0.18752, 0.246704, 0.333786, 0.423071, 0.533052, 0.66946, 0.839484, 1.10179", \
            "0.111716, 0.142431, 0.168387, 0.191272, 0.211927, 0.28047, 0.382414, 0.487803, 0.618446, 0.780273, 0.979371, 1.24493", \
            "0.129973, 0.166797, 0.198153, 0.225835, 0.250967, 0.334927, 0.461086, 0.593316, 0.759024, 0.965524, 1.219, 1.53097", \
            "0.144549, 0.186249, 0.221889, 0.25356, 0.282272, 0.378809, 0.525012, 0.67935, 0.874568, 1.11957, 1.42119, 1.79119" \
          );
        }
        rise_transition (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109435, 0.0163213, 0.0219125, 0.0275172, 0.0330994, 0.055476, 0.100232, 0.16261, 0.265697, 0.438357, 0.726051, 1.20562", \
            "0.0154593, 0.0191206, 0.0235391, 0.0283577, 0.0334983, 0.0555219, 0.10027, 0.162593, 0.265688, 0.438353, 0.726055, 1.20562", \
            "0.0203358, 0.0242126, 0.0277139, 0.0317372, 0.0361746, 0.0560631, 0.100307, 0.162681, 0.265736, 0.438325, 0.72607, 1.20561", \
            "0.0280273, 0.0334081, 0.0378387, 0.0416829, 0.0450352, 0.0614576, 0.101291, 0.162692, 0.265749, 0.438361, 0.726071, 1.20561", \
            "0.0402811, 0.0479461, 0.054123, 0.0594407, 0.0641732, 0.079708, 0.111914, 0.166058, 0.26572, 0.438359, 0.726054, 1.20562", \
            "0.0594355, 0.0706004, 0.0796902, 0.0875125, 0.0944348, 0.116593, 0.149138, 0.191873, 0.276845, 0.438863, 0.72608, 1.20562", \
            "0.0754856, 0.0892294, 0.100626, 0.11046, 0.119172, 0.147159, 0.187414, 0.229624, 0.303325, 0.450189, 0.726129, 1.20562", \
            "0.0898492, 0.105792, 0.119023, 0.130614, 0.140765, 0.173916, 0.221221, 0.26983, 0.337766, 0.471916, 0.73156, 1.20561", \
            "0.11588, 0.135346, 0.151669, 0.165904, 0.178633, 0.22028, 0.280556, 0.341423, 0.418087, 0.533724, 0.76544, 1.20911", \
            "0.139701, 0.162025, 0.180815, 0.197246, 0.212077, 0.260975, 0.33198, 0.404057, 0.493638, 0.609713, 0.818395, 1.23187", \
            "0.183913, 0.210674, 0.233452, 0.253553, 0.27169, 0.331945, 0.421471, 0.513308, 0.62676, 0.768317, 0.957891, 1.31985", \
            "0.225483, 0.25577, 0.281721, 0.304584, 0.325681, 0.395155, 0.499514, 0.607983, 0.742509, 0.909788, 1.11991, 1.44439" \
          );
        }
        fall_transition (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0081995, 0.0120198, 0.0161722, 0.0203352, 0.0244809, 0.0411006, 0.0743419, 0.120687, 0.197279, 0.325505, 0.539158, 0.895325", \
            "0.0124981, 0.0149972, 0.0180574, 0.0214678, 0.0251327, 0.0411319, 0.0743864, 0.120751, 0.19728, 0.325501, 0.539167, 0.895328", \
            "0.0165891, 0.0197557, 0.0223091, 0.0249916, 0.0280341, 0.0421196, 0.0744102, 0.120745, 0.197287, 0.325502, 0.539156, 0.89532", \
            "0.0237201, 0.0279804, 0.0314428, 0.0344318, 0.037136, 0.0480585, 0.0761397, 0.120725, 0.19732, 0.32548, 0.539175, 0.895326", \
            "0.0354339, 0.0416357, 0.0465678, 0.0507421, 0.0544441, 0.0665417, 0.0881078, 0.125878, 0.197583, 0.325507, 0.53915, 0.895323", \
            "0.0542231, 0.0635764, 0.0710134, 0.0773443, 0.0828536, 0.100367, 0.125549, 0.154281, 0.212508, 0.327847, 0.539176, 0.895331", \
            "0.0701684, 0.0819464, 0.0914854, 0.099577, 0.106674, 0.129058, 0.160603, 0.193083, 0.241419, 0.343214, 0.54053, 0.895362", \
            "0.0845289, 0.09848, 0.109698, 0.119287, 0.127768, 0.154625, 0.192111, 0.229822, 0.278176, 0.36786, 0.550581, 0.895401", \
            "0.110628, 0.127981, 0.14215, 0.154354, 0.165119, 0.199588, 0.247991, 0.295873, 0.355249, 0.43437, 0.59139, 0.905726", \
            "0.134515, 0.154809, 0.171439, 0.185803, 0.198543, 0.239482, 0.297276, 0.354656, 0.424562, 0.512815, 0.650125, 0.936626", \
            "0.178918, 0.203629, 0.224343, 0.242175, 0.258147, 0.310023, 0.384472, 0.458746, 0.54849, 0.658925, 0.798345, 1.03704", \
            "0.220604, 0.249035, 0.272873, 0.293719, 0.312295, 0.373271, 0.461523, 0.550388, 0.658201, 0.789834, 0.951887, 1.17104" \
          );
        }
      }
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_footprint : "ebufn";
    pin (A) {
      direction : input;
      capacitance : 0.00248021;
      rise_capacitance : 0.00252349;
      fall_capacitance : 0.00243693;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00553307;
      rise_capacitance : 0.00594101;
      fall_capacitance : 0.00512513;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.00607882;
      rise_capacitance : 0.00549759;
      fall_capacitance : 0.00666004;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (icwear_delay_8x15_2fb59f62) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0711261, 0.0804667, 0.144387, 0.206411, 0.214345, 0.295701, 0.304047, 0.44379, 0.452126, 0.691541, 0.69987, 1.10432, 1.11265, 1.79222, 1.80055", \
            "0.103614, 0.112718, 0.176702, 0.239006, 0.247396, 0.328967, 0.337319, 0.477228, 0.485563, 0.725101, 0.733434, 1.13797, 1.14629, 1.82591, 1.83424", \
            "0.129177, 0.138189, 0.201774, 0.264115, 0.272522, 0.354159, 0.362525, 0.502529, 0.510873, 0.750494, 0.758825, 1.16343, 1.17175, 1.85141, 1.85974", \
            "0.166788, 0.175935, 0.238952, 0.301129, 0.30952, 0.391023, 0.399381, 0.539371, 0.547715, 0.787367, 0.795697, 1.20034, 1.20867, 1.88837, 1.8967", \
            "0.219005, 0.229208, 0.292047, 0.353687, 0.362092, 0.443535, 0.451905, 0.591712, 0.600054, 0.839475, 0.847806, 1.25235, 1.26069, 1.94034, 1.94867", \
            "0.288895, 0.301244, 0.367726, 0.428372, 0.436635, 0.517429, 0.525764, 0.665284, 0.673655, 0.912723, 0.921098, 1.32531, 1.33364, 2.01302, 2.02134", \
            "0.340127, 0.354021, 0.426112, 0.486572, 0.494766, 0.57509, 0.583328, 0.722491, 0.730795, 0.969729, 0.978006, 1.38203, 1.39037, 2.06952, 2.07786", \
            "0.382214, 0.397237, 0.475129, 0.536291, 0.544473, 0.624489, 0.632784, 0.771841, 0.780053, 1.01874, 1.02701, 1.43075, 1.4391, 2.11819, 2.12653" \
          );
        }
        cell_fall (icwear_delay_8x15_2fb59f62) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0717919, 0.0789152, 0.125005, 0.169052, 0.17446, 0.232126, 0.238035, 0.336993, 0.342894, 0.51239, 0.518286, 0.804584, 0.810481, 1.2915, 1.29739", \
            "0.103587, 0.110634, 0.156937, 0.201166, 0.207108, 0.264883, 0.27081, 0.369868, 0.375764, 0.545332, 0.551234, 0.837579, 0.843474, 1.32452, 1.33042", \
            "0.128911, 0.136117, 0.182586, 0.22685, 0.232822, 0.290632, 0.296543, 0.395652, 0.401562, 0.571169, 0.577062, 0.863445, 0.869339, 1.35041, 1.3563", \
            "0.164334, 0.171965, 0.218984, 0.263393, 0.269374, 0.32712, 0.333022, 0.43199, 0.437895, 0.607431, 0.61333, 0.899676, 0.905568, 1.38662, 1.39252", \
            "0.210581, 0.21927, 0.267935, 0.311938, 0.317854, 0.375571, 0.381485, 0.480668, 0.486556, 0.655951, 0.661845, 0.947912, 0.953805, 1.43471, 1.44059", \
            "0.267546, 0.278017, 0.331977, 0.376104, 0.381974, 0.439076, 0.444957, 0.543532, 0.549423, 0.718988, 0.724888, 1.01104, 1.01693, 1.49739, 1.50327", \
            "0.305459, 0.317228, 0.376869, 0.422271, 0.42818, 0.485238, 0.491069, 0.589347, 0.595264, 0.764365, 0.770245, 1.05597, 1.06184, 1.54257, 1.54845", \
            "0.334017, 0.346773, 0.411655, 0.459004, 0.465018, 0.522454, 0.528327, 0.626642, 0.632534, 0.801629, 0.807515, 1.093, 1.09887, 1.57924, 1.58512" \
          );
        }
        rise_transition (icwear_delay_8x15_2fb59f62) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0366083, 0.0481598, 0.134023, 0.219946, 0.231621, 0.344975, 0.356568, 0.551592, 0.563241, 0.897603, 0.909254, 1.47431, 1.48594, 2.43548, 2.44711", \
            "0.036918, 0.0482893, 0.134124, 0.220023, 0.231654, 0.34496, 0.356588, 0.551596, 0.563239, 0.897619, 0.909245, 1.4743, 1.48595, 2.43548, 2.44711", \
            "0.0389859, 0.0496759, 0.13427, 0.219995, 0.231668, 0.344941, 0.356604, 0.551608, 0.563213, 0.897617, 0.909248, 1.47432, 1.48594, 2.43548, 2.44712", \
            "0.0439545, 0.0535134, 0.135225, 0.220578, 0.232195, 0.345199, 0.356792, 0.551598, 0.563239, 0.89761, 0.909259, 1.47431, 1.48595, 2.43548, 2.44712", \
            "0.0544238, 0.0627274, 0.137879, 0.222134, 0.233529, 0.346446, 0.357858, 0.552409, 0.564043, 0.897966, 0.909528, 1.47434, 1.48601, 2.43551, 2.44712", \
            "0.0715341, 0.079907, 0.145893, 0.225783, 0.237085, 0.348585, 0.359954, 0.554385, 0.565792, 0.899309, 0.910622, 1.47499, 1.48679, 2.43576, 2.44731", \
            "0.0854533, 0.0944054, 0.156492, 0.231748, 0.242559, 0.351475, 0.363174, 0.556255, 0.567832, 0.900566, 0.912191, 1.47594, 1.48747, 2.43618, 2.44787", \
            "0.0975754, 0.10712, 0.168018, 0.239207, 0.249465, 0.356071, 0.36718, 0.558837, 0.570476, 0.90232, 0.913878, 1.47692, 1.48845, 2.43674, 2.44834" \
          );
        }
        fall_transition (icwear_delay_8x15_2fb59f62) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0280405, 0.0355427, 0.0925094, 0.150353, 0.158342, 0.2348, 0.242649, 0.374308, 0.382161, 0.607939, 0.615794, 0.997346, 1.0052, 1.6464, 1.65426", \
            "0.0284931, 0.0358587, 0.0925616, 0.150481, 0.158319, 0.234789, 0.242636, 0.374295, 0.382148, 0.60792, 0.615773, 0.997359, 1.00522, 1.64641, 1.65426", \
            "0.0314224, 0.0382985, 0.0931833, 0.150551, 0.15838, 0.234756, 0.242613, 0.374285, 0.382145, 0.607941, 0.615798, 0.99736, 1.00521, 1.64641, 1.65427", \
            "0.0374093, 0.0435631, 0.0956775, 0.152125, 0.159806, 0.235549, 0.243375, 0.374561, 0.382386, 0.607934, 0.615797, 0.997365, 1.00522, 1.6464, 1.65426", \
            "0.0482233, 0.0537771, 0.100653, 0.155005, 0.162543, 0.237684, 0.245533, 0.3763, 0.383902, 0.609024, 0.616798, 0.997672, 1.00553, 1.64646, 1.65428", \
            "0.065487, 0.0712032, 0.112362, 0.162027, 0.169136, 0.241453, 0.249209, 0.378655, 0.386455, 0.611155, 0.618952, 0.999269, 1.0073, 1.64735, 1.65527", \
            "0.0795651, 0.0857122, 0.125214, 0.170997, 0.177767, 0.24721, 0.254466, 0.381775, 0.389706, 0.613334, 0.620872, 1.00082, 1.00878, 1.64841, 1.65635", \
            "0.0918496, 0.0983672, 0.138119, 0.181087, 0.187355, 0.254142, 0.261296, 0.3863, 0.393938, 0.616176, 0.623759, 1.00253, 1.0105, 1.6495, 1.65744" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (icwear_delay_9x14_2503c8b5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.039065, 0.0390772, 0.0393122, 0.039326, 0.0394183, 0.0394236, 0.0394374, 0.0394353, 0.0393394, 0.0393359, 0.0391865, 0.0391839, 0.0390361, 0.0390348", \
            "0.0474613, 0.0474715, 0.0476599, 0.0476724, 0.0477558, 0.0477609, 0.0477829, 0.0477817, 0.0477067, 0.0477035, 0.0475715, 0.0475694, 0.0474409, 0.0474397", \
            "0.0554058, 0.0554134, 0.0555483, 0.0555584, 0.0556341, 0.0556394, 0.0556799, 0.0556801, 0.0556427, 0.0556406, 0.0555366, 0.0555347, 0.05541, 0.0554088", \
            "0.0667275, 0.066732, 0.0669084, 0.0669211, 0.0670202, 0.0670278, 0.0670994, 0.0671011, 0.0670905, 0.0670889, 0.0669914, 0.0669893, 0.0668497, 0.0668483", \
            "0.0815399, 0.0815508, 0.0817306, 0.0817411, 0.0818221, 0.0818284, 0.0818917, 0.0818934, 0.0818943, 0.0818933, 0.0818168, 0.0818151, 0.0816905, 0.0816892", \
            "0.102376, 0.102382, 0.10247, 0.102475, 0.102516, 0.102519, 0.102555, 0.102556, 0.102562, 0.102561, 0.10252, 0.102519, 0.102439, 0.102438", \
            "0.132463, 0.132466, 0.132517, 0.132521, 0.132547, 0.132549, 0.132579, 0.13258, 0.132597, 0.132598, 0.132582, 0.132581, 0.132526, 0.132525", \
            "0.172692, 0.172695, 0.172726, 0.172728, 0.172747, 0.172748, 0.172773, 0.172774, 0.172798, 0.172798, 0.172803, 0.172803, 0.172773, 0.172772", \
            "0.225204, 0.225205, 0.225224, 0.225226, 0.225237, 0.225239, 0.225256, 0.225257, 0.22528, 0.22528, 0.225298, 0.225298, 0.225293, 0.225293" \
          );
        }
        cell_fall (icwear_delay_9x14_2503c8b5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0249739, 0.0249853, 0.0251313, 0.0251419, 0.025229, 0.0252359, 0.0252971, 0.0252982, 0.0252711, 0.0252691, 0.0251565, 0.0251543, 0.025024, 0.0250228", \
            "0.0293242, 0.0293275, 0.0294515, 0.029464, 0.0295908, 0.0296035, 0.0297778, 0.0297855, 0.0299085, 0.0299101, 0.0298928, 0.0298914, 0.0297556, 0.029754", \
            "0.025256, 0.0252625, 0.0253875, 0.0253972, 0.0254904, 0.0254995, 0.0256233, 0.0256289, 0.0257195, 0.0257207, 0.0257073, 0.0257062, 0.0255934, 0.025592", \
            "0.024018, 0.0240218, 0.0240832, 0.0240876, 0.0241301, 0.0241344, 0.0242053, 0.0242091, 0.0242832, 0.0242847, 0.0243066, 0.0243063, 0.0242475, 0.0242466", \
            "0.0258111, 0.0258132, 0.0258444, 0.0258466, 0.0258679, 0.0258701, 0.0259054, 0.0259073, 0.0259562, 0.0259576, 0.0260007, 0.0260011, 0.0260038, 0.0260035", \
            "0.0308037, 0.0308048, 0.0308201, 0.0308212, 0.0308315, 0.0308325, 0.0308502, 0.0308513, 0.0308801, 0.030881, 0.0309204, 0.0309211, 0.0309564, 0.0309566", \
            "0.0412946, 0.0412951, 0.0413025, 0.041303, 0.0413079, 0.0413084, 0.0413169, 0.0413174, 0.0413319, 0.0413324, 0.0413556, 0.0413561, 0.0413886, 0.0413889", \
            "0.0622994, 0.0622996, 0.0623031, 0.0623034, 0.0623057, 0.0623059, 0.0623099, 0.0623102, 0.062317, 0.0623172, 0.0623287, 0.0623289, 0.0623473, 0.0623475", \
            "0.104234, 0.104234, 0.104236, 0.104236, 0.104237, 0.104237, 0.104239, 0.104239, 0.104242, 0.104242, 0.104247, 0.104247, 0.104256, 0.104256" \
          );
        }
        rise_transition (icwear_delay_9x14_2503c8b5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.012026, 0.0120492, 0.0123195, 0.012326, 0.0123447, 0.0123436, 0.0122978, 0.0122946, 0.0122097, 0.0122072, 0.0121167, 0.0121153, 0.0120413, 0.0120407", \
            "0.0146431, 0.0146637, 0.0148837, 0.0148897, 0.0149154, 0.0149156, 0.0148932, 0.0148911, 0.0148274, 0.0148253, 0.0147537, 0.0147527, 0.0146918, 0.0146913", \
            "0.017385, 0.0174067, 0.0176244, 0.0176308, 0.017663, 0.017664, 0.0176536, 0.017652, 0.0175996, 0.0175978, 0.0175258, 0.0175246, 0.0174559, 0.0174553", \
            "0.0220683, 0.0220845, 0.0222325, 0.0222375, 0.0222678, 0.0222695, 0.0222783, 0.0222781, 0.0222606, 0.0222598, 0.0222249, 0.0222242, 0.0221853, 0.0221849", \
            "0.031301, 0.0313108, 0.0314062, 0.03141, 0.031435, 0.0314366, 0.0314495, 0.0314497, 0.0314426, 0.0314421, 0.031417, 0.0314165, 0.0313833, 0.031383", \
            "0.0461089, 0.0461154, 0.0461872, 0.0461906, 0.0462168, 0.0462188, 0.0462414, 0.0462422, 0.0462516, 0.0462516, 0.0462436, 0.0462434, 0.0462227, 0.0462225", \
            "0.070366, 0.0703704, 0.0704258, 0.0704288, 0.0704544, 0.0704567, 0.070486, 0.0704873, 0.0705125, 0.0705131, 0.0705257, 0.0705258, 0.0705241, 0.070524", \
            "0.109691, 0.109694, 0.109734, 0.109737, 0.109758, 0.10976, 0.109788, 0.10979, 0.10982, 0.109821, 0.109845, 0.109846, 0.109856, 0.109856", \
            "0.174566, 0.174568, 0.174598, 0.174599, 0.174616, 0.174618, 0.174643, 0.174644, 0.174677, 0.174678, 0.174712, 0.174713, 0.174742, 0.174742" \
          );
        }
        fall_transition (icwear_delay_9x14_2503c8b5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0197208, 0.019738, 0.0199052, 0.0199151, 0.0199788, 0.0199825, 0.0199983, 0.0199975, 0.019951, 0.0199491, 0.0198676, 0.0198662, 0.0197833, 0.0197825", \
            "0.0256792, 0.0256916, 0.0258737, 0.0258835, 0.0259547, 0.0259597, 0.0260012, 0.0260018, 0.0259855, 0.0259843, 0.0259209, 0.0259196, 0.0258483, 0.0258476", \
            "0.0339899, 0.0339977, 0.0341126, 0.0341196, 0.034177, 0.0341817, 0.034234, 0.0342358, 0.0342532, 0.034253, 0.0342266, 0.0342259, 0.0341743, 0.0341738", \
            "0.0522059, 0.0522105, 0.0522761, 0.0522805, 0.0523203, 0.0523241, 0.0523765, 0.0523789, 0.0524236, 0.0524244, 0.052436, 0.0524359, 0.0524113, 0.052411", \
            "0.0893035, 0.0893062, 0.0893444, 0.0893469, 0.0893702, 0.0893726, 0.0894105, 0.0894126, 0.0894642, 0.0894657, 0.089513, 0.0895136, 0.0895325, 0.0895325", \
            "0.164039, 0.164041, 0.164064, 0.164066, 0.16408, 0.164082, 0.164106, 0.164107, 0.164145, 0.164146, 0.164198, 0.164199, 0.164254, 0.164254", \
            "0.31408, 0.314081, 0.314096, 0.314097, 0.314107, 0.314108, 0.314124, 0.314125, 0.314151, 0.314152, 0.314193, 0.314193, 0.314251, 0.314252", \
            "0.613881, 0.613881, 0.613892, 0.613893, 0.6139, 0.6139, 0.613912, 0.613913, 0.613932, 0.613933, 0.613965, 0.613965, 0.614015, 0.614015", \
            "1.21348, 1.21348, 1.21349, 1.21349, 1.2135, 1.2135, 1.21351, 1.21351, 1.21352, 1.21352, 1.21355, 1.21355, 1.21359, 1.21359" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (icwear_delay_12x19_24627616) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00695146, 0.00840361, 0.0110846, 0.0137656, 0.0191275, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0428983, 0.0472016, 0.0514567, 0.0592812, 0.0670526, 0.0825339, 0.113386, 0.174919, 0.183009, 0.264144, 0.272464, 0.412045, 0.420371, 0.659675, 0.668003, 1.07236, 1.08069, 1.76017, 1.7685", \
            "0.0560153, 0.0603784, 0.0646755, 0.0725461, 0.0803507, 0.0958634, 0.126743, 0.188331, 0.19665, 0.277788, 0.28612, 0.425708, 0.434036, 0.673341, 0.681666, 1.08603, 1.09436, 1.77384, 1.78217", \
            "0.0663746, 0.0713907, 0.0761769, 0.0845128, 0.0924491, 0.108082, 0.139039, 0.200709, 0.209044, 0.290222, 0.298548, 0.438161, 0.446484, 0.685807, 0.694135, 1.09851, 1.10684, 1.78633, 1.79465", \
            "0.0809093, 0.0872969, 0.0932953, 0.103616, 0.113219, 0.130987, 0.163137, 0.225047, 0.233402, 0.314697, 0.323032, 0.462724, 0.471051, 0.710426, 0.718755, 1.12317, 1.13149, 1.811, 1.81933", \
            "0.0974317, 0.106539, 0.114957, 0.129121, 0.141968, 0.165053, 0.20503, 0.273142, 0.281646, 0.363417, 0.371781, 0.511746, 0.520088, 0.759639, 0.767971, 1.17249, 1.18081, 1.86039, 1.86872", \
            "0.105072, 0.119246, 0.132183, 0.153642, 0.172737, 0.206144, 0.261473, 0.349986, 0.360709, 0.456177, 0.465311, 0.609022, 0.617441, 0.857683, 0.866011, 1.27094, 1.27928, 1.95909, 1.96742", \
            "0.0948535, 0.113725, 0.13078, 0.158953, 0.183831, 0.226947, 0.296919, 0.405301, 0.418076, 0.530188, 0.540678, 0.70201, 0.710949, 0.954902, 0.963247, 1.36889, 1.37722, 2.05744, 2.06577", \
            "0.0741852, 0.0973193, 0.118299, 0.152693, 0.182974, 0.235179, 0.319223, 0.446836, 0.461743, 0.590091, 0.601991, 0.781685, 0.791551, 1.05119, 1.05963, 1.4664, 1.47474, 2.15554, 2.16389", \
            "0.0461273, 0.0732818, 0.097889, 0.138266, 0.173708, 0.234681, 0.332078, 0.478236, 0.495141, 0.63953, 0.652709, 0.850687, 0.861423, 1.14122, 1.15024, 1.56345, 1.57179, 2.2534, 2.26175", \
            "0.012758, 0.043776, 0.0717984, 0.117845, 0.158174, 0.227447, 0.337706, 0.501959, 0.520679, 0.680765, 0.695364, 0.911234, 0.922869, 1.2225, 1.23206, 1.65998, 1.66835, 2.35099, 2.35936", \
            "-0.0249841, 0.00967765, 0.0411075, 0.0925515, 0.137668, 0.214863, 0.33745, 0.519187, 0.539875, 0.715269, 0.731173, 0.964853, 0.977323, 1.2966, 1.30674, 1.75506, 1.76365, 2.44833, 2.45668", \
            "-0.0665061, -0.028172, 0.00647309, 0.0632278, 0.112919, 0.197813, 0.332496, 0.531179, 0.553928, 0.744223, 0.761468, 1.01263, 1.02589, 1.36463, 1.3753, 1.84455, 1.85349, 2.54537, 2.55373" \
          );
        }
        cell_fall (icwear_delay_12x19_24627616) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00695146, 0.00840361, 0.0110846, 0.0137656, 0.0191275, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0578968, 0.0612805, 0.0645629, 0.0704618, 0.0762143, 0.0874832, 0.109618, 0.153421, 0.159065, 0.216629, 0.222526, 0.321458, 0.327365, 0.496913, 0.502809, 0.789265, 0.795164, 1.2765, 1.2824", \
            "0.0740232, 0.0774108, 0.0806997, 0.0866118, 0.0923722, 0.103657, 0.1258, 0.169597, 0.175499, 0.233066, 0.238963, 0.337897, 0.343805, 0.513354, 0.51925, 0.805708, 0.811606, 1.29294, 1.29884", \
            "0.0867015, 0.0901454, 0.0934743, 0.0994307, 0.105222, 0.116548, 0.138756, 0.182706, 0.188626, 0.246192, 0.252105, 0.351049, 0.356946, 0.526502, 0.532403, 0.818863, 0.824759, 1.3061, 1.312", \
            "0.104532, 0.108123, 0.111575, 0.11771, 0.123637, 0.135151, 0.157587, 0.201594, 0.20752, 0.26513, 0.271029, 0.369993, 0.375902, 0.545472, 0.551368, 0.837838, 0.843737, 1.32508, 1.33098", \
            "0.128581, 0.132453, 0.136131, 0.142573, 0.148716, 0.160485, 0.183118, 0.227413, 0.233378, 0.29124, 0.297167, 0.396175, 0.402073, 0.571673, 0.577568, 0.864055, 0.869954, 1.35131, 1.35721", \
            "0.158998, 0.163443, 0.167588, 0.174715, 0.181364, 0.193808, 0.217058, 0.261619, 0.267574, 0.32558, 0.331509, 0.430901, 0.436795, 0.60667, 0.612576, 0.89909, 0.904981, 1.38635, 1.39225", \
            "0.17939, 0.184369, 0.188968, 0.196777, 0.203962, 0.217173, 0.241251, 0.286295, 0.29234, 0.350375, 0.356387, 0.455713, 0.461793, 0.631737, 0.637797, 0.924561, 0.930449, 1.41182, 1.41773", \
            "0.194683, 0.200154, 0.205183, 0.213648, 0.221365, 0.235364, 0.260374, 0.306185, 0.312236, 0.370567, 0.376547, 0.476124, 0.482043, 0.652305, 0.658242, 0.945133, 0.951037, 1.43252, 1.43843", \
            "0.206751, 0.212704, 0.218136, 0.227225, 0.235458, 0.250242, 0.276236, 0.322875, 0.329002, 0.387646, 0.393672, 0.493356, 0.499399, 0.66945, 0.675622, 0.962528, 0.968436, 1.45014, 1.45604", \
            "0.216605, 0.222992, 0.228802, 0.238497, 0.247219, 0.26277, 0.289777, 0.337351, 0.343541, 0.402606, 0.40864, 0.508646, 0.514695, 0.684954, 0.691065, 0.978034, 0.98395, 1.46577, 1.47167", \
            "0.224768, 0.231571, 0.237759, 0.24802, 0.257223, 0.273532, 0.301563, 0.350137, 0.3564, 0.415927, 0.421988, 0.522359, 0.528376, 0.698958, 0.705057, 0.992084, 0.99801, 1.47984, 1.48575", \
            "0.231619, 0.238835, 0.245373, 0.256189, 0.26585, 0.282901, 0.311936, 0.36158, 0.367919, 0.427986, 0.434049, 0.534892, 0.540873, 0.711994, 0.717908, 1.00508, 1.01097, 1.49284, 1.49875" \
          );
        }
        rise_transition (icwear_delay_12x19_24627616) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00695146, 0.00840361, 0.0110846, 0.0137656, 0.0191275, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0368369, 0.0425179, 0.0482627, 0.0588765, 0.0695712, 0.0910316, 0.134006, 0.219944, 0.231653, 0.344965, 0.356582, 0.551587, 0.563242, 0.897615, 0.90925, 1.47431, 1.48595, 2.43548, 2.44711", \
            "0.0382255, 0.0436011, 0.0490449, 0.0593229, 0.0697764, 0.0911295, 0.134112, 0.219945, 0.231644, 0.344961, 0.356594, 0.551606, 0.563224, 0.897614, 0.909251, 1.47432, 1.48594, 2.43548, 2.44712", \
            "0.0429978, 0.0479177, 0.0530044, 0.062571, 0.0724654, 0.0926615, 0.134375, 0.21999, 0.231669, 0.344942, 0.356599, 0.551602, 0.563234, 0.89762, 0.909241, 1.47431, 1.48595, 2.43548, 2.44712", \
            "0.0549633, 0.0601547, 0.0652075, 0.0743098, 0.0831152, 0.10124, 0.139673, 0.221193, 0.232555, 0.344946, 0.356601, 0.551603, 0.563234, 0.89762, 0.909241, 1.47431, 1.48595, 2.43548, 2.44712", \
            "0.0788205, 0.0845508, 0.0900187, 0.0998396, 0.109268, 0.127504, 0.162462, 0.235326, 0.245636, 0.350528, 0.361589, 0.551778, 0.563342, 0.897626, 0.909241, 1.47432, 1.48594, 2.43549, 2.44712", \
            "0.124114, 0.130949, 0.13745, 0.148805, 0.159532, 0.179606, 0.217179, 0.287423, 0.296471, 0.388022, 0.397967, 0.571281, 0.581889, 0.900775, 0.912117, 1.47436, 1.48601, 2.43551, 2.44713", \
            "0.16627, 0.174179, 0.181692, 0.194663, 0.20677, 0.228977, 0.269375, 0.342748, 0.35279, 0.4432, 0.452745, 0.611044, 0.621013, 0.921717, 0.93239, 1.47652, 1.48798, 2.43557, 2.44716", \
            "0.206091, 0.215038, 0.223501, 0.238071, 0.251488, 0.276078, 0.319458, 0.396735, 0.406649, 0.500049, 0.509335, 0.663058, 0.672827, 0.955822, 0.966318, 1.49077, 1.50172, 2.4356, 2.44726", \
            "0.244635, 0.254347, 0.263785, 0.279741, 0.294465, 0.321014, 0.367761, 0.449283, 0.459877, 0.555859, 0.565788, 0.720979, 0.730723, 0.999586, 1.00969, 1.51528, 1.52603, 2.43917, 2.45065", \
            "0.2815, 0.292065, 0.302493, 0.319931, 0.335832, 0.364507, 0.4146, 0.499804, 0.5109, 0.609984, 0.620151, 0.778621, 0.787893, 1.05058, 1.06015, 1.54784, 1.55831, 2.45118, 2.4625", \
            "0.317474, 0.329041, 0.339916, 0.358634, 0.375744, 0.406818, 0.46006, 0.549582, 0.561275, 0.663419, 0.673187, 0.8347, 0.844398, 1.10719, 1.11622, 1.58682, 1.5971, 2.47008, 2.48121", \
            "0.3525, 0.364933, 0.376538, 0.396496, 0.414815, 0.447808, 0.504212, 0.598016, 0.609564, 0.71504, 0.725372, 0.890122, 0.899797, 1.16566, 1.17479, 1.63122, 1.64117, 2.49498, 2.50596" \
          );
        }
        fall_transition (icwear_delay_12x19_24627616) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00695146, 0.00840361, 0.0110846, 0.0137656, 0.0191275, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0276346, 0.0315248, 0.0354079, 0.0425029, 0.0496129, 0.0638792, 0.0925968, 0.150437, 0.158418, 0.234894, 0.242753, 0.374474, 0.382333, 0.608221, 0.616081, 0.997807, 1.00567, 1.64716, 1.65502", \
            "0.0276692, 0.0315558, 0.0354161, 0.04253, 0.0496357, 0.0639473, 0.0926813, 0.150438, 0.158417, 0.234892, 0.242751, 0.374473, 0.382333, 0.608221, 0.616081, 0.997808, 1.00567, 1.64716, 1.65502", \
            "0.028184, 0.0320078, 0.0358038, 0.0428529, 0.0498649, 0.0640378, 0.092692, 0.150528, 0.158363, 0.234877, 0.242728, 0.374451, 0.382308, 0.608201, 0.616061, 0.997818, 1.00568, 1.64716, 1.65502", \
            "0.0294078, 0.033169, 0.0369182, 0.0438959, 0.0508746, 0.0648958, 0.0933018, 0.150828, 0.158643, 0.234922, 0.242773, 0.374472, 0.382332, 0.608221, 0.616081, 0.997808, 1.00567, 1.64716, 1.65502", \
            "0.0318886, 0.0355214, 0.0391224, 0.0457653, 0.0525244, 0.0661762, 0.0941826, 0.151403, 0.159265, 0.235448, 0.243288, 0.374736, 0.382566, 0.608236, 0.616095, 0.997823, 1.00568, 1.64716, 1.65502", \
            "0.0369315, 0.0403505, 0.0437854, 0.0500813, 0.0564321, 0.0694004, 0.0962361, 0.152365, 0.159986, 0.236053, 0.243699, 0.3754, 0.383295, 0.608908, 0.616718, 0.998092, 1.006, 1.6472, 1.65507", \
            "0.0416658, 0.0450315, 0.048328, 0.0544868, 0.0606059, 0.0730516, 0.0989353, 0.153533, 0.161249, 0.2364, 0.244287, 0.375537, 0.383424, 0.609164, 0.617127, 0.998599, 1.00631, 1.64748, 1.65539", \
            "0.0460558, 0.0494228, 0.0527375, 0.0587406, 0.0647166, 0.0768179, 0.101999, 0.155629, 0.163167, 0.237381, 0.24531, 0.376087, 0.383943, 0.60989, 0.617718, 0.998986, 1.00684, 1.64786, 1.65573", \
            "0.0502307, 0.0536289, 0.0568646, 0.062878, 0.0687828, 0.0806685, 0.105138, 0.157704, 0.165182, 0.238704, 0.246409, 0.376487, 0.384373, 0.609721, 0.617988, 0.999187, 1.00707, 1.64804, 1.65592", \
            "0.0542182, 0.0575693, 0.0608551, 0.0669072, 0.0727545, 0.084481, 0.108578, 0.160129, 0.167488, 0.240264, 0.248066, 0.377433, 0.385456, 0.610113, 0.618434, 0.999401, 1.00708, 1.64816, 1.65608", \
            "0.0580203, 0.0613992, 0.0647423, 0.0707606, 0.0765864, 0.0882294, 0.111911, 0.162664, 0.170067, 0.242002, 0.249804, 0.378434, 0.386501, 0.610871, 0.618985, 0.999756, 1.00747, 1.64822, 1.65621", \
            "0.0616192, 0.0650463, 0.0684174, 0.0744468, 0.0803328, 0.0919236, 0.115364, 0.165461, 0.172683, 0.244183, 0.2516, 0.380098, 0.387894, 0.611929, 0.619564, 1.00021, 1.00803, 1.64851, 1.65641" \
          );
        }
      }
    }
  }
}

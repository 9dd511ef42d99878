library (icwear_typ_1p20V_25C) {
  comment : "icwear fresh corner typ_1p20V_25C, characterised in ngspice from the kit netlists, inputs sha256 DIGEST";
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
}

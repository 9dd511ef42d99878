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
      capacitance : 0.00372953;
      rise_capacitance : 0.00372937;
      fall_capacitance : 0.00372953;
      max_transition : 2.5074;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.00278433;
      rise_capacitance : 0.00278384;
      fall_capacitance : 0.00278433;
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
            "0.0373614, 0.0468677, 0.0561175, 0.0741859, 0.109544, 0.179276, 0.275831, 0.435164, 0.701711, 1.1458, 1.88584", \
            "0.0439866, 0.0532435, 0.0623929, 0.0804431, 0.115951, 0.18596, 0.282729, 0.442232, 0.708899, 1.15307, 1.89316", \
            "0.0514188, 0.060405, 0.0694203, 0.0873353, 0.122797, 0.192897, 0.289794, 0.449422, 0.71619, 1.16043, 1.90057", \
            "0.063517, 0.074884, 0.0843582, 0.101951, 0.137156, 0.207183, 0.304167, 0.463943, 0.730858, 1.17521, 1.91544", \
            "0.080325, 0.0956026, 0.108684, 0.130855, 0.166923, 0.236503, 0.333335, 0.49314, 0.760185, 1.20468, 1.94503", \
            "0.103855, 0.12463, 0.142609, 0.173204, 0.222144, 0.297183, 0.393391, 0.552788, 0.81969, 1.26422, 2.00467", \
            "0.136825, 0.164627, 0.188968, 0.231017, 0.299318, 0.403769, 0.515711, 0.674571, 0.940525, 1.38451, 2.12473", \
            "0.162254, 0.19509, 0.22392, 0.274006, 0.356277, 0.48365, 0.620374, 0.797756, 1.06267, 1.50571, 2.24532", \
            "0.18391, 0.220846, 0.253315, 0.309852, 0.403212, 0.549244, 0.707043, 0.911494, 1.18571, 1.6277, 2.36648", \
            "0.220845, 0.264422, 0.302802, 0.369737, 0.480737, 0.656282, 0.848592, 1.09917, 1.42599, 1.87339, 2.61018", \
            "0.252737, 0.301698, 0.34488, 0.420288, 0.545553, 0.744547, 0.964535, 1.25357, 1.63128, 2.12049, 2.85537" \
          );
        }
        cell_fall (icwear_delay_11x11_2e3b5ebb) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200692, 0.0235056, 0.0268122, 0.0332287, 0.0457533, 0.0704721, 0.104736, 0.161312, 0.255983, 0.41373, 0.676618", \
            "0.0280437, 0.0320515, 0.0353526, 0.0418122, 0.0544305, 0.0792509, 0.113577, 0.170196, 0.264895, 0.42266, 0.685559", \
            "0.0339977, 0.0392153, 0.0435211, 0.0505165, 0.0631544, 0.0880293, 0.122398, 0.179049, 0.273772, 0.431553, 0.694462", \
            "0.0429345, 0.0501587, 0.0561286, 0.0658805, 0.0807553, 0.105654, 0.140062, 0.196759, 0.291515, 0.44932, 0.712245", \
            "0.0551284, 0.0655141, 0.0741527, 0.0883, 0.109785, 0.140702, 0.175294, 0.231999, 0.326783, 0.484613, 0.747556", \
            "0.0705514, 0.0856817, 0.0984011, 0.119353, 0.151433, 0.197411, 0.243906, 0.303103, 0.397827, 0.555633, 0.81857", \
            "0.0875499, 0.109411, 0.127957, 0.158924, 0.207003, 0.276654, 0.347014, 0.433352, 0.540711, 0.698286, 0.961059", \
            "0.0967408, 0.123665, 0.146615, 0.185201, 0.245678, 0.334279, 0.424361, 0.534813, 0.671212, 0.841202, 1.1037", \
            "0.102001, 0.13309, 0.159715, 0.204633, 0.275483, 0.380156, 0.487361, 0.619183, 0.781636, 0.980979, 1.24658", \
            "0.105883, 0.143772, 0.176395, 0.231745, 0.319757, 0.451263, 0.587549, 0.756499, 0.965091, 1.21979, 1.53215", \
            "0.104505, 0.147944, 0.185466, 0.24941, 0.351646, 0.505509, 0.666283, 0.867111, 1.11625, 1.42037, 1.79153" \
          );
        }
        rise_transition (icwear_delay_11x11_2e3b5ebb) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0308868, 0.0429296, 0.0549221, 0.0788548, 0.126672, 0.222277, 0.355432, 0.575646, 0.944373, 1.55892, 2.58316", \
            "0.0308042, 0.042814, 0.054868, 0.0788421, 0.126673, 0.222278, 0.355434, 0.575647, 0.944374, 1.55892, 2.58316", \
            "0.0340263, 0.0441796, 0.0551159, 0.0787986, 0.126677, 0.222282, 0.355435, 0.575648, 0.944375, 1.55892, 2.58316", \
            "0.0436271, 0.0516962, 0.0609222, 0.081324, 0.126619, 0.222297, 0.355444, 0.575654, 0.944377, 1.55892, 2.58316", \
            "0.0586154, 0.0696425, 0.0791831, 0.0955488, 0.134128, 0.222694, 0.355455, 0.575665, 0.944383, 1.55892, 2.58316", \
            "0.0812298, 0.0959581, 0.108633, 0.130327, 0.165735, 0.239988, 0.359478, 0.575665, 0.944383, 1.55892, 2.58316", \
            "0.116039, 0.136171, 0.153714, 0.183606, 0.231628, 0.306517, 0.405003, 0.593155, 0.94461, 1.55892, 2.58316", \
            "0.145225, 0.169125, 0.190089, 0.226231, 0.284643, 0.374128, 0.473099, 0.640456, 0.963052, 1.55892, 2.58316", \
            "0.171701, 0.198633, 0.222263, 0.263293, 0.330333, 0.433104, 0.544601, 0.703263, 1.00178, 1.5666, 2.58316", \
            "0.219955, 0.251778, 0.279778, 0.328508, 0.409026, 0.53439, 0.66927, 0.846914, 1.11465, 1.62635, 2.58722", \
            "0.264572, 0.300322, 0.331851, 0.386835, 0.477945, 0.621478, 0.777074, 0.97958, 1.25312, 1.72365, 2.62643" \
          );
        }
        fall_transition (icwear_delay_11x11_2e3b5ebb) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0098649, 0.0140222, 0.0181832, 0.0264969, 0.0431148, 0.0763525, 0.122652, 0.199226, 0.327445, 0.541144, 0.89731", \
            "0.0132574, 0.0160823, 0.0194032, 0.0268103, 0.0431204, 0.0763583, 0.122656, 0.199228, 0.327446, 0.541145, 0.89731", \
            "0.0178523, 0.0205802, 0.0231063, 0.029257, 0.0437801, 0.0763653, 0.122661, 0.199233, 0.327449, 0.541146, 0.897311", \
            "0.0257984, 0.0293854, 0.0325775, 0.0377951, 0.0491904, 0.0777322, 0.12268, 0.199246, 0.327458, 0.54115, 0.897313", \
            "0.0390619, 0.0444346, 0.0487495, 0.0558917, 0.0674378, 0.0891565, 0.127344, 0.19942, 0.327476, 0.541163, 0.897317", \
            "0.0607253, 0.06878, 0.0753765, 0.0860605, 0.102306, 0.126498, 0.155078, 0.213747, 0.329538, 0.541159, 0.897321", \
            "0.0955867, 0.108005, 0.118224, 0.134863, 0.15978, 0.195148, 0.231547, 0.278998, 0.368805, 0.552038, 0.897318", \
            "0.125271, 0.141173, 0.154339, 0.175813, 0.208195, 0.253836, 0.299585, 0.357056, 0.435264, 0.592312, 0.907072", \
            "0.152253, 0.171066, 0.18674, 0.212427, 0.251365, 0.306352, 0.360984, 0.428279, 0.514604, 0.650791, 0.937617", \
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
            "0.0734095, 0.144668, 0.214106, 0.31046, 0.469634, 0.736063, 1.18007, 1.92006", \
            "0.105239, 0.176273, 0.245952, 0.342542, 0.50192, 0.768497, 1.2126, 1.95265", \
            "0.128261, 0.199347, 0.269047, 0.365698, 0.525159, 0.791817, 1.23598, 1.97607", \
            "0.16062, 0.232061, 0.301856, 0.398524, 0.55804, 0.824777, 1.26902, 2.00917", \
            "0.203379, 0.276358, 0.346031, 0.44277, 0.602392, 0.869157, 1.31345, 2.05366", \
            "0.256477, 0.334406, 0.403948, 0.500536, 0.660082, 0.926967, 1.37133, 2.11156", \
            "0.291795, 0.375499, 0.445349, 0.541895, 0.701379, 0.968186, 1.41261, 2.15289", \
            "0.318245, 0.407719, 0.478382, 0.575019, 0.734574, 1.00137, 1.44574, 2.18611" \
          );
        }
        cell_fall (icwear_delay_8x8_75b42bd4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058258, 0.0861766, 0.111486, 0.146108, 0.202962, 0.297834, 0.455706, 0.718637", \
            "0.0914488, 0.119649, 0.145023, 0.179689, 0.236572, 0.331465, 0.489351, 0.75229", \
            "0.116564, 0.146061, 0.171545, 0.206168, 0.263011, 0.35788, 0.515752, 0.778684", \
            "0.152304, 0.183481, 0.20938, 0.244338, 0.301421, 0.396096, 0.553838, 0.816689", \
            "0.200831, 0.235725, 0.262215, 0.297106, 0.354052, 0.449109, 0.607028, 0.869574", \
            "0.265148, 0.307236, 0.335853, 0.371344, 0.428142, 0.5228, 0.680494, 0.943475", \
            "0.311725, 0.36028, 0.391637, 0.428516, 0.485811, 0.580563, 0.738171, 1.00074", \
            "0.349556, 0.403847, 0.438067, 0.4768, 0.535056, 0.630337, 0.788303, 1.05082" \
          );
        }
        rise_transition (icwear_delay_8x8_75b42bd4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0312343, 0.126675, 0.222277, 0.355432, 0.575646, 0.944373, 1.55892, 2.58316", \
            "0.0314379, 0.126709, 0.222297, 0.355445, 0.575652, 0.944378, 1.55892, 2.58316", \
            "0.0323355, 0.126855, 0.22232, 0.355463, 0.575662, 0.944384, 1.55892, 2.58316", \
            "0.0344389, 0.127247, 0.222564, 0.355577, 0.575665, 0.944382, 1.55892, 2.58316", \
            "0.0393353, 0.128122, 0.222948, 0.355909, 0.575955, 0.944503, 1.55892, 2.58316", \
            "0.0492023, 0.131763, 0.224115, 0.356378, 0.576362, 0.944861, 1.55919, 2.58322", \
            "0.0580583, 0.136978, 0.22653, 0.357346, 0.57682, 0.945197, 1.55942, 2.58342", \
            "0.0663566, 0.143025, 0.229923, 0.358994, 0.577657, 0.945649, 1.5597, 2.58359" \
          );
        }
        fall_transition (icwear_delay_8x8_75b42bd4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185515, 0.0511306, 0.083984, 0.130125, 0.206686, 0.334966, 0.548756, 0.905031", \
            "0.0195196, 0.0513275, 0.0840635, 0.130148, 0.206705, 0.334977, 0.548762, 0.905034", \
            "0.022728, 0.0531383, 0.0849769, 0.130486, 0.206758, 0.334996, 0.548774, 0.905041", \
            "0.0276267, 0.056432, 0.0874746, 0.132434, 0.207981, 0.335536, 0.548773, 0.905042", \
            "0.0362504, 0.0629537, 0.0916533, 0.135055, 0.210053, 0.337412, 0.550229, 0.905593", \
            "0.0500689, 0.0764119, 0.101819, 0.141742, 0.213709, 0.339591, 0.552435, 0.907559", \
            "0.0616052, 0.0894693, 0.113099, 0.150236, 0.219234, 0.34283, 0.55425, 0.909208", \
            "0.0716167, 0.101653, 0.12456, 0.159658, 0.226087, 0.34744, 0.557256, 0.910898" \
          );
        }
      }
    }
  }
}

library (icwear_eol_typ_1p20V_25C) {
  comment : "icwear end-of-life corner eol_typ_1p20V_25C, NBTI and PBTI shifts from profile eol_pbti.toml sha256 2a87d1ebcd40569917653baa65abee31aa5eefb61291d99966f3f1a830fd3104, lifetime 10 y, mission 125 degC 1.32 V, inputs sha256 DIGEST";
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
      capacitance : 0.00270862;
      rise_capacitance : 0.00276865;
      fall_capacitance : 0.0026486;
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
            "0.0204881, 0.0250079, 0.0294135, 0.0337369, 0.0380211, 0.0548711, 0.0881267, 0.133872, 0.209714, 0.336953, 0.548946, 0.902247", \
            "0.0285435, 0.0335109, 0.0378364, 0.0421301, 0.0463988, 0.0632821, 0.0965557, 0.142562, 0.21865, 0.345923, 0.557953, 0.911271", \
            "0.034417, 0.041019, 0.0463455, 0.0507788, 0.0550159, 0.0718816, 0.105204, 0.151331, 0.227493, 0.354802, 0.566861, 0.920193", \
            "0.0432197, 0.0523192, 0.0596403, 0.0658828, 0.0713929, 0.0893049, 0.12266, 0.168852, 0.245046, 0.372435, 0.584533, 0.937902", \
            "0.0551762, 0.068203, 0.0787305, 0.0877127, 0.0956316, 0.120966, 0.157512, 0.203714, 0.279946, 0.407368, 0.619538, 0.972953", \
            "0.0703915, 0.0890546, 0.104383, 0.117578, 0.12927, 0.166794, 0.220107, 0.273966, 0.350239, 0.47764, 0.68984, 1.0433", \
            "0.0806578, 0.103485, 0.122427, 0.13888, 0.153516, 0.200879, 0.268473, 0.33657, 0.420808, 0.54823, 0.76037, 1.11381", \
            "0.0884309, 0.11464, 0.136544, 0.155624, 0.172735, 0.228445, 0.308513, 0.389246, 0.488443, 0.618907, 0.831001, 1.18437", \
            "0.0997078, 0.131426, 0.158102, 0.181517, 0.202612, 0.271964, 0.37323, 0.476105, 0.602334, 0.758694, 0.972272, 1.32558", \
            "0.107665, 0.143839, 0.174409, 0.201326, 0.225653, 0.306188, 0.425233, 0.547189, 0.697271, 0.882919, 1.11354, 1.46691", \
            "0.11803, 0.161375, 0.198226, 0.23085, 0.260355, 0.359058, 0.507035, 0.661037, 0.852426, 1.08951, 1.38039, 1.74973", \
            "0.124074, 0.173158, 0.215081, 0.252259, 0.28603, 0.399482, 0.571092, 0.75173, 0.97836, 1.26047, 1.60646, 2.03093" \
          );
        }
        cell_fall (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190009, 0.0226699, 0.0262083, 0.0296628, 0.033078, 0.0464874, 0.0729484, 0.109437, 0.169694, 0.270777, 0.439583, 0.720911", \
            "0.0270313, 0.0314966, 0.0350291, 0.0384849, 0.0419068, 0.0553842, 0.0818844, 0.118494, 0.178987, 0.280328, 0.449157, 0.730499", \
            "0.0330912, 0.0388705, 0.0435189, 0.0474837, 0.0509333, 0.064408, 0.090995, 0.127686, 0.188265, 0.289629, 0.458479, 0.739832", \
            "0.0424808, 0.0505076, 0.0569529, 0.0624333, 0.0672566, 0.0826778, 0.109261, 0.14604, 0.206684, 0.3081, 0.47698, 0.758357", \
            "0.0559011, 0.0675516, 0.0769198, 0.0848894, 0.0918897, 0.114191, 0.145814, 0.182574, 0.243255, 0.344696, 0.513615, 0.795018", \
            "0.0742205, 0.0912772, 0.105168, 0.117059, 0.127546, 0.160966, 0.208019, 0.255187, 0.316922, 0.418289, 0.58718, 0.868595", \
            "0.0875459, 0.108712, 0.12611, 0.141107, 0.154387, 0.196989, 0.257085, 0.317099, 0.39051, 0.492202, 0.661002, 0.942349", \
            "0.0983264, 0.122864, 0.14318, 0.160764, 0.176409, 0.226903, 0.298549, 0.370011, 0.457177, 0.566304, 0.734933, 1.01618", \
            "0.115542, 0.14561, 0.170655, 0.192491, 0.212053, 0.275746, 0.36727, 0.459068, 0.570727, 0.707959, 0.88304, 1.16394", \
            "0.129368, 0.163919, 0.192862, 0.218176, 0.240942, 0.315599, 0.42406, 0.533619, 0.667152, 0.830729, 1.03086, 1.31195", \
            "0.151311, 0.193074, 0.228329, 0.259367, 0.28734, 0.379915, 0.516477, 0.656434, 0.828125, 1.03871, 1.29467, 1.60871", \
            "0.168827, 0.2164, 0.256773, 0.292403, 0.324637, 0.431949, 0.591776, 0.757273, 0.962103, 1.21421, 1.52018, 1.89266" \
          );
        }
        rise_transition (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113631, 0.0172918, 0.0232315, 0.0291705, 0.0351076, 0.0588648, 0.106382, 0.172586, 0.282075, 0.465355, 0.77081, 1.27993", \
            "0.0151901, 0.0193615, 0.0242835, 0.029592, 0.0352085, 0.0588897, 0.10645, 0.17269, 0.282095, 0.465362, 0.770802, 1.27994", \
            "0.0202485, 0.0239348, 0.0278979, 0.0324216, 0.0372952, 0.0590643, 0.106476, 0.172674, 0.282104, 0.46536, 0.770817, 1.27994", \
            "0.0282776, 0.0335096, 0.0378482, 0.0414607, 0.0452148, 0.0633978, 0.106807, 0.172651, 0.282045, 0.465345, 0.770815, 1.27993", \
            "0.0414461, 0.0488777, 0.0548322, 0.0599912, 0.064583, 0.0800062, 0.115507, 0.174609, 0.282102, 0.465366, 0.770811, 1.27994", \
            "0.0620477, 0.0733033, 0.0822768, 0.0898724, 0.0965303, 0.1179, 0.14985, 0.19668, 0.289571, 0.46535, 0.770824, 1.27994", \
            "0.0790497, 0.0933271, 0.104836, 0.114592, 0.123151, 0.150261, 0.189176, 0.231721, 0.312432, 0.472646, 0.770867, 1.27997", \
            "0.0941598, 0.110995, 0.124589, 0.136301, 0.146489, 0.178874, 0.224547, 0.27188, 0.343851, 0.490533, 0.772949, 1.27995", \
            "0.121255, 0.14207, 0.159212, 0.174033, 0.18708, 0.228906, 0.287408, 0.346134, 0.420541, 0.545585, 0.79861, 1.28054", \
            "0.14578, 0.169858, 0.189956, 0.20722, 0.2228, 0.272726, 0.342711, 0.412183, 0.498746, 0.616157, 0.844394, 1.29527", \
            "0.190855, 0.220077, 0.244684, 0.266186, 0.285547, 0.348493, 0.439211, 0.528951, 0.63799, 0.775553, 0.971993, 1.36848", \
            "0.232702, 0.266109, 0.294365, 0.319366, 0.341823, 0.415539, 0.523171, 0.631123, 0.761358, 0.922567, 1.12704, 1.47955" \
          );
        }
        fall_transition (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00847758, 0.012807, 0.0172381, 0.0216783, 0.0261082, 0.043848, 0.079328, 0.128793, 0.21053, 0.347391, 0.57546, 0.955601", \
            "0.0122754, 0.0150879, 0.0185623, 0.0223685, 0.0264257, 0.043879, 0.0793787, 0.128838, 0.210565, 0.347385, 0.575463, 0.9556", \
            "0.0164984, 0.0196451, 0.0222686, 0.0253446, 0.0287917, 0.0443937, 0.0793807, 0.128799, 0.210511, 0.347395, 0.575444, 0.955596", \
            "0.0238604, 0.0280279, 0.0314218, 0.0343815, 0.0369908, 0.0493291, 0.0803254, 0.128861, 0.210574, 0.347376, 0.575464, 0.955599", \
            "0.0362391, 0.0422797, 0.0470608, 0.0511281, 0.054731, 0.06661, 0.0903745, 0.132138, 0.210538, 0.347391, 0.575436, 0.95559", \
            "0.0562044, 0.0656023, 0.0729557, 0.0791002, 0.0844667, 0.101402, 0.126026, 0.157017, 0.22174, 0.348169, 0.575471, 0.955588", \
            "0.0729424, 0.085119, 0.0947325, 0.102782, 0.10974, 0.131504, 0.162011, 0.19374, 0.24726, 0.359733, 0.575655, 0.955598", \
            "0.0878791, 0.102484, 0.114035, 0.123848, 0.132218, 0.158528, 0.194692, 0.231369, 0.280598, 0.380752, 0.581856, 0.955677", \
            "0.114723, 0.133262, 0.148182, 0.160805, 0.171895, 0.206403, 0.253486, 0.299709, 0.357228, 0.440415, 0.61514, 0.960419", \
            "0.139095, 0.160937, 0.178642, 0.193715, 0.207037, 0.248916, 0.30591, 0.361272, 0.428864, 0.51497, 0.666774, 0.983568", \
            "0.183841, 0.210831, 0.233058, 0.252288, 0.26922, 0.323446, 0.398634, 0.471414, 0.55795, 0.664804, 0.80323, 1.06986", \
            "0.225403, 0.256589, 0.282593, 0.305063, 0.325122, 0.389614, 0.480552, 0.569107, 0.673718, 0.800341, 0.958344, 1.19044" \
          );
        }
      }
    }
  }
}

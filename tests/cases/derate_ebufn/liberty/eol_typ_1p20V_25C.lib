library (icwear_eol_typ_1p20V_25C) {
  comment : "icwear end-of-life corner eol_typ_1p20V_25C, NBTI and PBTI shifts from profile eol_pbti.toml sha256 2a87d1ebcd40569917653baa65abee31aa5eefb61291d99966f3f1a830fd3104, lifetime 10 y, mission 125 degC 1.32 V, inputs sha256 d0c7859aa7a15414def458558c9c1747877bb83d2ff9df98996e847aaa9292c2";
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
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_footprint : "ebufn";
    pin (A) {
      direction : input;
      capacitance : 0.00243279;
      rise_capacitance : 0.00248243;
      fall_capacitance : 0.00238315;
      max_transition : 2.5074;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00535775;
      rise_capacitance : 0.00588478;
      fall_capacitance : 0.00483071;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0060144;
      rise_capacitance : 0.00544013;
      fall_capacitance : 0.00658867;
      max_capacitance : 0.571523;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (icwear_delay_8x15_2fb59f62) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0761567, 0.0861834, 0.154844, 0.221535, 0.230023, 0.317532, 0.326509, 0.476847, 0.485814, 0.743449, 0.752411, 1.18758, 1.19654, 1.92773, 1.93668", \
            "0.110368, 0.12018, 0.188928, 0.255896, 0.26492, 0.352655, 0.361645, 0.512145, 0.521117, 0.778819, 0.787781, 1.22302, 1.23198, 1.96321, 1.97217", \
            "0.138768, 0.148477, 0.216909, 0.28399, 0.293033, 0.38086, 0.389856, 0.540474, 0.549449, 0.807247, 0.816214, 1.25153, 1.26049, 1.99177, 2.00073", \
            "0.181552, 0.191292, 0.259187, 0.326079, 0.335086, 0.422839, 0.431842, 0.582481, 0.591459, 0.849315, 0.858284, 1.29366, 1.30262, 2.03394, 2.0429", \
            "0.242088, 0.25279, 0.320185, 0.386684, 0.395679, 0.483368, 0.492343, 0.642764, 0.651699, 0.909392, 0.918371, 1.35367, 1.36263, 2.09394, 2.10289", \
            "0.323259, 0.336336, 0.406802, 0.472071, 0.480964, 0.567966, 0.576934, 0.727031, 0.736175, 0.993505, 1.00248, 1.43737, 1.44634, 2.17737, 2.18632", \
            "0.382441, 0.397349, 0.473376, 0.538018, 0.546784, 0.633127, 0.641971, 0.791666, 0.800688, 1.05763, 1.06653, 1.50138, 1.51034, 2.24108, 2.25004", \
            "0.430783, 0.447135, 0.529273, 0.594192, 0.602914, 0.688651, 0.697521, 0.846772, 0.855696, 1.1122, 1.12118, 1.55563, 1.5646, 2.29526, 2.3042" \
          );
        }
        cell_fall (icwear_delay_8x15_2fb59f62) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0769785, 0.0846185, 0.134258, 0.181805, 0.18762, 0.249893, 0.256268, 0.363171, 0.369547, 0.552653, 0.559023, 0.868325, 0.874691, 1.39436, 1.40073", \
            "0.110345, 0.117922, 0.16782, 0.215508, 0.221949, 0.284335, 0.290732, 0.397724, 0.404099, 0.587275, 0.593646, 0.902993, 0.909362, 1.42906, 1.43543", \
            "0.138646, 0.146339, 0.196272, 0.244111, 0.250546, 0.313003, 0.319397, 0.426455, 0.43284, 0.616066, 0.622441, 0.931826, 0.938193, 1.45792, 1.46429", \
            "0.1795, 0.187563, 0.238082, 0.286057, 0.292481, 0.354781, 0.361171, 0.468139, 0.474519, 0.657715, 0.664081, 0.973459, 0.979828, 1.49955, 1.50592", \
            "0.234158, 0.243291, 0.295193, 0.342732, 0.349154, 0.411542, 0.417966, 0.525123, 0.531484, 0.714368, 0.720742, 1.02988, 1.03624, 1.55583, 1.5622", \
            "0.302252, 0.313394, 0.370399, 0.417729, 0.424058, 0.485735, 0.492063, 0.598649, 0.605014, 0.788096, 0.794496, 1.10364, 1.10998, 1.62905, 1.63541", \
            "0.347955, 0.360654, 0.423542, 0.471732, 0.478044, 0.5393, 0.545578, 0.651586, 0.657909, 0.840492, 0.846854, 1.15559, 1.16196, 1.68124, 1.6876", \
            "0.382629, 0.396564, 0.465108, 0.514982, 0.521361, 0.582618, 0.588899, 0.694494, 0.700823, 0.882984, 0.889333, 1.19768, 1.20404, 1.72308, 1.72944" \
          );
        }
        rise_transition (icwear_delay_8x15_2fb59f62) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0388144, 0.0511271, 0.142711, 0.234313, 0.246728, 0.367591, 0.37996, 0.587872, 0.600276, 0.956724, 0.969145, 1.57153, 1.58393, 2.59617, 2.60858", \
            "0.0390118, 0.0512548, 0.142835, 0.234378, 0.246777, 0.367583, 0.37996, 0.587878, 0.600264, 0.956739, 0.969144, 1.57153, 1.58392, 2.59618, 2.60858", \
            "0.0406187, 0.0522328, 0.142886, 0.234372, 0.2468, 0.367556, 0.379989, 0.587863, 0.600272, 0.956743, 0.96913, 1.57152, 1.58393, 2.59617, 2.60858", \
            "0.04533, 0.055783, 0.143788, 0.234794, 0.2472, 0.367723, 0.380084, 0.587887, 0.600267, 0.956749, 0.969136, 1.57152, 1.58393, 2.59618, 2.60857", \
            "0.0560811, 0.0649129, 0.146297, 0.236235, 0.248526, 0.368881, 0.381283, 0.588479, 0.600948, 0.956917, 0.969348, 1.57155, 1.58398, 2.5962, 2.60858", \
            "0.0748394, 0.0832158, 0.153776, 0.239636, 0.251815, 0.371029, 0.38317, 0.590149, 0.6026, 0.958297, 0.970599, 1.57212, 1.58468, 2.59632, 2.60872", \
            "0.0901439, 0.0990841, 0.163895, 0.244806, 0.256481, 0.373413, 0.385766, 0.592113, 0.604336, 0.959282, 0.971754, 1.573, 1.58527, 2.59684, 2.60919", \
            "0.103338, 0.112845, 0.175382, 0.2516, 0.262691, 0.37678, 0.388832, 0.593575, 0.605948, 0.960754, 0.973004, 1.57374, 1.58626, 2.59729, 2.6097" \
          );
        }
        fall_transition (icwear_delay_8x15_2fb59f62) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0298924, 0.0379664, 0.0993019, 0.161489, 0.170052, 0.252188, 0.260646, 0.402166, 0.410606, 0.65323, 0.661683, 1.07175, 1.0802, 1.76928, 1.77772", \
            "0.0301905, 0.0381852, 0.0993825, 0.161603, 0.170012, 0.252233, 0.260667, 0.402132, 0.410573, 0.653256, 0.661698, 1.07176, 1.0802, 1.76928, 1.77772", \
            "0.0326574, 0.0400651, 0.099686, 0.161669, 0.170088, 0.252218, 0.260665, 0.402161, 0.410597, 0.653245, 0.661694, 1.07176, 1.0802, 1.76928, 1.77772", \
            "0.0384721, 0.0451873, 0.10208, 0.162908, 0.171263, 0.252795, 0.261192, 0.402202, 0.410633, 0.653265, 0.661706, 1.07175, 1.0802, 1.76927, 1.77772", \
            "0.0498178, 0.0556767, 0.106834, 0.165731, 0.174019, 0.254977, 0.26327, 0.403905, 0.412283, 0.654148, 0.662462, 1.07187, 1.08032, 1.7693, 1.77777", \
            "0.0685872, 0.0743357, 0.118348, 0.172393, 0.180142, 0.258616, 0.26664, 0.406289, 0.414658, 0.656573, 0.664659, 1.07368, 1.08217, 1.77011, 1.77848", \
            "0.0838757, 0.0900354, 0.131136, 0.180617, 0.187942, 0.263282, 0.271202, 0.409016, 0.41729, 0.658064, 0.66667, 1.07523, 1.08351, 1.77114, 1.77965", \
            "0.0971593, 0.103772, 0.144231, 0.190235, 0.197108, 0.269182, 0.277039, 0.412352, 0.420615, 0.660032, 0.668572, 1.0765, 1.08474, 1.77221, 1.78068" \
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
            "0.0410276, 0.0410386, 0.0412573, 0.0412722, 0.0413746, 0.041381, 0.0414108, 0.0414096, 0.0413259, 0.0413224, 0.0411724, 0.0411699, 0.041022, 0.0410207", \
            "0.0497634, 0.0497733, 0.0499559, 0.0499675, 0.050049, 0.0500543, 0.0500849, 0.0500843, 0.050025, 0.0500223, 0.0498986, 0.0498964, 0.0497612, 0.04976", \
            "0.0581976, 0.058205, 0.0583279, 0.058337, 0.0584079, 0.0584132, 0.0584557, 0.0584562, 0.0584268, 0.058425, 0.0583309, 0.0583291, 0.0582131, 0.058212", \
            "0.0711268, 0.0711296, 0.0712744, 0.0712862, 0.0713822, 0.0713899, 0.071468, 0.0714703, 0.0714731, 0.0714719, 0.0713879, 0.071386, 0.0712562, 0.0712549", \
            "0.0875625, 0.0875774, 0.0878376, 0.0878532, 0.0879776, 0.0879876, 0.0880929, 0.0880962, 0.0881147, 0.0881136, 0.0880158, 0.0880134, 0.0878377, 0.0878359", \
            "0.111344, 0.111351, 0.111446, 0.111452, 0.111497, 0.111501, 0.111544, 0.111546, 0.111558, 0.111557, 0.111517, 0.111516, 0.11143, 0.111429", \
            "0.145533, 0.145536, 0.14559, 0.145594, 0.145623, 0.145625, 0.145659, 0.14566, 0.145682, 0.145682, 0.145669, 0.145669, 0.145612, 0.145611", \
            "0.191051, 0.191053, 0.191085, 0.191087, 0.191106, 0.191108, 0.191133, 0.191134, 0.19116, 0.191161, 0.191169, 0.191169, 0.191141, 0.191141", \
            "0.250106, 0.250107, 0.250125, 0.250127, 0.250138, 0.250139, 0.250156, 0.250157, 0.25018, 0.25018, 0.250199, 0.2502, 0.250198, 0.250197" \
          );
        }
        cell_fall (icwear_delay_9x14_2503c8b5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.025723, 0.0257337, 0.0258825, 0.0258921, 0.0259722, 0.0259787, 0.0260386, 0.0260399, 0.0260194, 0.0260176, 0.0259156, 0.0259136, 0.0257793, 0.025778", \
            "0.0309086, 0.0309101, 0.0310093, 0.0310206, 0.031141, 0.0311535, 0.0313331, 0.0313416, 0.031485, 0.0314872, 0.0314931, 0.031492, 0.0313701, 0.0313685", \
            "0.0250018, 0.0250085, 0.0251416, 0.0251523, 0.0252564, 0.0252667, 0.0254102, 0.0254168, 0.0255282, 0.0255299, 0.0255256, 0.0255245, 0.0254055, 0.025404", \
            "0.0217609, 0.0217652, 0.0218367, 0.0218419, 0.0218923, 0.0218973, 0.0219728, 0.0219766, 0.0220532, 0.0220548, 0.0220783, 0.022078, 0.0220201, 0.0220192", \
            "0.0205641, 0.0205663, 0.0205989, 0.0206012, 0.0206236, 0.0206259, 0.0206631, 0.0206652, 0.0207167, 0.0207181, 0.0207631, 0.0207636, 0.0207655, 0.0207653", \
            "0.0199546, 0.0199556, 0.0199717, 0.0199728, 0.0199836, 0.0199847, 0.0200034, 0.0200045, 0.0200348, 0.0200358, 0.0200771, 0.0200778, 0.0201142, 0.0201144", \
            "0.0193432, 0.0193437, 0.0193515, 0.019352, 0.0193572, 0.0193577, 0.0193667, 0.0193672, 0.0193824, 0.0193829, 0.0194074, 0.0194079, 0.019442, 0.0194424", \
            "0.0182196, 0.0182199, 0.0182235, 0.0182238, 0.0182262, 0.0182264, 0.0182306, 0.0182308, 0.0182379, 0.0182381, 0.01825, 0.0182503, 0.0182694, 0.0182696", \
            "0.0158823, 0.0158824, 0.0158841, 0.0158842, 0.0158853, 0.0158854, 0.0158873, 0.0158874, 0.0158906, 0.0158907, 0.0158961, 0.0158963, 0.0159052, 0.0159053" \
          );
        }
        rise_transition (icwear_delay_9x14_2503c8b5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0127194, 0.0127407, 0.0130237, 0.0130318, 0.0130631, 0.0130629, 0.0130258, 0.0130227, 0.0129345, 0.0129318, 0.0128334, 0.0128319, 0.0127526, 0.012752", \
            "0.0149113, 0.014931, 0.0151608, 0.0151678, 0.0152009, 0.0152018, 0.0151855, 0.0151836, 0.0151226, 0.0151206, 0.0150428, 0.0150416, 0.0149712, 0.0149706", \
            "0.0181217, 0.0181371, 0.0183906, 0.0183996, 0.0184498, 0.0184522, 0.0184538, 0.0184526, 0.0184016, 0.0183997, 0.0183208, 0.0183196, 0.0182447, 0.0182441", \
            "0.022171, 0.022186, 0.0223254, 0.02233, 0.0223566, 0.022358, 0.0223649, 0.0223648, 0.0223486, 0.0223479, 0.0223126, 0.022312, 0.0222718, 0.0222715", \
            "0.0315961, 0.0316058, 0.0317019, 0.0317058, 0.0317321, 0.0317339, 0.0317489, 0.0317492, 0.0317444, 0.031744, 0.0317207, 0.0317202, 0.0316878, 0.0316875", \
            "0.0470229, 0.0470297, 0.0471062, 0.04711, 0.0471387, 0.047141, 0.0471667, 0.0471676, 0.0471796, 0.0471797, 0.0471725, 0.0471722, 0.0471502, 0.04715", \
            "0.0722314, 0.0722358, 0.072291, 0.0722941, 0.0723201, 0.0723224, 0.0723525, 0.0723539, 0.07238, 0.0723805, 0.0723931, 0.0723931, 0.0723895, 0.0723894", \
            "0.112347, 0.11235, 0.112389, 0.112391, 0.112412, 0.112414, 0.112442, 0.112443, 0.112475, 0.112476, 0.112502, 0.112502, 0.112516, 0.112516", \
            "0.177232, 0.177234, 0.177263, 0.177265, 0.177281, 0.177283, 0.177308, 0.177309, 0.177342, 0.177343, 0.177378, 0.177379, 0.177409, 0.177409" \
          );
        }
        fall_transition (icwear_delay_9x14_2503c8b5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0054993, 0.00840361, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0204369, 0.020461, 0.0206362, 0.0206455, 0.0207075, 0.0207114, 0.0207332, 0.0207329, 0.0206992, 0.0206976, 0.0206305, 0.0206294, 0.0205587, 0.0205581", \
            "0.0257384, 0.0257505, 0.0259312, 0.0259411, 0.0260133, 0.0260185, 0.026062, 0.0260628, 0.0260493, 0.0260481, 0.0259878, 0.0259866, 0.0259111, 0.0259104", \
            "0.0334695, 0.0334773, 0.0335934, 0.0336005, 0.0336585, 0.0336633, 0.0337154, 0.0337171, 0.0337334, 0.0337333, 0.033706, 0.0337053, 0.0336535, 0.033653", \
            "0.0509162, 0.0509209, 0.0509892, 0.0509937, 0.0510359, 0.0510398, 0.0510947, 0.0510972, 0.0511431, 0.051144, 0.0511556, 0.0511555, 0.0511309, 0.0511305", \
            "0.0866007, 0.0866034, 0.0866416, 0.0866441, 0.0866677, 0.0866701, 0.0867086, 0.0867107, 0.0867624, 0.0867638, 0.086809, 0.0868095, 0.0868245, 0.0868245", \
            "0.158656, 0.158658, 0.158681, 0.158682, 0.158697, 0.158698, 0.158722, 0.158723, 0.15876, 0.158761, 0.158813, 0.158814, 0.158866, 0.158866", \
            "0.303298, 0.303299, 0.303314, 0.303315, 0.303324, 0.303325, 0.303341, 0.303342, 0.303368, 0.303369, 0.303409, 0.30341, 0.303467, 0.303468", \
            "0.59233, 0.59233, 0.592341, 0.592341, 0.592348, 0.592349, 0.59236, 0.592361, 0.59238, 0.592381, 0.592411, 0.592412, 0.59246, 0.59246", \
            "1.17039, 1.17039, 1.1704, 1.1704, 1.1704, 1.1704, 1.17041, 1.17041, 1.17043, 1.17043, 1.17045, 1.17045, 1.1705, 1.1705" \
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
            "0.0456445, 0.050267, 0.0548298, 0.0632444, 0.0716008, 0.0882484, 0.121434, 0.187624, 0.196308, 0.283594, 0.292549, 0.442733, 0.451689, 0.70917, 0.718129, 1.15321, 1.16216, 1.89326, 1.90222", \
            "0.0598945, 0.0645603, 0.0691738, 0.0776146, 0.0859889, 0.102652, 0.135868, 0.202129, 0.211079, 0.298377, 0.307339, 0.457528, 0.466489, 0.723972, 0.732929, 1.16801, 1.17697, 1.90806, 1.91702", \
            "0.0718255, 0.0770228, 0.0819717, 0.0906227, 0.0990954, 0.115841, 0.149145, 0.215431, 0.224406, 0.311747, 0.320708, 0.470916, 0.479876, 0.73737, 0.746327, 1.18142, 1.19038, 1.92148, 1.93044", \
            "0.0896055, 0.0961445, 0.102302, 0.112926, 0.122846, 0.141259, 0.175129, 0.241647, 0.250626, 0.338068, 0.347038, 0.497317, 0.506281, 0.763823, 0.772782, 1.2079, 1.21686, 1.94798, 1.95694", \
            "0.112952, 0.122177, 0.130704, 0.145095, 0.158202, 0.181834, 0.223014, 0.293709, 0.302748, 0.39055, 0.399543, 0.550063, 0.559034, 0.816726, 0.825691, 1.26091, 1.26986, 2.00104, 2.01", \
            "0.134603, 0.148855, 0.161897, 0.183505, 0.20278, 0.23659, 0.292821, 0.383522, 0.394547, 0.493254, 0.502731, 0.654981, 0.664, 0.922262, 0.931226, 1.36679, 1.37575, 2.10713, 2.11609", \
            "0.13851, 0.157391, 0.174542, 0.202868, 0.227878, 0.271341, 0.342052, 0.452286, 0.465324, 0.580377, 0.591194, 0.758055, 0.767344, 1.02707, 1.03607, 1.4722, 1.48117, 2.21288, 2.22185", \
            "0.131916, 0.155107, 0.176124, 0.210696, 0.24116, 0.293658, 0.378351, 0.507505, 0.522609, 0.653626, 0.665793, 0.850788, 0.860946, 1.13129, 1.1403, 1.5773, 1.58626, 2.31844, 2.32742", \
            "0.117805, 0.145134, 0.169805, 0.210352, 0.245981, 0.307177, 0.405208, 0.552783, 0.56989, 0.716631, 0.730119, 0.932987, 0.944028, 1.23326, 1.24261, 1.68199, 1.69096, 2.42381, 2.43279", \
            "0.0983234, 0.129655, 0.157781, 0.203933, 0.244505, 0.314091, 0.424932, 0.590417, 0.609348, 0.771631, 0.786394, 1.00694, 1.01881, 1.32755, 1.33745, 1.78627, 1.79528, 2.52896, 2.53794", \
            "0.0746366, 0.109457, 0.141199, 0.192803, 0.238034, 0.315606, 0.438808, 0.621725, 0.642544, 0.820077, 0.836162, 1.07405, 1.08675, 1.41477, 1.42522, 1.89011, 1.89916, 2.63389, 2.64287", \
            "0.0470561, 0.0856119, 0.120493, 0.177612, 0.227359, 0.312656, 0.447946, 0.647793, 0.670619, 0.862914, 0.880256, 1.13538, 1.14892, 1.49604, 1.507, 1.99223, 2.0015, 2.73858, 2.74756" \
          );
        }
        cell_fall (icwear_delay_12x19_24627616) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00695146, 0.00840361, 0.0110846, 0.0137656, 0.0191275, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0619753, 0.0656092, 0.0691348, 0.0754816, 0.0816746, 0.0938206, 0.117706, 0.165006, 0.170989, 0.233177, 0.239556, 0.346442, 0.352813, 0.535994, 0.542364, 0.851851, 0.858225, 1.37826, 1.38464", \
            "0.0789937, 0.0826282, 0.0861614, 0.0925218, 0.0987219, 0.110884, 0.1348, 0.182067, 0.188444, 0.250629, 0.256999, 0.363889, 0.370265, 0.553443, 0.559816, 0.869303, 0.875673, 1.39571, 1.40209", \
            "0.0932513, 0.0969241, 0.100487, 0.106868, 0.113094, 0.125284, 0.149231, 0.196624, 0.203021, 0.265206, 0.271594, 0.378485, 0.384855, 0.568043, 0.574414, 0.883905, 0.890278, 1.41032, 1.41669", \
            "0.113951, 0.11777, 0.121453, 0.128007, 0.13436, 0.146744, 0.170852, 0.218325, 0.224729, 0.286947, 0.293328, 0.400234, 0.406615, 0.589808, 0.596185, 0.905683, 0.912054, 1.4321, 1.43847", \
            "0.142412, 0.146509, 0.150409, 0.157262, 0.163819, 0.176431, 0.200794, 0.248592, 0.25504, 0.317458, 0.32383, 0.43079, 0.437168, 0.620386, 0.626764, 0.936277, 0.94265, 1.46271, 1.46908", \
            "0.178913, 0.183591, 0.187969, 0.19551, 0.202568, 0.215828, 0.240754, 0.288777, 0.295222, 0.357852, 0.364252, 0.471623, 0.477999, 0.661434, 0.667803, 0.977332, 0.983707, 1.50377, 1.51014", \
            "0.203738, 0.208972, 0.213819, 0.222051, 0.229645, 0.243657, 0.269343, 0.317737, 0.324251, 0.38686, 0.393346, 0.500633, 0.507182, 0.690822, 0.69733, 1.00705, 1.01342, 1.53349, 1.53986", \
            "0.222669, 0.228415, 0.233697, 0.242603, 0.250735, 0.265529, 0.292104, 0.341153, 0.347643, 0.410455, 0.416901, 0.524356, 0.53077, 0.714641, 0.721002, 1.03099, 1.03736, 1.55748, 1.56386", \
            "0.237891, 0.244119, 0.249816, 0.25936, 0.268013, 0.283604, 0.311135, 0.360907, 0.367473, 0.430464, 0.436956, 0.544394, 0.550925, 0.734565, 0.741171, 1.05115, 1.05752, 1.57788, 1.58426", \
            "0.250537, 0.257215, 0.263306, 0.273466, 0.282618, 0.298991, 0.327522, 0.378143, 0.384753, 0.448077, 0.454551, 0.562188, 0.568682, 0.752405, 0.75903, 1.069, 1.07538, 1.59591, 1.60229", \
            "0.261252, 0.268365, 0.274829, 0.285587, 0.295211, 0.312349, 0.341895, 0.393454, 0.400139, 0.463816, 0.47033, 0.578169, 0.584655, 0.768527, 0.775119, 1.0851, 1.09149, 1.61204, 1.61842", \
            "0.270464, 0.277997, 0.284833, 0.29614, 0.306252, 0.324132, 0.35467, 0.407246, 0.413987, 0.478116, 0.484631, 0.592816, 0.599276, 0.783485, 0.789883, 1.09991, 1.1063, 1.62686, 1.63324" \
          );
        }
        rise_transition (icwear_delay_12x19_24627616) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00695146, 0.00840361, 0.0110846, 0.0137656, 0.0191275, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.0391094, 0.0451573, 0.0512763, 0.0625964, 0.0740006, 0.0968788, 0.142695, 0.234313, 0.24679, 0.367579, 0.379986, 0.587851, 0.600279, 0.956734, 0.969142, 1.57152, 1.58393, 2.59617, 2.60858", \
            "0.0400447, 0.04585, 0.0517193, 0.0627882, 0.0741571, 0.0969896, 0.142784, 0.234311, 0.246731, 0.367591, 0.379949, 0.587876, 0.600271, 0.956736, 0.969145, 1.57153, 1.58392, 2.59618, 2.60858", \
            "0.0440967, 0.0494827, 0.0550166, 0.0654368, 0.0760536, 0.0979191, 0.142866, 0.234355, 0.246794, 0.367567, 0.379978, 0.587874, 0.600257, 0.956744, 0.969136, 1.57153, 1.58393, 2.59618, 2.60858", \
            "0.0555751, 0.0610256, 0.0663125, 0.0757949, 0.0852876, 0.105146, 0.146836, 0.234891, 0.24705, 0.367586, 0.379956, 0.587878, 0.600264, 0.95674, 0.969144, 1.57153, 1.58392, 2.59618, 2.60857", \
            "0.078635, 0.0846201, 0.0904108, 0.100659, 0.110607, 0.129853, 0.166806, 0.246246, 0.257526, 0.370957, 0.382928, 0.587892, 0.600263, 0.956749, 0.969134, 1.57153, 1.58393, 2.59618, 2.60857", \
            "0.122916, 0.130054, 0.136867, 0.148646, 0.159757, 0.1808, 0.220035, 0.293704, 0.303419, 0.403146, 0.413682, 0.601995, 0.613583, 0.957824, 0.970051, 1.57159, 1.58398, 2.59619, 2.60861", \
            "0.164339, 0.172543, 0.180407, 0.193764, 0.206217, 0.229249, 0.271245, 0.348025, 0.358377, 0.453532, 0.463578, 0.636066, 0.64709, 0.97311, 0.984851, 1.5719, 1.58413, 2.59623, 2.60866", \
            "0.203476, 0.21278, 0.221525, 0.23658, 0.250402, 0.275668, 0.320777, 0.401059, 0.411529, 0.509069, 0.519111, 0.682973, 0.693348, 1.00197, 1.01323, 1.58082, 1.59269, 2.5963, 2.60869", \
            "0.241425, 0.251593, 0.261328, 0.277756, 0.292794, 0.320346, 0.36839, 0.452776, 0.463841, 0.564064, 0.574203, 0.737793, 0.747155, 1.04005, 1.05097, 1.59975, 1.61135, 2.59677, 2.60906", \
            "0.277878, 0.288706, 0.299372, 0.317344, 0.333602, 0.363365, 0.414689, 0.502707, 0.514275, 0.616851, 0.627847, 0.794072, 0.803563, 1.08544, 1.09604, 1.6267, 1.63805, 2.60336, 2.61543", \
            "0.313072, 0.325117, 0.336324, 0.355791, 0.373265, 0.405075, 0.459812, 0.552116, 0.563795, 0.669473, 0.680304, 0.848876, 0.858879, 1.13661, 1.14683, 1.66006, 1.67116, 2.6169, 2.62876", \
            "0.347624, 0.360398, 0.372504, 0.393158, 0.412037, 0.445775, 0.503394, 0.599788, 0.611835, 0.720954, 0.731827, 0.903595, 0.913306, 1.19275, 1.20194, 1.6988, 1.70985, 2.63625, 2.64806" \
          );
        }
        fall_transition (icwear_delay_12x19_24627616) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.00695146, 0.00840361, 0.0110846, 0.0137656, 0.0191275, 0.0298515, 0.0512993, 0.0542036, 0.0824993, 0.0854036, 0.134099, 0.137004, 0.220499, 0.223404, 0.364499, 0.367404, 0.604499, 0.607404");
          values ( \
            "0.029575, 0.0337454, 0.0379073, 0.0455355, 0.0531742, 0.0685113, 0.0993956, 0.16158, 0.170097, 0.252331, 0.260759, 0.402353, 0.410804, 0.65357, 0.662011, 1.07227, 1.08072, 1.77015, 1.77859", \
            "0.0295756, 0.0337495, 0.0378969, 0.0455573, 0.0532137, 0.0685707, 0.099476, 0.161587, 0.170143, 0.252305, 0.26077, 0.402364, 0.410808, 0.653549, 0.662006, 1.07228, 1.08073, 1.77015, 1.7786", \
            "0.0299329, 0.034052, 0.0381571, 0.0457249, 0.0533489, 0.0686567, 0.0994582, 0.161672, 0.170075, 0.252354, 0.260788, 0.402325, 0.410788, 0.653576, 0.66202, 1.07228, 1.08073, 1.77014, 1.77859", \
            "0.0311236, 0.035175, 0.0392541, 0.0467495, 0.054249, 0.0693361, 0.099977, 0.161871, 0.17026, 0.252363, 0.260807, 0.402352, 0.410789, 0.653572, 0.662022, 1.07229, 1.08073, 1.77015, 1.77859", \
            "0.0335607, 0.0374199, 0.041327, 0.0485447, 0.0558604, 0.0706281, 0.100885, 0.162512, 0.170873, 0.25281, 0.261235, 0.402582, 0.411015, 0.653568, 0.662015, 1.07229, 1.08074, 1.77015, 1.7786", \
            "0.0386421, 0.0423545, 0.0460297, 0.0528226, 0.0596795, 0.0737048, 0.102816, 0.163393, 0.171711, 0.253539, 0.261896, 0.403281, 0.41174, 0.654103, 0.662658, 1.07252, 1.08092, 1.7702, 1.77863", \
            "0.0434954, 0.0470918, 0.0506745, 0.0572472, 0.0638357, 0.0772516, 0.105299, 0.164312, 0.172642, 0.25364, 0.26209, 0.403458, 0.411982, 0.654639, 0.66312, 1.07304, 1.08141, 1.77034, 1.77885", \
            "0.0479566, 0.0515719, 0.0550816, 0.0615464, 0.0679506, 0.0809956, 0.108156, 0.16616, 0.174186, 0.254417, 0.262842, 0.403765, 0.412225, 0.654855, 0.663257, 1.07342, 1.08181, 1.77065, 1.77922", \
            "0.0522645, 0.0558612, 0.0593635, 0.0657567, 0.072091, 0.0848036, 0.111135, 0.167902, 0.175962, 0.255285, 0.263737, 0.403902, 0.412349, 0.654882, 0.663575, 1.07362, 1.08199, 1.77088, 1.77944", \
            "0.056276, 0.0598324, 0.0633981, 0.0698196, 0.0760838, 0.0886165, 0.114466, 0.170058, 0.178102, 0.256486, 0.264919, 0.404417, 0.41291, 0.655075, 0.663801, 1.07381, 1.0822, 1.77103, 1.77959", \
            "0.0601373, 0.0637484, 0.0672541, 0.07369, 0.0799386, 0.0923483, 0.117719, 0.172437, 0.180325, 0.257972, 0.266295, 0.405143, 0.413644, 0.655426, 0.664164, 1.0738, 1.08225, 1.77124, 1.77968", \
            "0.0637692, 0.0674277, 0.0710209, 0.0774605, 0.0837249, 0.0961068, 0.1212, 0.17502, 0.182754, 0.259692, 0.267944, 0.406245, 0.414698, 0.656011, 0.664611, 1.07405, 1.08229, 1.7714, 1.77982" \
          );
        }
      }
    }
  }
}

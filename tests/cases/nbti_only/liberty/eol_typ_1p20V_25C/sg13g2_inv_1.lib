library (icwear_eol_typ_1p20V_25C) {
  comment : "icwear end-of-life corner eol_typ_1p20V_25C, NBTI shift from profile eol.toml sha256 7b93057f9216ee4c8058c2a7fd1fac28f417f3d45061027dae88b7f8d00dbece, lifetime 10 y, mission 125 degC 1.32 V, inputs sha256 DIGEST";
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
      capacitance : 0.002721;
      rise_capacitance : 0.00278523;
      fall_capacitance : 0.00265677;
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
            "0.0204065, 0.0249236, 0.0293355, 0.0336666, 0.0379597, 0.0548377, 0.0881214, 0.133884, 0.209743, 0.336988, 0.548985, 0.902289", \
            "0.0284691, 0.0334407, 0.0377582, 0.0420494, 0.0463205, 0.0632185, 0.0965216, 0.142552, 0.218658, 0.345943, 0.557982, 0.911305", \
            "0.0343765, 0.0409586, 0.0462789, 0.050715, 0.0549553, 0.0718117, 0.105152, 0.151304, 0.227487, 0.354813, 0.566884, 0.920223", \
            "0.0433404, 0.0523562, 0.0596382, 0.0658638, 0.0713606, 0.0892557, 0.122605, 0.16881, 0.245023, 0.372432, 0.584546, 0.937926", \
            "0.0559123, 0.0686594, 0.0790397, 0.0879331, 0.0957935, 0.121015, 0.157503, 0.203687, 0.279919, 0.407354, 0.61954, 0.972968", \
            "0.0730494, 0.0910143, 0.105905, 0.118797, 0.13027, 0.167323, 0.22033, 0.27406, 0.350279, 0.477655, 0.68985, 1.04331", \
            "0.0856426, 0.107464, 0.125688, 0.141589, 0.155829, 0.202255, 0.269144, 0.336912, 0.420974, 0.548321, 0.760422, 1.11384", \
            "0.0959547, 0.1209, 0.141845, 0.16022, 0.176732, 0.230944, 0.309836, 0.389983, 0.488815, 0.619107, 0.83112, 1.18445", \
            "0.112634, 0.142671, 0.168016, 0.19036, 0.210558, 0.277488, 0.376407, 0.477936, 0.603335, 0.759217, 0.972588, 1.32578", \
            "0.126265, 0.160386, 0.189368, 0.214945, 0.238096, 0.315374, 0.430881, 0.550631, 0.699269, 0.883998, 1.11411, 1.46728", \
            "0.148415, 0.189116, 0.223862, 0.254729, 0.282682, 0.376718, 0.519116, 0.668956, 0.85728, 1.09222, 1.38184, 1.75055", \
            "0.166573, 0.212573, 0.25197, 0.287043, 0.31894, 0.426597, 0.590822, 0.765406, 0.986973, 1.26559, 1.60926, 2.03239" \
          );
        }
        cell_fall (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181009, 0.0215153, 0.0248143, 0.028039, 0.0312272, 0.0437535, 0.0684776, 0.10259, 0.15891, 0.253329, 0.411071, 0.673954", \
            "0.0253886, 0.0298498, 0.0333628, 0.0365832, 0.0397771, 0.0523541, 0.0771318, 0.111343, 0.167839, 0.26254, 0.420299, 0.683196", \
            "0.0306648, 0.0364263, 0.0410624, 0.0450289, 0.0485143, 0.0610886, 0.0859153, 0.120217, 0.176795, 0.271506, 0.429288, 0.692193", \
            "0.0385648, 0.046522, 0.0529284, 0.0583956, 0.0632069, 0.0786426, 0.103572, 0.137935, 0.194573, 0.289336, 0.447138, 0.710067", \
            "0.0492784, 0.0606938, 0.0699432, 0.0778259, 0.0847779, 0.106986, 0.13855, 0.173207, 0.229886, 0.324657, 0.482489, 0.745434", \
            "0.0627659, 0.079233, 0.0927471, 0.104379, 0.114666, 0.14769, 0.194485, 0.241528, 0.301028, 0.395713, 0.553493, 0.81643", \
            "0.0716697, 0.0919279, 0.108693, 0.123223, 0.13615, 0.177931, 0.237429, 0.29715, 0.370446, 0.46712, 0.624757, 0.887619", \
            "0.0782316, 0.101597, 0.121071, 0.137998, 0.153123, 0.202337, 0.272954, 0.343922, 0.430787, 0.538666, 0.696157, 0.958898", \
            "0.0873748, 0.115821, 0.139663, 0.160534, 0.179286, 0.240806, 0.330266, 0.420933, 0.531898, 0.668822, 0.839145, 1.10156", \
            "0.0933801, 0.125951, 0.153396, 0.177495, 0.199192, 0.270878, 0.376261, 0.483926, 0.616171, 0.779082, 0.978739, 1.24453", \
            "0.100152, 0.139431, 0.172682, 0.202004, 0.228537, 0.316839, 0.448302, 0.584605, 0.753654, 0.96239, 1.21734, 1.53011", \
            "0.102905, 0.14746, 0.185442, 0.219073, 0.249534, 0.35132, 0.50446, 0.664588, 0.864997, 1.11392, 1.41803, 1.7895" \
          );
        }
        rise_transition (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113733, 0.0172959, 0.0232372, 0.0291751, 0.0351146, 0.0588718, 0.106389, 0.172592, 0.282082, 0.465362, 0.770817, 1.27994", \
            "0.0152731, 0.0194243, 0.0243274, 0.0296276, 0.0352267, 0.0588939, 0.106456, 0.172696, 0.282102, 0.465369, 0.770808, 1.27994", \
            "0.0203104, 0.0240087, 0.0279622, 0.0324784, 0.0373707, 0.0590758, 0.106482, 0.172681, 0.28211, 0.465366, 0.770824, 1.27995", \
            "0.0281921, 0.0334756, 0.0378589, 0.0415032, 0.0452581, 0.063434, 0.106824, 0.172656, 0.282051, 0.465351, 0.770822, 1.27994", \
            "0.0409208, 0.0484664, 0.0545484, 0.0597785, 0.0644241, 0.0799699, 0.115522, 0.174622, 0.282108, 0.465373, 0.770817, 1.27995", \
            "0.0607599, 0.0719971, 0.0810946, 0.0888074, 0.0956084, 0.11735, 0.149626, 0.196618, 0.289567, 0.465357, 0.770831, 1.27994", \
            "0.0772536, 0.0912854, 0.102781, 0.112625, 0.121285, 0.148899, 0.188369, 0.231379, 0.312324, 0.472626, 0.770873, 1.27997", \
            "0.0919367, 0.108338, 0.121829, 0.133509, 0.143742, 0.176604, 0.22312, 0.271107, 0.343508, 0.490433, 0.772942, 1.27996", \
            "0.118461, 0.138596, 0.155386, 0.169928, 0.182834, 0.224749, 0.28437, 0.344166, 0.419489, 0.545092, 0.798491, 1.28054", \
            "0.142569, 0.165755, 0.185263, 0.202157, 0.217312, 0.266819, 0.337727, 0.408667, 0.496588, 0.614982, 0.844036, 1.29519", \
            "0.187123, 0.215123, 0.238818, 0.259625, 0.278486, 0.340245, 0.430573, 0.521631, 0.633199, 0.77249, 0.970563, 1.36804", \
            "0.228712, 0.260472, 0.287719, 0.311595, 0.333425, 0.405219, 0.511379, 0.620091, 0.753, 0.916663, 1.1238, 1.47833" \
          );
        }
        fall_transition (icwear_delay_12x12_ae6d1274) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00816537, 0.0120107, 0.0161623, 0.0203266, 0.024471, 0.0410921, 0.0743334, 0.120679, 0.197271, 0.325497, 0.53915, 0.895317", \
            "0.0124356, 0.0149438, 0.0180154, 0.0214354, 0.0251113, 0.0411238, 0.0743776, 0.120742, 0.197272, 0.325492, 0.539159, 0.89532", \
            "0.0165538, 0.0197048, 0.0222427, 0.024949, 0.0279945, 0.0421026, 0.0744016, 0.120736, 0.197277, 0.325494, 0.539147, 0.895311", \
            "0.0238138, 0.0280278, 0.0314499, 0.034425, 0.0371128, 0.0480311, 0.0761244, 0.120716, 0.197312, 0.325471, 0.539166, 0.895317", \
            "0.0358626, 0.0420001, 0.04686, 0.0509753, 0.0546318, 0.0666142, 0.0881131, 0.125871, 0.197574, 0.325498, 0.539141, 0.895314", \
            "0.0552037, 0.0646225, 0.0720529, 0.0783003, 0.0837159, 0.100966, 0.125828, 0.1544, 0.212538, 0.327847, 0.539168, 0.895323", \
            "0.0714949, 0.0835089, 0.0931153, 0.101217, 0.108267, 0.130423, 0.161464, 0.19352, 0.241607, 0.343262, 0.540527, 0.895353", \
            "0.0860998, 0.100397, 0.111841, 0.121612, 0.130031, 0.156713, 0.193508, 0.230731, 0.278646, 0.368013, 0.550623, 0.895391", \
            "0.112507, 0.130423, 0.145047, 0.157508, 0.168415, 0.203089, 0.250964, 0.29807, 0.356511, 0.434963, 0.591613, 0.905766", \
            "0.13657, 0.15756, 0.174805, 0.189566, 0.2026, 0.244086, 0.301836, 0.358293, 0.427042, 0.514038, 0.650712, 0.936787", \
            "0.180991, 0.206942, 0.228383, 0.24693, 0.26344, 0.316547, 0.39161, 0.465458, 0.553653, 0.662299, 0.800142, 1.03779", \
            "0.222574, 0.252313, 0.277285, 0.298983, 0.31836, 0.38121, 0.470936, 0.559985, 0.66655, 0.795504, 0.955324, 1.17278" \
          );
        }
      }
    }
  }
}

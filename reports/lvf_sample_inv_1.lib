/* The sky130_fd_sc_hd__inv_1 cell group of observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib, written by observedsigma predict --at dl=0.4,dw=-0.7 in a build of CI's sample made by CI's commands, and cut out by reports/predict_ci.py at commit 1080b90. It is the prediction with every arc, which the check judges */
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001965288169;
      rise_capacitance : 0.001965288169;
      fall_capacitance : 0.001947157716;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.181284;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x15) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284" \
          );
          values ( \
            "0.01808913543, 0.02202125586, 0.02581179216, 0.03072561796, 0.03552700347, 0.04492835189, 0.05725498491, 0.06945270821, 0.09367168448, 0.1579440978, 0.2220459001, 0.3930289103, 0.5639390189, 1.020241303, 1.476521507", \
            "0.0238835555, 0.02759427967, 0.03125489585, 0.0360807477, 0.04085195822, 0.05027290021, 0.06268009407, 0.07496285044, 0.09932190764, 0.1638071647, 0.2280132549, 0.3991181466, 0.5700747258, 1.026436449, 1.48272701", \
            "0.03662776879, 0.04137386353, 0.04531551395, 0.04996381402, 0.05461149822, 0.063882384, 0.07620371256, 0.08846992632, 0.1128734671, 0.1775506042, 0.2418972929, 0.4132051268, 0.5842559878, 1.040714164, 1.497054473", \
            "0.05731167022, 0.0649376441, 0.07136045761, 0.07875422786, 0.0852326924, 0.09642712219, 0.1090209136, 0.1211284538, 0.1453666962, 0.2099535961, 0.2743610603, 0.4458653706, 0.6170525448, 1.073697475, 1.530110259", \
            "0.07573545564, 0.08597469198, 0.09459752375, 0.10449675, 0.113142303, 0.1279787655, 0.144562189, 0.1588612142, 0.1835821753, 0.2479224439, 0.3122422901, 0.4837450736, 0.6549917254, 1.111757268, 1.568239012", \
            "0.09151436258, 0.1038953581, 0.1143507237, 0.1263768945, 0.1368764377, 0.1548676041, 0.1749134581, 0.1920955364, 0.2212388767, 0.2862035135, 0.350412181, 0.5218039235, 0.6930490729, 1.149866522, 1.606405861", \
            "0.123127396, 0.1393038104, 0.1531148551, 0.1691069278, 0.1831293788, 0.2072170783, 0.2340424797, 0.2569723563, 0.2956084806, 0.3744529077, 0.4389459534, 0.6099973415, 0.781118488, 1.237900647, 1.694474661", \
            "0.1513828607, 0.1704312663, 0.1868266906, 0.2059414997, 0.2227977151, 0.251884811, 0.2843896916, 0.3122017511, 0.359018747, 0.4539809699, 0.5273996775, 0.6985741976, 0.8695112974, 1.326131467, 1.782689093", \
            "0.1817462669, 0.2034654816, 0.222275777, 0.2443361113, 0.2638957946, 0.2978379415, 0.3359611877, 0.3686738571, 0.4237984101, 0.5354271524, 0.6212312822, 0.8009304566, 0.9716643136, 1.428023142, 1.884480637", \
            "0.2106393708, 0.23460677, 0.255447253, 0.2799917978, 0.3018454007, 0.3399489715, 0.3829657601, 0.4200014776, 0.4825615233, 0.6092839808, 0.7064414296, 0.9035991005, 1.074011311, 1.530053063, 1.986394503", \
            "0.2656811118, 0.2933582043, 0.3175514123, 0.3461961091, 0.3718390528, 0.4168631679, 0.4681305879, 0.5125669517, 0.5880315021, 0.7415458601, 0.8591709719, 1.096035368, 1.279321537, 1.734526487, 2.19057576" \
          );
        }
        cell_fall (delay_11x15) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284" \
          );
          values ( \
            "0.01069467297, 0.01242231762, 0.01407027809, 0.01619548332, 0.01827007134, 0.02234046513, 0.02769886952, 0.03301965101, 0.04361351956, 0.07180700348, 0.09996438578, 0.175112296, 0.2502478797, 0.4508653881, 0.6514791559", \
            "0.01444743366, 0.01674038005, 0.01868762411, 0.02087149564, 0.02296669776, 0.02708153151, 0.03248826193, 0.03784268351, 0.04847849271, 0.07672119724, 0.1048981064, 0.1800676034, 0.2552097233, 0.4558375474, 0.6564577426", \
            "0.01882232478, 0.0224504254, 0.02553637842, 0.02910692786, 0.03224306162, 0.03765912192, 0.04376213777, 0.04914784296, 0.05981186508, 0.08810222623, 0.1163077428, 0.1915072933, 0.2666624003, 0.4673024207, 0.6679266084", \
            "0.02251525106, 0.02828821369, 0.03319603426, 0.03887404212, 0.04386549269, 0.05248223866, 0.06215275551, 0.07048587452, 0.08466745834, 0.1146056452, 0.1427766871, 0.2179669257, 0.2931221238, 0.4937629468, 0.6943874984", \
            "0.02270914986, 0.03037360763, 0.03688376043, 0.04441303459, 0.05102661109, 0.06243547856, 0.07522621127, 0.08623390775, 0.1049186834, 0.1433848322, 0.1735959652, 0.248607489, 0.3237153864, 0.5243132813, 0.7249249366", \
            "0.020888511, 0.03013268577, 0.03798577785, 0.04706892156, 0.05504546544, 0.06879669102, 0.08420930144, 0.09746591516, 0.1199375126, 0.1660408879, 0.2019978874, 0.2793934843, 0.3544032254, 0.5549099101, 0.7554881953", \
            "0.01279173055, 0.02501821248, 0.03541231123, 0.04744461406, 0.0580197883, 0.07625915908, 0.0966961361, 0.1142610753, 0.1440044093, 0.2048384404, 0.2520282057, 0.3486429318, 0.4255640268, 0.625698316, 0.8261083933", \
            "0.001728337477, 0.01639066045, 0.02887165316, 0.04333503282, 0.05605438735, 0.07801157316, 0.102645292, 0.1238170769, 0.1596631255, 0.2328946135, 0.2895579498, 0.4050973891, 0.4949554979, 0.6967362305, 0.8969371003", \
            "-0.01308836802, 0.003965072857, 0.01850152409, 0.03536959023, 0.05022122262, 0.07589228987, 0.1047107677, 0.1295084382, 0.1715107581, 0.2572518915, 0.3235482951, 0.458270857, 0.5626961278, 0.7790392136, 0.978819818", \
            "-0.02932378519, -0.01018911469, 0.006151368884, 0.02513347889, 0.04186476818, 0.0708197267, 0.103359818, 0.1313821473, 0.1788762524, 0.2758435239, 0.3507677121, 0.5028621482, 0.6203727254, 0.8607119362, 1.060911068", \
            "-0.06450852278, -0.04182739383, -0.02239592992, 0.0002341784104, 0.02021963076, 0.05486508432, 0.09389966274, 0.1275655594, 0.184710027, 0.3015406757, 0.3917792034, 0.5746094212, 0.7155753927, 1.002404414, 1.22547023" \
          );
        }
        rise_transition (delay_11x15) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284" \
          );
          values ( \
            "0.01187521228, 0.01664699355, 0.02141437047, 0.02778080854, 0.03414280974, 0.04686942821, 0.06385913581, 0.08084118106, 0.1148103717, 0.2055056198, 0.2962167962, 0.538376982, 0.780524225, 1.42712676, 2.073719574", \
            "0.01199952438, 0.01664657854, 0.02141616241, 0.02778117693, 0.03414453181, 0.0468687817, 0.06385319284, 0.08083909588, 0.1148056167, 0.2055057267, 0.2962093764, 0.5383841215, 0.7805213866, 1.42714243, 2.073720237", \
            "0.01772744499, 0.02070733333, 0.02424554019, 0.02947256486, 0.03507080731, 0.0469764851, 0.06385578083, 0.0808394842, 0.1148182875, 0.2055175697, 0.2962083845, 0.5383815695, 0.7805362691, 1.427142087, 2.073759776", \
            "0.0287041311, 0.0336223468, 0.03786463801, 0.04289295902, 0.04710019731, 0.05591179379, 0.06935656621, 0.0840097172, 0.1154532127, 0.2054992478, 0.2962167346, 0.5383856083, 0.7805466601, 1.427149306, 2.073755922", \
            "0.03911854093, 0.04552849551, 0.05090743475, 0.05714823478, 0.06268912778, 0.07251564394, 0.08378258619, 0.09592940857, 0.1232068814, 0.2062804108, 0.2961894709, 0.5383877204, 0.7805326303, 1.427190269, 2.073821384", \
            "0.0479779742, 0.05580425319, 0.06231746269, 0.06975197297, 0.07626778956, 0.08760286411, 0.1006573386, 0.1121260267, 0.135949286, 0.2119921809, 0.2971265876, 0.5383954985, 0.7805760717, 1.427197994, 2.07382055", \
            "0.06485301633, 0.07553736884, 0.08441804348, 0.09448254885, 0.10318109, 0.1179680653, 0.1345011901, 0.1488809425, 0.1739385566, 0.2376854088, 0.3125019807, 0.5389785468, 0.7805922898, 1.427210347, 2.07387216", \
            "0.07901763627, 0.09195451867, 0.1028400797, 0.1152373332, 0.1259330096, 0.1440218303, 0.1639531729, 0.1809952747, 0.210119063, 0.2732580554, 0.3395169826, 0.5487441911, 0.781052465, 1.427279826, 2.073908646", \
            "0.09357512429, 0.1085768024, 0.1213637506, 0.1360679581, 0.1488289369, 0.1704190588, 0.1940942043, 0.214118781, 0.247874118, 0.3184648948, 0.3791956516, 0.57074622, 0.7900454172, 1.42728832, 2.073893039", \
            "0.1070099336, 0.1236794441, 0.1380479364, 0.1547150524, 0.1692843279, 0.1940647638, 0.2212153551, 0.2441339234, 0.282355536, 0.3607827221, 0.4240533375, 0.6007976789, 0.8079938157, 1.427214618, 2.073993334", \
            "0.131919125, 0.1511954035, 0.1680734037, 0.1879007569, 0.2054746416, 0.2356901614, 0.2691269031, 0.2973493817, 0.3441444492, 0.4379222106, 0.5112506957, 0.6768474183, 0.8625013241, 1.440171022, 2.073802871" \
          );
        }
        fall_transition (delay_11x15) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284" \
          );
          values ( \
            "0.004758950239, 0.00670401799, 0.008650069325, 0.0112482146, 0.01384673214, 0.01904250283, 0.02597855698, 0.03291618851, 0.04679171077, 0.08383681544, 0.1208839881, 0.219802932, 0.3187704318, 0.5828922502, 0.8470493433", \
            "0.007050352, 0.00847570239, 0.009914465023, 0.01204178906, 0.01431903126, 0.01914503409, 0.025975009, 0.03291684889, 0.04678888555, 0.08383963043, 0.1208788081, 0.2198061608, 0.3187267509, 0.582926176, 0.8471087149", \
            "0.01172596614, 0.01399308271, 0.01595114798, 0.01826845047, 0.02035607029, 0.02401753593, 0.02928684359, 0.0350684242, 0.04754472894, 0.08383519172, 0.1208898158, 0.2198088421, 0.3187359731, 0.5828658042, 0.8470635753", \
            "0.02043491819, 0.02394746899, 0.02690340787, 0.03032615367, 0.03335601993, 0.03866223493, 0.04476498702, 0.05017369284, 0.0597988558, 0.08912267349, 0.1225375502, 0.2198013841, 0.3187402948, 0.582920277, 0.847085415", \
            "0.02871838443, 0.03339400944, 0.03728899983, 0.04176083502, 0.04567781821, 0.05245766297, 0.06015915219, 0.06690129687, 0.07863214864, 0.1047135015, 0.1332726461, 0.2217318265, 0.3187135381, 0.5828888831, 0.8470833217", \
            "0.03605306514, 0.04170854037, 0.04641215354, 0.0517863198, 0.05647579843, 0.06454523316, 0.07363979472, 0.08154053922, 0.09518390707, 0.1243347215, 0.1496670731, 0.2299471312, 0.3210208063, 0.5828758428, 0.847096995", \
            "0.05103433373, 0.05855300653, 0.06480739831, 0.07193654037, 0.07813565597, 0.08875157655, 0.1006030485, 0.1108266583, 0.1282891214, 0.1649205207, 0.1944224751, 0.2632655974, 0.3423247102, 0.5847376226, 0.8470624408", \
            "0.06446440833, 0.07351126857, 0.0810552088, 0.08966111365, 0.09714594803, 0.1099322503, 0.1241593759, 0.1363758929, 0.1571211643, 0.2002386751, 0.2345519702, 0.3076568113, 0.3770311748, 0.599331584, 0.8487341678", \
            "0.07878192128, 0.08934125968, 0.09817807288, 0.1082699127, 0.1170507068, 0.1320398225, 0.1487084718, 0.1629700075, 0.1871196826, 0.2369016998, 0.2762003283, 0.3590775316, 0.4268172987, 0.628689153, 0.8627958612", \
            "0.09224990932, 0.1041487758, 0.1141274545, 0.1255496997, 0.1354970137, 0.1524791028, 0.1713412452, 0.1874711891, 0.2147078259, 0.2706046412, 0.3144901338, 0.4061848629, 0.4801079523, 0.6672971132, 0.887386688", \
            "0.1175222262, 0.13170515, 0.1436802483, 0.1574368398, 0.1694312403, 0.1899493219, 0.2127298621, 0.2321944904, 0.2649749661, 0.331842039, 0.383906604, 0.491769327, 0.5774997818, 0.7629400667, 0.9582502004" \
          );
        }
        ocv_sigma_cell_rise (delay_11x15) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284" \
          );
          values ( \
            "0.0003342236896, 0.0004248703252, 0.0005112738291, 0.0006237055225, 0.0007351756916, 0.0009571346762, 0.001255653235, 0.001557739484, 0.002129954571, 0.003651175106, 0.005169620921, 0.009233089527, 0.01330798686, 0.02427295379, 0.03535736615", \
            "0.0003614893757, 0.0004517499036, 0.0005386708135, 0.0006519292112, 0.000763900608, 0.0009872010015, 0.001286701087, 0.001589982409, 0.002165689995, 0.003691976015, 0.005213389993, 0.009281792857, 0.01335768625, 0.02432906575, 0.03540691394", \
            "0.0006278949719, 0.0006506452433, 0.0006267851068, 0.0007421997113, 0.0008556216616, 0.001079610483, 0.001379081882, 0.001680561811, 0.002259164992, 0.003792219562, 0.005319025748, 0.009393438565, 0.01347644892, 0.02444789562, 0.03551960731", \
            "0.001325402239, 0.001355546606, 0.001380686691, 0.001411416819, 0.00143829156, 0.001491500647, 0.00162162555, 0.001918620777, 0.002497777328, 0.004037271347, 0.00557013872, 0.009656418241, 0.01374820684, 0.02472572861, 0.03578602116", \
            "0.002163529909, 0.002197990587, 0.002226143475, 0.002259325013, 0.002288159712, 0.002337717598, 0.002396927249, 0.002455047905, 0.002788271661, 0.004330168218, 0.005868936254, 0.009965920509, 0.01406349519, 0.02504330845, 0.03609963881", \
            "0.00304981346, 0.003076947132, 0.003103370488, 0.003133060151, 0.003160349945, 0.003201617582, 0.003244948582, 0.003279579089, 0.003409676964, 0.00463238134, 0.006170547036, 0.01027507222, 0.01438128085, 0.02536636508, 0.03640469465", \
            "0.005174342068, 0.00511458419, 0.005104579874, 0.005115221503, 0.005132938058, 0.005161444215, 0.005185395387, 0.005193283162, 0.005341848898, 0.00569493004, 0.006895306675, 0.01102054752, 0.0151414839, 0.02612819399, 0.03711328496", \
            "0.007597582976, 0.007374169326, 0.007267122103, 0.007204280033, 0.007179412587, 0.007161978904, 0.007142515439, 0.007110760636, 0.00728499408, 0.007661868781, 0.008001364644, 0.01177858179, 0.01590916711, 0.02689203068, 0.03782451122", \
            "0.01073255868, 0.01027567893, 0.0100050305, 0.009799851896, 0.009680671947, 0.009553795987, 0.009441275103, 0.009336771617, 0.009531342257, 0.00995219385, 0.01031325938, 0.01266463086, 0.01680413119, 0.02777617565, 0.03864107017", \
            "0.01417798588, 0.01347724359, 0.01301767415, 0.01262143068, 0.01236903629, 0.01206568852, 0.01181061597, 0.01159884758, 0.01180298261, 0.01226136408, 0.0126408094, 0.01362560993, 0.0177177275, 0.02866600242, 0.03945489154", \
            "0.02185554311, 0.02065958175, 0.01979055899, 0.01894965448, 0.01834035431, 0.01752180644, 0.0168142517, 0.0162636694, 0.01643887389, 0.01694556062, 0.0173622949, 0.018292061, 0.01955539915, 0.03045587849, 0.04107726997" \
          );
        }
        ocv_sigma_cell_fall (delay_11x15) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284" \
          );
          values ( \
            "0.0004358443827, 0.000522812836, 0.0006032266705, 0.0007060432742, 0.0008057649548, 0.001001772787, 0.00126332052, 0.001527008124, 0.002025956917, 0.003353647861, 0.004681551931, 0.008241331491, 0.01181990297, 0.02147156056, 0.03126411951", \
            "0.0008252872636, 0.0008459408745, 0.0008617236526, 0.0008734077207, 0.0009779630555, 0.001180665204, 0.001449998956, 0.001717330047, 0.002218928309, 0.003549511883, 0.004877134389, 0.008433089877, 0.01200893709, 0.02166466761, 0.03147687619", \
            "0.001791625238, 0.001826384493, 0.001854621242, 0.001885443925, 0.001911791316, 0.001956670985, 0.002006813649, 0.002149542834, 0.002658591692, 0.003993264462, 0.005321666607, 0.008870169457, 0.0124422107, 0.022101044, 0.03193066435", \
            "0.003934556267, 0.004009046836, 0.004064910123, 0.0041242164, 0.00417191403, 0.004252130148, 0.004340047716, 0.004418029303, 0.004495788719, 0.00499042811, 0.006321284592, 0.009860474001, 0.01342559355, 0.02309173438, 0.03299171943", \
            "0.006264111853, 0.00639992223, 0.006498535905, 0.006597091435, 0.006672028158, 0.006790918835, 0.006910602372, 0.007010039054, 0.007124075344, 0.007340545829, 0.007508823951, 0.01096742496, 0.01452507719, 0.02422434145, 0.03419421469", \
            "0.008470690384, 0.008675241774, 0.008820059547, 0.008963941218, 0.00907085009, 0.009229193053, 0.009371457693, 0.009481555113, 0.009637570114, 0.009920098407, 0.01012971471, 0.01204394738, 0.01560371348, 0.02531612138, 0.03540020403", \
            "0.01332226358, 0.01369813475, 0.01397718122, 0.01425943062, 0.01447440817, 0.01478342184, 0.01506500764, 0.01526586343, 0.01553733173, 0.01598028086, 0.01628082981, 0.01688668483, 0.01833062428, 0.02806632868, 0.03808227853", \
            "0.01793134864, 0.01846832039, 0.01888005533, 0.01930462149, 0.01963426912, 0.02011939831, 0.02056096586, 0.02087370143, 0.02129105407, 0.02192448507, 0.02233024139, 0.02308700433, 0.02369121268, 0.03075583977, 0.04071319742", \
            "0.02305948705, 0.02377222859, 0.02432639385, 0.02490456817, 0.02536581607, 0.02605524726, 0.02669873357, 0.02715772796, 0.02776844293, 0.0286657337, 0.02919685171, 0.03013332275, 0.03084381025, 0.03380541094, 0.04371113862", \
            "0.02806448807, 0.02893371101, 0.02961968543, 0.0303451858, 0.03092887937, 0.03182071171, 0.03266056356, 0.03327075157, 0.0340968165, 0.03528214345, 0.03596303604, 0.03709825453, 0.03789539415, 0.03955773845, 0.04663710137", \
            "0.03784542236, 0.03899162452, 0.03990675067, 0.04089511682, 0.04170513765, 0.04296889962, 0.04419090744, 0.04509378332, 0.04637726616, 0.04822652806, 0.04922860103, 0.05074473619, 0.05172262358, 0.05356429589, 0.0550598677" \
          );
        }
        ocv_sigma_rise_transition (delay_11x15) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284" \
          );
          values ( \
            "0.0002291553981, 0.0003325586176, 0.000436712045, 0.0005760465373, 0.0007168964263, 0.0009999644881, 0.001383242405, 0.001770574356, 0.002529320879, 0.004550023063, 0.006561026062, 0.01196639919, 0.01738445283, 0.03186390683, 0.04636454153", \
            "0.0002226859975, 0.0003370740412, 0.0004429730177, 0.0005845569253, 0.0007264379947, 0.00101309293, 0.00140042379, 0.001794319991, 0.002558197974, 0.00459598643, 0.006641966885, 0.01207647556, 0.01751298693, 0.03199259116, 0.04634601013", \
            "8.90236529e-05, 9.307425746e-05, 0.0002247190173, 0.0004105941578, 0.0005982895346, 0.001000771033, 0.001439727642, 0.001839231652, 0.002626531091, 0.004720440127, 0.006790700455, 0.0123173316, 0.01781185091, 0.03230001676, 0.04639034765", \
            "7.747255017e-05, 7.982676703e-05, 0.0001024221847, 0.0001400467819, 0.0001086858925, 0.0004850542871, 0.001004212485, 0.001534948135, 0.002568628547, 0.004974671514, 0.007159753103, 0.01289102683, 0.01850240391, 0.03288480522, 0.0464193049", \
            "0.0003884047647, 0.0003054471645, 0.0002533857247, 0.000220585419, 0.0002177971799, 0.0002693911786, 0.0004515941655, 0.0009797961338, 0.002065726969, 0.004979625227, 0.007584880726, 0.013564027, 0.01930885396, 0.03363623184, 0.04638392656", \
            "0.0008903603253, 0.0007445435752, 0.0006348006322, 0.0005239188805, 0.0004412070308, 0.000394949912, 0.0004214083131, 0.000448463124, 0.001518838057, 0.004574679922, 0.007590139456, 0.01420777033, 0.02011307556, 0.03435919256, 0.04636365934", \
            "0.001953249345, 0.001855581526, 0.001705705096, 0.00151157842, 0.001326545215, 0.001054165746, 0.000862061186, 0.0007800000203, 0.0008016156628, 0.003000075553, 0.005968321819, 0.01372988093, 0.02001593635, 0.03424978754, 0.04634786639", \
            "0.002782112945, 0.002865672222, 0.002790534112, 0.002612504001, 0.002407538559, 0.00203074189, 0.001661851901, 0.001397614769, 0.001168335799, 0.00168963221, 0.004450583962, 0.01215000706, 0.01951230237, 0.03415502078, 0.04637750053", \
            "0.003449274432, 0.003768730656, 0.003851786214, 0.003795147657, 0.003634104888, 0.00325459644, 0.002759890754, 0.002402743374, 0.001870652314, 0.001536576597, 0.002899920559, 0.01036283834, 0.01768678607, 0.03406345975, 0.04638455624", \
            "0.003894387292, 0.004422801871, 0.004686909794, 0.004819008895, 0.004763912391, 0.004492673304, 0.003997220321, 0.003572156716, 0.002800703865, 0.00197854895, 0.001980242309, 0.008605328118, 0.01596157707, 0.03390743482, 0.0463476755", \
            "0.004351198195, 0.005224578609, 0.005814560632, 0.00630170171, 0.006558338077, 0.006678338046, 0.006444927478, 0.006069237869, 0.005005142339, 0.003333175994, 0.002757426323, 0.005548843431, 0.0125150945, 0.03071078604, 0.04630107012" \
          );
        }
        ocv_sigma_fall_transition (delay_11x15) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.0050541525, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284" \
          );
          values ( \
            "0.0001903540116, 0.0002755636048, 0.0003633673465, 0.0004817818901, 0.0005995096404, 0.0008512955879, 0.001195515352, 0.001558597191, 0.002228504555, 0.00399954065, 0.005764885119, 0.01050468314, 0.01524912154, 0.02794558521, 0.04066314807", \
            "3.344184539e-05, 1.150975766e-05, 0.0001064639217, 0.0002618415946, 0.0004175744973, 0.0007368319571, 0.001200692991, 0.001555509324, 0.002220575705, 0.004004570444, 0.005770688498, 0.01052127586, 0.01525183079, 0.02798836205, 0.04073328346", \
            "3.410967684e-05, 4.555524844e-05, 5.86904728e-05, 7.35915886e-05, 8.904519365e-05, 0.0001279110232, 0.0005480524634, 0.0009921716388, 0.001850049902, 0.004005953537, 0.005789264429, 0.01052133544, 0.01531007239, 0.02798442134, 0.04061589451", \
            "0.0001134531603, 0.000108884642, 0.0001084153561, 0.0001158569302, 0.0001350476256, 0.0001601664804, 0.0002005289853, 0.0002546997308, 0.0004410545476, 0.00268028668, 0.004959140544, 0.01061935068, 0.01531161036, 0.02802524584, 0.04071638626", \
            "0.0002782349557, 0.0002614270431, 0.0002477804316, 0.0002400833534, 0.0002402468089, 0.0002463225136, 0.0002887367444, 0.0003257045977, 0.0004112941015, 0.001083179819, 0.00332112749, 0.009391771819, 0.01539449275, 0.0280880224, 0.04066399611", \
            "0.0004490301914, 0.0004437022721, 0.0004287977421, 0.0004080473795, 0.0003977066895, 0.0003923672857, 0.0004162674474, 0.0004381620928, 0.0004972472319, 0.0006929962717, 0.001741573852, 0.00776706398, 0.01382440951, 0.02817024593, 0.04066310972", \
            "0.0008064813275, 0.0008572019119, 0.0008699071436, 0.0008665095242, 0.0008492573165, 0.0008136429195, 0.0007876121236, 0.0007945191523, 0.000793211057, 0.0008886171426, 0.001078419905, 0.003955671689, 0.009879852459, 0.02620494876, 0.04134533141", \
            "0.00108704756, 0.00121041723, 0.001269801817, 0.001303434717, 0.001307051968, 0.001292997328, 0.001255495766, 0.001236896326, 0.00114463921, 0.001158785223, 0.001257665477, 0.001739838229, 0.006146385279, 0.02237374003, 0.03937579825", \
            "0.001341848018, 0.001538653796, 0.00165976331, 0.001746125672, 0.0017970312, 0.001818355673, 0.001810090521, 0.001785561971, 0.001634009782, 0.001500102541, 0.001550373714, 0.001922568524, 0.00254585162, 0.01806752915, 0.03561092973", \
            "0.001530989513, 0.001806936527, 0.001972816923, 0.002126228303, 0.002216117908, 0.002306930446, 0.002334308278, 0.002333014165, 0.002147228321, 0.001884526869, 0.001842687832, 0.002198886508, 0.002637509363, 0.01382875624, 0.03166217625", \
            "0.001758565531, 0.002152323796, 0.002426598085, 0.002688918419, 0.002865141296, 0.003097947916, 0.00325154949, 0.003336688595, 0.003148002981, 0.00273765051, 0.002560078977, 0.002665156973, 0.003057516672, 0.005914737821, 0.02334806532" \
          );
        }
      }
    }
  }

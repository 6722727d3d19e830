/* The sky130_fd_sc_hd__inv_1 cell group of observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib, written by observedsigma predict --at dl=0.4,dw=-0.7 at commit c0e113e on a build of CI's sample made by CI's commands, and cut out by reports/predict_ci.py */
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
      capacitance : 0.001964986391;
      rise_capacitance : 0.001964986391;
      fall_capacitance : 0.001946792537;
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
            "0.01808780825, 0.02201801809, 0.02580790605, 0.03072128444, 0.03552138304, 0.04491984138, 0.05724315846, 0.06943826338, 0.09365080466, 0.1579094924, 0.221998831, 0.3929489155, 0.5638233247, 1.020044935, 1.476238128", \
            "0.02388170946, 0.02759151575, 0.03125097057, 0.03607581611, 0.04084550855, 0.05026430033, 0.06266877431, 0.07494871785, 0.09929813127, 0.1637679827, 0.2279599954, 0.3990332456, 0.5699623889, 1.026243045, 1.482463006", \
            "0.03662081309, 0.04136382517, 0.04530400422, 0.04995625622, 0.0546037746, 0.06387351651, 0.07619333106, 0.0884570531, 0.1128542725, 0.1775121992, 0.2418440502, 0.4131005967, 0.5841199571, 1.040506646, 1.496769545", \
            "0.05730526792, 0.06492849416, 0.07134887667, 0.07873803153, 0.08521329909, 0.09639607523, 0.1090020316, 0.1211104487, 0.1453440079, 0.2099201114, 0.2743127808, 0.4457664053, 0.6169068384, 1.073427827, 1.529768795", \
            "0.07572854067, 0.08596689594, 0.09458608977, 0.1044827358, 0.1131249464, 0.1279538718, 0.1445292043, 0.1588063454, 0.1835511747, 0.2478877358, 0.3121983791, 0.4836558764, 0.6548512889, 1.11149992, 1.567861757", \
            "0.09150686452, 0.1038833019, 0.1143397609, 0.1263624652, 0.1368606234, 0.1548470707, 0.1748833911, 0.1920573371, 0.2211716583, 0.2861662519, 0.3503631802, 0.5217258097, 0.6929234114, 1.149618958, 1.606040541", \
            "0.1231108635, 0.1392840046, 0.1530932399, 0.16908445, 0.1831095515, 0.2071948408, 0.2340145091, 0.2569365084, 0.2955582724, 0.3743222132, 0.4388772455, 0.60991505, 0.7810030799, 1.237676151, 1.694134332", \
            "0.1513603667, 0.1704032803, 0.1867953346, 0.2059089261, 0.2227654999, 0.2518534673, 0.2843569895, 0.3121645541, 0.3589697041, 0.4538888024, 0.527248822, 0.6984788415, 0.8693980245, 1.325928108, 1.782360635", \
            "0.1817178443, 0.2034302615, 0.2222356617, 0.244293756, 0.2638530827, 0.2977947361, 0.3359207235, 0.3686328239, 0.4237574224, 0.5353308609, 0.6211046351, 0.8008241806, 0.9715385154, 1.427816774, 1.884177151", \
            "0.2106057627, 0.2345637902, 0.2553992559, 0.2799407995, 0.3017923489, 0.3398938658, 0.3829127439, 0.4199514785, 0.4825106892, 0.6091927452, 0.706321655, 0.9033672483, 1.073872359, 1.529864303, 1.986111826", \
            "0.2656380626, 0.2933043039, 0.3174903144, 0.346129406, 0.3717699374, 0.4167903541, 0.4680543999, 0.5124898351, 0.5879673666, 0.7414642926, 0.8590457658, 1.095797067, 1.279032745, 1.734317711, 2.190267557" \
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
            "0.01069086192, 0.01242018727, 0.01406740685, 0.01619288524, 0.01826641326, 0.02233563407, 0.0276933845, 0.03301306979, 0.04360558558, 0.07179608196, 0.09994940557, 0.1750897323, 0.2502154947, 0.4508110537, 0.651400962", \
            "0.0144480708, 0.01673961328, 0.01868395272, 0.02087171372, 0.02296714404, 0.02708248152, 0.03248736827, 0.03783939832, 0.04846990195, 0.07670582068, 0.1048783022, 0.1800394818, 0.2551732709, 0.4557771243, 0.6563701558", \
            "0.01882555125, 0.02245342961, 0.02554002149, 0.02911043515, 0.03224783979, 0.03766497674, 0.04376473456, 0.04915443966, 0.05981342553, 0.08809714437, 0.116293298, 0.1914703061, 0.2666130517, 0.4672303045, 0.6678286455", \
            "0.02251787118, 0.02829293112, 0.03320105297, 0.03888203052, 0.04387451234, 0.05249110356, 0.06216284996, 0.07049800827, 0.0846834186, 0.1146180381, 0.1427891755, 0.2179546926, 0.2930873985, 0.493666823, 0.694262518", \
            "0.02271008185, 0.03037657836, 0.03688814825, 0.04442038477, 0.05103616589, 0.06244554832, 0.07523981079, 0.08625102887, 0.1049401407, 0.1434089315, 0.1736121544, 0.2486227198, 0.323708831, 0.5242515128, 0.7247936657", \
            "0.02088779047, 0.03013388769, 0.03798802413, 0.04707277273, 0.05505135361, 0.06880647131, 0.08422183045, 0.09747842987, 0.1199541057, 0.1660710422, 0.2020323259, 0.2794341494, 0.3544346303, 0.5548859362, 0.7554041234", \
            "0.01278830086, 0.02501854519, 0.03541551225, 0.047451492, 0.0580287981, 0.07627112566, 0.09671293713, 0.1142816905, 0.1440315615, 0.2048758781, 0.2520833146, 0.3486743133, 0.4256208748, 0.6257120326, 0.8260950403", \
            "0.001723387813, 0.01639019264, 0.02887391987, 0.04334058961, 0.05606564767, 0.07803274955, 0.1026686102, 0.1238469196, 0.1597018947, 0.2329335077, 0.2896200724, 0.4051598496, 0.4949764814, 0.6968082779, 0.8969765469", \
            "-0.01309482337, 0.003961379506, 0.0185028984, 0.03537603257, 0.05023390592, 0.07591205701, 0.1047437053, 0.1295484284, 0.1715566222, 0.2573189959, 0.3236101142, 0.4583758257, 0.5627823093, 0.779095678, 0.9788966258", \
            "-0.02933538843, -0.01019579106, 0.006148132147, 0.02513845649, 0.0418773521, 0.07083886646, 0.1033953677, 0.1314289363, 0.1789369257, 0.2759476904, 0.3508833197, 0.5029724163, 0.6205279506, 0.8607648242, 1.061049285", \
            "-0.06452973396, -0.04184484547, -0.0224081198, 0.0002288192821, 0.02022151822, 0.05488234651, 0.0939289552, 0.1276071049, 0.1847676011, 0.3016435177, 0.3919123911, 0.5747965513, 0.7157504053, 1.002609668, 1.225594144" \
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
            "0.01187349225, 0.01664338978, 0.02140969389, 0.02777026397, 0.03412906742, 0.04684338304, 0.06381585353, 0.08078657073, 0.1147259229, 0.2053499128, 0.2959718367, 0.537956413, 0.779932147, 1.426088485, 2.072237633", \
            "0.0119974262, 0.0166426483, 0.02140990263, 0.02777056863, 0.03412929043, 0.04684348851, 0.06381597978, 0.08078671354, 0.1147259744, 0.2053499369, 0.2959717731, 0.5379599434, 0.7799469893, 1.426130737, 2.072312815", \
            "0.01772918252, 0.02069619819, 0.02423740342, 0.0294606767, 0.03505306907, 0.04695609307, 0.06381610608, 0.08078697733, 0.1147261571, 0.2053501696, 0.2959719802, 0.5379599128, 0.779946995, 1.426130839, 2.072314118", \
            "0.02868472921, 0.03359672182, 0.03782856914, 0.04285261946, 0.04705767678, 0.0558629818, 0.06931027109, 0.08394938088, 0.1153874592, 0.2053506206, 0.2959723828, 0.5379603248, 0.7799473755, 1.426131096, 2.072314417", \
            "0.03908758045, 0.04548385078, 0.05085972488, 0.05708814054, 0.06262066267, 0.07243298756, 0.08368911457, 0.09583626816, 0.1231063308, 0.2061375357, 0.2959662111, 0.5379608521, 0.7799478936, 1.426131462, 2.072314805", \
            "0.04793426554, 0.05575696883, 0.0622525347, 0.06967874096, 0.07618468963, 0.08749950261, 0.1005330227, 0.1119938847, 0.1358139412, 0.2118247021, 0.296911945, 0.5379613147, 0.7799481352, 1.426131838, 2.072315102", \
            "0.06479802836, 0.07546793784, 0.08433736397, 0.09438618095, 0.1030642282, 0.1178370877, 0.1343441335, 0.1486875461, 0.1737074203, 0.2374462475, 0.3122566138, 0.5385654559, 0.7799492405, 1.42613275, 2.072316013", \
            "0.07895150032, 0.09187384725, 0.1027455394, 0.1151234793, 0.1258067611, 0.1438688288, 0.1637636489, 0.1807755743, 0.2098468655, 0.2729261754, 0.3391909791, 0.5482696142, 0.7804422664, 1.426133656, 2.072316823", \
            "0.09349897846, 0.1084824287, 0.1212559966, 0.13593957, 0.1486818752, 0.1702469298, 0.1938685074, 0.2138669311, 0.2475434128, 0.3180304549, 0.3786939756, 0.5702719837, 0.7893147457, 1.426134728, 2.072317855", \
            "0.1069246755, 0.1235757038, 0.1379274998, 0.1545725545, 0.1691188136, 0.1938563415, 0.2209744507, 0.2438404974, 0.2820069832, 0.3603050827, 0.42350742, 0.6002290911, 0.8072654934, 1.426079496, 2.072318935", \
            "0.1318200032, 0.1510667348, 0.1679166187, 0.1877368785, 0.2052732406, 0.2354571944, 0.2688414278, 0.2970241623, 0.3437492361, 0.4373437977, 0.5105330417, 0.6759824547, 0.8617412266, 1.438875222, 2.072153036" \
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
            "0.004776169162, 0.006717495294, 0.008658743508, 0.01125289242, 0.01384803495, 0.01903787443, 0.02596897548, 0.03289985461, 0.04676250581, 0.08378100121, 0.1207998922, 0.2196523879, 0.3185052345, 0.5824744105, 0.8464436693", \
            "0.007061391392, 0.008478550793, 0.009921220225, 0.01204684641, 0.01432175097, 0.01913308817, 0.02596651592, 0.03290031207, 0.04676288434, 0.08378137316, 0.1208000818, 0.2196527035, 0.3185054754, 0.5824745829, 0.8464440501", \
            "0.01173422995, 0.01399019771, 0.01595025478, 0.01825826098, 0.02035026152, 0.0240011407, 0.02927169616, 0.03504971391, 0.04751844312, 0.08378173832, 0.120800695, 0.2196532428, 0.3185059966, 0.5824751688, 0.8464445361", \
            "0.02042270818, 0.02393172774, 0.02688210646, 0.03030342038, 0.03332943375, 0.03862965908, 0.04472987806, 0.05013174671, 0.05974551181, 0.08906508473, 0.1224519684, 0.2196545976, 0.3185072703, 0.5824764062, 0.8464456721", \
            "0.02869952746, 0.03336765215, 0.03726009626, 0.04172362753, 0.04563400052, 0.05240913089, 0.06010048903, 0.06683724159, 0.07855319363, 0.1046115839, 0.1331708857, 0.2215688232, 0.3184805924, 0.5824777081, 0.8464470361", \
            "0.03602833992, 0.04167662018, 0.04637409766, 0.05174155527, 0.05642409799, 0.06448285784, 0.07356625649, 0.08146281658, 0.09509399545, 0.1242209263, 0.1495258712, 0.2297903837, 0.3207614686, 0.5824791457, 0.846448361", \
            "0.0509978843, 0.05850096152, 0.06474604062, 0.07186764806, 0.07806074441, 0.08866196061, 0.1005038274, 0.1107072931, 0.128141419, 0.1647448856, 0.1942206702, 0.2630171051, 0.3420787323, 0.5842843981, 0.8464478917", \
            "0.0644173352, 0.07344539995, 0.08097604451, 0.08957068382, 0.09704257447, 0.1098111486, 0.1240259784, 0.1362238091, 0.1569462122, 0.2000081274, 0.2343101795, 0.3073697173, 0.3766850179, 0.5988942716, 0.8481373745", \
            "0.07872058194, 0.08926367514, 0.09808190088, 0.1081594136, 0.1169244939, 0.1318979683, 0.1485397241, 0.1627860537, 0.1868995129, 0.2366249616, 0.2758970943, 0.3586897956, 0.4264215394, 0.628232506, 0.8621799911", \
            "0.09218074507, 0.1040578335, 0.11402168, 0.1254251493, 0.1353501256, 0.1523090775, 0.1711471876, 0.1872527828, 0.214453933, 0.2702627068, 0.314072173, 0.4057575158, 0.4795797043, 0.6667209375, 0.8867589539", \
            "0.1174440981, 0.1315992721, 0.1435541548, 0.1572844994, 0.1692581168, 0.1897376228, 0.2124868084, 0.2319177362, 0.2646591828, 0.3314316993, 0.3834234571, 0.4911212008, 0.5768759036, 0.7621842449, 0.9573552119" \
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
            "0.0003322948289, 0.000412805441, 0.000493316053, 0.0006008100642, 0.0007083040753, 0.0009232920976, 0.001210337874, 0.001497383651, 0.002071475205, 0.003604488183, 0.005137501162, 0.009231148194, 0.01332479523, 0.02425617113, 0.03518754703", \
            "0.0005227740009, 0.000602960464, 0.0006831469272, 0.0007902081498, 0.0008972693724, 0.001111391818, 0.001397281901, 0.001683171985, 0.002254952152, 0.003781792968, 0.005308633785, 0.009385799124, 0.01346296446, 0.02435032885, 0.03523769324", \
            "0.0009618382275, 0.001041277511, 0.001120716794, 0.001226780417, 0.00133284404, 0.001544971286, 0.001828197437, 0.002111423589, 0.002677875891, 0.00419048956, 0.005703103229, 0.00974227742, 0.01378145161, 0.02456736722, 0.03535328283", \
            "0.001973901681, 0.002051618681, 0.00212933568, 0.002233099789, 0.002336863898, 0.002544392117, 0.002821477781, 0.003098563445, 0.003652734772, 0.005132554203, 0.006612373635, 0.01056397647, 0.0145155793, 0.02506765074, 0.03561972219", \
            "0.00314034688, 0.003216078875, 0.00329181087, 0.003392924694, 0.003494038519, 0.003696266168, 0.003966274664, 0.00423628316, 0.004776300153, 0.006218322863, 0.007660345573, 0.01151101877, 0.01536169197, 0.0256442483, 0.03592680463", \
            "0.004306792078, 0.004380539069, 0.00445428606, 0.004552749599, 0.004651213139, 0.004848140218, 0.005111071547, 0.005374002876, 0.005899865534, 0.007304091523, 0.008708317512, 0.01245806108, 0.01620780464, 0.02622084586, 0.03623388707", \
            "0.006995504562, 0.007064676023, 0.007133847483, 0.007226201988, 0.007318556493, 0.007503265502, 0.007749883619, 0.007996501736, 0.00848973797, 0.009806840691, 0.01112394341, 0.0146410393, 0.01815813519, 0.02754993106, 0.03694172692", \
            "0.009684217047, 0.009748812976, 0.009813408906, 0.009899654376, 0.009985899847, 0.01015839079, 0.01038869569, 0.0106190006, 0.01107961041, 0.01230958986, 0.01353956931, 0.01682401753, 0.02010846574, 0.02887901626, 0.03764956677", \
            "0.01278303569, 0.01284235819, 0.01290168068, 0.01298088532, 0.01306008995, 0.01321849921, 0.01343000267, 0.01364150613, 0.01406451304, 0.01519408042, 0.01632364779, 0.01933996286, 0.02235627792, 0.03041082526, 0.0384653726", \
            "0.01588185433, 0.01593590339, 0.01598995246, 0.01606211626, 0.01613428005, 0.01627860763, 0.01647130965, 0.01666401166, 0.01704941568, 0.01807857098, 0.01910772628, 0.02185590819, 0.0246040901, 0.03194263426, 0.03928117843", \
            "0.02207949161, 0.02212299381, 0.02216649602, 0.02222457814, 0.02228266025, 0.02239882448, 0.0225539236, 0.02270902271, 0.02301922095, 0.02384755209, 0.02467588324, 0.02688779885, 0.02909971446, 0.03500625227, 0.04091279008" \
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
            "0.0004388178839, 0.0005107876884, 0.000582757493, 0.0006788482166, 0.0007749389402, 0.0009671203875, 0.001223715486, 0.001480310585, 0.001993500783, 0.003363887141, 0.004734273499, 0.00839365416, 0.01205303482, 0.02182477754, 0.03159652026", \
            "0.0007683021685, 0.0008399948765, 0.0009116875845, 0.001007408342, 0.001103129099, 0.001294570614, 0.001550177776, 0.001805784938, 0.002316999262, 0.003682109388, 0.005047219515, 0.00869251091, 0.0123378023, 0.02207192208, 0.03180604185", \
            "0.001527780284, 0.00159883427, 0.001669888257, 0.001764756223, 0.001859624188, 0.00204936012, 0.002302690037, 0.002556019955, 0.003062679789, 0.004415627933, 0.005768576076, 0.009381390991, 0.01299420591, 0.02264160286, 0.03228899981", \
            "0.003278412648, 0.003347994351, 0.003417576054, 0.003510478296, 0.003603380538, 0.003789185022, 0.004037265784, 0.004285346546, 0.00478150807, 0.006106422278, 0.007431336486, 0.0109692916, 0.01450724672, 0.02395474355, 0.03340224037", \
            "0.005296089215, 0.00536397405, 0.005431858886, 0.005522495549, 0.005613132213, 0.00579440554, 0.006036436432, 0.006278467325, 0.00676252911, 0.008055133041, 0.009347736973, 0.01279941307, 0.01625108916, 0.02546819277, 0.03468529639", \
            "0.007313765782, 0.00737995375, 0.007446141717, 0.007534512802, 0.007622883887, 0.007799626057, 0.00803560708, 0.008271588104, 0.00874355015, 0.0100038438, 0.01126413746, 0.01462953453, 0.01799493159, 0.026981642, 0.0359683524", \
            "0.01196460766, 0.01202688426, 0.01208916087, 0.01217230969, 0.0122554585, 0.01242175614, 0.01264379192, 0.0128658277, 0.01330989927, 0.01449571617, 0.01568153308, 0.01884805283, 0.02201457257, 0.03047021551, 0.03892585846", \
            "0.01661544953, 0.01667381478, 0.01673218002, 0.01681010657, 0.01688803312, 0.01704388622, 0.01725197676, 0.0174600673, 0.01787624838, 0.01898758854, 0.0200989287, 0.02306657113, 0.02603421355, 0.03395878903, 0.04188336451", \
            "0.02197567885, 0.02202953614, 0.02208339343, 0.02215530116, 0.0222272089, 0.02237102437, 0.02256304262, 0.02275506087, 0.02313909736, 0.02416460093, 0.02519010449, 0.02792853507, 0.03066696565, 0.03797947057, 0.04529197548", \
            "0.02733590818, 0.02738525751, 0.02743460684, 0.02750049576, 0.02756638468, 0.02769816252, 0.02787410848, 0.02805005443, 0.02840194634, 0.02934161331, 0.03028128028, 0.03279049901, 0.03529971775, 0.0420001521, 0.04870058646", \
            "0.03805636682, 0.03809670023, 0.03813703365, 0.03819088494, 0.03824473624, 0.03835243882, 0.03849624019, 0.03864004156, 0.03892764431, 0.03969563808, 0.04046363185, 0.04251442689, 0.04456522194, 0.05004151517, 0.05551780841" \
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
            "0.0002283843455, 0.0003346655915, 0.0004409468374, 0.0005828485961, 0.0007247503547, 0.001008553872, 0.001387480103, 0.001766406335, 0.002524258797, 0.004547973749, 0.006571688702, 0.01197567081, 0.01737965292, 0.03181005186, 0.0462404508", \
            "0.000264146344, 0.0003703420706, 0.0004765377973, 0.0006183253745, 0.0007601129517, 0.001043688106, 0.001422309434, 0.001800930762, 0.002558173418, 0.004580259985, 0.006602346553, 0.01200198034, 0.01740161413, 0.03182040163, 0.04623918914", \
            "0.0003465795783, 0.0004525781785, 0.0005585767787, 0.0007001011619, 0.0008416255451, 0.001124674311, 0.001502592821, 0.001880511331, 0.002636348351, 0.004654681409, 0.006673014466, 0.01206262515, 0.01745223584, 0.03184425839, 0.04623628093", \
            "0.0005365920156, 0.0006421362302, 0.0007476804448, 0.0008885981536, 0.001029515862, 0.00131135128, 0.001687649762, 0.002063948243, 0.002816545206, 0.004826226249, 0.006835907292, 0.01220241426, 0.01756892124, 0.03189924931, 0.04622957738", \
            "0.0007555892476, 0.000860609764, 0.0009656302803, 0.001105848772, 0.001246067263, 0.001526504245, 0.001900935577, 0.002275366909, 0.003024229573, 0.005023938809, 0.007023648045, 0.01236352703, 0.01770340601, 0.03196262864, 0.04622185127", \
            "0.0009745864797, 0.001079083298, 0.001183580116, 0.00132309939, 0.001462618663, 0.001741657211, 0.002114221393, 0.002486785575, 0.003231913939, 0.005221651368, 0.007211388797, 0.01252463979, 0.01783789078, 0.03202600796, 0.04621412515", \
            "0.00147938567, 0.001582675338, 0.001685965007, 0.00182387255, 0.001961780094, 0.002237595181, 0.002605855493, 0.002974115804, 0.003710636427, 0.00567738836, 0.007644140294, 0.01289601248, 0.01814788466, 0.03217210037, 0.04619631608", \
            "0.001984184861, 0.002086267379, 0.002188349898, 0.002324645711, 0.002460941525, 0.002733533152, 0.003097489593, 0.003461446033, 0.004189358915, 0.006133125353, 0.008076891791, 0.01326738517, 0.01845787854, 0.03231819278, 0.04617850701", \
            "0.002565980478, 0.002666671722, 0.002767362965, 0.002901801214, 0.003036239462, 0.003305115958, 0.003664112064, 0.00402310817, 0.004741100382, 0.006658375373, 0.008575650365, 0.0136954029, 0.01881515543, 0.03248656848, 0.04615798154", \
            "0.003147776096, 0.003247076065, 0.003346376033, 0.003478956716, 0.003611537399, 0.003876698765, 0.004230734536, 0.004584770307, 0.005292841848, 0.007183625394, 0.009074408939, 0.01412342063, 0.01917243232, 0.03265494419, 0.04613745607", \
            "0.004311367332, 0.00440788475, 0.004504402169, 0.004633267721, 0.004762133273, 0.005019864377, 0.005363979479, 0.00570809458, 0.006396324782, 0.008234125434, 0.01007192609, 0.01497945609, 0.0198869861, 0.03299169561, 0.04609640513" \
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
            "0.0001899476231, 0.0002843939899, 0.0003788403567, 0.0005049407371, 0.0006310411176, 0.0008832418784, 0.001219973025, 0.001556704172, 0.002230166466, 0.004028531954, 0.005826897441, 0.01062912263, 0.01543134782, 0.02825485906, 0.04107837029", \
            "0.0002028998585, 0.0002969665605, 0.0003910332625, 0.0005166267322, 0.0006422202019, 0.0008934071413, 0.001228784663, 0.001564162185, 0.002234917229, 0.004026053469, 0.00581718971, 0.01060011044, 0.01538303117, 0.0281549932, 0.04092695522", \
            "0.0002327554231, 0.0003259469783, 0.0004191385335, 0.000543563548, 0.0006679885626, 0.0009168385917, 0.001249095939, 0.001581353286, 0.002245867979, 0.004020340437, 0.005794812894, 0.01053323586, 0.01527165883, 0.02792479728, 0.04057793573", \
            "0.0003015738874, 0.0003927481886, 0.0004839224897, 0.0006056541608, 0.0007273858319, 0.0009708491741, 0.001295914373, 0.001620979571, 0.002271109969, 0.004007171631, 0.005743233293, 0.01037908685, 0.01501494041, 0.027394185, 0.03977342958", \
            "0.0003808900281, 0.0004697393601, 0.0005585886921, 0.0006772161729, 0.0007958436537, 0.001033098615, 0.001349874564, 0.001666650513, 0.002300202411, 0.003991994034, 0.005683785658, 0.01020142371, 0.01471906175, 0.02678263228, 0.03884620281", \
            "0.0004602061688, 0.0005467305317, 0.0006332548945, 0.0007487781851, 0.0008643014756, 0.001095348057, 0.001403834756, 0.001712321455, 0.002329294853, 0.003976816438, 0.005624338023, 0.01002376056, 0.0144231831, 0.02617107957, 0.03791897604", \
            "0.0006430337016, 0.0007241988983, 0.0008053640951, 0.0009137320771, 0.001022100059, 0.001238836023, 0.001528215601, 0.00181759518, 0.002396354336, 0.003941831346, 0.005487308356, 0.009614238438, 0.01374116852, 0.02476142104, 0.03578167357", \
            "0.0008258612343, 0.0009016672649, 0.0009774732956, 0.001078685969, 0.001179898643, 0.00138232399, 0.001652596447, 0.001922868905, 0.002463413819, 0.003906846254, 0.005350278689, 0.009204716314, 0.01305915394, 0.02335176252, 0.0336443711", \
            "0.001036575236, 0.001106204673, 0.00117583411, 0.001268800085, 0.001361766059, 0.001547698008, 0.001795948957, 0.002044199907, 0.002540701806, 0.003866524927, 0.005192348047, 0.008732730262, 0.01227311248, 0.02172709044, 0.0311810684", \
            "0.001247289237, 0.001310742081, 0.001374194925, 0.0014589142, 0.001543633475, 0.001713072026, 0.001939301467, 0.002165530909, 0.002617989793, 0.0038262036, 0.005034417406, 0.00826074421, 0.01148707101, 0.02010241835, 0.02871776569", \
            "0.00166871724, 0.001719816897, 0.001770916554, 0.001839142431, 0.001907368307, 0.002043820061, 0.002226006488, 0.002408192914, 0.002772565768, 0.003745560945, 0.004718556123, 0.007316772105, 0.009914988088, 0.01685307419, 0.02379116029" \
          );
        }
      }
    }
  }

/* The sky130_fd_sc_hd__inv_1 cell group of observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib, written by observedsigma predict --at dl=0.4,dw=-0.7 at commit 7afb091 on a build of CI's sample made by CI's commands, and cut out by reports/predict_ci.py. It is the prediction with every arc, which the check judges; its arc misses the check and is left out of the library for use (signoff/pending) */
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
            "0.0003322948289, 0.0004164013542, 0.0005005078795, 0.0006128029861, 0.0007250980928, 0.0009496883061, 0.00124955465, 0.001549420994, 0.002122625814, 0.003653270923, 0.005183916031, 0.009271240075, 0.01335856412, 0.02427305557, 0.03518754703", \
            "0.0004631327773, 0.0005439024001, 0.0006246720229, 0.0007325118532, 0.0008403516834, 0.001056031344, 0.001344000576, 0.001631969808, 0.002204626195, 0.003733806806, 0.005262987417, 0.009346400773, 0.01342981413, 0.02433386277, 0.03523791141", \
            "0.0007647209352, 0.0008377988273, 0.0009108767194, 0.00100844691, 0.0011060171, 0.001301157481, 0.001561703262, 0.001822249044, 0.002393641263, 0.003919446133, 0.005445251003, 0.009519650023, 0.01359404904, 0.02447402646, 0.03535400388", \
            "0.00145989566, 0.001515243755, 0.00157059185, 0.001644490044, 0.001718388237, 0.001866184623, 0.002063518075, 0.002260851527, 0.002829329783, 0.004347353412, 0.005865377041, 0.009918997599, 0.01397261816, 0.02479711029, 0.03562160242", \
            "0.002261113426, 0.002296027193, 0.002330940961, 0.002377556193, 0.002424171426, 0.002517401891, 0.002641880506, 0.002766359121, 0.003331478912, 0.004840534338, 0.006349589763, 0.01037926228, 0.0144089348, 0.02516947782, 0.03593002085", \
            "0.003062331192, 0.003076810631, 0.003091290071, 0.003110622343, 0.003129954614, 0.003168619158, 0.003220242936, 0.003271866714, 0.003833628041, 0.005333715263, 0.006833802486, 0.01083952696, 0.01484525143, 0.02554184536, 0.03623843929", \
            "0.005939309815, 0.005891312556, 0.005843315297, 0.005779231597, 0.005715147897, 0.005586980498, 0.0054158551, 0.005244729703, 0.00578492288, 0.007227416062, 0.008669909244, 0.01252183876, 0.01637376827, 0.02665967937, 0.03694559046", \
            "0.008816288438, 0.008705814481, 0.008595340523, 0.008447840852, 0.008300341181, 0.008005341838, 0.007611467265, 0.007217592692, 0.00773621772, 0.009121116861, 0.010506016, 0.01420415055, 0.0179022851, 0.02777751337, 0.03765274164", \
            "0.01213208923, 0.01194960908, 0.01176712892, 0.01152348994, 0.01127985096, 0.01079257299, 0.01014197357, 0.009491374153, 0.009985141269, 0.01130366162, 0.01262218197, 0.01614306339, 0.01966394481, 0.02906584928, 0.03846775375", \
            "0.01544789002, 0.01519340367, 0.01493891732, 0.01459913903, 0.01425936073, 0.01357980414, 0.01267247988, 0.01176515562, 0.01223406482, 0.01348620637, 0.01473834793, 0.01808197623, 0.02142560452, 0.03035418519, 0.03928276586", \
            "0.02207949161, 0.02168099286, 0.02128249412, 0.02075043721, 0.02021838029, 0.01915426645, 0.01773349249, 0.01631271854, 0.01673191191, 0.01785129589, 0.01897067986, 0.0219598019, 0.02494892394, 0.03293085701, 0.04091279008" \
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
            "0.0004388178839, 0.0005149826344, 0.0005911473849, 0.0006928390046, 0.0007945306243, 0.0009979138637, 0.001269465271, 0.001541016678, 0.002053172423, 0.003420796455, 0.004788420486, 0.008440424831, 0.01209242918, 0.02184447472, 0.03159652026", \
            "0.0008260347213, 0.0009019340356, 0.0009778333499, 0.001079170572, 0.001180507793, 0.001383182236, 0.001653787279, 0.001924392322, 0.002433417317, 0.003792681216, 0.005151945114, 0.008781625164, 0.01241130521, 0.02210373759, 0.03179616996", \
            "0.001718589322, 0.001793876792, 0.001869164262, 0.001969684578, 0.002070204894, 0.002271245526, 0.002539669152, 0.002808092778, 0.003309901231, 0.004649894596, 0.00598988796, 0.009568109368, 0.01314633078, 0.02270135176, 0.03225637274", \
            "0.00377596917, 0.003849846311, 0.003923723452, 0.004022360763, 0.004120998074, 0.004318272695, 0.004581668052, 0.004845063409, 0.005330237401, 0.006625811288, 0.007921385175, 0.01138099202, 0.01484059887, 0.02407888019, 0.03331716152", \
            "0.006147184962, 0.00621943664, 0.006291688319, 0.006388155388, 0.006484622456, 0.006677556594, 0.006935156663, 0.007192756732, 0.007658758814, 0.008903137407, 0.010147516, 0.01347041464, 0.01679331327, 0.02566653898, 0.03453976468", \
            "0.008518400754, 0.00858902697, 0.008659653186, 0.008753950013, 0.008848246839, 0.009036840493, 0.009288645273, 0.009540450054, 0.009987280227, 0.01118046353, 0.01237364683, 0.01555983725, 0.01874602768, 0.02725419776, 0.03576236785", \
            "0.01298700149, 0.01312326296, 0.01325952444, 0.01344145441, 0.01362338437, 0.01398724431, 0.01447305954, 0.01495887478, 0.01536430109, 0.01644692249, 0.01752954389, 0.02042049781, 0.02331145173, 0.03103124383, 0.03875103592", \
            "0.01745560222, 0.01765749896, 0.0178593957, 0.01812895881, 0.01839852191, 0.01893764812, 0.01965747381, 0.0203772995, 0.02074132196, 0.02171338145, 0.02268544095, 0.02528115837, 0.02787687578, 0.03480828989, 0.041739704", \
            "0.02260579337, 0.02288333664, 0.02316087992, 0.02353144274, 0.02390200556, 0.02464313121, 0.02563266069, 0.02662219018, 0.02693849349, 0.02778312722, 0.02862776094, 0.03088320977, 0.0331386586, 0.03916144435, 0.0451842301", \
            "0.02775598452, 0.02810917432, 0.02846236413, 0.02893392667, 0.02940548921, 0.0303486143, 0.03160784758, 0.03286708086, 0.03313566503, 0.03385287298, 0.03457008092, 0.03648526117, 0.03840044142, 0.04351459881, 0.0486287562", \
            "0.03805636682, 0.03856084969, 0.03906533256, 0.03973889454, 0.04041245652, 0.04175958048, 0.04355822135, 0.04535686222, 0.04553000811, 0.0459923645, 0.04645472089, 0.04768936398, 0.04892400706, 0.05222090773, 0.05551780841" \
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
            "0.0002283843455, 0.0003346361044, 0.0004408878633, 0.0005827502522, 0.0007246126411, 0.001008337419, 0.00138715852, 0.00176597962, 0.002523839354, 0.004547573723, 0.006571308092, 0.01197534205, 0.01737937601, 0.03180991341, 0.0462404508", \
            "0.0002609245152, 0.000360594515, 0.0004602645148, 0.0005933392462, 0.0007264139775, 0.0009925634402, 0.00134791849, 0.001703273539, 0.002462203063, 0.004488794123, 0.006515385183, 0.01192704744, 0.0173387097, 0.03178961716, 0.04624052461", \
            "0.0003359312695, 0.0004204299782, 0.0005049286869, 0.0006177474184, 0.00073056615, 0.0009562036131, 0.001257468215, 0.001558732816, 0.002320128261, 0.00435330414, 0.006386480018, 0.0118157259, 0.01724497178, 0.03174283326, 0.04624069474", \
            "0.0005088253252, 0.0005583535025, 0.0006078816797, 0.0006740093901, 0.0007401371005, 0.0008723925213, 0.001048976126, 0.001225559731, 0.001992639239, 0.00404099343, 0.006089347622, 0.01155912457, 0.01702890153, 0.03163499421, 0.04624108689", \
            "0.0007080929109, 0.0007173160972, 0.0007265392834, 0.0007388536511, 0.0007511680189, 0.0007757967543, 0.0008086803282, 0.000841563902, 0.001615194527, 0.003681042356, 0.005746890184, 0.01126338088, 0.01677987157, 0.03151070522, 0.04624153887", \
            "0.0009073604967, 0.0008762786919, 0.0008451968871, 0.0008036979121, 0.0007621989372, 0.0006792009873, 0.00056838453, 0.0004575680727, 0.001237749816, 0.003321091281, 0.005404432746, 0.01096763718, 0.01653084162, 0.03138641623, 0.04624199085", \
            "0.001422329855, 0.001415216334, 0.001408102813, 0.001398605172, 0.00138910753, 0.001370112248, 0.001344750297, 0.001319388346, 0.002084509078, 0.004127632697, 0.006170756316, 0.01162656593, 0.01708237554, 0.03165117085, 0.04621996616", \
            "0.001937299214, 0.001954153976, 0.001971008739, 0.001993512431, 0.002016016123, 0.002061023508, 0.002121116063, 0.002181208619, 0.00293126834, 0.004934174113, 0.006937079887, 0.01228549467, 0.01763390945, 0.03191592546, 0.04619794147", \
            "0.002530816243, 0.002575295144, 0.002619774044, 0.002679160196, 0.002738546347, 0.002857318651, 0.003015899988, 0.003174481325, 0.003907182797, 0.005863736344, 0.007820289891, 0.01304492904, 0.01826956819, 0.03222106279, 0.04617255739", \
            "0.003124333273, 0.003196436311, 0.003268539349, 0.00336480796, 0.003461076571, 0.003653613794, 0.003910683913, 0.004167754032, 0.004883097254, 0.006793298575, 0.008703499895, 0.01380436341, 0.01890522692, 0.03252620011, 0.0461471733", \
            "0.004311367332, 0.004438718646, 0.00456606996, 0.00473610349, 0.00490613702, 0.005246204079, 0.005700251762, 0.006154299445, 0.006834926169, 0.008652423036, 0.0104699199, 0.01532323215, 0.02017654439, 0.03313647476, 0.04609640513" \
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
            "0.0001899476231, 0.0002856447411, 0.0003813418591, 0.0005091121842, 0.0006368825093, 0.0008924231594, 0.00123361363, 0.0015748041, 0.002247957965, 0.004045499846, 0.005843041728, 0.01064306762, 0.01544309351, 0.0282607319, 0.04107837029", \
            "0.0002021541206, 0.0002932281673, 0.000384302214, 0.00050590003, 0.000627497846, 0.0008706934781, 0.001195401238, 0.001520108998, 0.002194195139, 0.003994226502, 0.005794257866, 0.01060093149, 0.01540760512, 0.02824299513, 0.04107838514", \
            "0.0002302907213, 0.0003107083523, 0.0003911259833, 0.0004984958504, 0.0006058657176, 0.000820605452, 0.001107319722, 0.001394033992, 0.002070269076, 0.003876038823, 0.005681808571, 0.01050380556, 0.01532580255, 0.02820211096, 0.04107841937", \
            "0.0002951468939, 0.0003510009912, 0.0004068550886, 0.0004814288723, 0.0005560026559, 0.0007051502232, 0.0009042877327, 0.001103425242, 0.00178461374, 0.003603610729, 0.005422607719, 0.01027992578, 0.01513724384, 0.02810787105, 0.04107849827", \
            "0.0003698963286, 0.0003974399325, 0.0004249835363, 0.0004617584705, 0.0004985334047, 0.0005720832731, 0.0006702849258, 0.0007684865785, 0.001455384092, 0.003289626027, 0.005123867962, 0.01002189503, 0.01491992209, 0.02799925564, 0.0410785892", \
            "0.0004446457634, 0.0004438788737, 0.0004431119841, 0.0004420880688, 0.0004410641535, 0.0004390163229, 0.0004362821189, 0.0004335479149, 0.001126154443, 0.002975641325, 0.004825128206, 0.00976386427, 0.01470260033, 0.02789064023, 0.04107868013", \
            "0.0006298273255, 0.0006463413344, 0.0006628553433, 0.0006849040771, 0.000706952811, 0.0007510502786, 0.0008099279395, 0.0008688056003, 0.001509429395, 0.003220105305, 0.004930781214, 0.009498846495, 0.01406691178, 0.0262651395, 0.03846336723", \
            "0.0008150088876, 0.000848803795, 0.0008825987025, 0.0009277200855, 0.0009728414684, 0.001063084234, 0.00118357376, 0.001304063286, 0.001892704346, 0.003464569284, 0.005036434223, 0.009233828721, 0.01343122322, 0.02463963877, 0.03584805432", \
            "0.001028435976, 0.001082147617, 0.001135859258, 0.001207572534, 0.00127928581, 0.001422712363, 0.001614211339, 0.001805710315, 0.002334439775, 0.003746321068, 0.00515820236, 0.008928388096, 0.01269857383, 0.02276620232, 0.03283383081", \
            "0.001241863064, 0.001315491439, 0.001389119814, 0.001487424983, 0.001585730152, 0.001782340491, 0.002044848917, 0.002307357343, 0.002776175204, 0.004028072851, 0.005279970498, 0.008622947472, 0.01196592445, 0.02089276588, 0.02981960731", \
            "0.00166871724, 0.001782179082, 0.001895640925, 0.00204712988, 0.002198618836, 0.002501596747, 0.002906124074, 0.003310651401, 0.003659646062, 0.004591576418, 0.005523506773, 0.008012066223, 0.01050062567, 0.01714589298, 0.02379116029" \
          );
        }
      }
    }
  }

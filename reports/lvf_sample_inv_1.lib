/* The sky130_fd_sc_hd__inv_1 cell group of observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib, written by observedsigma predict --at dl=0.4,dw=-0.7 at commit 22d0829 on a build of CI's sample made by CI's commands, and cut out by reports/predict_ci.py. It is the prediction with every arc, which the check judges; its arc misses the check's change gate and is left out of the library for use (signoff/pending) */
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
      capacitance : 0.001965325615;
      rise_capacitance : 0.001965325615;
      fall_capacitance : 0.00194723776;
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
            "0.01808912965, 0.02202099325, 0.02581167357, 0.03072548283, 0.03552676638, 0.04492754826, 0.05725424417, 0.06945172389, 0.09366925664, 0.1579399306, 0.2220401019, 0.3930194842, 0.563926355, 1.020218943, 1.476484117", \
            "0.02388371962, 0.02759423504, 0.03125430082, 0.03608046322, 0.04085169858, 0.05027247083, 0.06267875771, 0.07496145816, 0.09931955622, 0.1638044217, 0.2280072492, 0.3991083484, 0.5700618552, 1.026409406, 1.482704557", \
            "0.03662843837, 0.04137170327, 0.04531180163, 0.04996069216, 0.05460851557, 0.06388033539, 0.07620234232, 0.08846820531, 0.1128716112, 0.1775484014, 0.2418925846, 0.4131940187, 0.5842473191, 1.040699239, 1.497026415", \
            "0.05731347665, 0.06493884, 0.07136108543, 0.07875347745, 0.08523087936, 0.09641683774, 0.1090118913, 0.12112048, 0.1453590204, 0.2099489849, 0.2743555666, 0.4458565153, 0.6170387914, 1.073675745, 1.530086434", \
            "0.07573949899, 0.08597817846, 0.09459818394, 0.1044967444, 0.1131417719, 0.1279760941, 0.1445550471, 0.1588389293, 0.1835674164, 0.2479139624, 0.312237289, 0.4837341072, 0.6549775182, 1.111736018, 1.568220877", \
            "0.09151912091, 0.1038964892, 0.114355508, 0.1263780611, 0.1368756618, 0.1548696167, 0.1749093121, 0.1920869883, 0.2212101054, 0.2861880025, 0.350398709, 0.5217969811, 0.6930378706, 1.149861471, 1.606376036", \
            "0.1231281146, 0.1393012822, 0.1531125218, 0.169103177, 0.1831293601, 0.2072148225, 0.2340420421, 0.2569690048, 0.2955978062, 0.3743793836, 0.4389018629, 0.6099729476, 0.7810986437, 1.237887633, 1.694459829", \
            "0.1513807915, 0.1704260823, 0.1868198412, 0.2059338334, 0.2227930097, 0.2518830739, 0.2843861912, 0.3121951021, 0.3590136415, 0.4539482358, 0.5273333236, 0.6985409428, 0.8694860255, 1.32611481, 1.782654105", \
            "0.1817427243, 0.2034592197, 0.2222644757, 0.2443244946, 0.2638862386, 0.2978294224, 0.3359546648, 0.368669243, 0.4238004433, 0.5353951437, 0.6211838446, 0.8008751304, 0.9716298965, 1.427985524, 1.884450332", \
            "0.2106329916, 0.2345966446, 0.2554343664, 0.2799789832, 0.3018335714, 0.3399369526, 0.3829565407, 0.4199909482, 0.482561283, 0.6092598342, 0.7064014863, 0.9034816684, 1.07394443, 1.530016066, 1.986362544", \
            "0.2656742353, 0.2933447407, 0.3175352473, 0.3461783282, 0.3718225409, 0.4168449112, 0.4681110888, 0.5125462423, 0.5880250809, 0.7415377692, 0.8591379139, 1.095944858, 1.279171636, 1.734469486, 2.190501061" \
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
            "0.01069517088, 0.01242294786, 0.01407079596, 0.01619594197, 0.01827035863, 0.02234084521, 0.02769913944, 0.03302008147, 0.04361342708, 0.07180704321, 0.09996381391, 0.1751137325, 0.2502468383, 0.4508656932, 0.6514799223", \
            "0.01444882563, 0.01674162643, 0.01868634977, 0.02087351156, 0.02296977046, 0.0270867473, 0.03249252519, 0.03784599891, 0.04848185399, 0.07672307002, 0.1048984996, 0.1800687164, 0.2552111665, 0.4558389256, 0.6564532424", \
            "0.01882832726, 0.02245618256, 0.02554164438, 0.02911249302, 0.03224985236, 0.03766764409, 0.04376733802, 0.04915689008, 0.0598195644, 0.0881112165, 0.1163125464, 0.1915095912, 0.2666641766, 0.4672987908, 0.6679224728", \
            "0.02252244745, 0.02829766454, 0.03320559735, 0.03888645476, 0.04387944809, 0.05249473427, 0.06216519358, 0.07049993807, 0.08468542532, 0.1146184989, 0.1427963995, 0.2179828697, 0.2931338212, 0.4937703826, 0.6943876018", \
            "0.0227161787, 0.03038326326, 0.03689500159, 0.04442742318, 0.05104242309, 0.0624510532, 0.07524565349, 0.08625407355, 0.1049410951, 0.1434092693, 0.1736124396, 0.2486385112, 0.3237452808, 0.524337204, 0.7249365589", \
            "0.02089555984, 0.03014226444, 0.03799638963, 0.04708058919, 0.05506005374, 0.06881529781, 0.08423017397, 0.09748508343, 0.1199567999, 0.1660706214, 0.2020320387, 0.279433519, 0.3544601526, 0.5549640697, 0.7555243625", \
            "0.01280048745, 0.0250311345, 0.03542788511, 0.0474641414, 0.05804119909, 0.0762836977, 0.09672365328, 0.1142933709, 0.1440449438, 0.2048783047, 0.2520833298, 0.348672108, 0.4256168537, 0.6257726662, 0.826181969", \
            "0.001738221713, 0.01640675385, 0.02889029167, 0.04335674237, 0.05608109974, 0.07804780388, 0.1026832076, 0.1238620872, 0.1597156066, 0.2329448808, 0.289619745, 0.4051568496, 0.4949751111, 0.6968210321, 0.8970687624", \
            "-0.01307692955, 0.003981142809, 0.01852318862, 0.03539584501, 0.05025402849, 0.075931559, 0.1047623971, 0.1295676878, 0.1715753417, 0.2573418994, 0.3236224852, 0.4583720734, 0.5627768461, 0.7790890772, 0.97893543", \
            "-0.02931304159, -0.01017280737, 0.006172890819, 0.0251622255, 0.04190119906, 0.07086267232, 0.1034171989, 0.1314516004, 0.1789600924, 0.2759672566, 0.3509066795, 0.5029706337, 0.6205186972, 0.8607733976, 1.06104652", \
            "-0.06449937294, -0.04181338784, -0.02237610114, 0.0002608643478, 0.02025388287, 0.0549133379, 0.09395947174, 0.1276374614, 0.1847936654, 0.3016666759, 0.3919371852, 0.5748042053, 0.7157376653, 1.002597508, 1.225595855" \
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
            "0.01187527657, 0.01664766166, 0.02141608273, 0.02778095224, 0.03414488444, 0.04686916526, 0.06385294002, 0.08083563009, 0.1148057233, 0.2054964228, 0.2961962012, 0.5383605527, 0.7805198792, 1.427147364, 2.073701166", \
            "0.0119991186, 0.01664743956, 0.0214163769, 0.02778224366, 0.03414390964, 0.04686875084, 0.06385427442, 0.08083436957, 0.1148009759, 0.205493429, 0.2961979178, 0.538370956, 0.780519062, 1.427134542, 2.073738497", \
            "0.01772386661, 0.02070360802, 0.02424373396, 0.02946852458, 0.03506736808, 0.04697842912, 0.06385269989, 0.0808382521, 0.1147999029, 0.2054946316, 0.2961939813, 0.5383514653, 0.7805216669, 1.427138783, 2.073720467", \
            "0.02869855428, 0.03361844792, 0.03785479921, 0.04288133175, 0.04708755691, 0.0558941829, 0.06934346443, 0.08399837818, 0.1154591045, 0.2054910473, 0.2961794152, 0.5383557591, 0.7805403496, 1.427149153, 2.073778665", \
            "0.03910998461, 0.0455175832, 0.0509014664, 0.05713456844, 0.06267502192, 0.07249184585, 0.08374741445, 0.09590245668, 0.1231792572, 0.2062786113, 0.2961743047, 0.538376924, 0.7805286733, 1.427166336, 2.073778872", \
            "0.04796615789, 0.0557988188, 0.06230499148, 0.06974232365, 0.07626092751, 0.08757954331, 0.1006310052, 0.1120885849, 0.1359106873, 0.2119704022, 0.2971085691, 0.5383701841, 0.7805236073, 1.427179717, 2.073815807", \
            "0.06484470197, 0.07553549528, 0.08440976302, 0.09447177356, 0.1031655478, 0.1179539526, 0.1344832831, 0.148839246, 0.1738805078, 0.2376152642, 0.3124644343, 0.5389511014, 0.7805431736, 1.427249777, 2.073825473", \
            "0.07901193843, 0.09195448985, 0.1028426804, 0.1152320518, 0.1259253691, 0.1440147168, 0.1639320285, 0.1809579009, 0.2100612967, 0.2731588239, 0.3394536013, 0.5486840814, 0.7810355723, 1.427189443, 2.073841044", \
            "0.09356699373, 0.1085740793, 0.1213657179, 0.136070682, 0.1488260104, 0.1704164667, 0.1940739642, 0.2140804613, 0.2477997225, 0.3183556285, 0.3789876206, 0.5707046049, 0.7899373392, 1.427240975, 2.073939056", \
            "0.1070072144, 0.123681756, 0.1380550541, 0.1547176131, 0.1692800175, 0.1940425879, 0.2212025025, 0.2440969819, 0.2822935971, 0.3606869638, 0.4239450691, 0.6006656923, 0.8078618938, 1.42716907, 2.073941118", \
            "0.131910801, 0.1511932517, 0.1680653105, 0.1879143967, 0.2054762222, 0.2356908661, 0.2691107884, 0.2973344094, 0.3441018195, 0.4377910173, 0.5110773743, 0.6765311178, 0.8623824424, 1.44001282, 2.073714109" \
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
            "0.004758324866, 0.00670350941, 0.008648508782, 0.01124669694, 0.01384497878, 0.01904028241, 0.02597795269, 0.03291538039, 0.04678522736, 0.08383247879, 0.1208728623, 0.2198078058, 0.3187111263, 0.5828640636, 0.8470273596", \
            "0.007048932831, 0.008473197728, 0.009909741718, 0.01203875224, 0.01431580984, 0.01914524346, 0.02597324673, 0.03291376836, 0.04678838962, 0.08383378923, 0.1208773462, 0.2197968609, 0.3187235135, 0.582854066, 0.8469664283", \
            "0.01172121248, 0.01398796789, 0.01594460633, 0.01826032646, 0.02034751961, 0.02400280363, 0.02927397785, 0.03505845568, 0.04754066678, 0.08382827327, 0.1208748249, 0.2197924546, 0.3187231731, 0.5828438479, 0.8469772669", \
            "0.02042827678, 0.02393878175, 0.02689312764, 0.03031547994, 0.03334339797, 0.03864543301, 0.04475172911, 0.05015081841, 0.0597640038, 0.08910481813, 0.1225245343, 0.2197973527, 0.318723828, 0.5828861087, 0.8470035391", \
            "0.02871211716, 0.03338257253, 0.03727926248, 0.04174541156, 0.04566250467, 0.05244289147, 0.06014158519, 0.06687645223, 0.07859557488, 0.1046529951, 0.1332275856, 0.221702604, 0.3186805035, 0.5828507991, 0.8470716313", \
            "0.03604566626, 0.04169788949, 0.04640096446, 0.05177341278, 0.05645830401, 0.06452427474, 0.07361465927, 0.08151760973, 0.09515933903, 0.1242868763, 0.1495960432, 0.2299121954, 0.3209691105, 0.582857472, 0.84698475", \
            "0.05102335182, 0.05853237759, 0.0647828758, 0.07191016036, 0.07811070078, 0.08872025842, 0.1005734126, 0.1107815354, 0.1282357618, 0.164855108, 0.1943351411, 0.2631378062, 0.3422564993, 0.584672294, 0.8469857302", \
            "0.06445158836, 0.07348818005, 0.08102508198, 0.08962745024, 0.09710613949, 0.1098877599, 0.1241108049, 0.1363183684, 0.157064339, 0.2001546845, 0.2344617882, 0.3075272367, 0.3768591798, 0.5992256632, 0.8486809182", \
            "0.0787650929, 0.08931728473, 0.09814428678, 0.1082321083, 0.1170047203, 0.1319919475, 0.1486466962, 0.1629019506, 0.1870318454, 0.2368133842, 0.2760993025, 0.3589072452, 0.4266148195, 0.6285225373, 0.862681034", \
            "0.09223047286, 0.104121113, 0.1140941375, 0.1255075717, 0.1354440431, 0.1524181436, 0.1712732474, 0.1873873033, 0.2146109968, 0.2704796107, 0.3143224562, 0.4060290273, 0.4798500591, 0.6670320212, 0.8872194117", \
            "0.1175019259, 0.1316769473, 0.1436478487, 0.1573906521, 0.1693774297, 0.1898759241, 0.2126424734, 0.2320868089, 0.2648568408, 0.3316817093, 0.3837224359, 0.491493727, 0.5772493397, 0.7625228711, 0.9578035736" \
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
            "0.0003339300726, 0.0004183182398, 0.0005027064069, 0.0006153775487, 0.0007280486904, 0.0009533909739, 0.00125426146, 0.001555131946, 0.002130187367, 0.003665774186, 0.005201361004, 0.009301881035, 0.01340240106, 0.02435213012, 0.03530185917", \
            "0.0004642067702, 0.0005453151173, 0.0006264234644, 0.0007347155436, 0.0008430076227, 0.001059591781, 0.001348768672, 0.001637945564, 0.002212447836, 0.003746557569, 0.005280667301, 0.009377243027, 0.01347381875, 0.02441301522, 0.03535221169", \
            "0.0007645012163, 0.0008380494107, 0.000911597605, 0.001009795721, 0.001107993837, 0.001304390069, 0.001566612626, 0.001828835183, 0.002402062422, 0.003932767395, 0.005463472369, 0.009550956272, 0.01363844017, 0.02455335851, 0.03546827684", \
            "0.001456693875, 0.001512815566, 0.001568937256, 0.001643868318, 0.00171879938, 0.001868661503, 0.002068753067, 0.002268844631, 0.002839132857, 0.004361989703, 0.005884846548, 0.009951373377, 0.01401790021, 0.0248768563, 0.03573581239", \
            "0.002254474686, 0.002290511607, 0.002326548528, 0.002374663342, 0.002422778157, 0.002519007786, 0.002647490798, 0.002775973809, 0.003342874702, 0.004856686253, 0.006370497804, 0.01041287073, 0.01445524366, 0.02524970095, 0.03604415823", \
            "0.003052255498, 0.003068207649, 0.003084159799, 0.003105458367, 0.003126756934, 0.003169354068, 0.003226228528, 0.003283102987, 0.003846616546, 0.005351382803, 0.00685614906, 0.01087436809, 0.01489258712, 0.0256225456, 0.03635250408", \
            "0.005887235109, 0.005843108062, 0.005798981015, 0.005740064643, 0.00568114827, 0.005563315524, 0.005405988657, 0.00524866179, 0.005790705664, 0.007238140815, 0.008685575966, 0.01255070216, 0.01641582834, 0.02673697888, 0.03705812942", \
            "0.008722214719, 0.008618008475, 0.008513802231, 0.008374670918, 0.008235539605, 0.00795727698, 0.007585748786, 0.007214220592, 0.007734794783, 0.009124898828, 0.01051500287, 0.01422703622, 0.01793906957, 0.02785141217, 0.03776375477", \
            "0.01198961044, 0.01181616119, 0.01164271194, 0.01141113059, 0.01117954925, 0.01071638656, 0.01009798517, 0.009479583769, 0.00997541353, 0.01129944182, 0.01262347011, 0.01615905955, 0.01969464898, 0.02913582865, 0.03857700832", \
            "0.01525700616, 0.0150143139, 0.01477162164, 0.01444759027, 0.01412355889, 0.01347549615, 0.01261022155, 0.01174494695, 0.01221603228, 0.01347398482, 0.01473193736, 0.01809108288, 0.0214502284, 0.03042024514, 0.03939026187", \
            "0.0217917976, 0.02141061933, 0.02102944105, 0.02052050962, 0.02001157818, 0.01899371531, 0.01763469431, 0.0162756733, 0.01669726977, 0.01782307081, 0.01894887184, 0.02195512954, 0.02496138723, 0.0329890781, 0.04101676898" \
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
            "0.0004357340309, 0.000510890609, 0.0005860471871, 0.0006863927421, 0.000786738297, 0.0009874294069, 0.001255386361, 0.001523343314, 0.002029144713, 0.003379800551, 0.004730456388, 0.008337150096, 0.0119438438, 0.02157489513, 0.03120594645", \
            "0.0008202299412, 0.0008951358172, 0.0009700416932, 0.001070052522, 0.001170063352, 0.00137008501, 0.001637148132, 0.001904211253, 0.002406879295, 0.00374916804, 0.005091456785, 0.008675807614, 0.01226015844, 0.02183154698, 0.03140293551", \
            "0.001706512665, 0.00178084066, 0.001855168655, 0.001954407925, 0.002053647194, 0.002252125732, 0.002517128525, 0.002782131318, 0.003277576811, 0.004600578981, 0.00592358115, 0.009456430501, 0.01298927985, 0.0224231426, 0.03185700535", \
            "0.003749435547, 0.003822431499, 0.003895427451, 0.003992888239, 0.004090349027, 0.004285270603, 0.004545524242, 0.004805777881, 0.005284575064, 0.00656312078, 0.007841666496, 0.01125580255, 0.0146699386, 0.02378679802, 0.03290365745", \
            "0.006103989085, 0.006175449802, 0.00624691052, 0.006342321534, 0.006437732548, 0.006628554576, 0.006883334618, 0.00713811466, 0.007597723975, 0.00882503178, 0.01005233958, 0.01332965362, 0.01660696766, 0.02535846758, 0.0341099675", \
            "0.008458542623, 0.008528468106, 0.008598393588, 0.008691754829, 0.008785116069, 0.00897183855, 0.009221144995, 0.00947045144, 0.009910872885, 0.01108694278, 0.01226301267, 0.0154035047, 0.01854399672, 0.02693013713, 0.03531627755", \
            "0.01289361948, 0.01302884158, 0.01316406369, 0.01334460593, 0.01352514818, 0.01388623266, 0.0143683422, 0.01485045174, 0.01524950059, 0.01631509205, 0.01738068351, 0.0202261619, 0.0230716403, 0.03066999788, 0.03826835547", \
            "0.01732869633, 0.01752921506, 0.01772973379, 0.01799745704, 0.01826518028, 0.01880062677, 0.01951553941, 0.02023045205, 0.02058812829, 0.02154324131, 0.02249835434, 0.02504881911, 0.02759928388, 0.03440985864, 0.04122043339", \
            "0.02244025025, 0.02271602522, 0.02299180018, 0.02336000205, 0.02372820391, 0.02446460764, 0.02544783256, 0.02643105748, 0.0267410506, 0.02756883405, 0.02839661749, 0.03060707055, 0.03281752362, 0.03872015595, 0.04462278829", \
            "0.02755180416, 0.02790283537, 0.02825386658, 0.02872254706, 0.02919122755, 0.03012858851, 0.03138012571, 0.03263166291, 0.03289397291, 0.03359442678, 0.03429488064, 0.036165322, 0.03803576335, 0.04303045327, 0.04802514319", \
            "0.037774912, 0.03827645568, 0.03877799937, 0.03944763709, 0.04011727481, 0.04145655025, 0.04324471201, 0.04503287377, 0.04519981754, 0.04564561224, 0.04609140694, 0.04728182488, 0.04847224282, 0.0516510479, 0.05482985299" \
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
            "0.0002292047595, 0.0003354687076, 0.0004417326556, 0.0005836113189, 0.0007254899822, 0.001009247309, 0.001388111868, 0.001766976427, 0.002525913801, 0.004552525823, 0.006579137845, 0.01199085608, 0.01740257432, 0.03185363124, 0.04630468817", \
            "0.0002603911631, 0.0003600578014, 0.0004597244398, 0.0005927946831, 0.0007258649264, 0.000992005413, 0.001347348478, 0.001702691542, 0.002462722707, 0.004492255509, 0.006521788311, 0.01194130599, 0.01736082366, 0.03183270764, 0.04630459162", \
            "0.0003322774172, 0.0004167369195, 0.0005011964217, 0.0006139628068, 0.0007267291918, 0.0009522619619, 0.00125338678, 0.001554511599, 0.002317064007, 0.004353329356, 0.006389594705, 0.01182709049, 0.01726458627, 0.03178447767, 0.04630436908", \
            "0.0004979785749, 0.0005473849215, 0.0005967912682, 0.000662756316, 0.0007287213639, 0.0008606514596, 0.0010368007, 0.00121294994, 0.001981313931, 0.004033098114, 0.006084882297, 0.01156381845, 0.01704275461, 0.03167330535, 0.0463038561", \
            "0.0006889560467, 0.0006979621744, 0.0007069683022, 0.0007189928636, 0.0007310174249, 0.0007550665477, 0.0007871762395, 0.0008192859312, 0.001594348012, 0.003664018296, 0.005733688581, 0.01126038649, 0.01678708439, 0.03154517463, 0.04630326487", \
            "0.0008799335185, 0.0008485394273, 0.0008171453362, 0.0007752294111, 0.000733313486, 0.0006494816359, 0.000537551779, 0.0004256219222, 0.001207382094, 0.003294938479, 0.005382494865, 0.01095695452, 0.01653141418, 0.03141704391, 0.04630267364", \
            "0.001408738964, 0.001399523282, 0.001390307601, 0.001378003252, 0.001365698904, 0.001341090208, 0.00130823339, 0.001275376572, 0.002042586488, 0.004091288914, 0.006139991339, 0.01161069819, 0.01708140504, 0.03168998086, 0.04629855668", \
            "0.00193754441, 0.001950507137, 0.001963469865, 0.001980777094, 0.001998084323, 0.00203269878, 0.002078915001, 0.002125131222, 0.002877790883, 0.004887639348, 0.006897487814, 0.01226444186, 0.01763139591, 0.03196291781, 0.04629443972", \
            "0.002547007928, 0.002585531912, 0.002624055896, 0.002675491321, 0.002726926746, 0.002829797595, 0.002967147773, 0.00310449795, 0.003840388022, 0.005805456179, 0.007770524336, 0.01301790028, 0.01826527623, 0.03227748552, 0.04628969481", \
            "0.003156471447, 0.003220556687, 0.003284641927, 0.003370205548, 0.003455769169, 0.00362689641, 0.003855380544, 0.004083864678, 0.004802985162, 0.00672327301, 0.008643560858, 0.01377135871, 0.01889915655, 0.03259205322, 0.04628494989", \
            "0.004375398484, 0.004490606237, 0.004605813989, 0.004759634002, 0.004913454014, 0.00522109404, 0.005631846087, 0.006042598134, 0.00672817944, 0.008558906671, 0.0103896339, 0.01527827555, 0.0201669172, 0.03322118863, 0.04627546007" \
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
            "0.0002013919137, 0.0002948680603, 0.000388344207, 0.0005131491948, 0.0006379541826, 0.0008875641582, 0.001220836164, 0.001554108169, 0.002219526938, 0.003996413572, 0.005773300205, 0.01051816982, 0.01526303943, 0.02793339252, 0.04060374561", \
            "0.0002136238062, 0.0003025571476, 0.0003914904891, 0.0005102301354, 0.0006289697816, 0.0008664490742, 0.001183524543, 0.001500600012, 0.002166936341, 0.003946273163, 0.005725609985, 0.0104770224, 0.01522843482, 0.02791625934, 0.04060408386", \
            "0.0002418189437, 0.0003202808868, 0.00039874283, 0.0005035015541, 0.0006082602782, 0.0008177777265, 0.001097519351, 0.001377260976, 0.002045712329, 0.003830696959, 0.00561568159, 0.01038217551, 0.01514866942, 0.02787676647, 0.04060486353", \
            "0.0003068100463, 0.0003611349297, 0.0004154598131, 0.0004879918616, 0.0005605239101, 0.0007055880072, 0.0008992733855, 0.001092958764, 0.001766285345, 0.003564288437, 0.005362291528, 0.010163549, 0.01496480647, 0.02778573359, 0.0406066607", \
            "0.0003817149935, 0.0004082209122, 0.0004347268308, 0.0004701162962, 0.0005055057616, 0.0005762846924, 0.0006707866696, 0.0007652886468, 0.001444234132, 0.00325724154, 0.005070248949, 0.009911572867, 0.01475289678, 0.02768081441, 0.04060873203", \
            "0.0004566199407, 0.0004553068946, 0.0004539938486, 0.0004522407309, 0.0004504876132, 0.0004469813777, 0.0004422999537, 0.0004376185297, 0.001122182918, 0.002950194644, 0.00477820637, 0.009659596733, 0.0145409871, 0.02757589522, 0.04061080335", \
            "0.0006709663102, 0.0006854151136, 0.000699863917, 0.0007191552848, 0.0007384466527, 0.0007770293884, 0.000828543939, 0.0008800584895, 0.001512276923, 0.003200507758, 0.004888738594, 0.009396868171, 0.01390499775, 0.02594317755, 0.03798135735", \
            "0.0008853126797, 0.0009155233325, 0.0009457339853, 0.0009860698388, 0.001026405692, 0.001107077399, 0.001214787924, 0.001322498449, 0.001902370927, 0.003450820872, 0.004999270817, 0.009134139609, 0.0132690084, 0.02431045988, 0.03535191135", \
            "0.001132353049, 0.001180729688, 0.001229106326, 0.001293696556, 0.001358286786, 0.001487467245, 0.001659945251, 0.001832423256, 0.002351965512, 0.003739313952, 0.005126662391, 0.008831337369, 0.01253601235, 0.0224287057, 0.03232139905", \
            "0.001379393418, 0.001445936043, 0.001512478667, 0.001601323273, 0.001690167879, 0.001867857091, 0.002105102577, 0.002342348063, 0.002801560097, 0.004027807031, 0.005254053965, 0.008528535129, 0.01180301629, 0.02054695152, 0.02929088674", \
            "0.001873474157, 0.001976348753, 0.002079223349, 0.002216576708, 0.002353930066, 0.002628636783, 0.00299541723, 0.003362197677, 0.003700749267, 0.004604793189, 0.005508837112, 0.007922930648, 0.01033702418, 0.01678344316, 0.02322986213" \
          );
        }
      }
    }
  }

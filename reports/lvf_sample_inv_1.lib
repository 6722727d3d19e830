/* The sky130_fd_sc_hd__inv_1 cell group of observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib, written by observedsigma predict --at dl=0.4,dw=-0.7 at commit 0b5ce2b on a build of CI's sample made by CI's commands, and cut out by reports/predict_ci.py. It is the prediction with every arc, which the check judges; its arc misses the check and is left out of the library for use (signoff/pending) */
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
            "0.0003322881851, 0.000416410614, 0.0005005330429, 0.0006128493834, 0.0007251657238, 0.0009497984046, 0.00124972145, 0.001549644495, 0.002122951022, 0.003653867721, 0.00518478442, 0.0092728337, 0.01336088298, 0.02427731105, 0.03519373912", \
            "0.0004631176913, 0.0005439098834, 0.0006247020756, 0.0007325720394, 0.0008404420032, 0.001056181931, 0.00134423163, 0.001632281329, 0.002205038084, 0.003734486712, 0.00526393534, 0.009348064389, 0.01343219344, 0.02433815321, 0.03524411299", \
            "0.0007646863895, 0.0008378022158, 0.0009109180421, 0.00100853888, 0.001106159719, 0.001301401396, 0.001562082424, 0.001822763453, 0.002394252956, 0.003920317606, 0.005446382256, 0.009521474974, 0.01359656769, 0.02447839751, 0.03536022732", \
            "0.001459816259, 0.001515237705, 0.001570659151, 0.001644655279, 0.001718651406, 0.001866643662, 0.002064238633, 0.002261833604, 0.002830402033, 0.004348666455, 0.005866930878, 0.009921194433, 0.01397545799, 0.02480166713, 0.03562787627", \
            "0.002260982327, 0.002296010264, 0.002331038202, 0.002377805869, 0.002424573535, 0.002518108869, 0.002642994536, 0.002767880204, 0.003333081973, 0.004842356309, 0.006351630645, 0.01038188772, 0.0144121448, 0.0251742488, 0.0359363528", \
            "0.003062148395, 0.003076782824, 0.003091417252, 0.003110956458, 0.003130495664, 0.003169574077, 0.00322175044, 0.003273926803, 0.003835761914, 0.005336046163, 0.006836330413, 0.01084258101, 0.01484883162, 0.02554683048, 0.03624482933", \
            "0.005939088026, 0.005891263128, 0.005843438231, 0.005779584661, 0.005715731091, 0.00558802395, 0.005417513077, 0.005247002204, 0.005787287336, 0.007230026066, 0.008672764797, 0.01252535, 0.01637793521, 0.02666559723, 0.03695325925", \
            "0.008816027656, 0.008705743433, 0.00859545921, 0.008448212863, 0.008300966517, 0.008006473823, 0.007613275714, 0.007220077604, 0.007738812758, 0.009124005969, 0.01050919918, 0.014208119, 0.01790703881, 0.02778436399, 0.03766168917", \
            "0.01213178351, 0.01194951311, 0.01176724271, 0.01152388379, 0.01128052486, 0.01079380701, 0.01014395544, 0.009494103876, 0.009988002059, 0.0113068724, 0.01262574274, 0.01614755876, 0.01966937478, 0.02907377493, 0.03847817507", \
            "0.01544753936, 0.01519328279, 0.01493902622, 0.01459955472, 0.01426008321, 0.0135811402, 0.01267463518, 0.01176813015, 0.01223719136, 0.01348973883, 0.01474228631, 0.01808699853, 0.02143171075, 0.03036318586, 0.03929466097", \
            "0.02207905106, 0.02168082215, 0.02128259323, 0.02075089657, 0.02021919991, 0.01915580659, 0.01773599464, 0.01631618269, 0.01673556996, 0.0178554717, 0.01897537343, 0.02196587806, 0.02495638269, 0.03294200773, 0.04092763278" \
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
            "0.0004389664439, 0.0005151361811, 0.0005913059183, 0.000693004196, 0.0007947024737, 0.000998099029, 0.001269668215, 0.001541237401, 0.002053381617, 0.00342097486, 0.004788568103, 0.008440490233, 0.01209241236, 0.02184423836, 0.03159606436", \
            "0.0008261757642, 0.0009020799078, 0.0009779840514, 0.001079327721, 0.00118067139, 0.001383358729, 0.00165398099, 0.001924603251, 0.002433614716, 0.003792842485, 0.005152070254, 0.008781653827, 0.0124112374, 0.02210341215, 0.0317955869", \
            "0.001718713037, 0.001794004974, 0.001869296911, 0.00196982319, 0.00207034947, 0.002271402029, 0.002539841579, 0.002808281129, 0.003310071442, 0.004650016366, 0.00598996129, 0.009568053348, 0.01314614541, 0.02270082097, 0.03225549654", \
            "0.003776052945, 0.003849933716, 0.003923814488, 0.004022456645, 0.004121098803, 0.004318383118, 0.004581791418, 0.004845199718, 0.005330344942, 0.006625842012, 0.007921339081, 0.0113807408, 0.01484014252, 0.02407787609, 0.03331560965", \
            "0.006147222704, 0.006219477049, 0.006291731394, 0.006388202022, 0.006484672651, 0.006677613908, 0.006935223483, 0.007192833059, 0.007658794126, 0.008903063196, 0.01014733227, 0.01346993844, 0.01679254461, 0.02566498935, 0.03453743408", \
            "0.008518392463, 0.008589020381, 0.0086596483, 0.0087539474, 0.008848246499, 0.009036844699, 0.009288655549, 0.009540466399, 0.00998724331, 0.01118028438, 0.01237332545, 0.01555913608, 0.0187449467, 0.0272521026, 0.03575925851", \
            "0.01298756223, 0.01312378392, 0.01326000562, 0.01344188246, 0.0136237593, 0.01398751299, 0.01447318638, 0.01495885976, 0.01536422704, 0.0164466908, 0.01752915455, 0.02041968751, 0.02331022047, 0.03102888846, 0.03874755645", \
            "0.017456732, 0.01765854747, 0.01786036293, 0.01812981752, 0.01839927211, 0.01893818129, 0.01965771721, 0.02037725312, 0.02074121077, 0.02171309721, 0.02268498365, 0.02528023894, 0.02787549423, 0.03480567431, 0.04173585439", \
            "0.02260757898, 0.02288499316, 0.02316240734, 0.02353279781, 0.02390318827, 0.0246439692, 0.02563303843, 0.02662210766, 0.02693833951, 0.02778278241, 0.02862722531, 0.03088216457, 0.03313710384, 0.03915852887, 0.04517995391", \
            "0.02775842596, 0.02811143886, 0.02846445175, 0.02893577809, 0.02940710443, 0.03034975711, 0.03160835965, 0.03286696219, 0.03313546825, 0.03385246761, 0.03456946696, 0.0364840902, 0.03839871344, 0.04351138344, 0.04862405343", \
            "0.03806011993, 0.03856433025, 0.03906854058, 0.03974173867, 0.04041493676, 0.04176133294, 0.0435590021, 0.04535667126, 0.04552972574, 0.045991838, 0.04645395027, 0.04768794146, 0.04892193265, 0.05221709256, 0.05551225247" \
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
            "0.0002284049245, 0.0003348081523, 0.00044121138, 0.000583276003, 0.000725340626, 0.001009469872, 0.001388831007, 0.001768192142, 0.002527021904, 0.004553346567, 0.00657967123, 0.01199062212, 0.01740157301, 0.03185058088, 0.04629958875", \
            "0.0002610763493, 0.0003609024563, 0.0004607285633, 0.0005940117216, 0.00072729488, 0.0009938611967, 0.001349772817, 0.001705684438, 0.00246558208, 0.004494758333, 0.006523934586, 0.01194250016, 0.01736106573, 0.03183040728, 0.04629974883", \
            "0.0003363856533, 0.0004210511607, 0.0005057166682, 0.0006187581017, 0.0007317995352, 0.0009578824023, 0.001259741694, 0.001561600986, 0.002323960146, 0.004359709459, 0.006395458772, 0.01183157657, 0.01726769437, 0.0317839061, 0.04630011783", \
            "0.0005099770999, 0.0005596967207, 0.0006094163414, 0.0006757996583, 0.0007421829751, 0.0008749496087, 0.00105221577, 0.001229481932, 0.001997515004, 0.004048415527, 0.006099316051, 0.01157589254, 0.01705246904, 0.03167671872, 0.04630096839", \
            "0.0007100484578, 0.0007194914915, 0.0007289345253, 0.0007415424232, 0.0007541503211, 0.0007793661169, 0.0008130335166, 0.0008467009164, 0.001621273409, 0.003689636332, 0.005757999254, 0.01128120608, 0.0168044129, 0.0315531808, 0.0463019487", \
            "0.0009101198156, 0.0008792862624, 0.0008484527092, 0.0008072851881, 0.0007661176671, 0.000683782625, 0.000573851263, 0.000463919901, 0.001245031814, 0.003330857136, 0.005416682458, 0.01098651961, 0.01655635676, 0.03142964288, 0.04630292901", \
            "0.001426055302, 0.001419270099, 0.001412484896, 0.00140342561, 0.001394366323, 0.001376247751, 0.001352056358, 0.001327864965, 0.002093918963, 0.004139534709, 0.006185150454, 0.01164761486, 0.01711007926, 0.03169664505, 0.04628321084", \
            "0.001941990788, 0.001959253935, 0.001976517083, 0.001999566031, 0.00202261498, 0.002068712877, 0.002130261453, 0.002191810029, 0.002942806113, 0.004948212282, 0.006953618451, 0.01230871011, 0.01766380177, 0.03196364722, 0.04626349268", \
            "0.002536621308, 0.002581600872, 0.002626580436, 0.002686635051, 0.002746689665, 0.002866798894, 0.003027165256, 0.003187531618, 0.003921173022, 0.005880236495, 0.007839299968, 0.01307064144, 0.01830198291, 0.03227137492, 0.04624076692", \
            "0.003131251827, 0.003203947808, 0.003276643789, 0.00337370407, 0.003470764351, 0.003664884912, 0.00392406906, 0.004183253207, 0.00489953993, 0.006812260708, 0.008724981485, 0.01383257277, 0.01894016406, 0.03257910261, 0.04621804116", \
            "0.004320512867, 0.004448641681, 0.004576770496, 0.004747842109, 0.004918913722, 0.005261056948, 0.005717876667, 0.006174696386, 0.006856273748, 0.008676309133, 0.01049634452, 0.01535643544, 0.02021652636, 0.033194558, 0.04617258965" \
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
            "0.0001903603865, 0.0002862429588, 0.000382125531, 0.000510143466, 0.0006381614009, 0.0008941972707, 0.001236048944, 0.001577900617, 0.002252521832, 0.004053982018, 0.005855442204, 0.01066593125, 0.0154764203, 0.02832199874, 0.04116757719", \
            "0.0002025059584, 0.0002937810289, 0.0003850560994, 0.000506922313, 0.0006287885267, 0.0008725209539, 0.001197945427, 0.0015233699, 0.002198917852, 0.00400285273, 0.005806787607, 0.01062388489, 0.01544098218, 0.02830420678, 0.04116743138", \
            "0.0002305021223, 0.0003111566658, 0.0003918112093, 0.0004994973909, 0.0006071835726, 0.0008225559359, 0.001110114874, 0.001397673811, 0.002075357939, 0.003884997108, 0.005694636276, 0.01052696589, 0.0153592955, 0.02826319539, 0.04116709528", \
            "0.0002950345817, 0.0003512083166, 0.0004073820515, 0.0004823826003, 0.000557383149, 0.0007073842465, 0.0009076613647, 0.001107938483, 0.001790546595, 0.00361333442, 0.005436122245, 0.01030356308, 0.01517100391, 0.02816866224, 0.04116632057", \
            "0.0003694109236, 0.000397369509, 0.0004253280944, 0.0004626570926, 0.0004999860908, 0.0005746440872, 0.0006743252803, 0.0007740064735, 0.001462289682, 0.00330023188, 0.005138174078, 0.01004608205, 0.01495399003, 0.02805970886, 0.04116542768", \
            "0.0004437872655, 0.0004435307014, 0.0004432741374, 0.000442931585, 0.0004425890326, 0.0004419039279, 0.000440989196, 0.000440074464, 0.00113403277, 0.002987129341, 0.004840225911, 0.009788601029, 0.01473697615, 0.02795075547, 0.04116453479", \
            "0.000629507354, 0.0006464140913, 0.0006633208286, 0.000685893915, 0.0007084670015, 0.0007536131744, 0.000813891036, 0.0008741688977, 0.001516081074, 0.003230197388, 0.004944313701, 0.009521565988, 0.01409881827, 0.02632157831, 0.03854433834", \
            "0.0008152274425, 0.0008492974812, 0.0008833675198, 0.000928856245, 0.0009743449703, 0.001065322421, 0.001186792876, 0.001308263331, 0.001898129379, 0.003473265435, 0.005048401491, 0.009254530946, 0.0134606604, 0.02469240114, 0.03592414189", \
            "0.001029275198, 0.001083126436, 0.001136977674, 0.001208877334, 0.001280776993, 0.001424576312, 0.001616572996, 0.001808569679, 0.002338451062, 0.003753408366, 0.00516836567, 0.008946765364, 0.01272516506, 0.0228147275, 0.03290428995", \
            "0.001243322953, 0.001316955391, 0.001390587829, 0.001488898422, 0.001587209016, 0.001783830204, 0.002046353115, 0.002308876026, 0.002778772745, 0.004033551297, 0.005288329848, 0.008638999782, 0.01198966972, 0.02093705386, 0.02988443801", \
            "0.001671418464, 0.001784613301, 0.001897808138, 0.0020489406, 0.002200073062, 0.002502337987, 0.002905913354, 0.003309488721, 0.003659416112, 0.004593837158, 0.005528258205, 0.008023468617, 0.01051867903, 0.01718170658, 0.02384473413" \
          );
        }
      }
    }
  }

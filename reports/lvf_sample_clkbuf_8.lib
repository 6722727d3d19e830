/* The sky130_fd_sc_hd__clkbuf_8 cell group of observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib, written by observedsigma predict --at dl=0.4,dw=-0.7 --out build/lvf/ at commit 0718363 in the mission run, and cut out by reports/mission.py. It is the mission run's prediction with every arc, which the check judges */
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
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
      capacitance : 0.003089759626;
      rise_capacitance : 0.003089759626;
      fall_capacitance : 0.002822402451;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.909128;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_10x7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128" \
          );
          values ( \
            "0.06760725102, 0.07055325468, 0.07862227573, 0.09895541605, 0.1555692686, 0.343330063, 0.9964038499", \
            "0.0722724227, 0.07521776125, 0.08328714172, 0.1036153908, 0.1602359259, 0.3480052912, 1.001068689", \
            "0.08332819258, 0.08627203682, 0.09433998269, 0.1146236339, 0.1712045486, 0.3590232896, 1.012123167", \
            "0.1092909886, 0.112251191, 0.1203000799, 0.1404940827, 0.1970113626, 0.3849802344, 1.038206002", \
            "0.1332162995, 0.1366081325, 0.1454868002, 0.1665549865, 0.2233043007, 0.4112883068, 1.064585554", \
            "0.1513323792, 0.1551297062, 0.1649047028, 0.1870637674, 0.2444937378, 0.4324256616, 1.085746735", \
            "0.1815060015, 0.1860564424, 0.1976957945, 0.2225147074, 0.2813914373, 0.4694563072, 1.122736592", \
            "0.2025539085, 0.20767484, 0.2208424034, 0.248315463, 0.3088873339, 0.497022848, 1.150198964", \
            "0.233150249, 0.2392234058, 0.2550705409, 0.2879514069, 0.3531433511, 0.5413096955, 1.194348339", \
            "0.2498846703, 0.2566002921, 0.27443454, 0.3117602588, 0.3820533587, 0.5706948634, 1.223603789" \
          );
        }
        cell_fall (delay_10x7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128" \
          );
          values ( \
            "0.08764112594, 0.09058493373, 0.09851179677, 0.117122582, 0.1620190648, 0.2960337243, 0.7571270755", \
            "0.09349982719, 0.09644146216, 0.1043647441, 0.12297621, 0.1678815569, 0.3018999651, 0.7629966929", \
            "0.1073685063, 0.1103062683, 0.1182208794, 0.1368021265, 0.181698066, 0.3157397391, 0.7768404798", \
            "0.1401322679, 0.1430677484, 0.150960847, 0.1694528038, 0.2143198564, 0.3484427988, 0.8096010419", \
            "0.1779684441, 0.1809209824, 0.1888191788, 0.2072823088, 0.2521626704, 0.3863905542, 0.8476183292", \
            "0.2124253197, 0.2156646762, 0.2241976833, 0.2433447533, 0.2885367142, 0.4228244177, 0.8840916637", \
            "0.2789824916, 0.2828058969, 0.2928486545, 0.3145482451, 0.3619718301, 0.4968460183, 0.9580070785", \
            "0.3350397829, 0.3393186233, 0.3506047672, 0.3747455134, 0.4244384396, 0.5603838312, 1.021366083", \
            "0.4428443816, 0.447887957, 0.4613465034, 0.4902437718, 0.5456148921, 0.6833968332, 1.144565408", \
            "0.5337066107, 0.539292972, 0.5543466505, 0.586992102, 0.6479982625, 0.7881357446, 1.249359952" \
          );
        }
        rise_transition (delay_10x7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128" \
          );
          values ( \
            "0.01404217292, 0.01603285456, 0.02231533621, 0.04253602587, 0.1152453453, 0.3791280107, 1.304213408", \
            "0.01404159068, 0.0160323652, 0.02231517593, 0.04253673379, 0.1152412048, 0.3791339285, 1.30426459", \
            "0.01404200054, 0.01603356023, 0.02231828895, 0.04255593143, 0.1152501609, 0.379111483, 1.304265606", \
            "0.01461704269, 0.01654177107, 0.02269791258, 0.04277657799, 0.1152975818, 0.3791178673, 1.304200071", \
            "0.01770193349, 0.01958813428, 0.02540425574, 0.04448792417, 0.1156671614, 0.379123372, 1.304308298", \
            "0.02042682962, 0.02241372513, 0.02820189161, 0.04664722405, 0.116564664, 0.3791699493, 1.304251638", \
            "0.02567316587, 0.02797431318, 0.0341799811, 0.0516580207, 0.1187645439, 0.379490039, 1.30423786", \
            "0.03000955867, 0.03260137768, 0.03941134568, 0.05667693418, 0.1210719106, 0.3800172828, 1.304171994", \
            "0.03815358799, 0.0412564002, 0.0494092208, 0.06762131918, 0.127117855, 0.3811152739, 1.304426756", \
            "0.04488119036, 0.04832225471, 0.05760297967, 0.07742797758, 0.1338652751, 0.3822249049, 1.304671668" \
          );
        }
        fall_transition (delay_10x7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128" \
          );
          values ( \
            "0.01491904314, 0.01673384408, 0.02170539074, 0.0356763784, 0.08167783618, 0.2509020849, 0.8571191139", \
            "0.01491886106, 0.01673348414, 0.02170549192, 0.03567666406, 0.08167589352, 0.2508992073, 0.8571838169", \
            "0.01491859944, 0.01673375052, 0.02170669994, 0.03568974221, 0.0816879926, 0.2509035857, 0.8571566346", \
            "0.01492073988, 0.01673876596, 0.02172864491, 0.03575850839, 0.08172369063, 0.2509058613, 0.8571480159", \
            "0.01546096371, 0.01724454652, 0.02215361188, 0.03605619726, 0.08184464954, 0.2509073799, 0.8571610388", \
            "0.01780285742, 0.01963832034, 0.02444371014, 0.03761276698, 0.08240160643, 0.2509630429, 0.8571732487", \
            "0.02269529261, 0.02482169517, 0.03021518925, 0.04312230928, 0.08592770861, 0.2515996238, 0.8571454407", \
            "0.02693912676, 0.02930049069, 0.03529921502, 0.04852309395, 0.08956548191, 0.2529257607, 0.85716759", \
            "0.03524337043, 0.03797039584, 0.04510856511, 0.05994940869, 0.09836375169, 0.2559886377, 0.8578518379", \
            "0.04226461008, 0.04521842322, 0.05319306719, 0.06976497719, 0.1073660892, 0.2590559547, 0.8587015122" \
          );
        }
        ocv_sigma_cell_rise (delay_10x7) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128" \
          );
          values ( \
            "0.002908304823, 0.002980927503, 0.003142815901, 0.003409744896, 0.00367878934, 0.004342680575, 0.008832288449", \
            "0.00311229579, 0.003184274247, 0.003347970754, 0.003613952622, 0.003883924691, 0.004512612533, 0.008934591351", \
            "0.003580563598, 0.003652925637, 0.003817959357, 0.004096075676, 0.004360544917, 0.004943462463, 0.009161265296", \
            "0.005001984374, 0.005041978084, 0.005173269987, 0.005423119422, 0.005658852336, 0.006150764545, 0.009893160865", \
            "0.007977491476, 0.007994790205, 0.008047772705, 0.008173160993, 0.008307134892, 0.008692864482, 0.01175178484", \
            "0.01088153904, 0.01090039189, 0.01095389023, 0.01108704077, 0.01123745174, 0.01154750918, 0.01412166398", \
            "0.0173519899, 0.01737734938, 0.01744787017, 0.01760631499, 0.01781281785, 0.01807324887, 0.02006840528", \
            "0.02360142903, 0.0236312898, 0.02372009534, 0.0239204551, 0.02417414766, 0.02447452239, 0.02614574905", \
            "0.03729796932, 0.03734420171, 0.03748628197, 0.03782054245, 0.03819947051, 0.03850235512, 0.03979960962", \
            "0.05020947584, 0.05026631022, 0.05045871801, 0.05094368771, 0.05148542396, 0.05175931975, 0.05268970279" \
          );
        }
        ocv_sigma_cell_fall (delay_10x7) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128" \
          );
          values ( \
            "0.001626005619, 0.00165613038, 0.001742694706, 0.001995568739, 0.002837820673, 0.006259649231, 0.01945017467", \
            "0.001648490848, 0.001678506231, 0.001764739716, 0.002014937031, 0.002851653268, 0.006263373547, 0.01945575089", \
            "0.001700202642, 0.001730672062, 0.00181651601, 0.002063919715, 0.002887162095, 0.006272720079, 0.01946472357", \
            "0.001829207533, 0.00186066036, 0.001946700562, 0.00218456964, 0.002972420928, 0.006299216608, 0.01945908367", \
            "0.002084210432, 0.00210551191, 0.00217387345, 0.002389063888, 0.003131725172, 0.006382196692, 0.01953040374", \
            "0.002676849042, 0.002685783288, 0.002703950281, 0.002812363119, 0.003449310705, 0.006567003445, 0.01963386926", \
            "0.004055034181, 0.004066274173, 0.004076248226, 0.004120446838, 0.004584056495, 0.00728414675, 0.01993472922", \
            "0.005438973121, 0.005453016248, 0.00546774637, 0.005471780522, 0.00581194623, 0.008191125576, 0.02030920767", \
            "0.008726310824, 0.008745653154, 0.008768221091, 0.008726465386, 0.008870126348, 0.01064434096, 0.02139011865", \
            "0.01228848351, 0.01230735947, 0.0123182262, 0.01221814292, 0.01220413831, 0.01350903196, 0.02293119002" \
          );
        }
        ocv_sigma_rise_transition (delay_10x7) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128" \
          );
          values ( \
            "0.0004720973993, 0.0004882672747, 0.0005167268446, 0.0005482959416, 0.0008957664147, 0.002952853582, 0.01013116058", \
            "0.000475748628, 0.0004926895943, 0.0005188425556, 0.0005498144567, 0.000891757212, 0.002953498681, 0.01015251045", \
            "0.0004888808466, 0.000504589154, 0.0005248475461, 0.0005488986476, 0.0008943456523, 0.002950401463, 0.01016120241", \
            "0.0001330443326, 0.0001966301871, 0.0003556284306, 0.0004866087333, 0.0009078979499, 0.002983451049, 0.01013492752", \
            "0.0001171477162, 0.0001330856465, 0.0001736929545, 0.0002831721149, 0.0008791900721, 0.003001331302, 0.01008675456", \
            "0.0001405138333, 0.0001550313079, 0.0001890037337, 0.0003070397213, 0.0008733781441, 0.003037282668, 0.01020634295", \
            "0.0002117802645, 0.0002223380034, 0.0002517382343, 0.0003324452466, 0.0008810882555, 0.003081922177, 0.01020801583", \
            "0.0003365870894, 0.0003226821404, 0.0003407728728, 0.0004014328624, 0.0008775651566, 0.003119947816, 0.01018408289", \
            "0.0006223035935, 0.0006285330972, 0.0006289604287, 0.0006955709125, 0.000925556835, 0.003202576008, 0.01019896216", \
            "0.0009270004695, 0.0009571553002, 0.000981142712, 0.001059421298, 0.001101695846, 0.003295223568, 0.01020290046" \
          );
        }
        ocv_sigma_fall_transition (delay_10x7) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128" \
          );
          values ( \
            "0.0001903592855, 0.0002034867147, 0.0002488212823, 0.0005566178522, 0.00192313252, 0.006982186415, 0.02449609241", \
            "0.0001947449645, 0.0002079571561, 0.0002525544926, 0.0005593572211, 0.001917233187, 0.006966328504, 0.02438482266", \
            "0.0002041541943, 0.0002167704612, 0.0002614123787, 0.0005607948898, 0.001923633215, 0.00696123231, 0.02446516505", \
            "0.0002254479922, 0.0002381208954, 0.0002792071319, 0.0005534591878, 0.001929640999, 0.006999981646, 0.02447659918", \
            "9.995835146e-05, 0.0001310463167, 0.000205870656, 0.0005312214481, 0.001919417306, 0.007007927095, 0.02474948423", \
            "0.0001164604585, 0.0001383992441, 0.0001079951996, 0.0003651817941, 0.001874491106, 0.007083454551, 0.02436849962", \
            "0.0001503013096, 0.0001841867742, 0.0002399842312, 0.0001505573647, 0.001730806361, 0.007004932216, 0.02473657005", \
            "0.0001972593934, 0.0002186585443, 0.0003184523617, 0.0001530998826, 0.001571967876, 0.006969522815, 0.02450067776", \
            "0.0003946704295, 0.0003981931032, 0.0004633759099, 0.0005141142105, 0.001142425838, 0.006902147584, 0.02441046221", \
            "0.0006503990091, 0.000650979174, 0.0007035714049, 0.0008716262518, 0.0009563930471, 0.006757930084, 0.02457726398" \
          );
        }
      }
    }
  }

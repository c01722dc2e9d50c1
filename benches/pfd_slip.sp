* pfd frequency slip testbench

.param period=8n edge=80p start=5n
.option method=trap

* SUPPLIES AND BIAS
* ib_pfd stands in for the 20 uA that bgr sources from VDDA.
vdda vdda 0 {vdd}
vdd vddd 0 {vddd}
iib vdda ib_pfd 20u

* CLOCKS
* fb slips against the 125 MHz ref by 1600 ppm, first slow and then fast,
* starting 0.4 ns off. The phase at which wide first rises is printed.
vref ref_src 0 pulse(0 {vddd} {start} {edge} {edge} {period/2-edge} {period})
vfb fb_src 0 pwl(0 0 5.0000n 0 5.0800n {vddd} 9.0000n {vddd} 9.0800n 0 13.0000n 0 13.0800n {vddd} 17.0000n {vddd}
+ 17.0800n 0 23.0000n 0 23.0800n {vddd} 27.0000n {vddd} 27.0800n 0 29.4000n 0 29.4800n {vddd} 33.4000n {vddd}
+ 33.4800n 0 37.4128n 0 37.4928n {vddd} 41.4128n {vddd} 41.4928n 0 45.4256n 0 45.5056n {vddd} 49.4256n {vddd}
+ 49.5056n 0 53.4384n 0 53.5184n {vddd} 57.4384n {vddd} 57.5184n 0 61.4512n 0 61.5312n {vddd} 65.4512n {vddd}
+ 65.5312n 0 69.4640n 0 69.5440n {vddd} 73.4640n {vddd} 73.5440n 0 77.4768n 0 77.5568n {vddd} 81.4768n {vddd}
+ 81.5568n 0 85.4896n 0 85.5696n {vddd} 89.4896n {vddd} 89.5696n 0 93.5024n 0 93.5824n {vddd} 97.5024n {vddd}
+ 97.5824n 0 101.5152n 0 101.5952n {vddd} 105.5152n {vddd} 105.5952n 0 109.5280n 0 109.6080n {vddd} 113.5280n {vddd}
+ 113.6080n 0 117.5408n 0 117.6208n {vddd} 121.5408n {vddd} 121.6208n 0 125.5536n 0 125.6336n {vddd} 129.5536n {vddd}
+ 129.6336n 0 133.5664n 0 133.6464n {vddd} 137.5664n {vddd} 137.6464n 0 141.5792n 0 141.6592n {vddd} 145.5792n {vddd}
+ 145.6592n 0 149.5920n 0 149.6720n {vddd} 153.5920n {vddd} 153.6720n 0 157.6048n 0 157.6848n {vddd} 161.6048n {vddd}
+ 161.6848n 0 165.6176n 0 165.6976n {vddd} 169.6176n {vddd} 169.6976n 0 173.6304n 0 173.7104n {vddd} 177.6304n {vddd}
+ 177.7104n 0 181.6432n 0 181.7232n {vddd} 185.6432n {vddd} 185.7232n 0 189.6560n 0 189.7360n {vddd} 193.6560n {vddd}
+ 193.7360n 0 197.6688n 0 197.7488n {vddd} 201.6688n {vddd} 201.7488n 0 205.6816n 0 205.7616n {vddd} 209.6816n {vddd}
+ 209.7616n 0 213.6944n 0 213.7744n {vddd} 217.6944n {vddd} 217.7744n 0 221.7072n 0 221.7872n {vddd} 225.7072n {vddd}
+ 225.7872n 0 229.7200n 0 229.8000n {vddd} 233.7200n {vddd} 233.8000n 0 237.7328n 0 237.8128n {vddd} 241.7328n {vddd}
+ 241.8128n 0 245.7456n 0 245.8256n {vddd} 249.7456n {vddd} 249.8256n 0 253.7584n 0 253.8384n {vddd} 257.7584n {vddd}
+ 257.8384n 0 261.7712n 0 261.8512n {vddd} 265.7712n {vddd} 265.8512n 0 269.7840n 0 269.8640n {vddd} 273.7840n {vddd}
+ 273.8640n 0 277.7968n 0 277.8768n {vddd} 281.7968n {vddd} 281.8768n 0 285.8096n 0 285.8896n {vddd} 289.8096n {vddd}
+ 289.8896n 0 293.8224n 0 293.9024n {vddd} 297.8224n {vddd} 297.9024n 0 301.8352n 0 301.9152n {vddd} 305.8352n {vddd}
+ 305.9152n 0 309.8480n 0 309.9280n {vddd} 313.8480n {vddd} 313.9280n 0 317.8608n 0 317.9408n {vddd} 321.8608n {vddd}
+ 321.9408n 0 325.8736n 0 325.9536n {vddd} 329.8736n {vddd} 329.9536n 0 333.8864n 0 333.9664n {vddd} 337.8864n {vddd}
+ 337.9664n 0 341.8992n 0 341.9792n {vddd} 345.8992n {vddd} 345.9792n 0 349.9120n 0 349.9920n {vddd} 353.9120n {vddd}
+ 353.9920n 0 357.9248n 0 358.0048n {vddd} 361.9248n {vddd} 362.0048n 0 365.9376n 0 366.0176n {vddd} 369.9376n {vddd}
+ 370.0176n 0 373.9504n 0 374.0304n {vddd} 377.9504n {vddd} 378.0304n 0 381.9632n 0 382.0432n {vddd} 385.9632n {vddd}
+ 386.0432n 0 389.9760n 0 390.0560n {vddd} 393.9760n {vddd} 394.0560n 0 397.9888n 0 398.0688n {vddd} 401.9888n {vddd}
+ 402.0688n 0 406.0016n 0 406.0816n {vddd} 410.0016n {vddd} 410.0816n 0 414.0144n 0 414.0944n {vddd} 418.0144n {vddd}
+ 418.0944n 0 422.0272n 0 422.1072n {vddd} 426.0272n {vddd} 426.1072n 0 430.0400n 0 430.1200n {vddd} 434.0400n {vddd}
+ 434.1200n 0 438.0528n 0 438.1328n {vddd} 442.0528n {vddd} 442.1328n 0 446.0656n 0 446.1456n {vddd} 450.0656n {vddd}
+ 450.1456n 0 454.0784n 0 454.1584n {vddd} 458.0784n {vddd} 458.1584n 0 462.0912n 0 462.1712n {vddd} 466.0912n {vddd}
+ 466.1712n 0 470.1040n 0 470.1840n {vddd} 474.1040n {vddd} 474.1840n 0 478.1168n 0 478.1968n {vddd} 482.1168n {vddd}
+ 482.1968n 0 486.1296n 0 486.2096n {vddd} 490.1296n {vddd} 490.2096n 0 494.1424n 0 494.2224n {vddd} 498.1424n {vddd}
+ 498.2224n 0 502.1552n 0 502.2352n {vddd} 506.1552n {vddd} 506.2352n 0 510.1680n 0 510.2480n {vddd} 514.1680n {vddd}
+ 514.2480n 0 518.1808n 0 518.2608n {vddd} 522.1808n {vddd} 522.2608n 0 526.1936n 0 526.2736n {vddd} 530.1936n {vddd}
+ 530.2736n 0 534.2064n 0 534.2864n {vddd} 538.2064n {vddd} 538.2864n 0 542.2192n 0 542.2992n {vddd} 546.2192n {vddd}
+ 546.2992n 0 550.2320n 0 550.3120n {vddd} 554.2320n {vddd} 554.3120n 0 558.2448n 0 558.3248n {vddd} 562.2448n {vddd}
+ 562.3248n 0 566.2576n 0 566.3376n {vddd} 570.2576n {vddd} 570.3376n 0 574.2704n 0 574.3504n {vddd} 578.2704n {vddd}
+ 578.3504n 0 582.2832n 0 582.3632n {vddd} 586.2832n {vddd} 586.3632n 0 590.2960n 0 590.3760n {vddd} 594.2960n {vddd}
+ 594.3760n 0 598.3088n 0 598.3888n {vddd} 602.3088n {vddd} 602.3888n 0 606.3216n 0 606.4016n {vddd} 610.3216n {vddd}
+ 610.4016n 0 614.3344n 0 614.4144n {vddd} 618.3344n {vddd} 618.4144n 0 622.3472n 0 622.4272n {vddd} 626.3472n {vddd}
+ 626.4272n 0 630.3600n 0 630.4400n {vddd} 634.3600n {vddd} 634.4400n 0 638.3728n 0 638.4528n {vddd} 642.3728n {vddd}
+ 642.4528n 0 646.3856n 0 646.4656n {vddd} 650.3856n {vddd} 650.4656n 0 654.3984n 0 654.4784n {vddd} 658.3984n {vddd}
+ 658.4784n 0 662.4112n 0 662.4912n {vddd} 666.4112n {vddd} 666.4912n 0 670.4240n 0 670.5040n {vddd} 674.4240n {vddd}
+ 674.5040n 0 678.4368n 0 678.5168n {vddd} 682.4368n {vddd} 682.5168n 0 686.4496n 0 686.5296n {vddd} 690.4496n {vddd}
+ 690.5296n 0 694.4624n 0 694.5424n {vddd} 698.4624n {vddd} 698.5424n 0 702.4752n 0 702.5552n {vddd} 706.4752n {vddd}
+ 706.5552n 0 710.4880n 0 710.5680n {vddd} 714.4880n {vddd} 714.5680n 0 718.5008n 0 718.5808n {vddd} 722.5008n {vddd}
+ 722.5808n 0 726.5136n 0 726.5936n {vddd} 730.5136n {vddd} 730.5936n 0 734.5264n 0 734.6064n {vddd} 738.5264n {vddd}
+ 738.6064n 0 742.5392n 0 742.6192n {vddd} 746.5392n {vddd} 746.6192n 0 750.5520n 0 750.6320n {vddd} 754.5520n {vddd}
+ 754.6320n 0 758.5648n 0 758.6448n {vddd} 762.5648n {vddd} 762.6448n 0 766.5776n 0 766.6576n {vddd} 770.5776n {vddd}
+ 770.6576n 0 774.5904n 0 774.6704n {vddd} 778.5904n {vddd} 778.6704n 0 782.6032n 0 782.6832n {vddd} 786.6032n {vddd}
+ 786.6832n 0 790.6160n 0 790.6960n {vddd} 794.6160n {vddd} 794.6960n 0 798.6288n 0 798.7088n {vddd} 802.6288n {vddd}
+ 802.7088n 0 806.6416n 0 806.7216n {vddd} 810.6416n {vddd} 810.7216n 0 814.6544n 0 814.7344n {vddd} 818.6544n {vddd}
+ 818.7344n 0 822.6672n 0 822.7472n {vddd} 826.6672n {vddd} 826.7472n 0 828.6000n 0 828.6800n {vddd} 832.6000n {vddd}
+ 832.6800n 0 836.5872n 0 836.6672n {vddd} 840.5872n {vddd} 840.6672n 0 844.5744n 0 844.6544n {vddd} 848.5744n {vddd}
+ 848.6544n 0 852.5616n 0 852.6416n {vddd} 856.5616n {vddd} 856.6416n 0 860.5488n 0 860.6288n {vddd} 864.5488n {vddd}
+ 864.6288n 0 868.5360n 0 868.6160n {vddd} 872.5360n {vddd} 872.6160n 0 876.5232n 0 876.6032n {vddd} 880.5232n {vddd}
+ 880.6032n 0 884.5104n 0 884.5904n {vddd} 888.5104n {vddd} 888.5904n 0 892.4976n 0 892.5776n {vddd} 896.4976n {vddd}
+ 896.5776n 0 900.4848n 0 900.5648n {vddd} 904.4848n {vddd} 904.5648n 0 908.4720n 0 908.5520n {vddd} 912.4720n {vddd}
+ 912.5520n 0 916.4592n 0 916.5392n {vddd} 920.4592n {vddd} 920.5392n 0 924.4464n 0 924.5264n {vddd} 928.4464n {vddd}
+ 928.5264n 0 932.4336n 0 932.5136n {vddd} 936.4336n {vddd} 936.5136n 0 940.4208n 0 940.5008n {vddd} 944.4208n {vddd}
+ 944.5008n 0 948.4080n 0 948.4880n {vddd} 952.4080n {vddd} 952.4880n 0 956.3952n 0 956.4752n {vddd} 960.3952n {vddd}
+ 960.4752n 0 964.3824n 0 964.4624n {vddd} 968.3824n {vddd} 968.4624n 0 972.3696n 0 972.4496n {vddd} 976.3696n {vddd}
+ 976.4496n 0 980.3568n 0 980.4368n {vddd} 984.3568n {vddd} 984.4368n 0 988.3440n 0 988.4240n {vddd} 992.3440n {vddd}
+ 992.4240n 0 996.3312n 0 996.4112n {vddd} 1000.3312n {vddd} 1000.4112n 0 1004.3184n 0 1004.3984n {vddd} 1008.3184n {vddd}
+ 1008.3984n 0 1012.3056n 0 1012.3856n {vddd} 1016.3056n {vddd} 1016.3856n 0 1020.2928n 0 1020.3728n {vddd} 1024.2928n {vddd}
+ 1024.3728n 0 1028.2800n 0 1028.3600n {vddd} 1032.2800n {vddd} 1032.3600n 0 1036.2672n 0 1036.3472n {vddd} 1040.2672n {vddd}
+ 1040.3472n 0 1044.2544n 0 1044.3344n {vddd} 1048.2544n {vddd} 1048.3344n 0 1052.2416n 0 1052.3216n {vddd} 1056.2416n {vddd}
+ 1056.3216n 0 1060.2288n 0 1060.3088n {vddd} 1064.2288n {vddd} 1064.3088n 0 1068.2160n 0 1068.2960n {vddd} 1072.2160n {vddd}
+ 1072.2960n 0 1076.2032n 0 1076.2832n {vddd} 1080.2032n {vddd} 1080.2832n 0 1084.1904n 0 1084.2704n {vddd} 1088.1904n {vddd}
+ 1088.2704n 0 1092.1776n 0 1092.2576n {vddd} 1096.1776n {vddd} 1096.2576n 0 1100.1648n 0 1100.2448n {vddd} 1104.1648n {vddd}
+ 1104.2448n 0 1108.1520n 0 1108.2320n {vddd} 1112.1520n {vddd} 1112.2320n 0 1116.1392n 0 1116.2192n {vddd} 1120.1392n {vddd}
+ 1120.2192n 0 1124.1264n 0 1124.2064n {vddd} 1128.1264n {vddd} 1128.2064n 0 1132.1136n 0 1132.1936n {vddd} 1136.1136n {vddd}
+ 1136.1936n 0 1140.1008n 0 1140.1808n {vddd} 1144.1008n {vddd} 1144.1808n 0 1148.0880n 0 1148.1680n {vddd} 1152.0880n {vddd}
+ 1152.1680n 0 1156.0752n 0 1156.1552n {vddd} 1160.0752n {vddd} 1160.1552n 0 1164.0624n 0 1164.1424n {vddd} 1168.0624n {vddd}
+ 1168.1424n 0 1172.0496n 0 1172.1296n {vddd} 1176.0496n {vddd} 1176.1296n 0 1180.0368n 0 1180.1168n {vddd} 1184.0368n {vddd}
+ 1184.1168n 0 1188.0240n 0 1188.1040n {vddd} 1192.0240n {vddd} 1192.1040n 0 1196.0112n 0 1196.0912n {vddd} 1200.0112n {vddd}
+ 1200.0912n 0 1203.9984n 0 1204.0784n {vddd} 1207.9984n {vddd} 1208.0784n 0 1211.9856n 0 1212.0656n {vddd} 1215.9856n {vddd}
+ 1216.0656n 0 1219.9728n 0 1220.0528n {vddd} 1223.9728n {vddd} 1224.0528n 0 1227.9600n 0 1228.0400n {vddd} 1231.9600n {vddd}
+ 1232.0400n 0 1235.9472n 0 1236.0272n {vddd} 1239.9472n {vddd} 1240.0272n 0 1243.9344n 0 1244.0144n {vddd} 1247.9344n {vddd}
+ 1248.0144n 0 1251.9216n 0 1252.0016n {vddd} 1255.9216n {vddd} 1256.0016n 0 1259.9088n 0 1259.9888n {vddd} 1263.9088n {vddd}
+ 1263.9888n 0 1267.8960n 0 1267.9760n {vddd} 1271.8960n {vddd} 1271.9760n 0 1275.8832n 0 1275.9632n {vddd} 1279.8832n {vddd}
+ 1279.9632n 0 1283.8704n 0 1283.9504n {vddd} 1287.8704n {vddd} 1287.9504n 0 1291.8576n 0 1291.9376n {vddd} 1295.8576n {vddd}
+ 1295.9376n 0 1299.8448n 0 1299.9248n {vddd} 1303.8448n {vddd} 1303.9248n 0 1307.8320n 0 1307.9120n {vddd} 1311.8320n {vddd}
+ 1311.9120n 0 1315.8192n 0 1315.8992n {vddd} 1319.8192n {vddd} 1319.8992n 0 1323.8064n 0 1323.8864n {vddd} 1327.8064n {vddd}
+ 1327.8864n 0 1331.7936n 0 1331.8736n {vddd} 1335.7936n {vddd} 1335.8736n 0 1339.7808n 0 1339.8608n {vddd} 1343.7808n {vddd}
+ 1343.8608n 0 1347.7680n 0 1347.8480n {vddd} 1351.7680n {vddd} 1351.8480n 0 1355.7552n 0 1355.8352n {vddd} 1359.7552n {vddd}
+ 1359.8352n 0 1363.7424n 0 1363.8224n {vddd} 1367.7424n {vddd} 1367.8224n 0 1371.7296n 0 1371.8096n {vddd} 1375.7296n {vddd}
+ 1375.8096n 0 1379.7168n 0 1379.7968n {vddd} 1383.7168n {vddd} 1383.7968n 0 1387.7040n 0 1387.7840n {vddd} 1391.7040n {vddd}
+ 1391.7840n 0 1395.6912n 0 1395.7712n {vddd} 1399.6912n {vddd} 1399.7712n 0 1403.6784n 0 1403.7584n {vddd} 1407.6784n {vddd}
+ 1407.7584n 0 1411.6656n 0 1411.7456n {vddd} 1415.6656n {vddd} 1415.7456n 0 1419.6528n 0 1419.7328n {vddd} 1423.6528n {vddd}
+ 1423.7328n 0 1427.6400n 0 1427.7200n {vddd} 1431.6400n {vddd} 1431.7200n 0 1435.6272n 0 1435.7072n {vddd} 1439.6272n {vddd}
+ 1439.7072n 0 1443.6144n 0 1443.6944n {vddd} 1447.6144n {vddd} 1447.6944n 0 1451.6016n 0 1451.6816n {vddd} 1455.6016n {vddd}
+ 1455.6816n 0 1459.5888n 0 1459.6688n {vddd} 1463.5888n {vddd} 1463.6688n 0 1467.5760n 0 1467.6560n {vddd} 1471.5760n {vddd}
+ 1471.6560n 0 1475.5632n 0 1475.6432n {vddd} 1479.5632n {vddd} 1479.6432n 0 1483.5504n 0 1483.6304n {vddd} 1487.5504n {vddd}
+ 1487.6304n 0 1491.5376n 0 1491.6176n {vddd} 1495.5376n {vddd} 1495.6176n 0 1499.5248n 0 1499.6048n {vddd} 1503.5248n {vddd}
+ 1503.6048n 0 1507.5120n 0 1507.5920n {vddd} 1511.5120n {vddd} 1511.5920n 0 1515.4992n 0 1515.5792n {vddd} 1519.4992n {vddd}
+ 1519.5792n 0 1523.4864n 0 1523.5664n {vddd} 1527.4864n {vddd} 1527.5664n 0 1531.4736n 0 1531.5536n {vddd} 1535.4736n {vddd}
+ 1535.5536n 0 1539.4608n 0 1539.5408n {vddd} 1543.4608n {vddd} 1543.5408n 0 1547.4480n 0 1547.5280n {vddd} 1551.4480n {vddd}
+ 1551.5280n 0 1555.4352n 0 1555.5152n {vddd} 1559.4352n {vddd} 1559.5152n 0 1563.4224n 0 1563.5024n {vddd} 1567.4224n {vddd}
+ 1567.5024n 0 1571.4096n 0 1571.4896n {vddd} 1575.4096n {vddd} 1575.4896n 0 1579.3968n 0 1579.4768n {vddd} 1583.3968n {vddd}
+ 1583.4768n 0 1587.3840n 0 1587.4640n {vddd} 1591.3840n {vddd} 1591.4640n 0 1595.3712n 0 1595.4512n {vddd} 1599.3712n {vddd}
+ 1599.4512n 0 1603.3584n 0 1603.4384n {vddd} 1607.3584n {vddd} 1607.4384n 0 1611.3456n 0 1611.4256n {vddd} 1615.3456n {vddd}
+ 1615.4256n 0 1619.3328n 0 1619.4128n {vddd} 1623.3328n {vddd} 1623.4128n 0
+ )
rref ref_src ref 200
rfb fb_src fb 200

* DEVICE UNDER TEST
xpfd ref fb ib_pfd up upb dn dnb wide vddd 0 pfd
cup up 0 15f                   $ pump switch input, estimate
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f
cwide wide 0 5f                $ logic input, estimate

.control
set num_threads=1
tran 20p 1622.0000n
if length(time) < 100
  echo "pfd bench: transient failed"
  quit 2
end

let half = v(vddd)[0]/2

* FIRST RISE OF WIDE IN EACH SLIP
let slip_slow_t = -1e30
meas tran slip_slow_t when v(wide)=$&half rise=1 td=31.0000n
let slip_fast_t = -1e30
meas tran slip_fast_t when v(wide)=$&half rise=1 td=829.5000n

* A FAILED MEASURE STOPS THE RUN
let failed = 0
if slip_slow_t = -1e30
  echo "slip_slow_t failed"
  let failed = 1
end
if slip_fast_t = -1e30
  echo "slip_fast_t failed"
  let failed = 1
end
if failed > 0
  quit 1
end

* wide must rise inside its own slip
if slip_slow_t > 8.29e-07
  echo "wide never rose in the slow slip"
  quit 1
end
let wide_slip_slow_ps = 1e12*(4e-10 + 1.28e-11*floor((slip_slow_t - 2.9e-08)/8e-09))
let wide_slip_fast_ps = -1e12*(4e-10 + 1.28e-11*ceil((slip_fast_t - 8.29e-07)/8e-09))
* FIGURES
echo "wide_slip_slow_ps = $&wide_slip_slow_ps"
echo "wide_slip_fast_ps = $&wide_slip_fast_ps"
quit 0
.endc

.end

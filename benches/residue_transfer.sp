* MDAC static residue transfer, first and later cycles
* Written by tools/transfer_deck.py, so change the script and rerun it.
.include spice/mdac.spice

vdd vdd 0 {vdd}

* references and common modes
vrp vrp_s 0 {vrefp}
rrp vrp_s vrefp 50
crp vrefp 0 10n
vrn vrn_s 0 {vrefn}
rrn vrn_s vrefn 50
crn vrefn 0 10n
vcm vcm_s 0 {(vrefp+vrefn)/2}
rcm vcm_s vcm 2k
ccm vcm 0 2p
vcp calp_s 0 {(vrefp+vrefn)/2}
rcp calp_s calp 100
vcn caln_s 0 {(vrefp+vrefn)/2}
rcn caln_s caln 100

* bias block, running, and its wires to the MDAC
vpd pd 0 0
xbias pd ibias ib2 vcmi vdd 0 bias
cw_ibias ibias 0 50f
cw_vcmi vcmi 0 100f

* input levels through 50 ohm, one a conversion
vip vip_s 0 pwl(2.000n {(vrefp+vrefn)/2+0*(vrefp-vrefn)/2} 3.000n {(vrefp+vrefn)/2+0*(vrefp-vrefn)/2}
+ 127.000n {(vrefp+vrefn)/2+0*(vrefp-vrefn)/2}
+ 128.000n {(vrefp+vrefn)/2+0.8*(vrefp-vrefn)/2}
+ 377.000n {(vrefp+vrefn)/2+0.8*(vrefp-vrefn)/2}
+ 378.000n {(vrefp+vrefn)/2+0.55*(vrefp-vrefn)/2}
+ 627.000n {(vrefp+vrefn)/2+0.55*(vrefp-vrefn)/2}
+ 628.000n {(vrefp+vrefn)/2-0.45*(vrefp-vrefn)/2}
+ 877.000n {(vrefp+vrefn)/2-0.45*(vrefp-vrefn)/2}
+ 878.000n {(vrefp+vrefn)/2-0.2*(vrefp-vrefn)/2}
+ 1127.000n {(vrefp+vrefn)/2-0.2*(vrefp-vrefn)/2}
+ 1128.000n {(vrefp+vrefn)/2+0.15*(vrefp-vrefn)/2}
+ 1377.000n {(vrefp+vrefn)/2+0.15*(vrefp-vrefn)/2}
+ 1378.000n {(vrefp+vrefn)/2-0.35*(vrefp-vrefn)/2}
+ 1627.000n {(vrefp+vrefn)/2-0.35*(vrefp-vrefn)/2}
+ 1628.000n {(vrefp+vrefn)/2+0.4*(vrefp-vrefn)/2}
+ 1877.000n {(vrefp+vrefn)/2+0.4*(vrefp-vrefn)/2}
+ 1878.000n {(vrefp+vrefn)/2-0.6*(vrefp-vrefn)/2}
+ 2127.000n {(vrefp+vrefn)/2-0.6*(vrefp-vrefn)/2}
+ 2128.000n {(vrefp+vrefn)/2-0.95*(vrefp-vrefn)/2})
rip vip_s vinp 50
vin vin_s 0 pwl(2.000n {(vrefp+vrefn)/2+0*(vrefp-vrefn)/2} 3.000n {(vrefp+vrefn)/2+0*(vrefp-vrefn)/2}
+ 127.000n {(vrefp+vrefn)/2+0*(vrefp-vrefn)/2}
+ 128.000n {(vrefp+vrefn)/2-0.8*(vrefp-vrefn)/2}
+ 377.000n {(vrefp+vrefn)/2-0.8*(vrefp-vrefn)/2}
+ 378.000n {(vrefp+vrefn)/2-0.55*(vrefp-vrefn)/2}
+ 627.000n {(vrefp+vrefn)/2-0.55*(vrefp-vrefn)/2}
+ 628.000n {(vrefp+vrefn)/2+0.45*(vrefp-vrefn)/2}
+ 877.000n {(vrefp+vrefn)/2+0.45*(vrefp-vrefn)/2}
+ 878.000n {(vrefp+vrefn)/2+0.2*(vrefp-vrefn)/2}
+ 1127.000n {(vrefp+vrefn)/2+0.2*(vrefp-vrefn)/2}
+ 1128.000n {(vrefp+vrefn)/2-0.15*(vrefp-vrefn)/2}
+ 1377.000n {(vrefp+vrefn)/2-0.15*(vrefp-vrefn)/2}
+ 1378.000n {(vrefp+vrefn)/2+0.35*(vrefp-vrefn)/2}
+ 1627.000n {(vrefp+vrefn)/2+0.35*(vrefp-vrefn)/2}
+ 1628.000n {(vrefp+vrefn)/2-0.4*(vrefp-vrefn)/2}
+ 1877.000n {(vrefp+vrefn)/2-0.4*(vrefp-vrefn)/2}
+ 1878.000n {(vrefp+vrefn)/2+0.6*(vrefp-vrefn)/2}
+ 2127.000n {(vrefp+vrefn)/2+0.6*(vrefp-vrefn)/2}
+ 2128.000n {(vrefp+vrefn)/2+0.95*(vrefp-vrefn)/2})
rin vin_s vinn 50

* controls as the decode drives them, 100 ps edges through 500 ohm
vph1 ph1_s 0 pwl(0.000n 0 2.600n 0 2.700n {vdd} 22.533n {vdd} 22.633n 0 44.267n 0 44.367n {vdd}
+ 64.200n {vdd} 64.300n 0 85.933n 0 86.033n {vdd} 105.867n {vdd} 105.967n 0 127.600n 0
+ 127.700n {vdd} 147.533n {vdd} 147.633n 0 169.267n 0 169.367n {vdd} 189.200n {vdd}
+ 189.300n 0 210.933n 0 211.033n {vdd} 230.867n {vdd} 230.967n 0 252.600n 0 252.700n {vdd}
+ 272.533n {vdd} 272.633n 0 294.267n 0 294.367n {vdd} 314.200n {vdd} 314.300n 0 335.933n 0
+ 336.033n {vdd} 355.867n {vdd} 355.967n 0 377.600n 0 377.700n {vdd} 397.533n {vdd}
+ 397.633n 0 419.267n 0 419.367n {vdd} 439.200n {vdd} 439.300n 0 460.933n 0 461.033n {vdd}
+ 480.867n {vdd} 480.967n 0 502.600n 0 502.700n {vdd} 522.533n {vdd} 522.633n 0 544.267n 0
+ 544.367n {vdd} 564.200n {vdd} 564.300n 0 585.933n 0 586.033n {vdd} 605.867n {vdd}
+ 605.967n 0 627.600n 0 627.700n {vdd} 647.533n {vdd} 647.633n 0 669.267n 0 669.367n {vdd}
+ 689.200n {vdd} 689.300n 0 710.933n 0 711.033n {vdd} 730.867n {vdd} 730.967n 0 752.600n 0
+ 752.700n {vdd} 772.533n {vdd} 772.633n 0 794.267n 0 794.367n {vdd} 814.200n {vdd}
+ 814.300n 0 835.933n 0 836.033n {vdd} 855.867n {vdd} 855.967n 0 877.600n 0 877.700n {vdd}
+ 897.533n {vdd} 897.633n 0 919.267n 0 919.367n {vdd} 939.200n {vdd} 939.300n 0 960.933n 0
+ 961.033n {vdd} 980.867n {vdd} 980.967n 0 1002.600n 0 1002.700n {vdd} 1022.530n {vdd}
+ 1022.630n 0 1044.270n 0 1044.370n {vdd} 1064.200n {vdd} 1064.300n 0 1085.930n 0
+ 1086.030n {vdd} 1105.870n {vdd} 1105.970n 0 1127.600n 0 1127.700n {vdd} 1147.530n {vdd}
+ 1147.630n 0 1169.270n 0 1169.370n {vdd} 1189.200n {vdd} 1189.300n 0 1210.930n 0
+ 1211.030n {vdd} 1230.870n {vdd} 1230.970n 0 1252.600n 0 1252.700n {vdd} 1272.530n {vdd}
+ 1272.630n 0 1294.270n 0 1294.370n {vdd} 1314.200n {vdd} 1314.300n 0 1335.930n 0
+ 1336.030n {vdd} 1355.870n {vdd} 1355.970n 0 1377.600n 0 1377.700n {vdd} 1397.530n {vdd}
+ 1397.630n 0 1419.270n 0 1419.370n {vdd} 1439.200n {vdd} 1439.300n 0 1460.930n 0
+ 1461.030n {vdd} 1480.870n {vdd} 1480.970n 0 1502.600n 0 1502.700n {vdd} 1522.530n {vdd}
+ 1522.630n 0 1544.270n 0 1544.370n {vdd} 1564.200n {vdd} 1564.300n 0 1585.930n 0
+ 1586.030n {vdd} 1605.870n {vdd} 1605.970n 0 1627.600n 0 1627.700n {vdd} 1647.530n {vdd}
+ 1647.630n 0 1669.270n 0 1669.370n {vdd} 1689.200n {vdd} 1689.300n 0 1710.930n 0
+ 1711.030n {vdd} 1730.870n {vdd} 1730.970n 0 1752.600n 0 1752.700n {vdd} 1772.530n {vdd}
+ 1772.630n 0 1794.270n 0 1794.370n {vdd} 1814.200n {vdd} 1814.300n 0 1835.930n 0
+ 1836.030n {vdd} 1855.870n {vdd} 1855.970n 0 1877.600n 0 1877.700n {vdd} 1897.530n {vdd}
+ 1897.630n 0 1919.270n 0 1919.370n {vdd} 1939.200n {vdd} 1939.300n 0 1960.930n 0
+ 1961.030n {vdd} 1980.870n {vdd} 1980.970n 0 2002.600n 0 2002.700n {vdd} 2022.530n {vdd}
+ 2022.630n 0 2044.270n 0 2044.370n {vdd} 2064.200n {vdd} 2064.300n 0 2085.930n 0
+ 2086.030n {vdd} 2105.870n {vdd} 2105.970n 0 2127.600n 0 2127.700n {vdd} 2147.530n {vdd}
+ 2147.630n 0 2169.270n 0 2169.370n {vdd} 2189.200n {vdd} 2189.300n 0 2210.930n 0
+ 2211.030n {vdd} 2230.870n {vdd} 2230.970n 0 2252.600n 0 2252.700n {vdd} 2272.530n {vdd}
+ 2272.630n 0 2294.270n 0 2294.370n {vdd} 2314.200n {vdd} 2314.300n 0 2335.930n 0
+ 2336.030n {vdd} 2355.870n {vdd} 2355.970n 0 2377.000n 0)
rph1 ph1_s ph1 500
vph2 ph2_s 0 pwl(0.000n 0 23.433n 0 23.533n {vdd} 43.367n {vdd} 43.467n 0 65.100n 0 65.200n {vdd}
+ 85.033n {vdd} 85.133n 0 106.767n 0 106.867n {vdd} 126.700n {vdd} 126.800n 0 148.433n 0
+ 148.533n {vdd} 168.367n {vdd} 168.467n 0 190.100n 0 190.200n {vdd} 210.033n {vdd}
+ 210.133n 0 231.767n 0 231.867n {vdd} 251.700n {vdd} 251.800n 0 273.433n 0 273.533n {vdd}
+ 293.367n {vdd} 293.467n 0 315.100n 0 315.200n {vdd} 335.033n {vdd} 335.133n 0 356.767n 0
+ 356.867n {vdd} 376.700n {vdd} 376.800n 0 398.433n 0 398.533n {vdd} 418.367n {vdd}
+ 418.467n 0 440.100n 0 440.200n {vdd} 460.033n {vdd} 460.133n 0 481.767n 0 481.867n {vdd}
+ 501.700n {vdd} 501.800n 0 523.433n 0 523.533n {vdd} 543.367n {vdd} 543.467n 0 565.100n 0
+ 565.200n {vdd} 585.033n {vdd} 585.133n 0 606.767n 0 606.867n {vdd} 626.700n {vdd}
+ 626.800n 0 648.433n 0 648.533n {vdd} 668.367n {vdd} 668.467n 0 690.100n 0 690.200n {vdd}
+ 710.033n {vdd} 710.133n 0 731.767n 0 731.867n {vdd} 751.700n {vdd} 751.800n 0 773.433n 0
+ 773.533n {vdd} 793.367n {vdd} 793.467n 0 815.100n 0 815.200n {vdd} 835.033n {vdd}
+ 835.133n 0 856.767n 0 856.867n {vdd} 876.700n {vdd} 876.800n 0 898.433n 0 898.533n {vdd}
+ 918.367n {vdd} 918.467n 0 940.100n 0 940.200n {vdd} 960.033n {vdd} 960.133n 0 981.767n 0
+ 981.867n {vdd} 1001.700n {vdd} 1001.800n 0 1023.430n 0 1023.530n {vdd} 1043.370n {vdd}
+ 1043.470n 0 1065.100n 0 1065.200n {vdd} 1085.030n {vdd} 1085.130n 0 1106.770n 0
+ 1106.870n {vdd} 1126.700n {vdd} 1126.800n 0 1148.430n 0 1148.530n {vdd} 1168.370n {vdd}
+ 1168.470n 0 1190.100n 0 1190.200n {vdd} 1210.030n {vdd} 1210.130n 0 1231.770n 0
+ 1231.870n {vdd} 1251.700n {vdd} 1251.800n 0 1273.430n 0 1273.530n {vdd} 1293.370n {vdd}
+ 1293.470n 0 1315.100n 0 1315.200n {vdd} 1335.030n {vdd} 1335.130n 0 1356.770n 0
+ 1356.870n {vdd} 1376.700n {vdd} 1376.800n 0 1398.430n 0 1398.530n {vdd} 1418.370n {vdd}
+ 1418.470n 0 1440.100n 0 1440.200n {vdd} 1460.030n {vdd} 1460.130n 0 1481.770n 0
+ 1481.870n {vdd} 1501.700n {vdd} 1501.800n 0 1523.430n 0 1523.530n {vdd} 1543.370n {vdd}
+ 1543.470n 0 1565.100n 0 1565.200n {vdd} 1585.030n {vdd} 1585.130n 0 1606.770n 0
+ 1606.870n {vdd} 1626.700n {vdd} 1626.800n 0 1648.430n 0 1648.530n {vdd} 1668.370n {vdd}
+ 1668.470n 0 1690.100n 0 1690.200n {vdd} 1710.030n {vdd} 1710.130n 0 1731.770n 0
+ 1731.870n {vdd} 1751.700n {vdd} 1751.800n 0 1773.430n 0 1773.530n {vdd} 1793.370n {vdd}
+ 1793.470n 0 1815.100n 0 1815.200n {vdd} 1835.030n {vdd} 1835.130n 0 1856.770n 0
+ 1856.870n {vdd} 1876.700n {vdd} 1876.800n 0 1898.430n 0 1898.530n {vdd} 1918.370n {vdd}
+ 1918.470n 0 1940.100n 0 1940.200n {vdd} 1960.030n {vdd} 1960.130n 0 1981.770n 0
+ 1981.870n {vdd} 2001.700n {vdd} 2001.800n 0 2023.430n 0 2023.530n {vdd} 2043.370n {vdd}
+ 2043.470n 0 2065.100n 0 2065.200n {vdd} 2085.030n {vdd} 2085.130n 0 2106.770n 0
+ 2106.870n {vdd} 2126.700n {vdd} 2126.800n 0 2148.430n 0 2148.530n {vdd} 2168.370n {vdd}
+ 2168.470n 0 2190.100n 0 2190.200n {vdd} 2210.030n {vdd} 2210.130n 0 2231.770n 0
+ 2231.870n {vdd} 2251.700n {vdd} 2251.800n 0 2273.430n 0 2273.530n {vdd} 2293.370n {vdd}
+ 2293.470n 0 2315.100n 0 2315.200n {vdd} 2335.030n {vdd} 2335.130n 0 2356.770n 0
+ 2356.870n {vdd} 2376.700n {vdd} 2376.800n 0 2377.000n 0)
rph2 ph2_s ph2 500
vsmp smp_s 0 pwl(0.000n 0 23.433n 0 23.533n {vdd} 43.367n {vdd} 43.467n 0 44.267n 0 44.367n {vdd}
+ 64.200n {vdd} 64.300n 0 148.433n 0 148.533n {vdd} 168.367n {vdd} 168.467n 0 169.267n 0
+ 169.367n {vdd} 189.200n {vdd} 189.300n 0 398.433n 0 398.533n {vdd} 418.367n {vdd}
+ 418.467n 0 419.267n 0 419.367n {vdd} 439.200n {vdd} 439.300n 0 648.433n 0 648.533n {vdd}
+ 668.367n {vdd} 668.467n 0 669.267n 0 669.367n {vdd} 689.200n {vdd} 689.300n 0 898.433n 0
+ 898.533n {vdd} 918.367n {vdd} 918.467n 0 919.267n 0 919.367n {vdd} 939.200n {vdd}
+ 939.300n 0 1148.430n 0 1148.530n {vdd} 1168.370n {vdd} 1168.470n 0 1169.270n 0
+ 1169.370n {vdd} 1189.200n {vdd} 1189.300n 0 1398.430n 0 1398.530n {vdd} 1418.370n {vdd}
+ 1418.470n 0 1419.270n 0 1419.370n {vdd} 1439.200n {vdd} 1439.300n 0 1648.430n 0
+ 1648.530n {vdd} 1668.370n {vdd} 1668.470n 0 1669.270n 0 1669.370n {vdd} 1689.200n {vdd}
+ 1689.300n 0 1898.430n 0 1898.530n {vdd} 1918.370n {vdd} 1918.470n 0 1919.270n 0
+ 1919.370n {vdd} 1939.200n {vdd} 1939.300n 0 2148.430n 0 2148.530n {vdd} 2168.370n {vdd}
+ 2168.470n 0 2169.270n 0 2169.370n {vdd} 2189.200n {vdd} 2189.300n 0 2377.000n 0)
rsmp smp_s smp 500
vsmpcal smpcal_s 0 pwl(0.000n 0 2377.000n 0)
rsmpcal smpcal_s smpcal 500
vtops tops_s 0 pwl(0.000n 0 23.433n 0 23.533n {vdd} 43.067n {vdd} 43.167n 0 44.267n 0 44.367n {vdd}
+ 63.900n {vdd} 64.000n 0 106.767n 0 106.867n {vdd} 126.400n {vdd} 126.500n 0 148.433n 0
+ 148.533n {vdd} 168.067n {vdd} 168.167n 0 169.267n 0 169.367n {vdd} 188.900n {vdd}
+ 189.000n 0 231.767n 0 231.867n {vdd} 251.400n {vdd} 251.500n 0 273.433n 0 273.533n {vdd}
+ 293.067n {vdd} 293.167n 0 315.100n 0 315.200n {vdd} 334.733n {vdd} 334.833n 0 356.767n 0
+ 356.867n {vdd} 376.400n {vdd} 376.500n 0 398.433n 0 398.533n {vdd} 418.067n {vdd}
+ 418.167n 0 419.267n 0 419.367n {vdd} 438.900n {vdd} 439.000n 0 481.767n 0 481.867n {vdd}
+ 501.400n {vdd} 501.500n 0 523.433n 0 523.533n {vdd} 543.067n {vdd} 543.167n 0 565.100n 0
+ 565.200n {vdd} 584.733n {vdd} 584.833n 0 606.767n 0 606.867n {vdd} 626.400n {vdd}
+ 626.500n 0 648.433n 0 648.533n {vdd} 668.067n {vdd} 668.167n 0 669.267n 0 669.367n {vdd}
+ 688.900n {vdd} 689.000n 0 731.767n 0 731.867n {vdd} 751.400n {vdd} 751.500n 0 773.433n 0
+ 773.533n {vdd} 793.067n {vdd} 793.167n 0 815.100n 0 815.200n {vdd} 834.733n {vdd}
+ 834.833n 0 856.767n 0 856.867n {vdd} 876.400n {vdd} 876.500n 0 898.433n 0 898.533n {vdd}
+ 918.067n {vdd} 918.167n 0 919.267n 0 919.367n {vdd} 938.900n {vdd} 939.000n 0 981.767n 0
+ 981.867n {vdd} 1001.400n {vdd} 1001.500n 0 1023.430n 0 1023.530n {vdd} 1043.070n {vdd}
+ 1043.170n 0 1065.100n 0 1065.200n {vdd} 1084.730n {vdd} 1084.830n 0 1106.770n 0
+ 1106.870n {vdd} 1126.400n {vdd} 1126.500n 0 1148.430n 0 1148.530n {vdd} 1168.070n {vdd}
+ 1168.170n 0 1169.270n 0 1169.370n {vdd} 1188.900n {vdd} 1189.000n 0 1231.770n 0
+ 1231.870n {vdd} 1251.400n {vdd} 1251.500n 0 1273.430n 0 1273.530n {vdd} 1293.070n {vdd}
+ 1293.170n 0 1315.100n 0 1315.200n {vdd} 1334.730n {vdd} 1334.830n 0 1356.770n 0
+ 1356.870n {vdd} 1376.400n {vdd} 1376.500n 0 1398.430n 0 1398.530n {vdd} 1418.070n {vdd}
+ 1418.170n 0 1419.270n 0 1419.370n {vdd} 1438.900n {vdd} 1439.000n 0 1481.770n 0
+ 1481.870n {vdd} 1501.400n {vdd} 1501.500n 0 1523.430n 0 1523.530n {vdd} 1543.070n {vdd}
+ 1543.170n 0 1565.100n 0 1565.200n {vdd} 1584.730n {vdd} 1584.830n 0 1606.770n 0
+ 1606.870n {vdd} 1626.400n {vdd} 1626.500n 0 1648.430n 0 1648.530n {vdd} 1668.070n {vdd}
+ 1668.170n 0 1669.270n 0 1669.370n {vdd} 1688.900n {vdd} 1689.000n 0 1731.770n 0
+ 1731.870n {vdd} 1751.400n {vdd} 1751.500n 0 1773.430n 0 1773.530n {vdd} 1793.070n {vdd}
+ 1793.170n 0 1815.100n 0 1815.200n {vdd} 1834.730n {vdd} 1834.830n 0 1856.770n 0
+ 1856.870n {vdd} 1876.400n {vdd} 1876.500n 0 1898.430n 0 1898.530n {vdd} 1918.070n {vdd}
+ 1918.170n 0 1919.270n 0 1919.370n {vdd} 1938.900n {vdd} 1939.000n 0 1981.770n 0
+ 1981.870n {vdd} 2001.400n {vdd} 2001.500n 0 2023.430n 0 2023.530n {vdd} 2043.070n {vdd}
+ 2043.170n 0 2065.100n 0 2065.200n {vdd} 2084.730n {vdd} 2084.830n 0 2106.770n 0
+ 2106.870n {vdd} 2126.400n {vdd} 2126.500n 0 2148.430n 0 2148.530n {vdd} 2168.070n {vdd}
+ 2168.170n 0 2169.270n 0 2169.370n {vdd} 2188.900n {vdd} 2189.000n 0 2231.770n 0
+ 2231.870n {vdd} 2251.400n {vdd} 2251.500n 0 2273.430n 0 2273.530n {vdd} 2293.070n {vdd}
+ 2293.170n 0 2315.100n 0 2315.200n {vdd} 2334.730n {vdd} 2334.830n 0 2356.770n 0
+ 2356.870n {vdd} 2376.400n {vdd} 2376.500n 0 2377.000n 0)
rtops tops_s tops 500
vamp amp_s 0 pwl(0.000n 0 85.933n 0 86.033n {vdd} 105.867n {vdd} 105.967n 0 210.933n 0 211.033n {vdd}
+ 230.867n {vdd} 230.967n 0 252.600n 0 252.700n {vdd} 272.533n {vdd} 272.633n 0 294.267n 0
+ 294.367n {vdd} 314.200n {vdd} 314.300n 0 335.933n 0 336.033n {vdd} 355.867n {vdd}
+ 355.967n 0 460.933n 0 461.033n {vdd} 480.867n {vdd} 480.967n 0 502.600n 0 502.700n {vdd}
+ 522.533n {vdd} 522.633n 0 544.267n 0 544.367n {vdd} 564.200n {vdd} 564.300n 0 585.933n 0
+ 586.033n {vdd} 605.867n {vdd} 605.967n 0 710.933n 0 711.033n {vdd} 730.867n {vdd}
+ 730.967n 0 752.600n 0 752.700n {vdd} 772.533n {vdd} 772.633n 0 794.267n 0 794.367n {vdd}
+ 814.200n {vdd} 814.300n 0 835.933n 0 836.033n {vdd} 855.867n {vdd} 855.967n 0 960.933n 0
+ 961.033n {vdd} 980.867n {vdd} 980.967n 0 1002.600n 0 1002.700n {vdd} 1022.530n {vdd}
+ 1022.630n 0 1044.270n 0 1044.370n {vdd} 1064.200n {vdd} 1064.300n 0 1085.930n 0
+ 1086.030n {vdd} 1105.870n {vdd} 1105.970n 0 1210.930n 0 1211.030n {vdd} 1230.870n {vdd}
+ 1230.970n 0 1252.600n 0 1252.700n {vdd} 1272.530n {vdd} 1272.630n 0 1294.270n 0
+ 1294.370n {vdd} 1314.200n {vdd} 1314.300n 0 1335.930n 0 1336.030n {vdd} 1355.870n {vdd}
+ 1355.970n 0 1460.930n 0 1461.030n {vdd} 1480.870n {vdd} 1480.970n 0 1502.600n 0
+ 1502.700n {vdd} 1522.530n {vdd} 1522.630n 0 1544.270n 0 1544.370n {vdd} 1564.200n {vdd}
+ 1564.300n 0 1585.930n 0 1586.030n {vdd} 1605.870n {vdd} 1605.970n 0 1710.930n 0
+ 1711.030n {vdd} 1730.870n {vdd} 1730.970n 0 1752.600n 0 1752.700n {vdd} 1772.530n {vdd}
+ 1772.630n 0 1794.270n 0 1794.370n {vdd} 1814.200n {vdd} 1814.300n 0 1835.930n 0
+ 1836.030n {vdd} 1855.870n {vdd} 1855.970n 0 1960.930n 0 1961.030n {vdd} 1980.870n {vdd}
+ 1980.970n 0 2002.600n 0 2002.700n {vdd} 2022.530n {vdd} 2022.630n 0 2044.270n 0
+ 2044.370n {vdd} 2064.200n {vdd} 2064.300n 0 2085.930n 0 2086.030n {vdd} 2105.870n {vdd}
+ 2105.970n 0 2210.930n 0 2211.030n {vdd} 2230.870n {vdd} 2230.970n 0 2252.600n 0
+ 2252.700n {vdd} 2272.530n {vdd} 2272.630n 0 2294.270n 0 2294.370n {vdd} 2314.200n {vdd}
+ 2314.300n 0 2335.930n 0 2336.030n {vdd} 2355.870n {vdd} 2355.970n 0 2377.000n 0)
ramp amp_s amp 500
vc1out c1out_s 0 pwl(0.000n 0 106.767n 0 106.867n {vdd} 126.700n {vdd} 126.800n 0 231.767n 0 231.867n {vdd}
+ 251.700n {vdd} 251.800n 0 273.433n 0 273.533n {vdd} 293.367n {vdd} 293.467n 0 315.100n 0
+ 315.200n {vdd} 335.033n {vdd} 335.133n 0 356.767n 0 356.867n {vdd} 376.700n {vdd}
+ 376.800n 0 481.767n 0 481.867n {vdd} 501.700n {vdd} 501.800n 0 523.433n 0 523.533n {vdd}
+ 543.367n {vdd} 543.467n 0 565.100n 0 565.200n {vdd} 585.033n {vdd} 585.133n 0 606.767n 0
+ 606.867n {vdd} 626.700n {vdd} 626.800n 0 731.767n 0 731.867n {vdd} 751.700n {vdd}
+ 751.800n 0 773.433n 0 773.533n {vdd} 793.367n {vdd} 793.467n 0 815.100n 0 815.200n {vdd}
+ 835.033n {vdd} 835.133n 0 856.767n 0 856.867n {vdd} 876.700n {vdd} 876.800n 0 981.767n 0
+ 981.867n {vdd} 1001.700n {vdd} 1001.800n 0 1023.430n 0 1023.530n {vdd} 1043.370n {vdd}
+ 1043.470n 0 1065.100n 0 1065.200n {vdd} 1085.030n {vdd} 1085.130n 0 1106.770n 0
+ 1106.870n {vdd} 1126.700n {vdd} 1126.800n 0 1231.770n 0 1231.870n {vdd} 1251.700n {vdd}
+ 1251.800n 0 1273.430n 0 1273.530n {vdd} 1293.370n {vdd} 1293.470n 0 1315.100n 0
+ 1315.200n {vdd} 1335.030n {vdd} 1335.130n 0 1356.770n 0 1356.870n {vdd} 1376.700n {vdd}
+ 1376.800n 0 1481.770n 0 1481.870n {vdd} 1501.700n {vdd} 1501.800n 0 1523.430n 0
+ 1523.530n {vdd} 1543.370n {vdd} 1543.470n 0 1565.100n 0 1565.200n {vdd} 1585.030n {vdd}
+ 1585.130n 0 1606.770n 0 1606.870n {vdd} 1626.700n {vdd} 1626.800n 0 1731.770n 0
+ 1731.870n {vdd} 1751.700n {vdd} 1751.800n 0 1773.430n 0 1773.530n {vdd} 1793.370n {vdd}
+ 1793.470n 0 1815.100n 0 1815.200n {vdd} 1835.030n {vdd} 1835.130n 0 1856.770n 0
+ 1856.870n {vdd} 1876.700n {vdd} 1876.800n 0 1981.770n 0 1981.870n {vdd} 2001.700n {vdd}
+ 2001.800n 0 2023.430n 0 2023.530n {vdd} 2043.370n {vdd} 2043.470n 0 2065.100n 0
+ 2065.200n {vdd} 2085.030n {vdd} 2085.130n 0 2106.770n 0 2106.870n {vdd} 2126.700n {vdd}
+ 2126.800n 0 2231.770n 0 2231.870n {vdd} 2251.700n {vdd} 2251.800n 0 2273.430n 0
+ 2273.530n {vdd} 2293.370n {vdd} 2293.470n 0 2315.100n 0 2315.200n {vdd} 2335.030n {vdd}
+ 2335.130n 0 2356.770n 0 2356.870n {vdd} 2376.700n {vdd} 2376.800n 0 2377.000n 0)
rc1out c1out_s c1out 500
vc2out c2out_s 0 pwl(0.000n 0 85.933n 0 86.033n {vdd} 105.867n {vdd} 105.967n 0 106.767n 0 106.867n {vdd}
+ 126.700n {vdd} 126.800n 0 210.933n 0 211.033n {vdd} 230.867n {vdd} 230.967n 0 231.767n 0
+ 231.867n {vdd} 251.700n {vdd} 251.800n 0 252.600n 0 252.700n {vdd} 272.533n {vdd}
+ 272.633n 0 273.433n 0 273.533n {vdd} 293.367n {vdd} 293.467n 0 294.267n 0 294.367n {vdd}
+ 314.200n {vdd} 314.300n 0 315.100n 0 315.200n {vdd} 335.033n {vdd} 335.133n 0 335.933n 0
+ 336.033n {vdd} 355.867n {vdd} 355.967n 0 356.767n 0 356.867n {vdd} 376.700n {vdd}
+ 376.800n 0 460.933n 0 461.033n {vdd} 480.867n {vdd} 480.967n 0 481.767n 0 481.867n {vdd}
+ 501.700n {vdd} 501.800n 0 502.600n 0 502.700n {vdd} 522.533n {vdd} 522.633n 0 523.433n 0
+ 523.533n {vdd} 543.367n {vdd} 543.467n 0 544.267n 0 544.367n {vdd} 564.200n {vdd}
+ 564.300n 0 565.100n 0 565.200n {vdd} 585.033n {vdd} 585.133n 0 585.933n 0 586.033n {vdd}
+ 605.867n {vdd} 605.967n 0 606.767n 0 606.867n {vdd} 626.700n {vdd} 626.800n 0 710.933n 0
+ 711.033n {vdd} 730.867n {vdd} 730.967n 0 731.767n 0 731.867n {vdd} 751.700n {vdd}
+ 751.800n 0 752.600n 0 752.700n {vdd} 772.533n {vdd} 772.633n 0 773.433n 0 773.533n {vdd}
+ 793.367n {vdd} 793.467n 0 794.267n 0 794.367n {vdd} 814.200n {vdd} 814.300n 0 815.100n 0
+ 815.200n {vdd} 835.033n {vdd} 835.133n 0 835.933n 0 836.033n {vdd} 855.867n {vdd}
+ 855.967n 0 856.767n 0 856.867n {vdd} 876.700n {vdd} 876.800n 0 960.933n 0 961.033n {vdd}
+ 980.867n {vdd} 980.967n 0 981.767n 0 981.867n {vdd} 1001.700n {vdd} 1001.800n 0
+ 1002.600n 0 1002.700n {vdd} 1022.530n {vdd} 1022.630n 0 1023.430n 0 1023.530n {vdd}
+ 1043.370n {vdd} 1043.470n 0 1044.270n 0 1044.370n {vdd} 1064.200n {vdd} 1064.300n 0
+ 1065.100n 0 1065.200n {vdd} 1085.030n {vdd} 1085.130n 0 1085.930n 0 1086.030n {vdd}
+ 1105.870n {vdd} 1105.970n 0 1106.770n 0 1106.870n {vdd} 1126.700n {vdd} 1126.800n 0
+ 1210.930n 0 1211.030n {vdd} 1230.870n {vdd} 1230.970n 0 1231.770n 0 1231.870n {vdd}
+ 1251.700n {vdd} 1251.800n 0 1252.600n 0 1252.700n {vdd} 1272.530n {vdd} 1272.630n 0
+ 1273.430n 0 1273.530n {vdd} 1293.370n {vdd} 1293.470n 0 1294.270n 0 1294.370n {vdd}
+ 1314.200n {vdd} 1314.300n 0 1315.100n 0 1315.200n {vdd} 1335.030n {vdd} 1335.130n 0
+ 1335.930n 0 1336.030n {vdd} 1355.870n {vdd} 1355.970n 0 1356.770n 0 1356.870n {vdd}
+ 1376.700n {vdd} 1376.800n 0 1460.930n 0 1461.030n {vdd} 1480.870n {vdd} 1480.970n 0
+ 1481.770n 0 1481.870n {vdd} 1501.700n {vdd} 1501.800n 0 1502.600n 0 1502.700n {vdd}
+ 1522.530n {vdd} 1522.630n 0 1523.430n 0 1523.530n {vdd} 1543.370n {vdd} 1543.470n 0
+ 1544.270n 0 1544.370n {vdd} 1564.200n {vdd} 1564.300n 0 1565.100n 0 1565.200n {vdd}
+ 1585.030n {vdd} 1585.130n 0 1585.930n 0 1586.030n {vdd} 1605.870n {vdd} 1605.970n 0
+ 1606.770n 0 1606.870n {vdd} 1626.700n {vdd} 1626.800n 0 1710.930n 0 1711.030n {vdd}
+ 1730.870n {vdd} 1730.970n 0 1731.770n 0 1731.870n {vdd} 1751.700n {vdd} 1751.800n 0
+ 1752.600n 0 1752.700n {vdd} 1772.530n {vdd} 1772.630n 0 1773.430n 0 1773.530n {vdd}
+ 1793.370n {vdd} 1793.470n 0 1794.270n 0 1794.370n {vdd} 1814.200n {vdd} 1814.300n 0
+ 1815.100n 0 1815.200n {vdd} 1835.030n {vdd} 1835.130n 0 1835.930n 0 1836.030n {vdd}
+ 1855.870n {vdd} 1855.970n 0 1856.770n 0 1856.870n {vdd} 1876.700n {vdd} 1876.800n 0
+ 1960.930n 0 1961.030n {vdd} 1980.870n {vdd} 1980.970n 0 1981.770n 0 1981.870n {vdd}
+ 2001.700n {vdd} 2001.800n 0 2002.600n 0 2002.700n {vdd} 2022.530n {vdd} 2022.630n 0
+ 2023.430n 0 2023.530n {vdd} 2043.370n {vdd} 2043.470n 0 2044.270n 0 2044.370n {vdd}
+ 2064.200n {vdd} 2064.300n 0 2065.100n 0 2065.200n {vdd} 2085.030n {vdd} 2085.130n 0
+ 2085.930n 0 2086.030n {vdd} 2105.870n {vdd} 2105.970n 0 2106.770n 0 2106.870n {vdd}
+ 2126.700n {vdd} 2126.800n 0 2210.930n 0 2211.030n {vdd} 2230.870n {vdd} 2230.970n 0
+ 2231.770n 0 2231.870n {vdd} 2251.700n {vdd} 2251.800n 0 2252.600n 0 2252.700n {vdd}
+ 2272.530n {vdd} 2272.630n 0 2273.430n 0 2273.530n {vdd} 2293.370n {vdd} 2293.470n 0
+ 2294.270n 0 2294.370n {vdd} 2314.200n {vdd} 2314.300n 0 2315.100n 0 2315.200n {vdd}
+ 2335.030n {vdd} 2335.130n 0 2335.930n 0 2336.030n {vdd} 2355.870n {vdd} 2355.970n 0
+ 2356.770n 0 2356.870n {vdd} 2376.700n {vdd} 2376.800n 0 2377.000n 0)
rc2out c2out_s c2out 500
vdacp dacp_s 0 pwl(0.000n 0 210.933n 0 211.033n {vdd} 230.867n {vdd} 230.967n 0 252.600n 0 252.700n {vdd}
+ 272.533n {vdd} 272.633n 0 460.933n 0 461.033n {vdd} 480.867n {vdd} 480.967n 0 585.933n 0
+ 586.033n {vdd} 605.867n {vdd} 605.967n 0 1085.930n 0 1086.030n {vdd} 1105.870n {vdd}
+ 1105.970n 0 1294.270n 0 1294.370n {vdd} 1314.200n {vdd} 1314.300n 0 1502.600n 0
+ 1502.700n {vdd} 1522.530n {vdd} 1522.630n 0 1752.600n 0 1752.700n {vdd} 1772.530n {vdd}
+ 1772.630n 0 1794.270n 0 1794.370n {vdd} 1814.200n {vdd} 1814.300n 0 2377.000n 0)
rdacp dacp_s dacp 500
vdacn dacn_s 0 pwl(0.000n 0 752.600n 0 752.700n {vdd} 772.533n {vdd} 772.633n 0 794.267n 0 794.367n {vdd}
+ 814.200n {vdd} 814.300n 0 835.933n 0 836.033n {vdd} 855.867n {vdd} 855.967n 0
+ 1002.600n 0 1002.700n {vdd} 1022.530n {vdd} 1022.630n 0 1460.930n 0 1461.030n {vdd}
+ 1480.870n {vdd} 1480.970n 0 1585.930n 0 1586.030n {vdd} 1605.870n {vdd} 1605.970n 0
+ 1960.930n 0 1961.030n {vdd} 1980.870n {vdd} 1980.970n 0 2085.930n 0 2086.030n {vdd}
+ 2105.870n {vdd} 2105.970n 0 2210.930n 0 2211.030n {vdd} 2230.870n {vdd} 2230.970n 0
+ 2252.600n 0 2252.700n {vdd} 2272.530n {vdd} 2272.630n 0 2294.270n 0 2294.370n {vdd}
+ 2314.200n {vdd} 2314.300n 0 2335.930n 0 2336.030n {vdd} 2355.870n {vdd} 2355.970n 0
+ 2377.000n 0)
rdacn dacn_s dacn 500
vdacz dacz_s 0 pwl(0.000n 0 85.933n 0 86.033n {vdd} 105.867n {vdd} 105.967n 0 294.267n 0 294.367n {vdd}
+ 314.200n {vdd} 314.300n 0 335.933n 0 336.033n {vdd} 355.867n {vdd} 355.967n 0 502.600n 0
+ 502.700n {vdd} 522.533n {vdd} 522.633n 0 544.267n 0 544.367n {vdd} 564.200n {vdd}
+ 564.300n 0 710.933n 0 711.033n {vdd} 730.867n {vdd} 730.967n 0 960.933n 0 961.033n {vdd}
+ 980.867n {vdd} 980.967n 0 1044.270n 0 1044.370n {vdd} 1064.200n {vdd} 1064.300n 0
+ 1210.930n 0 1211.030n {vdd} 1230.870n {vdd} 1230.970n 0 1252.600n 0 1252.700n {vdd}
+ 1272.530n {vdd} 1272.630n 0 1335.930n 0 1336.030n {vdd} 1355.870n {vdd} 1355.970n 0
+ 1544.270n 0 1544.370n {vdd} 1564.200n {vdd} 1564.300n 0 1710.930n 0 1711.030n {vdd}
+ 1730.870n {vdd} 1730.970n 0 1835.930n 0 1836.030n {vdd} 1855.870n {vdd} 1855.970n 0
+ 2002.600n 0 2002.700n {vdd} 2022.530n {vdd} 2022.630n 0 2044.270n 0 2044.370n {vdd}
+ 2064.200n {vdd} 2064.300n 0 2377.000n 0)
rdacz dacz_s dacz 500
vchtrk chtrk_s 0 pwl(0.000n 0 2.600n 0 2.700n {vdd} 22.233n {vdd} 22.333n 0 44.267n 0 44.367n {vdd}
+ 63.900n {vdd} 64.000n 0 85.933n 0 86.033n {vdd} 105.567n {vdd} 105.667n 0 127.600n 0
+ 127.700n {vdd} 147.233n {vdd} 147.333n 0 169.267n 0 169.367n {vdd} 188.900n {vdd}
+ 189.000n 0 210.933n 0 211.033n {vdd} 230.567n {vdd} 230.667n 0 252.600n 0 252.700n {vdd}
+ 272.233n {vdd} 272.333n 0 294.267n 0 294.367n {vdd} 313.900n {vdd} 314.000n 0 335.933n 0
+ 336.033n {vdd} 355.567n {vdd} 355.667n 0 377.600n 0 377.700n {vdd} 397.233n {vdd}
+ 397.333n 0 419.267n 0 419.367n {vdd} 438.900n {vdd} 439.000n 0 460.933n 0 461.033n {vdd}
+ 480.567n {vdd} 480.667n 0 502.600n 0 502.700n {vdd} 522.233n {vdd} 522.333n 0 544.267n 0
+ 544.367n {vdd} 563.900n {vdd} 564.000n 0 585.933n 0 586.033n {vdd} 605.567n {vdd}
+ 605.667n 0 627.600n 0 627.700n {vdd} 647.233n {vdd} 647.333n 0 669.267n 0 669.367n {vdd}
+ 688.900n {vdd} 689.000n 0 710.933n 0 711.033n {vdd} 730.567n {vdd} 730.667n 0 752.600n 0
+ 752.700n {vdd} 772.233n {vdd} 772.333n 0 794.267n 0 794.367n {vdd} 813.900n {vdd}
+ 814.000n 0 835.933n 0 836.033n {vdd} 855.567n {vdd} 855.667n 0 877.600n 0 877.700n {vdd}
+ 897.233n {vdd} 897.333n 0 919.267n 0 919.367n {vdd} 938.900n {vdd} 939.000n 0 960.933n 0
+ 961.033n {vdd} 980.567n {vdd} 980.667n 0 1002.600n 0 1002.700n {vdd} 1022.230n {vdd}
+ 1022.330n 0 1044.270n 0 1044.370n {vdd} 1063.900n {vdd} 1064.000n 0 1085.930n 0
+ 1086.030n {vdd} 1105.570n {vdd} 1105.670n 0 1127.600n 0 1127.700n {vdd} 1147.230n {vdd}
+ 1147.330n 0 1169.270n 0 1169.370n {vdd} 1188.900n {vdd} 1189.000n 0 1210.930n 0
+ 1211.030n {vdd} 1230.570n {vdd} 1230.670n 0 1252.600n 0 1252.700n {vdd} 1272.230n {vdd}
+ 1272.330n 0 1294.270n 0 1294.370n {vdd} 1313.900n {vdd} 1314.000n 0 1335.930n 0
+ 1336.030n {vdd} 1355.570n {vdd} 1355.670n 0 1377.600n 0 1377.700n {vdd} 1397.230n {vdd}
+ 1397.330n 0 1419.270n 0 1419.370n {vdd} 1438.900n {vdd} 1439.000n 0 1460.930n 0
+ 1461.030n {vdd} 1480.570n {vdd} 1480.670n 0 1502.600n 0 1502.700n {vdd} 1522.230n {vdd}
+ 1522.330n 0 1544.270n 0 1544.370n {vdd} 1563.900n {vdd} 1564.000n 0 1585.930n 0
+ 1586.030n {vdd} 1605.570n {vdd} 1605.670n 0 1627.600n 0 1627.700n {vdd} 1647.230n {vdd}
+ 1647.330n 0 1669.270n 0 1669.370n {vdd} 1688.900n {vdd} 1689.000n 0 1710.930n 0
+ 1711.030n {vdd} 1730.570n {vdd} 1730.670n 0 1752.600n 0 1752.700n {vdd} 1772.230n {vdd}
+ 1772.330n 0 1794.270n 0 1794.370n {vdd} 1813.900n {vdd} 1814.000n 0 1835.930n 0
+ 1836.030n {vdd} 1855.570n {vdd} 1855.670n 0 1877.600n 0 1877.700n {vdd} 1897.230n {vdd}
+ 1897.330n 0 1919.270n 0 1919.370n {vdd} 1938.900n {vdd} 1939.000n 0 1960.930n 0
+ 1961.030n {vdd} 1980.570n {vdd} 1980.670n 0 2002.600n 0 2002.700n {vdd} 2022.230n {vdd}
+ 2022.330n 0 2044.270n 0 2044.370n {vdd} 2063.900n {vdd} 2064.000n 0 2085.930n 0
+ 2086.030n {vdd} 2105.570n {vdd} 2105.670n 0 2127.600n 0 2127.700n {vdd} 2147.230n {vdd}
+ 2147.330n 0 2169.270n 0 2169.370n {vdd} 2188.900n {vdd} 2189.000n 0 2210.930n 0
+ 2211.030n {vdd} 2230.570n {vdd} 2230.670n 0 2252.600n 0 2252.700n {vdd} 2272.230n {vdd}
+ 2272.330n 0 2294.270n 0 2294.370n {vdd} 2313.900n {vdd} 2314.000n 0 2335.930n 0
+ 2336.030n {vdd} 2355.570n {vdd} 2355.670n 0 2377.000n 0)
rchtrk chtrk_s chtrk 500
vchhold chhold_s 0 pwl(0.000n 0 23.433n 0 23.533n {vdd} 43.367n {vdd} 43.467n 0 65.100n 0 65.200n {vdd}
+ 85.033n {vdd} 85.133n 0 106.767n 0 106.867n {vdd} 126.700n {vdd} 126.800n 0 148.433n 0
+ 148.533n {vdd} 168.367n {vdd} 168.467n 0 190.100n 0 190.200n {vdd} 210.033n {vdd}
+ 210.133n 0 231.767n 0 231.867n {vdd} 251.700n {vdd} 251.800n 0 273.433n 0 273.533n {vdd}
+ 293.367n {vdd} 293.467n 0 315.100n 0 315.200n {vdd} 335.033n {vdd} 335.133n 0 356.767n 0
+ 356.867n {vdd} 376.700n {vdd} 376.800n 0 398.433n 0 398.533n {vdd} 418.367n {vdd}
+ 418.467n 0 440.100n 0 440.200n {vdd} 460.033n {vdd} 460.133n 0 481.767n 0 481.867n {vdd}
+ 501.700n {vdd} 501.800n 0 523.433n 0 523.533n {vdd} 543.367n {vdd} 543.467n 0 565.100n 0
+ 565.200n {vdd} 585.033n {vdd} 585.133n 0 606.767n 0 606.867n {vdd} 626.700n {vdd}
+ 626.800n 0 648.433n 0 648.533n {vdd} 668.367n {vdd} 668.467n 0 690.100n 0 690.200n {vdd}
+ 710.033n {vdd} 710.133n 0 731.767n 0 731.867n {vdd} 751.700n {vdd} 751.800n 0 773.433n 0
+ 773.533n {vdd} 793.367n {vdd} 793.467n 0 815.100n 0 815.200n {vdd} 835.033n {vdd}
+ 835.133n 0 856.767n 0 856.867n {vdd} 876.700n {vdd} 876.800n 0 898.433n 0 898.533n {vdd}
+ 918.367n {vdd} 918.467n 0 940.100n 0 940.200n {vdd} 960.033n {vdd} 960.133n 0 981.767n 0
+ 981.867n {vdd} 1001.700n {vdd} 1001.800n 0 1023.430n 0 1023.530n {vdd} 1043.370n {vdd}
+ 1043.470n 0 1065.100n 0 1065.200n {vdd} 1085.030n {vdd} 1085.130n 0 1106.770n 0
+ 1106.870n {vdd} 1126.700n {vdd} 1126.800n 0 1148.430n 0 1148.530n {vdd} 1168.370n {vdd}
+ 1168.470n 0 1190.100n 0 1190.200n {vdd} 1210.030n {vdd} 1210.130n 0 1231.770n 0
+ 1231.870n {vdd} 1251.700n {vdd} 1251.800n 0 1273.430n 0 1273.530n {vdd} 1293.370n {vdd}
+ 1293.470n 0 1315.100n 0 1315.200n {vdd} 1335.030n {vdd} 1335.130n 0 1356.770n 0
+ 1356.870n {vdd} 1376.700n {vdd} 1376.800n 0 1398.430n 0 1398.530n {vdd} 1418.370n {vdd}
+ 1418.470n 0 1440.100n 0 1440.200n {vdd} 1460.030n {vdd} 1460.130n 0 1481.770n 0
+ 1481.870n {vdd} 1501.700n {vdd} 1501.800n 0 1523.430n 0 1523.530n {vdd} 1543.370n {vdd}
+ 1543.470n 0 1565.100n 0 1565.200n {vdd} 1585.030n {vdd} 1585.130n 0 1606.770n 0
+ 1606.870n {vdd} 1626.700n {vdd} 1626.800n 0 1648.430n 0 1648.530n {vdd} 1668.370n {vdd}
+ 1668.470n 0 1690.100n 0 1690.200n {vdd} 1710.030n {vdd} 1710.130n 0 1731.770n 0
+ 1731.870n {vdd} 1751.700n {vdd} 1751.800n 0 1773.430n 0 1773.530n {vdd} 1793.370n {vdd}
+ 1793.470n 0 1815.100n 0 1815.200n {vdd} 1835.030n {vdd} 1835.130n 0 1856.770n 0
+ 1856.870n {vdd} 1876.700n {vdd} 1876.800n 0 1898.430n 0 1898.530n {vdd} 1918.370n {vdd}
+ 1918.470n 0 1940.100n 0 1940.200n {vdd} 1960.030n {vdd} 1960.130n 0 1981.770n 0
+ 1981.870n {vdd} 2001.700n {vdd} 2001.800n 0 2023.430n 0 2023.530n {vdd} 2043.370n {vdd}
+ 2043.470n 0 2065.100n 0 2065.200n {vdd} 2085.030n {vdd} 2085.130n 0 2106.770n 0
+ 2106.870n {vdd} 2126.700n {vdd} 2126.800n 0 2148.430n 0 2148.530n {vdd} 2168.370n {vdd}
+ 2168.470n 0 2190.100n 0 2190.200n {vdd} 2210.030n {vdd} 2210.130n 0 2231.770n 0
+ 2231.870n {vdd} 2251.700n {vdd} 2251.800n 0 2273.430n 0 2273.530n {vdd} 2293.370n {vdd}
+ 2293.470n 0 2315.100n 0 2315.200n {vdd} 2335.030n {vdd} 2335.130n 0 2356.770n 0
+ 2356.870n {vdd} 2376.700n {vdd} 2376.800n 0 2377.000n 0)
rchhold chhold_s chhold 500
vrst rst_s 0 pwl(0.000n 0 2.600n 0 2.700n {vdd} 22.533n {vdd} 22.633n 0 44.267n 0 44.367n {vdd}
+ 64.200n {vdd} 64.300n 0 127.600n 0 127.700n {vdd} 147.533n {vdd} 147.633n 0 169.267n 0
+ 169.367n {vdd} 189.200n {vdd} 189.300n 0 377.600n 0 377.700n {vdd} 397.533n {vdd}
+ 397.633n 0 419.267n 0 419.367n {vdd} 439.200n {vdd} 439.300n 0 627.600n 0 627.700n {vdd}
+ 647.533n {vdd} 647.633n 0 669.267n 0 669.367n {vdd} 689.200n {vdd} 689.300n 0 877.600n 0
+ 877.700n {vdd} 897.533n {vdd} 897.633n 0 919.267n 0 919.367n {vdd} 939.200n {vdd}
+ 939.300n 0 1127.600n 0 1127.700n {vdd} 1147.530n {vdd} 1147.630n 0 1169.270n 0
+ 1169.370n {vdd} 1189.200n {vdd} 1189.300n 0 1377.600n 0 1377.700n {vdd} 1397.530n {vdd}
+ 1397.630n 0 1419.270n 0 1419.370n {vdd} 1439.200n {vdd} 1439.300n 0 1627.600n 0
+ 1627.700n {vdd} 1647.530n {vdd} 1647.630n 0 1669.270n 0 1669.370n {vdd} 1689.200n {vdd}
+ 1689.300n 0 1877.600n 0 1877.700n {vdd} 1897.530n {vdd} 1897.630n 0 1919.270n 0
+ 1919.370n {vdd} 1939.200n {vdd} 1939.300n 0 2127.600n 0 2127.700n {vdd} 2147.530n {vdd}
+ 2147.630n 0 2169.270n 0 2169.370n {vdd} 2189.200n {vdd} 2189.300n 0 2377.000n 0)
rrst rst_s rst 500

xmdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out
+ dacp dacn dacz chtrk chhold rst ibias outp outn vdd 0 mdac

* two comparator inputs of 20 fF and 30 fF wire per output
cop outp 0 70f
con outn 0 70f

.control
set num_threads=1
save v(outp) v(outn) v(vinp) v(vinn) v(vrefp) v(vrefn)
tran 0.1n 2377.000n 0 0.25n

* read inputs and held residues in units of Vref
let vod = v(outp) - v(outn)
let vid = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
meas tran vref_pins find vref at=251.200n
meas tran in1 find vid at=188.900n
let in1 = in1 / vref_pins
meas tran r1_1 find vod at=251.200n
let r1_1 = r1_1 / vref_pins
meas tran r1_2 find vod at=292.867n
let r1_2 = r1_2 / vref_pins
meas tran r1_3 find vod at=334.533n
let r1_3 = r1_3 / vref_pins
meas tran r1_4 find vod at=376.200n
let r1_4 = r1_4 / vref_pins
meas tran in2 find vid at=438.900n
let in2 = in2 / vref_pins
meas tran r2_1 find vod at=501.200n
let r2_1 = r2_1 / vref_pins
meas tran r2_2 find vod at=542.867n
let r2_2 = r2_2 / vref_pins
meas tran r2_3 find vod at=584.533n
let r2_3 = r2_3 / vref_pins
meas tran r2_4 find vod at=626.200n
let r2_4 = r2_4 / vref_pins
meas tran in3 find vid at=688.900n
let in3 = in3 / vref_pins
meas tran r3_1 find vod at=751.200n
let r3_1 = r3_1 / vref_pins
meas tran r3_2 find vod at=792.867n
let r3_2 = r3_2 / vref_pins
meas tran r3_3 find vod at=834.533n
let r3_3 = r3_3 / vref_pins
meas tran r3_4 find vod at=876.200n
let r3_4 = r3_4 / vref_pins
meas tran in4 find vid at=938.900n
let in4 = in4 / vref_pins
meas tran r4_1 find vod at=1001.200n
let r4_1 = r4_1 / vref_pins
meas tran r4_2 find vod at=1042.867n
let r4_2 = r4_2 / vref_pins
meas tran r4_3 find vod at=1084.533n
let r4_3 = r4_3 / vref_pins
meas tran r4_4 find vod at=1126.200n
let r4_4 = r4_4 / vref_pins
meas tran in5 find vid at=1188.900n
let in5 = in5 / vref_pins
meas tran r5_1 find vod at=1251.200n
let r5_1 = r5_1 / vref_pins
meas tran r5_2 find vod at=1292.867n
let r5_2 = r5_2 / vref_pins
meas tran r5_3 find vod at=1334.533n
let r5_3 = r5_3 / vref_pins
meas tran r5_4 find vod at=1376.200n
let r5_4 = r5_4 / vref_pins
meas tran in6 find vid at=1438.900n
let in6 = in6 / vref_pins
meas tran r6_1 find vod at=1501.200n
let r6_1 = r6_1 / vref_pins
meas tran r6_2 find vod at=1542.867n
let r6_2 = r6_2 / vref_pins
meas tran r6_3 find vod at=1584.533n
let r6_3 = r6_3 / vref_pins
meas tran r6_4 find vod at=1626.200n
let r6_4 = r6_4 / vref_pins
meas tran in7 find vid at=1688.900n
let in7 = in7 / vref_pins
meas tran r7_1 find vod at=1751.200n
let r7_1 = r7_1 / vref_pins
meas tran r7_2 find vod at=1792.867n
let r7_2 = r7_2 / vref_pins
meas tran r7_3 find vod at=1834.533n
let r7_3 = r7_3 / vref_pins
meas tran r7_4 find vod at=1876.200n
let r7_4 = r7_4 / vref_pins
meas tran in8 find vid at=1938.900n
let in8 = in8 / vref_pins
meas tran r8_1 find vod at=2001.200n
let r8_1 = r8_1 / vref_pins
meas tran r8_2 find vod at=2042.867n
let r8_2 = r8_2 / vref_pins
meas tran r8_3 find vod at=2084.533n
let r8_3 = r8_3 / vref_pins
meas tran r8_4 find vod at=2126.200n
let r8_4 = r8_4 / vref_pins
meas tran in9 find vid at=2188.900n
let in9 = in9 / vref_pins
meas tran r9_1 find vod at=2251.200n
let r9_1 = r9_1 / vref_pins
meas tran r9_2 find vod at=2292.867n
let r9_2 = r9_2 / vref_pins
meas tran r9_3 find vod at=2334.533n
let r9_3 = r9_3 / vref_pins
meas tran r9_4 find vod at=2376.200n
let r9_4 = r9_4 / vref_pins

* fit first x2
let first_x2_z_x = vector(4)
let first_x2_z_y = vector(4)
let first_x2_z_x[0] = in3
let first_x2_z_y[0] = r3_1
let first_x2_z_x[1] = in4
let first_x2_z_y[1] = r4_1
let first_x2_z_x[2] = in5
let first_x2_z_y[2] = r5_1
let first_x2_z_x[3] = in7
let first_x2_z_y[3] = r7_1
let first_x2_z_dx = first_x2_z_x - mean(first_x2_z_x)
let first_x2_z_dy = first_x2_z_y - mean(first_x2_z_y)
let gain_first_x2 = (mean(first_x2_z_dx * first_x2_z_dy) * length(first_x2_z_x)) / (mean(first_x2_z_dx * first_x2_z_dx) * length(first_x2_z_x))
let first_x2_z_c = mean(first_x2_z_y) - gain_first_x2 * mean(first_x2_z_x)
let first_x2_z_peak = vecmax(abs(first_x2_z_dy - gain_first_x2 * first_x2_z_dx))
let fit_first_x2 = first_x2_z_peak / gain_first_x2 * 512

* fit first normal
let first_normal_n_x = vector(3)
let first_normal_n_y = vector(3)
let first_normal_n_x[0] = in6
let first_normal_n_y[0] = r6_1
let first_normal_n_x[1] = in8
let first_normal_n_y[1] = r8_1
let first_normal_n_x[2] = in9
let first_normal_n_y[2] = r9_1
let first_normal_n_dx = first_normal_n_x - mean(first_normal_n_x)
let first_normal_n_dy = first_normal_n_y - mean(first_normal_n_y)
let first_normal_p_x = vector(2)
let first_normal_p_y = vector(2)
let first_normal_p_x[0] = in1
let first_normal_p_y[0] = r1_1
let first_normal_p_x[1] = in2
let first_normal_p_y[1] = r2_1
let first_normal_p_dx = first_normal_p_x - mean(first_normal_p_x)
let first_normal_p_dy = first_normal_p_y - mean(first_normal_p_y)
let gain_first_normal = (mean(first_normal_n_dx * first_normal_n_dy) * length(first_normal_n_x) + mean(first_normal_p_dx * first_normal_p_dy) * length(first_normal_p_x)) / (mean(first_normal_n_dx * first_normal_n_dx) * length(first_normal_n_x) + mean(first_normal_p_dx * first_normal_p_dx) * length(first_normal_p_x))
let first_normal_n_c = mean(first_normal_n_y) - gain_first_normal * mean(first_normal_n_x)
let first_normal_n_peak = vecmax(abs(first_normal_n_dy - gain_first_normal * first_normal_n_dx))
let first_normal_p_c = mean(first_normal_p_y) - gain_first_normal * mean(first_normal_p_x)
let first_normal_p_peak = vecmax(abs(first_normal_p_dy - gain_first_normal * first_normal_p_dx))
let first_normal_peak0 = (first_normal_n_peak + first_normal_p_peak + abs(first_normal_n_peak - first_normal_p_peak)) / 2
let fit_first_normal = first_normal_peak0 / gain_first_normal * 512
let dac_first_normal = (first_normal_n_c - first_normal_p_c) / 2

* fit later x2
let later_x2_z_x = vector(11)
let later_x2_z_y = vector(11)
let later_x2_z_x[0] = r1_2
let later_x2_z_y[0] = r1_3
let later_x2_z_x[1] = r1_3
let later_x2_z_y[1] = r1_4
let later_x2_z_x[2] = r2_1
let later_x2_z_y[2] = r2_2
let later_x2_z_x[3] = r2_2
let later_x2_z_y[3] = r2_3
let later_x2_z_x[4] = r4_2
let later_x2_z_y[4] = r4_3
let later_x2_z_x[5] = r5_1
let later_x2_z_y[5] = r5_2
let later_x2_z_x[6] = r5_3
let later_x2_z_y[6] = r5_4
let later_x2_z_x[7] = r6_2
let later_x2_z_y[7] = r6_3
let later_x2_z_x[8] = r7_3
let later_x2_z_y[8] = r7_4
let later_x2_z_x[9] = r8_1
let later_x2_z_y[9] = r8_2
let later_x2_z_x[10] = r8_2
let later_x2_z_y[10] = r8_3
let later_x2_z_dx = later_x2_z_x - mean(later_x2_z_x)
let later_x2_z_dy = later_x2_z_y - mean(later_x2_z_y)
let gain_later_x2 = (mean(later_x2_z_dx * later_x2_z_dy) * length(later_x2_z_x)) / (mean(later_x2_z_dx * later_x2_z_dx) * length(later_x2_z_x))
let later_x2_z_c = mean(later_x2_z_y) - gain_later_x2 * mean(later_x2_z_x)
let later_x2_z_peak = vecmax(abs(later_x2_z_dy - gain_later_x2 * later_x2_z_dx))
let fit_later_x2 = later_x2_z_peak / gain_later_x2 * 512

* fit later normal
let later_normal_n_x = vector(9)
let later_normal_n_y = vector(9)
let later_normal_n_x[0] = r3_1
let later_normal_n_y[0] = r3_2
let later_normal_n_x[1] = r3_2
let later_normal_n_y[1] = r3_3
let later_normal_n_x[2] = r3_3
let later_normal_n_y[2] = r3_4
let later_normal_n_x[3] = r4_1
let later_normal_n_y[3] = r4_2
let later_normal_n_x[4] = r6_3
let later_normal_n_y[4] = r6_4
let later_normal_n_x[5] = r8_3
let later_normal_n_y[5] = r8_4
let later_normal_n_x[6] = r9_1
let later_normal_n_y[6] = r9_2
let later_normal_n_x[7] = r9_2
let later_normal_n_y[7] = r9_3
let later_normal_n_x[8] = r9_3
let later_normal_n_y[8] = r9_4
let later_normal_n_dx = later_normal_n_x - mean(later_normal_n_x)
let later_normal_n_dy = later_normal_n_y - mean(later_normal_n_y)
let later_normal_p_x = vector(7)
let later_normal_p_y = vector(7)
let later_normal_p_x[0] = r1_1
let later_normal_p_y[0] = r1_2
let later_normal_p_x[1] = r2_3
let later_normal_p_y[1] = r2_4
let later_normal_p_x[2] = r4_3
let later_normal_p_y[2] = r4_4
let later_normal_p_x[3] = r5_2
let later_normal_p_y[3] = r5_3
let later_normal_p_x[4] = r6_1
let later_normal_p_y[4] = r6_2
let later_normal_p_x[5] = r7_1
let later_normal_p_y[5] = r7_2
let later_normal_p_x[6] = r7_2
let later_normal_p_y[6] = r7_3
let later_normal_p_dx = later_normal_p_x - mean(later_normal_p_x)
let later_normal_p_dy = later_normal_p_y - mean(later_normal_p_y)
let gain_later_normal = (mean(later_normal_n_dx * later_normal_n_dy) * length(later_normal_n_x) + mean(later_normal_p_dx * later_normal_p_dy) * length(later_normal_p_x)) / (mean(later_normal_n_dx * later_normal_n_dx) * length(later_normal_n_x) + mean(later_normal_p_dx * later_normal_p_dx) * length(later_normal_p_x))
let later_normal_n_c = mean(later_normal_n_y) - gain_later_normal * mean(later_normal_n_x)
let later_normal_n_peak = vecmax(abs(later_normal_n_dy - gain_later_normal * later_normal_n_dx))
let later_normal_p_c = mean(later_normal_p_y) - gain_later_normal * mean(later_normal_p_x)
let later_normal_p_peak = vecmax(abs(later_normal_p_dy - gain_later_normal * later_normal_p_dx))
let later_normal_peak0 = (later_normal_n_peak + later_normal_p_peak + abs(later_normal_n_peak - later_normal_p_peak)) / 2
let fit_later_normal = later_normal_peak0 / gain_later_normal * 512
let dac_later_normal = (later_normal_n_c - later_normal_p_c) / 2

* first against later
let diff_x2 = abs(gain_later_x2 / gain_first_x2 - 1) * 100
let diff_normal = abs(gain_later_normal / gain_first_normal - 1) * 100
let diff_dac = abs(dac_later_normal / dac_first_normal - 1) * 100
let diff_gain = (diff_x2 + diff_normal + abs(diff_x2 - diff_normal)) / 2
let diff_all = (diff_gain + diff_dac + abs(diff_gain - diff_dac)) / 2
let fit_first = (fit_first_x2 + fit_first_normal + abs(fit_first_x2 - fit_first_normal)) / 2
let fit_later = (fit_later_x2 + fit_later_normal + abs(fit_later_x2 - fit_later_normal)) / 2
let fit_all = (fit_first + fit_later + abs(fit_first - fit_later)) / 2
echo "gain_first_x2 = $&gain_first_x2"
echo "gain_later_x2 = $&gain_later_x2"
echo "gain_first_normal = $&gain_first_normal"
echo "gain_later_normal = $&gain_later_normal"
echo "dac_first_normal = $&dac_first_normal"
echo "dac_later_normal = $&dac_later_normal"
echo "fit_error_first_x2_lsb = $&fit_first_x2"
echo "fit_error_later_x2_lsb = $&fit_later_x2"
echo "fit_error_first_normal_lsb = $&fit_first_normal"
echo "fit_error_later_normal_lsb = $&fit_later_normal"
echo "gain_difference_x2_pct = $&diff_x2"
echo "gain_difference_normal_pct = $&diff_normal"
echo "dac_difference_pct = $&diff_dac"
echo "gain_difference_pct = $&diff_all"
echo "fit_error_lsb = $&fit_all"
.endc
.end

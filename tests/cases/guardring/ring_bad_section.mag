magic
tech sky130A
magscale 1 2
timestamp 1797888451
<< nmos >>
rect 458 900 558 1100
rect 774 900 874 1100
rect 1090 900 1190 1100
rect 1406 900 1506 1100
rect 1722 900 1822 1100
rect 2038 900 2138 1100
<< ndiff >>
rect 400 1088 458 1100
rect 400 912 412 1088
rect 446 912 458 1088
rect 400 900 458 912
rect 558 1088 616 1100
rect 558 912 570 1088
rect 604 912 616 1088
rect 558 900 616 912
rect 716 1088 774 1100
rect 716 912 728 1088
rect 762 912 774 1088
rect 716 900 774 912
rect 874 1088 932 1100
rect 874 912 886 1088
rect 920 912 932 1088
rect 874 900 932 912
rect 1032 1088 1090 1100
rect 1032 912 1044 1088
rect 1078 912 1090 1088
rect 1032 900 1090 912
rect 1190 1088 1248 1100
rect 1190 912 1202 1088
rect 1236 912 1248 1088
rect 1190 900 1248 912
rect 1348 1088 1406 1100
rect 1348 912 1360 1088
rect 1394 912 1406 1088
rect 1348 900 1406 912
rect 1506 1088 1564 1100
rect 1506 912 1518 1088
rect 1552 912 1564 1088
rect 1506 900 1564 912
rect 1664 1088 1722 1100
rect 1664 912 1676 1088
rect 1710 912 1722 1088
rect 1664 900 1722 912
rect 1822 1088 1880 1100
rect 1822 912 1834 1088
rect 1868 912 1880 1088
rect 1822 900 1880 912
rect 1980 1088 2038 1100
rect 1980 912 1992 1088
rect 2026 912 2038 1088
rect 1980 900 2038 912
rect 2138 1088 2196 1100
rect 2138 912 2150 1088
rect 2184 912 2196 1088
rect 2138 900 2196 912
<< ndiffc >>
rect 412 912 446 1088
rect 570 912 604 1088
rect 728 912 762 1088
rect 886 912 920 1088
rect 1044 912 1078 1088
rect 1202 912 1236 1088
rect 1360 912 1394 1088
rect 1518 912 1552 1088
rect 1676 912 1710 1088
rect 1834 912 1868 1088
rect 1992 912 2026 1088
rect 2150 912 2184 1088
<< psubdif >>
rect 0 2014 2596 2038
rect 0 24 24 2014
rect 76 1938 2520 1962
rect 76 100 100 1938
rect 2496 100 2520 1938
rect 76 76 2520 100
rect 2572 24 2596 2014
rect 0 0 2596 24
<< psubdiffcont >>
rect 24 1962 2572 2014
rect 24 76 76 1962
rect 2520 76 2572 1962
rect 24 24 2572 76
<< poly >>
rect 458 1172 558 1188
rect 458 1138 474 1172
rect 542 1138 558 1172
rect 458 1100 558 1138
rect 774 1172 874 1188
rect 774 1138 790 1172
rect 858 1138 874 1172
rect 774 1100 874 1138
rect 1090 1172 1190 1188
rect 1090 1138 1106 1172
rect 1174 1138 1190 1172
rect 1090 1100 1190 1138
rect 1406 1172 1506 1188
rect 1406 1138 1422 1172
rect 1490 1138 1506 1172
rect 1406 1100 1506 1138
rect 1722 1172 1822 1188
rect 1722 1138 1738 1172
rect 1806 1138 1822 1172
rect 1722 1100 1822 1138
rect 2038 1172 2138 1188
rect 2038 1138 2054 1172
rect 2122 1138 2138 1172
rect 2038 1100 2138 1138
rect 458 874 558 900
rect 774 874 874 900
rect 1090 874 1190 900
rect 1406 874 1506 900
rect 1722 874 1822 900
rect 2038 874 2138 900
<< polycont >>
rect 474 1138 542 1172
rect 790 1138 858 1172
rect 1106 1138 1174 1172
rect 1422 1138 1490 1172
rect 1738 1138 1806 1172
rect 2054 1138 2122 1172
<< locali >>
rect 0 2026 2596 2038
rect 0 12 12 2026
rect 88 1938 2508 1950
rect 88 100 100 1938
rect 458 1138 474 1172
rect 542 1138 558 1172
rect 774 1138 790 1172
rect 858 1138 874 1172
rect 1090 1138 1106 1172
rect 1174 1138 1190 1172
rect 1406 1138 1422 1172
rect 1490 1138 1506 1172
rect 1722 1138 1738 1172
rect 1806 1138 1822 1172
rect 2038 1138 2054 1172
rect 2122 1138 2138 1172
rect 412 1088 446 1104
rect 412 896 446 912
rect 570 1088 604 1104
rect 570 896 604 912
rect 728 1088 762 1104
rect 728 896 762 912
rect 886 1088 920 1104
rect 886 896 920 912
rect 1044 1088 1078 1104
rect 1044 896 1078 912
rect 1202 1088 1236 1104
rect 1202 896 1236 912
rect 1360 1088 1394 1104
rect 1360 896 1394 912
rect 1518 1088 1552 1104
rect 1518 896 1552 912
rect 1676 1088 1710 1104
rect 1676 896 1710 912
rect 1834 1088 1868 1104
rect 1834 896 1868 912
rect 1992 1088 2026 1104
rect 1992 896 2026 912
rect 2150 1088 2184 1104
rect 2150 896 2184 912
rect 2496 100 2508 1938
rect 88 88 2508 100
rect 2584 12 2596 2026
rect 0 0 2596 12
<< viali >>
rect 12 2014 2584 2026
rect 12 24 24 2014
rect 24 1962 2572 2014
rect 24 76 76 1962
rect 76 1950 2520 1962
rect 76 88 88 1950
rect 474 1138 542 1172
rect 790 1138 858 1172
rect 1106 1138 1174 1172
rect 1422 1138 1490 1172
rect 1738 1138 1806 1172
rect 2054 1138 2122 1172
rect 412 912 446 1088
rect 570 912 604 1088
rect 728 912 762 1088
rect 886 912 920 1088
rect 1044 912 1078 1088
rect 1202 912 1236 1088
rect 1360 912 1394 1088
rect 1518 912 1552 1088
rect 1676 912 1710 1088
rect 1834 912 1868 1088
rect 1992 912 2026 1088
rect 2150 912 2184 1088
rect 2508 88 2520 1950
rect 76 76 2520 88
rect 2520 76 2572 1962
rect 24 24 2572 76
rect 2572 24 2584 2014
rect 12 12 2584 24
<< metal1 >>
rect 0 2026 2596 2038
rect 0 12 12 2026
rect 88 1938 2508 1950
rect 88 100 100 1938
rect 1114 1644 1166 1658
rect 798 1484 850 1498
rect 482 1324 534 1338
rect 482 1178 534 1272
rect 798 1178 850 1432
rect 1114 1178 1166 1592
rect 1430 1644 1482 1658
rect 1430 1178 1482 1592
rect 1746 1484 1798 1498
rect 1746 1178 1798 1432
rect 2062 1324 2114 1338
rect 2062 1178 2114 1272
rect 462 1172 554 1178
rect 462 1138 474 1172
rect 542 1138 554 1172
rect 462 1132 554 1138
rect 778 1172 870 1178
rect 778 1138 790 1172
rect 858 1138 870 1172
rect 778 1132 870 1138
rect 1094 1172 1186 1178
rect 1094 1138 1106 1172
rect 1174 1138 1186 1172
rect 1094 1132 1186 1138
rect 1410 1172 1502 1178
rect 1410 1138 1422 1172
rect 1490 1138 1502 1172
rect 1410 1132 1502 1138
rect 1726 1172 1818 1178
rect 1726 1138 1738 1172
rect 1806 1138 1818 1172
rect 1726 1132 1818 1138
rect 2042 1172 2134 1178
rect 2042 1138 2054 1172
rect 2122 1138 2134 1172
rect 2042 1132 2134 1138
rect 406 1088 452 1100
rect 406 912 412 1088
rect 446 912 452 1088
rect 406 380 452 912
rect 564 1088 610 1100
rect 564 912 570 1088
rect 604 912 610 1088
rect 564 380 610 912
rect 722 1088 768 1100
rect 722 912 728 1088
rect 762 912 768 1088
rect 722 380 768 912
rect 880 1088 926 1100
rect 880 912 886 1088
rect 920 912 926 1088
rect 880 540 926 912
rect 1038 1088 1084 1100
rect 1038 912 1044 1088
rect 1078 912 1084 1088
rect 877 526 929 540
rect 877 460 929 474
rect 1038 380 1084 912
rect 1196 1088 1242 1100
rect 1196 912 1202 1088
rect 1236 912 1242 1088
rect 1196 700 1242 912
rect 1354 1088 1400 1100
rect 1354 912 1360 1088
rect 1394 912 1400 1088
rect 1354 700 1400 912
rect 1512 1088 1558 1100
rect 1512 912 1518 1088
rect 1552 912 1558 1088
rect 1193 686 1245 700
rect 1193 620 1245 634
rect 1351 686 1403 700
rect 1351 620 1403 634
rect 1512 380 1558 912
rect 1670 1088 1716 1100
rect 1670 912 1676 1088
rect 1710 912 1716 1088
rect 1670 540 1716 912
rect 1828 1088 1874 1100
rect 1828 912 1834 1088
rect 1868 912 1874 1088
rect 1667 526 1719 540
rect 1667 460 1719 474
rect 1828 380 1874 912
rect 1986 1088 2032 1100
rect 1986 912 1992 1088
rect 2026 912 2032 1088
rect 1986 380 2032 912
rect 2144 1088 2190 1100
rect 2144 912 2150 1088
rect 2184 912 2190 1088
rect 2144 380 2190 912
rect 403 366 455 380
rect 403 300 455 314
rect 561 366 613 380
rect 561 300 613 314
rect 719 366 771 380
rect 719 300 771 314
rect 1035 366 1087 380
rect 1035 300 1087 314
rect 1509 366 1561 380
rect 1509 300 1561 314
rect 1825 366 1877 380
rect 1825 300 1877 314
rect 1983 366 2035 380
rect 1983 300 2035 314
rect 2141 366 2193 380
rect 2141 300 2193 314
rect 2496 100 2508 1938
rect 88 88 2508 100
rect 2584 12 2596 2026
rect 0 0 2596 12
<< via1 >>
rect 24 1272 76 1324
rect 24 314 76 366
rect 1114 1592 1166 1644
rect 798 1432 850 1484
rect 482 1272 534 1324
rect 1430 1592 1482 1644
rect 1746 1432 1798 1484
rect 2062 1272 2114 1324
rect 877 474 929 526
rect 1193 634 1245 686
rect 1351 634 1403 686
rect 1667 474 1719 526
rect 403 314 455 366
rect 561 314 613 366
rect 719 314 771 366
rect 1035 314 1087 366
rect 1509 314 1561 366
rect 1825 314 1877 366
rect 1983 314 2035 366
rect 2141 314 2193 366
<< metal2 >>
rect 1100 1644 1496 1658
rect 1100 1592 1114 1644
rect 1166 1592 1430 1644
rect 1482 1592 1496 1644
rect 1100 1578 1496 1592
rect 784 1484 1812 1498
rect 784 1432 798 1484
rect 850 1432 1746 1484
rect 1798 1432 1812 1484
rect 784 1418 1812 1432
rect 10 1324 2128 1338
rect 10 1272 24 1324
rect 76 1272 482 1324
rect 534 1272 2062 1324
rect 2114 1272 2128 1324
rect 10 1258 2128 1272
rect 1179 686 1417 700
rect 1179 634 1193 686
rect 1245 634 1351 686
rect 1403 634 1417 686
rect 1179 620 1417 634
rect 863 526 1733 540
rect 863 474 877 526
rect 929 474 1667 526
rect 1719 474 1733 526
rect 863 460 1733 474
rect 10 366 2207 380
rect 10 314 24 366
rect 76 314 403 366
rect 455 314 561 366
rect 613 314 719 366
rect 771 314 1035 366
rect 1087 314 1509 366
rect 1561 314 1825 366
rect 1877 314 1983 366
rect 2035 314 2141 366
rect 2193 314 2207 366
rect 10 300 2207 314
<< labels >>
rlabel metal2 1727 500 1727 500 0 D1
port 1 nsew
rlabel metal2 1411 660 1411 660 0 D2
port 2 nsew
rlabel metal2 1806 1458 1806 1458 0 G1
port 3 nsew
rlabel metal2 1490 1618 1490 1618 0 G2
port 4 nsew
rlabel metal1 6 1019 6 1019 0 S
port 5 nsew
<< properties >>
string snerra_ring_pair p 2.0 1.5 10.98 8.69
<< end >>

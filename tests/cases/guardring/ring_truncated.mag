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
<< psubdiff >>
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

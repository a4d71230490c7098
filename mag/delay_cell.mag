magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 128 1730 2932 2916
<< nmos >>
rect 278 1260 478 1660
rect 534 1260 734 1660
rect 790 1260 990 1660
rect 1046 1260 1246 1660
rect 1302 1260 1502 1660
rect 1558 1260 1758 1660
rect 1814 1260 2014 1660
rect 2070 1260 2270 1660
rect 2326 1260 2526 1660
rect 2582 1260 2782 1660
rect 1302 160 1502 560
rect 1558 160 1758 560
<< pmos >>
rect 424 2070 494 2670
rect 550 2070 620 2670
rect 676 2070 746 2670
rect 802 2070 872 2670
rect 928 2070 998 2670
rect 1054 2070 1124 2670
rect 1180 2070 1250 2670
rect 1306 2070 1376 2670
rect 1432 2070 1502 2670
rect 1558 2070 1628 2670
rect 1684 2070 1754 2670
rect 1810 2070 1880 2670
rect 1936 2070 2006 2670
rect 2062 2070 2132 2670
rect 2188 2070 2258 2670
rect 2314 2070 2384 2670
rect 2440 2070 2510 2670
rect 2566 2070 2636 2670
<< ndiff >>
rect 220 1648 278 1660
rect 220 1272 233 1648
rect 267 1272 278 1648
rect 220 1260 278 1272
rect 478 1648 534 1660
rect 478 1272 489 1648
rect 523 1272 534 1648
rect 478 1260 534 1272
rect 734 1648 790 1660
rect 734 1272 745 1648
rect 779 1272 790 1648
rect 734 1260 790 1272
rect 990 1648 1046 1660
rect 990 1272 1001 1648
rect 1035 1272 1046 1648
rect 990 1260 1046 1272
rect 1246 1648 1302 1660
rect 1246 1272 1257 1648
rect 1291 1272 1302 1648
rect 1246 1260 1302 1272
rect 1502 1648 1558 1660
rect 1502 1272 1513 1648
rect 1547 1272 1558 1648
rect 1502 1260 1558 1272
rect 1758 1648 1814 1660
rect 1758 1272 1769 1648
rect 1803 1272 1814 1648
rect 1758 1260 1814 1272
rect 2014 1648 2070 1660
rect 2014 1272 2025 1648
rect 2059 1272 2070 1648
rect 2014 1260 2070 1272
rect 2270 1648 2326 1660
rect 2270 1272 2281 1648
rect 2315 1272 2326 1648
rect 2270 1260 2326 1272
rect 2526 1648 2582 1660
rect 2526 1272 2537 1648
rect 2571 1272 2582 1648
rect 2526 1260 2582 1272
rect 2782 1648 2840 1660
rect 2782 1272 2793 1648
rect 2827 1272 2840 1648
rect 2782 1260 2840 1272
rect 1244 548 1302 560
rect 1244 172 1257 548
rect 1291 172 1302 548
rect 1244 160 1302 172
rect 1502 548 1558 560
rect 1502 172 1513 548
rect 1547 172 1558 548
rect 1502 160 1558 172
rect 1758 548 1816 560
rect 1758 172 1769 548
rect 1803 172 1816 548
rect 1758 160 1816 172
<< pdiff >>
rect 366 2658 424 2670
rect 366 2082 379 2658
rect 413 2082 424 2658
rect 366 2070 424 2082
rect 494 2658 550 2670
rect 494 2082 505 2658
rect 539 2082 550 2658
rect 494 2070 550 2082
rect 620 2658 676 2670
rect 620 2082 631 2658
rect 665 2082 676 2658
rect 620 2070 676 2082
rect 746 2658 802 2670
rect 746 2082 757 2658
rect 791 2082 802 2658
rect 746 2070 802 2082
rect 872 2658 928 2670
rect 872 2082 883 2658
rect 917 2082 928 2658
rect 872 2070 928 2082
rect 998 2658 1054 2670
rect 998 2082 1009 2658
rect 1043 2082 1054 2658
rect 998 2070 1054 2082
rect 1124 2658 1180 2670
rect 1124 2082 1135 2658
rect 1169 2082 1180 2658
rect 1124 2070 1180 2082
rect 1250 2658 1306 2670
rect 1250 2082 1261 2658
rect 1295 2082 1306 2658
rect 1250 2070 1306 2082
rect 1376 2658 1432 2670
rect 1376 2082 1387 2658
rect 1421 2082 1432 2658
rect 1376 2070 1432 2082
rect 1502 2658 1558 2670
rect 1502 2082 1513 2658
rect 1547 2082 1558 2658
rect 1502 2070 1558 2082
rect 1628 2658 1684 2670
rect 1628 2082 1639 2658
rect 1673 2082 1684 2658
rect 1628 2070 1684 2082
rect 1754 2658 1810 2670
rect 1754 2082 1765 2658
rect 1799 2082 1810 2658
rect 1754 2070 1810 2082
rect 1880 2658 1936 2670
rect 1880 2082 1891 2658
rect 1925 2082 1936 2658
rect 1880 2070 1936 2082
rect 2006 2658 2062 2670
rect 2006 2082 2017 2658
rect 2051 2082 2062 2658
rect 2006 2070 2062 2082
rect 2132 2658 2188 2670
rect 2132 2082 2143 2658
rect 2177 2082 2188 2658
rect 2132 2070 2188 2082
rect 2258 2658 2314 2670
rect 2258 2082 2269 2658
rect 2303 2082 2314 2658
rect 2258 2070 2314 2082
rect 2384 2658 2440 2670
rect 2384 2082 2395 2658
rect 2429 2082 2440 2658
rect 2384 2070 2440 2082
rect 2510 2658 2566 2670
rect 2510 2082 2521 2658
rect 2555 2082 2566 2658
rect 2510 2070 2566 2082
rect 2636 2658 2694 2670
rect 2636 2082 2647 2658
rect 2681 2082 2694 2658
rect 2636 2070 2694 2082
<< ndiffc >>
rect 233 1272 267 1648
rect 489 1272 523 1648
rect 745 1272 779 1648
rect 1001 1272 1035 1648
rect 1257 1272 1291 1648
rect 1513 1272 1547 1648
rect 1769 1272 1803 1648
rect 2025 1272 2059 1648
rect 2281 1272 2315 1648
rect 2537 1272 2571 1648
rect 2793 1272 2827 1648
rect 1257 172 1291 548
rect 1513 172 1547 548
rect 1769 172 1803 548
<< pdiffc >>
rect 379 2082 413 2658
rect 505 2082 539 2658
rect 631 2082 665 2658
rect 757 2082 791 2658
rect 883 2082 917 2658
rect 1009 2082 1043 2658
rect 1135 2082 1169 2658
rect 1261 2082 1295 2658
rect 1387 2082 1421 2658
rect 1513 2082 1547 2658
rect 1639 2082 1673 2658
rect 1765 2082 1799 2658
rect 1891 2082 1925 2658
rect 2017 2082 2051 2658
rect 2143 2082 2177 2658
rect 2269 2082 2303 2658
rect 2395 2082 2429 2658
rect 2521 2082 2555 2658
rect 2647 2082 2681 2658
<< psubdiff >>
rect 50 1636 160 1660
rect 50 1284 88 1636
rect 122 1284 160 1636
rect 50 1260 160 1284
rect 2900 1636 3010 1660
rect 2900 1284 2938 1636
rect 2972 1284 3010 1636
rect 2900 1260 3010 1284
rect 28 80 3032 100
rect 28 46 52 80
rect 3008 46 3032 80
rect 28 26 3032 46
<< nsubdiff >>
rect 164 2853 2896 2880
rect 164 2819 188 2853
rect 2872 2819 2896 2853
rect 164 2792 2896 2819
<< psubdiffcont >>
rect 88 1284 122 1636
rect 2938 1284 2972 1636
rect 52 46 3008 80
<< nsubdiffcont >>
rect 188 2819 2872 2853
<< poly >>
rect 424 2752 494 2768
rect 424 2718 442 2752
rect 476 2718 494 2752
rect 424 2670 494 2718
rect 550 2670 620 2696
rect 676 2670 746 2696
rect 802 2670 872 2696
rect 928 2670 998 2696
rect 1054 2670 1124 2696
rect 1180 2670 1250 2696
rect 1306 2670 1376 2696
rect 1432 2670 1502 2696
rect 1558 2670 1628 2696
rect 1684 2670 1754 2696
rect 1810 2670 1880 2696
rect 1936 2670 2006 2696
rect 2062 2670 2132 2696
rect 2188 2670 2258 2696
rect 2314 2670 2384 2696
rect 2440 2670 2510 2696
rect 2566 2670 2636 2696
rect 424 2044 494 2070
rect 550 2022 620 2070
rect 550 1988 568 2022
rect 602 1988 620 2022
rect 550 1972 620 1988
rect 676 2022 746 2070
rect 676 1988 694 2022
rect 728 1988 746 2022
rect 676 1972 746 1988
rect 802 2022 872 2070
rect 802 1988 820 2022
rect 854 1988 872 2022
rect 802 1972 872 1988
rect 928 2022 998 2070
rect 928 1988 946 2022
rect 980 1988 998 2022
rect 928 1972 998 1988
rect 1054 2022 1124 2070
rect 1054 1988 1072 2022
rect 1106 1988 1124 2022
rect 1054 1972 1124 1988
rect 1180 2022 1250 2070
rect 1180 1988 1198 2022
rect 1232 1988 1250 2022
rect 1180 1972 1250 1988
rect 1306 2022 1376 2070
rect 1306 1988 1324 2022
rect 1358 1988 1376 2022
rect 1306 1972 1376 1988
rect 1432 2022 1502 2070
rect 1432 1988 1450 2022
rect 1484 1988 1502 2022
rect 1432 1972 1502 1988
rect 1558 2022 1628 2070
rect 1558 1988 1576 2022
rect 1610 1988 1628 2022
rect 1558 1972 1628 1988
rect 1684 2022 1754 2070
rect 1684 1988 1702 2022
rect 1736 1988 1754 2022
rect 1684 1972 1754 1988
rect 1810 2022 1880 2070
rect 1810 1988 1828 2022
rect 1862 1988 1880 2022
rect 1810 1972 1880 1988
rect 1936 2022 2006 2070
rect 1936 1988 1954 2022
rect 1988 1988 2006 2022
rect 1936 1972 2006 1988
rect 2062 2022 2132 2070
rect 2062 1988 2080 2022
rect 2114 1988 2132 2022
rect 2062 1972 2132 1988
rect 2188 2022 2258 2070
rect 2188 1988 2206 2022
rect 2240 1988 2258 2022
rect 2188 1972 2258 1988
rect 2314 2022 2384 2070
rect 2314 1988 2332 2022
rect 2366 1988 2384 2022
rect 2314 1972 2384 1988
rect 2440 2022 2510 2070
rect 2440 1988 2458 2022
rect 2492 1988 2510 2022
rect 2440 1972 2510 1988
rect 2566 2022 2636 2070
rect 2566 1988 2584 2022
rect 2618 1988 2636 2022
rect 2566 1972 2636 1988
rect 278 1660 478 1686
rect 534 1660 734 1686
rect 790 1660 990 1686
rect 1046 1660 1246 1686
rect 1302 1660 1502 1686
rect 1558 1660 1758 1686
rect 1814 1660 2014 1686
rect 2070 1660 2270 1686
rect 2326 1660 2526 1686
rect 2582 1660 2782 1686
rect 278 1220 478 1260
rect 278 1186 361 1220
rect 395 1186 478 1220
rect 278 1170 478 1186
rect 534 1220 734 1260
rect 534 1186 617 1220
rect 651 1186 734 1220
rect 534 1170 734 1186
rect 790 1220 990 1260
rect 790 1186 873 1220
rect 907 1186 990 1220
rect 790 1170 990 1186
rect 1046 1220 1246 1260
rect 1046 1186 1129 1220
rect 1163 1186 1246 1220
rect 1046 1170 1246 1186
rect 1302 1220 1502 1260
rect 1302 1186 1385 1220
rect 1419 1186 1502 1220
rect 1302 1170 1502 1186
rect 1558 1220 1758 1260
rect 1558 1186 1641 1220
rect 1675 1186 1758 1220
rect 1558 1170 1758 1186
rect 1814 1220 2014 1260
rect 1814 1186 1897 1220
rect 1931 1186 2014 1220
rect 1814 1170 2014 1186
rect 2070 1220 2270 1260
rect 2070 1186 2153 1220
rect 2187 1186 2270 1220
rect 2070 1170 2270 1186
rect 2326 1220 2526 1260
rect 2326 1186 2409 1220
rect 2443 1186 2526 1220
rect 2326 1170 2526 1186
rect 2582 1220 2782 1260
rect 2582 1186 2665 1220
rect 2699 1186 2782 1220
rect 2582 1170 2782 1186
rect 1302 634 1502 650
rect 1302 600 1385 634
rect 1419 600 1502 634
rect 1302 560 1502 600
rect 1558 634 1758 650
rect 1558 600 1641 634
rect 1675 600 1758 634
rect 1558 560 1758 600
rect 1302 134 1502 160
rect 1558 134 1758 160
<< polycont >>
rect 442 2718 476 2752
rect 568 1988 602 2022
rect 694 1988 728 2022
rect 820 1988 854 2022
rect 946 1988 980 2022
rect 1072 1988 1106 2022
rect 1198 1988 1232 2022
rect 1324 1988 1358 2022
rect 1450 1988 1484 2022
rect 1576 1988 1610 2022
rect 1702 1988 1736 2022
rect 1828 1988 1862 2022
rect 1954 1988 1988 2022
rect 2080 1988 2114 2022
rect 2206 1988 2240 2022
rect 2332 1988 2366 2022
rect 2458 1988 2492 2022
rect 2584 1988 2618 2022
rect 361 1186 395 1220
rect 617 1186 651 1220
rect 873 1186 907 1220
rect 1129 1186 1163 1220
rect 1385 1186 1419 1220
rect 1641 1186 1675 1220
rect 1897 1186 1931 1220
rect 2153 1186 2187 1220
rect 2409 1186 2443 1220
rect 2665 1186 2699 1220
rect 1385 600 1419 634
rect 1641 600 1675 634
<< locali >>
rect 164 2853 2896 2880
rect 164 2819 188 2853
rect 2872 2819 2896 2853
rect 164 2792 2896 2819
rect 426 2752 539 2792
rect 426 2718 442 2752
rect 476 2718 539 2752
rect 379 2658 413 2674
rect 379 2066 413 2082
rect 505 2658 539 2718
rect 505 2066 539 2082
rect 631 2658 665 2674
rect 631 2066 665 2082
rect 757 2658 791 2792
rect 757 2066 791 2082
rect 883 2658 917 2674
rect 883 2066 917 2082
rect 1009 2658 1043 2792
rect 1009 2066 1043 2082
rect 1135 2658 1169 2674
rect 1135 2066 1169 2082
rect 1261 2658 1295 2792
rect 1261 2066 1295 2082
rect 1387 2658 1421 2674
rect 1387 2066 1421 2082
rect 1513 2658 1547 2792
rect 1513 2066 1547 2082
rect 1639 2658 1673 2674
rect 1639 2066 1673 2082
rect 1765 2658 1799 2792
rect 1765 2066 1799 2082
rect 1891 2658 1925 2674
rect 1891 2066 1925 2082
rect 2017 2658 2051 2792
rect 2017 2066 2051 2082
rect 2143 2658 2177 2674
rect 2143 2066 2177 2082
rect 2269 2658 2303 2792
rect 2269 2066 2303 2082
rect 2395 2658 2429 2674
rect 2395 2066 2429 2082
rect 2521 2658 2555 2792
rect 2521 2066 2555 2082
rect 2647 2658 2681 2674
rect 2647 2066 2681 2082
rect 552 1988 568 2022
rect 602 1988 618 2022
rect 678 1988 694 2022
rect 728 1988 744 2022
rect 804 1988 820 2022
rect 854 1988 870 2022
rect 930 1988 946 2022
rect 980 1988 996 2022
rect 1056 1988 1072 2022
rect 1106 1988 1122 2022
rect 1182 1988 1198 2022
rect 1232 1988 1248 2022
rect 1308 1988 1324 2022
rect 1358 1988 1374 2022
rect 1434 1988 1450 2022
rect 1484 1988 1500 2022
rect 1560 1988 1576 2022
rect 1610 1988 1626 2022
rect 1686 1988 1702 2022
rect 1736 1988 1752 2022
rect 1812 1988 1828 2022
rect 1862 1988 1878 2022
rect 1938 1988 1954 2022
rect 1988 1988 2004 2022
rect 2064 1988 2080 2022
rect 2114 1988 2130 2022
rect 2190 1988 2206 2022
rect 2240 1988 2256 2022
rect 2316 1988 2332 2022
rect 2366 1988 2382 2022
rect 2442 1988 2458 2022
rect 2492 1988 2508 2022
rect 2568 1988 2584 2022
rect 2618 1988 2634 2022
rect 568 1797 602 1988
rect 694 1797 728 1988
rect 820 1977 854 1988
rect 820 1763 854 1943
rect 946 1977 980 1988
rect 946 1763 980 1943
rect 1072 1887 1106 1988
rect 1072 1763 1106 1853
rect 1198 1887 1232 1988
rect 1198 1763 1232 1853
rect 1324 1887 1358 1988
rect 1324 1763 1358 1853
rect 1450 1887 1484 1988
rect 1450 1763 1484 1853
rect 1576 1887 1610 1988
rect 1576 1763 1610 1853
rect 1702 1887 1736 1988
rect 1702 1763 1736 1853
rect 1828 1887 1862 1988
rect 1828 1763 1862 1853
rect 1954 1887 1988 1988
rect 1954 1763 1988 1853
rect 2080 1977 2114 1988
rect 2080 1763 2114 1943
rect 2206 1977 2240 1988
rect 2206 1763 2240 1943
rect 2332 1797 2366 1988
rect 2458 1797 2492 1988
rect 88 1636 122 1652
rect 88 1261 122 1284
rect 233 1648 267 1664
rect 233 1256 267 1272
rect 489 1648 523 1664
rect 489 1256 523 1272
rect 745 1648 779 1664
rect 745 1256 779 1272
rect 1001 1648 1035 1664
rect 1001 1256 1035 1272
rect 1257 1648 1291 1664
rect 1257 1256 1291 1272
rect 1513 1648 1547 1664
rect 1513 1256 1547 1272
rect 1769 1648 1803 1664
rect 1769 1256 1803 1272
rect 2025 1648 2059 1664
rect 2025 1256 2059 1272
rect 2281 1648 2315 1664
rect 2281 1256 2315 1272
rect 2537 1648 2571 1664
rect 2537 1256 2571 1272
rect 2793 1648 2827 1664
rect 2793 1256 2827 1272
rect 2938 1636 2972 1652
rect 2938 1261 2972 1284
rect 88 1220 122 1227
rect 2938 1220 2972 1227
rect 88 1186 361 1220
rect 395 1186 411 1220
rect 601 1186 617 1220
rect 651 1186 667 1220
rect 857 1186 873 1220
rect 907 1186 923 1220
rect 1113 1186 1129 1220
rect 1163 1186 1179 1220
rect 1369 1186 1385 1220
rect 1419 1186 1435 1220
rect 1625 1186 1641 1220
rect 1675 1186 1691 1220
rect 1881 1186 1897 1220
rect 1931 1186 1947 1220
rect 2137 1186 2153 1220
rect 2187 1186 2203 1220
rect 2393 1186 2409 1220
rect 2443 1186 2459 1220
rect 2649 1186 2665 1220
rect 2699 1186 2972 1220
rect 88 991 122 1186
rect 617 1081 651 1186
rect 873 1081 907 1186
rect 1129 1171 1163 1186
rect 1129 1047 1163 1137
rect 1385 1171 1419 1186
rect 1385 1047 1419 1137
rect 1641 1171 1675 1186
rect 1641 1047 1675 1137
rect 1897 1171 1931 1186
rect 1897 1047 1931 1137
rect 2153 1081 2187 1186
rect 2409 1081 2443 1186
rect 88 721 122 957
rect 2938 991 2972 1186
rect 88 100 122 687
rect 1257 811 1291 901
rect 1257 548 1291 777
rect 1369 600 1385 634
rect 1419 600 1435 634
rect 1513 600 1641 634
rect 1675 600 1691 634
rect 1257 156 1291 172
rect 1513 548 1547 600
rect 1513 100 1547 172
rect 1769 548 1803 867
rect 1769 156 1803 172
rect 2938 721 2972 957
rect 2938 100 2972 687
rect 28 80 3032 100
rect 28 46 52 80
rect 3008 46 3032 80
rect 28 26 3032 46
<< viali >>
rect 188 2819 2872 2853
rect 379 2233 413 2267
rect 631 2233 665 2267
rect 883 2473 917 2507
rect 1135 2473 1169 2507
rect 1387 2233 1421 2267
rect 1639 2233 1673 2267
rect 1891 2473 1925 2507
rect 2143 2473 2177 2507
rect 2395 2233 2429 2267
rect 2647 2473 2681 2507
rect 2584 1988 2618 2022
rect 568 1763 602 1797
rect 694 1763 728 1797
rect 820 1943 854 1977
rect 946 1943 980 1977
rect 1072 1853 1106 1887
rect 1198 1853 1232 1887
rect 1324 1853 1358 1887
rect 1450 1853 1484 1887
rect 1576 1853 1610 1887
rect 1702 1853 1736 1887
rect 1828 1853 1862 1887
rect 1954 1853 1988 1887
rect 2080 1943 2114 1977
rect 2206 1943 2240 1977
rect 2332 1763 2366 1797
rect 2458 1763 2492 1797
rect 88 1227 122 1261
rect 233 1443 267 1477
rect 489 1443 523 1477
rect 745 1313 779 1347
rect 1001 1443 1035 1477
rect 1257 1573 1291 1607
rect 1513 1443 1547 1477
rect 1769 1573 1803 1607
rect 2025 1443 2059 1477
rect 2281 1313 2315 1347
rect 2537 1443 2571 1477
rect 2793 1443 2827 1477
rect 2938 1227 2972 1261
rect 617 1047 651 1081
rect 873 1047 907 1081
rect 1129 1137 1163 1171
rect 1385 1137 1419 1171
rect 1641 1137 1675 1171
rect 1897 1137 1931 1171
rect 2153 1047 2187 1081
rect 2409 1047 2443 1081
rect 88 957 122 991
rect 2938 957 2972 991
rect 88 687 122 721
rect 1257 777 1291 811
rect 1769 867 1803 901
rect 1385 600 1419 634
rect 2938 687 2972 721
rect 52 46 3008 80
<< metal1 >>
rect 0 2853 3060 2916
rect 0 2819 188 2853
rect 2872 2819 3060 2853
rect 0 2804 3060 2819
rect 367 2507 1664 2516
rect 367 2473 883 2507
rect 917 2473 1135 2507
rect 1169 2473 1664 2507
rect 367 2464 1664 2473
rect 1716 2507 2693 2516
rect 1716 2473 1891 2507
rect 1925 2473 2143 2507
rect 2177 2473 2647 2507
rect 2681 2473 2693 2507
rect 1716 2464 2693 2473
rect 367 2267 1344 2276
rect 1396 2267 2693 2276
rect 367 2233 379 2267
rect 413 2233 631 2267
rect 665 2233 1344 2267
rect 1421 2233 1639 2267
rect 1673 2233 2395 2267
rect 2429 2233 2693 2267
rect 367 2224 1344 2233
rect 1396 2224 2693 2233
rect 556 1977 1664 1986
rect 556 1943 820 1977
rect 854 1943 946 1977
rect 980 1943 1664 1977
rect 556 1934 1664 1943
rect 1716 1977 2504 1986
rect 2567 1979 2575 2031
rect 2627 1979 2635 2031
rect 1716 1943 2080 1977
rect 2114 1943 2206 1977
rect 2240 1943 2504 1977
rect 1716 1934 2504 1943
rect 556 1887 1504 1896
rect 556 1853 1072 1887
rect 1106 1853 1198 1887
rect 1232 1853 1324 1887
rect 1358 1853 1450 1887
rect 1484 1853 1504 1887
rect 556 1844 1504 1853
rect 1556 1887 2504 1896
rect 1556 1853 1576 1887
rect 1610 1853 1702 1887
rect 1736 1853 1828 1887
rect 1862 1853 1954 1887
rect 1988 1853 2504 1887
rect 1556 1844 2504 1853
rect 556 1797 1344 1806
rect 556 1763 568 1797
rect 602 1763 694 1797
rect 728 1763 1344 1797
rect 556 1754 1344 1763
rect 1396 1797 2504 1806
rect 1396 1763 2332 1797
rect 2366 1763 2458 1797
rect 2492 1763 2504 1797
rect 1396 1754 2504 1763
rect 733 1607 1344 1616
rect 733 1573 1257 1607
rect 1291 1573 1344 1607
rect 733 1564 1344 1573
rect 1396 1607 2327 1616
rect 1396 1573 1769 1607
rect 1803 1573 2327 1607
rect 1396 1564 2327 1573
rect 221 1477 1504 1486
rect 1556 1477 2839 1486
rect 221 1443 233 1477
rect 267 1443 489 1477
rect 523 1443 1001 1477
rect 1035 1443 1504 1477
rect 1556 1443 2025 1477
rect 2059 1443 2537 1477
rect 2571 1443 2793 1477
rect 2827 1443 2839 1477
rect 221 1434 1504 1443
rect 1556 1434 2839 1443
rect 733 1347 1664 1356
rect 733 1313 745 1347
rect 779 1313 1664 1347
rect 733 1304 1664 1313
rect 1716 1347 2327 1356
rect 1716 1313 2281 1347
rect 2315 1313 2327 1347
rect 1716 1304 2327 1313
rect 60 1261 3000 1270
rect 60 1227 88 1261
rect 122 1227 2938 1261
rect 2972 1227 3000 1261
rect 60 1218 3000 1227
rect 474 1128 480 1180
rect 532 1171 2455 1180
rect 532 1137 1129 1171
rect 1163 1137 1385 1171
rect 1419 1137 1641 1171
rect 1675 1137 1897 1171
rect 1931 1137 2455 1171
rect 532 1128 2455 1137
rect 474 1038 480 1090
rect 532 1081 2455 1090
rect 532 1047 617 1081
rect 651 1047 873 1081
rect 907 1047 2153 1081
rect 2187 1047 2409 1081
rect 2443 1047 2455 1081
rect 532 1038 2455 1047
rect 60 991 3000 1000
rect 60 957 88 991
rect 122 957 2938 991
rect 2972 957 3000 991
rect 60 948 3000 957
rect 1245 858 1664 910
rect 1716 901 2968 910
rect 1716 867 1769 901
rect 1803 867 2968 901
rect 1716 858 2968 867
rect 3020 858 3026 910
rect 1245 811 1344 820
rect 1245 777 1257 811
rect 1291 777 1344 811
rect 1245 768 1344 777
rect 1396 768 2968 820
rect 3020 768 3026 820
rect 60 721 3000 730
rect 60 687 88 721
rect 122 687 2938 721
rect 2972 687 3000 721
rect 60 678 3000 687
rect 1368 591 1376 643
rect 1428 591 1436 643
rect 0 80 3060 112
rect 0 46 52 80
rect 3008 46 3060 80
rect 0 0 3060 46
<< via1 >>
rect 1664 2464 1716 2516
rect 1344 2267 1396 2276
rect 1344 2233 1387 2267
rect 1387 2233 1396 2267
rect 1344 2224 1396 2233
rect 1664 1934 1716 1986
rect 2575 2022 2627 2031
rect 2575 1988 2584 2022
rect 2584 1988 2618 2022
rect 2618 1988 2627 2022
rect 2575 1979 2627 1988
rect 1504 1844 1556 1896
rect 1344 1754 1396 1806
rect 1344 1564 1396 1616
rect 1504 1477 1556 1486
rect 1504 1443 1513 1477
rect 1513 1443 1547 1477
rect 1547 1443 1556 1477
rect 1504 1434 1556 1443
rect 1664 1304 1716 1356
rect 480 1128 532 1180
rect 480 1038 532 1090
rect 1664 858 1716 910
rect 2968 858 3020 910
rect 1344 768 1396 820
rect 2968 768 3020 820
rect 1376 634 1428 643
rect 1376 600 1385 634
rect 1385 600 1419 634
rect 1419 600 1428 634
rect 1376 591 1428 600
<< metal2 >>
rect 1344 2276 1396 2522
rect 1344 1806 1396 2224
rect 1504 1896 1556 2916
rect 1504 1838 1556 1844
rect 1664 2516 1716 2522
rect 1664 1986 1716 2464
rect 2575 2031 2627 2916
rect 2575 1973 2627 1979
rect 1344 1616 1396 1754
rect 0 1128 480 1180
rect 532 1128 538 1180
rect 0 1038 480 1090
rect 532 1038 538 1090
rect 1344 820 1396 1564
rect 1344 762 1396 768
rect 1504 1486 1556 1492
rect 1376 643 1428 649
rect 1376 0 1428 591
rect 1504 0 1556 1434
rect 1664 1356 1716 1934
rect 1664 910 1716 1304
rect 2962 858 2968 910
rect 3020 858 3060 910
rect 1664 762 1716 858
rect 2962 768 2968 820
rect 3020 768 3060 820
<< labels >>
rlabel metal2 0 1038 60 1090 0 inp
port 1 nsew
rlabel metal2 0 1128 60 1180 0 inn
port 2 nsew
rlabel metal2 3000 768 3060 820 0 outp
port 3 nsew
rlabel metal2 3000 858 3060 910 0 outn
port 4 nsew
rlabel metal2 1504 0 1556 60 0 tail
port 5 nsew
rlabel metal2 1504 2856 1556 2916 0 vbp
port 6 nsew
rlabel metal2 1376 0 1428 60 0 hold
port 7 nsew
rlabel metal2 2575 2856 2627 2916 0 hold_b
port 8 nsew
rlabel metal1 0 2804 3060 2916 0 vdd
port 9 nsew
rlabel metal1 0 0 3060 112 0 vss
port 10 nsew
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 208 986 3632 1936
<< nwell >>
rect 128 1730 3712 2916
rect 128 1192 414 1730
rect 3426 1192 3712 1730
rect 128 904 3712 1192
<< nmos >>
rect 668 1260 868 1660
rect 924 1260 1124 1660
rect 1180 1260 1380 1660
rect 1436 1260 1636 1660
rect 1692 1260 1892 1660
rect 1948 1260 2148 1660
rect 2204 1260 2404 1660
rect 2460 1260 2660 1660
rect 2716 1260 2916 1660
rect 2972 1260 3172 1660
rect 1692 160 1892 560
rect 1948 160 2148 560
<< pmos >>
rect 814 2070 884 2670
rect 940 2070 1010 2670
rect 1066 2070 1136 2670
rect 1192 2070 1262 2670
rect 1318 2070 1388 2670
rect 1444 2070 1514 2670
rect 1570 2070 1640 2670
rect 1696 2070 1766 2670
rect 1822 2070 1892 2670
rect 1948 2070 2018 2670
rect 2074 2070 2144 2670
rect 2200 2070 2270 2670
rect 2326 2070 2396 2670
rect 2452 2070 2522 2670
rect 2578 2070 2648 2670
rect 2704 2070 2774 2670
rect 2830 2070 2900 2670
rect 2956 2070 3026 2670
<< ndiff >>
rect 610 1648 668 1660
rect 610 1272 623 1648
rect 657 1272 668 1648
rect 610 1260 668 1272
rect 868 1648 924 1660
rect 868 1272 879 1648
rect 913 1272 924 1648
rect 868 1260 924 1272
rect 1124 1648 1180 1660
rect 1124 1272 1135 1648
rect 1169 1272 1180 1648
rect 1124 1260 1180 1272
rect 1380 1648 1436 1660
rect 1380 1272 1391 1648
rect 1425 1272 1436 1648
rect 1380 1260 1436 1272
rect 1636 1648 1692 1660
rect 1636 1272 1647 1648
rect 1681 1272 1692 1648
rect 1636 1260 1692 1272
rect 1892 1648 1948 1660
rect 1892 1272 1903 1648
rect 1937 1272 1948 1648
rect 1892 1260 1948 1272
rect 2148 1648 2204 1660
rect 2148 1272 2159 1648
rect 2193 1272 2204 1648
rect 2148 1260 2204 1272
rect 2404 1648 2460 1660
rect 2404 1272 2415 1648
rect 2449 1272 2460 1648
rect 2404 1260 2460 1272
rect 2660 1648 2716 1660
rect 2660 1272 2671 1648
rect 2705 1272 2716 1648
rect 2660 1260 2716 1272
rect 2916 1648 2972 1660
rect 2916 1272 2927 1648
rect 2961 1272 2972 1648
rect 2916 1260 2972 1272
rect 3172 1648 3230 1660
rect 3172 1272 3183 1648
rect 3217 1272 3230 1648
rect 3172 1260 3230 1272
rect 1634 548 1692 560
rect 1634 172 1647 548
rect 1681 172 1692 548
rect 1634 160 1692 172
rect 1892 548 1948 560
rect 1892 172 1903 548
rect 1937 172 1948 548
rect 1892 160 1948 172
rect 2148 548 2206 560
rect 2148 172 2159 548
rect 2193 172 2206 548
rect 2148 160 2206 172
<< pdiff >>
rect 756 2658 814 2670
rect 756 2082 769 2658
rect 803 2082 814 2658
rect 756 2070 814 2082
rect 884 2658 940 2670
rect 884 2082 895 2658
rect 929 2082 940 2658
rect 884 2070 940 2082
rect 1010 2658 1066 2670
rect 1010 2082 1021 2658
rect 1055 2082 1066 2658
rect 1010 2070 1066 2082
rect 1136 2658 1192 2670
rect 1136 2082 1147 2658
rect 1181 2082 1192 2658
rect 1136 2070 1192 2082
rect 1262 2658 1318 2670
rect 1262 2082 1273 2658
rect 1307 2082 1318 2658
rect 1262 2070 1318 2082
rect 1388 2658 1444 2670
rect 1388 2082 1399 2658
rect 1433 2082 1444 2658
rect 1388 2070 1444 2082
rect 1514 2658 1570 2670
rect 1514 2082 1525 2658
rect 1559 2082 1570 2658
rect 1514 2070 1570 2082
rect 1640 2658 1696 2670
rect 1640 2082 1651 2658
rect 1685 2082 1696 2658
rect 1640 2070 1696 2082
rect 1766 2658 1822 2670
rect 1766 2082 1777 2658
rect 1811 2082 1822 2658
rect 1766 2070 1822 2082
rect 1892 2658 1948 2670
rect 1892 2082 1903 2658
rect 1937 2082 1948 2658
rect 1892 2070 1948 2082
rect 2018 2658 2074 2670
rect 2018 2082 2029 2658
rect 2063 2082 2074 2658
rect 2018 2070 2074 2082
rect 2144 2658 2200 2670
rect 2144 2082 2155 2658
rect 2189 2082 2200 2658
rect 2144 2070 2200 2082
rect 2270 2658 2326 2670
rect 2270 2082 2281 2658
rect 2315 2082 2326 2658
rect 2270 2070 2326 2082
rect 2396 2658 2452 2670
rect 2396 2082 2407 2658
rect 2441 2082 2452 2658
rect 2396 2070 2452 2082
rect 2522 2658 2578 2670
rect 2522 2082 2533 2658
rect 2567 2082 2578 2658
rect 2522 2070 2578 2082
rect 2648 2658 2704 2670
rect 2648 2082 2659 2658
rect 2693 2082 2704 2658
rect 2648 2070 2704 2082
rect 2774 2658 2830 2670
rect 2774 2082 2785 2658
rect 2819 2082 2830 2658
rect 2774 2070 2830 2082
rect 2900 2658 2956 2670
rect 2900 2082 2911 2658
rect 2945 2082 2956 2658
rect 2900 2070 2956 2082
rect 3026 2658 3084 2670
rect 3026 2082 3037 2658
rect 3071 2082 3084 2658
rect 3026 2070 3084 2082
<< ndiffc >>
rect 623 1272 657 1648
rect 879 1272 913 1648
rect 1135 1272 1169 1648
rect 1391 1272 1425 1648
rect 1647 1272 1681 1648
rect 1903 1272 1937 1648
rect 2159 1272 2193 1648
rect 2415 1272 2449 1648
rect 2671 1272 2705 1648
rect 2927 1272 2961 1648
rect 3183 1272 3217 1648
rect 1647 172 1681 548
rect 1903 172 1937 548
rect 2159 172 2193 548
<< pdiffc >>
rect 769 2082 803 2658
rect 895 2082 929 2658
rect 1021 2082 1055 2658
rect 1147 2082 1181 2658
rect 1273 2082 1307 2658
rect 1399 2082 1433 2658
rect 1525 2082 1559 2658
rect 1651 2082 1685 2658
rect 1777 2082 1811 2658
rect 1903 2082 1937 2658
rect 2029 2082 2063 2658
rect 2155 2082 2189 2658
rect 2281 2082 2315 2658
rect 2407 2082 2441 2658
rect 2533 2082 2567 2658
rect 2659 2082 2693 2658
rect 2785 2082 2819 2658
rect 2911 2082 2945 2658
rect 3037 2082 3071 2658
<< psubdiff >>
rect 440 1636 550 1660
rect 440 1284 478 1636
rect 512 1284 550 1636
rect 440 1260 550 1284
rect 3290 1636 3400 1660
rect 3290 1284 3328 1636
rect 3362 1284 3400 1636
rect 3290 1260 3400 1284
rect 28 80 3812 100
rect 28 46 52 80
rect 3788 46 3812 80
rect 28 26 3812 46
<< nsubdiff >>
rect 164 2853 3676 2880
rect 164 2819 188 2853
rect 3652 2819 3676 2853
rect 164 2792 3676 2819
rect 164 2768 238 2792
rect 3602 2768 3676 2792
rect 164 1036 184 2768
rect 218 1036 238 2768
rect 164 1012 238 1036
rect 3602 1036 3622 2768
rect 3656 1036 3676 2768
rect 3602 1012 3676 1036
rect 164 993 3676 1012
rect 164 959 188 993
rect 3652 959 3676 993
rect 164 940 3676 959
<< psubdiffcont >>
rect 478 1284 512 1636
rect 3328 1284 3362 1636
rect 52 46 3788 80
<< nsubdiffcont >>
rect 188 2819 3652 2853
rect 184 1036 218 2768
rect 3622 1036 3656 2768
rect 188 959 3652 993
<< poly >>
rect 814 2752 884 2768
rect 814 2718 832 2752
rect 866 2718 884 2752
rect 814 2670 884 2718
rect 940 2670 1010 2696
rect 1066 2670 1136 2696
rect 1192 2670 1262 2696
rect 1318 2670 1388 2696
rect 1444 2670 1514 2696
rect 1570 2670 1640 2696
rect 1696 2670 1766 2696
rect 1822 2670 1892 2696
rect 1948 2670 2018 2696
rect 2074 2670 2144 2696
rect 2200 2670 2270 2696
rect 2326 2670 2396 2696
rect 2452 2670 2522 2696
rect 2578 2670 2648 2696
rect 2704 2670 2774 2696
rect 2830 2670 2900 2696
rect 2956 2670 3026 2696
rect 814 2044 884 2070
rect 940 2022 1010 2070
rect 940 1988 958 2022
rect 992 1988 1010 2022
rect 940 1972 1010 1988
rect 1066 2022 1136 2070
rect 1066 1988 1084 2022
rect 1118 1988 1136 2022
rect 1066 1972 1136 1988
rect 1192 2022 1262 2070
rect 1192 1988 1210 2022
rect 1244 1988 1262 2022
rect 1192 1972 1262 1988
rect 1318 2022 1388 2070
rect 1318 1988 1336 2022
rect 1370 1988 1388 2022
rect 1318 1972 1388 1988
rect 1444 2022 1514 2070
rect 1444 1988 1462 2022
rect 1496 1988 1514 2022
rect 1444 1972 1514 1988
rect 1570 2022 1640 2070
rect 1570 1988 1588 2022
rect 1622 1988 1640 2022
rect 1570 1972 1640 1988
rect 1696 2022 1766 2070
rect 1696 1988 1714 2022
rect 1748 1988 1766 2022
rect 1696 1972 1766 1988
rect 1822 2022 1892 2070
rect 1822 1988 1840 2022
rect 1874 1988 1892 2022
rect 1822 1972 1892 1988
rect 1948 2022 2018 2070
rect 1948 1988 1966 2022
rect 2000 1988 2018 2022
rect 1948 1972 2018 1988
rect 2074 2022 2144 2070
rect 2074 1988 2092 2022
rect 2126 1988 2144 2022
rect 2074 1972 2144 1988
rect 2200 2022 2270 2070
rect 2200 1988 2218 2022
rect 2252 1988 2270 2022
rect 2200 1972 2270 1988
rect 2326 2022 2396 2070
rect 2326 1988 2344 2022
rect 2378 1988 2396 2022
rect 2326 1972 2396 1988
rect 2452 2022 2522 2070
rect 2452 1988 2470 2022
rect 2504 1988 2522 2022
rect 2452 1972 2522 1988
rect 2578 2022 2648 2070
rect 2578 1988 2596 2022
rect 2630 1988 2648 2022
rect 2578 1972 2648 1988
rect 2704 2022 2774 2070
rect 2704 1988 2722 2022
rect 2756 1988 2774 2022
rect 2704 1972 2774 1988
rect 2830 2022 2900 2070
rect 2830 1988 2848 2022
rect 2882 1988 2900 2022
rect 2830 1972 2900 1988
rect 2956 2022 3026 2070
rect 2956 1988 2974 2022
rect 3008 1988 3026 2022
rect 2956 1972 3026 1988
rect 668 1660 868 1686
rect 924 1660 1124 1686
rect 1180 1660 1380 1686
rect 1436 1660 1636 1686
rect 1692 1660 1892 1686
rect 1948 1660 2148 1686
rect 2204 1660 2404 1686
rect 2460 1660 2660 1686
rect 2716 1660 2916 1686
rect 2972 1660 3172 1686
rect 668 1220 868 1260
rect 668 1186 751 1220
rect 785 1186 868 1220
rect 668 1170 868 1186
rect 924 1220 1124 1260
rect 924 1186 1007 1220
rect 1041 1186 1124 1220
rect 924 1170 1124 1186
rect 1180 1220 1380 1260
rect 1180 1186 1263 1220
rect 1297 1186 1380 1220
rect 1180 1170 1380 1186
rect 1436 1220 1636 1260
rect 1436 1186 1519 1220
rect 1553 1186 1636 1220
rect 1436 1170 1636 1186
rect 1692 1220 1892 1260
rect 1692 1186 1775 1220
rect 1809 1186 1892 1220
rect 1692 1170 1892 1186
rect 1948 1220 2148 1260
rect 1948 1186 2031 1220
rect 2065 1186 2148 1220
rect 1948 1170 2148 1186
rect 2204 1220 2404 1260
rect 2204 1186 2287 1220
rect 2321 1186 2404 1220
rect 2204 1170 2404 1186
rect 2460 1220 2660 1260
rect 2460 1186 2543 1220
rect 2577 1186 2660 1220
rect 2460 1170 2660 1186
rect 2716 1220 2916 1260
rect 2716 1186 2799 1220
rect 2833 1186 2916 1220
rect 2716 1170 2916 1186
rect 2972 1220 3172 1260
rect 2972 1186 3055 1220
rect 3089 1186 3172 1220
rect 2972 1170 3172 1186
rect 1692 634 1892 650
rect 1692 600 1775 634
rect 1809 600 1892 634
rect 1692 560 1892 600
rect 1948 634 2148 650
rect 1948 600 2031 634
rect 2065 600 2148 634
rect 1948 560 2148 600
rect 1692 134 1892 160
rect 1948 134 2148 160
<< polycont >>
rect 832 2718 866 2752
rect 958 1988 992 2022
rect 1084 1988 1118 2022
rect 1210 1988 1244 2022
rect 1336 1988 1370 2022
rect 1462 1988 1496 2022
rect 1588 1988 1622 2022
rect 1714 1988 1748 2022
rect 1840 1988 1874 2022
rect 1966 1988 2000 2022
rect 2092 1988 2126 2022
rect 2218 1988 2252 2022
rect 2344 1988 2378 2022
rect 2470 1988 2504 2022
rect 2596 1988 2630 2022
rect 2722 1988 2756 2022
rect 2848 1988 2882 2022
rect 2974 1988 3008 2022
rect 751 1186 785 1220
rect 1007 1186 1041 1220
rect 1263 1186 1297 1220
rect 1519 1186 1553 1220
rect 1775 1186 1809 1220
rect 2031 1186 2065 1220
rect 2287 1186 2321 1220
rect 2543 1186 2577 1220
rect 2799 1186 2833 1220
rect 3055 1186 3089 1220
rect 1775 600 1809 634
rect 2031 600 2065 634
<< locali >>
rect 164 2853 3676 2880
rect 164 2819 188 2853
rect 3652 2819 3676 2853
rect 164 2792 3676 2819
rect 184 2768 218 2792
rect 816 2752 929 2792
rect 816 2718 832 2752
rect 866 2718 929 2752
rect 769 2658 803 2674
rect 769 2066 803 2082
rect 895 2658 929 2718
rect 895 2066 929 2082
rect 1021 2658 1055 2674
rect 1021 2066 1055 2082
rect 1147 2658 1181 2792
rect 1147 2066 1181 2082
rect 1273 2658 1307 2674
rect 1273 2066 1307 2082
rect 1399 2658 1433 2792
rect 1399 2066 1433 2082
rect 1525 2658 1559 2674
rect 1525 2066 1559 2082
rect 1651 2658 1685 2792
rect 1651 2066 1685 2082
rect 1777 2658 1811 2674
rect 1777 2066 1811 2082
rect 1903 2658 1937 2792
rect 1903 2066 1937 2082
rect 2029 2658 2063 2674
rect 2029 2066 2063 2082
rect 2155 2658 2189 2792
rect 2155 2066 2189 2082
rect 2281 2658 2315 2674
rect 2281 2066 2315 2082
rect 2407 2658 2441 2792
rect 2407 2066 2441 2082
rect 2533 2658 2567 2674
rect 2533 2066 2567 2082
rect 2659 2658 2693 2792
rect 2659 2066 2693 2082
rect 2785 2658 2819 2674
rect 2785 2066 2819 2082
rect 2911 2658 2945 2792
rect 3622 2768 3656 2792
rect 2911 2066 2945 2082
rect 3037 2658 3071 2674
rect 3037 2066 3071 2082
rect 942 1988 958 2022
rect 992 1988 1008 2022
rect 1068 1988 1084 2022
rect 1118 1988 1134 2022
rect 1194 1988 1210 2022
rect 1244 1988 1260 2022
rect 1320 1988 1336 2022
rect 1370 1988 1386 2022
rect 1446 1988 1462 2022
rect 1496 1988 1512 2022
rect 1572 1988 1588 2022
rect 1622 1988 1638 2022
rect 1698 1988 1714 2022
rect 1748 1988 1764 2022
rect 1824 1988 1840 2022
rect 1874 1988 1890 2022
rect 1950 1988 1966 2022
rect 2000 1988 2016 2022
rect 2076 1988 2092 2022
rect 2126 1988 2142 2022
rect 2202 1988 2218 2022
rect 2252 1988 2268 2022
rect 2328 1988 2344 2022
rect 2378 1988 2394 2022
rect 2454 1988 2470 2022
rect 2504 1988 2520 2022
rect 2580 1988 2596 2022
rect 2630 1988 2646 2022
rect 2706 1988 2722 2022
rect 2756 1988 2772 2022
rect 2832 1988 2848 2022
rect 2882 1988 2898 2022
rect 2958 1988 2974 2022
rect 3008 1988 3024 2022
rect 958 1797 992 1988
rect 1084 1797 1118 1988
rect 1210 1977 1244 1988
rect 1210 1763 1244 1943
rect 1336 1977 1370 1988
rect 1336 1763 1370 1943
rect 1462 1887 1496 1988
rect 1462 1763 1496 1853
rect 1588 1887 1622 1988
rect 1588 1763 1622 1853
rect 1714 1887 1748 1988
rect 1714 1763 1748 1853
rect 1840 1887 1874 1988
rect 1840 1763 1874 1853
rect 1966 1887 2000 1988
rect 1966 1763 2000 1853
rect 2092 1887 2126 1988
rect 2092 1763 2126 1853
rect 2218 1887 2252 1988
rect 2218 1763 2252 1853
rect 2344 1887 2378 1988
rect 2344 1763 2378 1853
rect 2470 1977 2504 1988
rect 2470 1763 2504 1943
rect 2596 1977 2630 1988
rect 2596 1763 2630 1943
rect 2722 1797 2756 1988
rect 2848 1797 2882 1988
rect 478 1636 512 1652
rect 478 1268 512 1284
rect 623 1648 657 1664
rect 623 1256 657 1272
rect 879 1648 913 1664
rect 879 1256 913 1272
rect 1135 1648 1169 1664
rect 1135 1256 1169 1272
rect 1391 1648 1425 1664
rect 1391 1256 1425 1272
rect 1647 1648 1681 1664
rect 1647 1256 1681 1272
rect 1903 1648 1937 1664
rect 1903 1256 1937 1272
rect 2159 1648 2193 1664
rect 2159 1256 2193 1272
rect 2415 1648 2449 1664
rect 2415 1256 2449 1272
rect 2671 1648 2705 1664
rect 2671 1256 2705 1272
rect 2927 1648 2961 1664
rect 2927 1256 2961 1272
rect 3183 1648 3217 1664
rect 3183 1256 3217 1272
rect 3328 1636 3362 1652
rect 3328 1268 3362 1284
rect 553 1220 587 1227
rect 3253 1220 3287 1227
rect 553 1186 751 1220
rect 785 1186 801 1220
rect 991 1186 1007 1220
rect 1041 1186 1057 1220
rect 1247 1186 1263 1220
rect 1297 1186 1313 1220
rect 1503 1186 1519 1220
rect 1553 1186 1569 1220
rect 1759 1186 1775 1220
rect 1809 1186 1825 1220
rect 2015 1186 2031 1220
rect 2065 1186 2081 1220
rect 2271 1186 2287 1220
rect 2321 1186 2337 1220
rect 2527 1186 2543 1220
rect 2577 1186 2593 1220
rect 2783 1186 2799 1220
rect 2833 1186 2849 1220
rect 3039 1186 3055 1220
rect 3089 1186 3287 1220
rect 1007 1081 1041 1186
rect 1263 1081 1297 1186
rect 1519 1171 1553 1186
rect 1519 1047 1553 1137
rect 1775 1171 1809 1186
rect 1775 1047 1809 1137
rect 2031 1171 2065 1186
rect 2031 1047 2065 1137
rect 2287 1171 2321 1186
rect 2287 1047 2321 1137
rect 2543 1081 2577 1186
rect 2799 1081 2833 1186
rect 184 1012 218 1036
rect 3622 1012 3656 1036
rect 164 993 3676 1012
rect 164 959 188 993
rect 3652 959 3676 993
rect 164 940 3676 959
rect 1647 811 1681 901
rect 1647 548 1681 777
rect 1759 600 1775 634
rect 1809 600 1825 634
rect 1903 600 2031 634
rect 2065 600 2081 634
rect 1647 156 1681 172
rect 1903 548 1937 600
rect 1903 100 1937 172
rect 2159 548 2193 867
rect 2159 156 2193 172
rect 28 80 3812 100
rect 28 46 52 80
rect 3788 46 3812 80
rect 28 26 3812 46
<< viali >>
rect 188 2819 3652 2853
rect 769 2233 803 2267
rect 1021 2233 1055 2267
rect 1273 2473 1307 2507
rect 1525 2473 1559 2507
rect 1777 2233 1811 2267
rect 2029 2233 2063 2267
rect 2281 2473 2315 2507
rect 2533 2473 2567 2507
rect 2785 2233 2819 2267
rect 3037 2473 3071 2507
rect 2974 1988 3008 2022
rect 958 1763 992 1797
rect 1084 1763 1118 1797
rect 1210 1943 1244 1977
rect 1336 1943 1370 1977
rect 1462 1853 1496 1887
rect 1588 1853 1622 1887
rect 1714 1853 1748 1887
rect 1840 1853 1874 1887
rect 1966 1853 2000 1887
rect 2092 1853 2126 1887
rect 2218 1853 2252 1887
rect 2344 1853 2378 1887
rect 2470 1943 2504 1977
rect 2596 1943 2630 1977
rect 2722 1763 2756 1797
rect 2848 1763 2882 1797
rect 478 1443 512 1477
rect 623 1443 657 1477
rect 553 1227 587 1261
rect 879 1443 913 1477
rect 1135 1313 1169 1347
rect 1391 1443 1425 1477
rect 1647 1573 1681 1607
rect 1903 1443 1937 1477
rect 2159 1573 2193 1607
rect 2415 1443 2449 1477
rect 2671 1313 2705 1347
rect 2927 1443 2961 1477
rect 3183 1443 3217 1477
rect 3328 1443 3362 1477
rect 3253 1227 3287 1261
rect 1007 1047 1041 1081
rect 1263 1047 1297 1081
rect 1519 1137 1553 1171
rect 1775 1137 1809 1171
rect 2031 1137 2065 1171
rect 2287 1137 2321 1171
rect 2543 1047 2577 1081
rect 2799 1047 2833 1081
rect 1647 777 1681 811
rect 2159 867 2193 901
rect 1775 600 1809 634
rect 52 46 3788 80
<< metal1 >>
rect 0 2853 3840 2916
rect 0 2819 188 2853
rect 3652 2819 3840 2853
rect 0 2804 3840 2819
rect 757 2507 2054 2516
rect 757 2473 1273 2507
rect 1307 2473 1525 2507
rect 1559 2473 2054 2507
rect 757 2464 2054 2473
rect 2106 2507 3083 2516
rect 2106 2473 2281 2507
rect 2315 2473 2533 2507
rect 2567 2473 3037 2507
rect 3071 2473 3083 2507
rect 2106 2464 3083 2473
rect 757 2267 1734 2276
rect 1786 2267 3083 2276
rect 757 2233 769 2267
rect 803 2233 1021 2267
rect 1055 2233 1734 2267
rect 1811 2233 2029 2267
rect 2063 2233 2785 2267
rect 2819 2233 3083 2267
rect 757 2224 1734 2233
rect 1786 2224 3083 2233
rect 946 1977 2054 1986
rect 946 1943 1210 1977
rect 1244 1943 1336 1977
rect 1370 1943 2054 1977
rect 946 1934 2054 1943
rect 2106 1977 2894 1986
rect 2957 1979 2965 2031
rect 3017 1979 3025 2031
rect 2106 1943 2470 1977
rect 2504 1943 2596 1977
rect 2630 1943 2894 1977
rect 2106 1934 2894 1943
rect 946 1887 1894 1896
rect 946 1853 1462 1887
rect 1496 1853 1588 1887
rect 1622 1853 1714 1887
rect 1748 1853 1840 1887
rect 1874 1853 1894 1887
rect 946 1844 1894 1853
rect 1946 1887 2894 1896
rect 1946 1853 1966 1887
rect 2000 1853 2092 1887
rect 2126 1853 2218 1887
rect 2252 1853 2344 1887
rect 2378 1853 2894 1887
rect 1946 1844 2894 1853
rect 946 1797 1734 1806
rect 946 1763 958 1797
rect 992 1763 1084 1797
rect 1118 1763 1734 1797
rect 946 1754 1734 1763
rect 1786 1797 2894 1806
rect 1786 1763 2722 1797
rect 2756 1763 2848 1797
rect 2882 1763 2894 1797
rect 1786 1754 2894 1763
rect 1123 1607 1734 1616
rect 1123 1573 1647 1607
rect 1681 1573 1734 1607
rect 1123 1564 1734 1573
rect 1786 1607 2717 1616
rect 1786 1573 2159 1607
rect 2193 1573 2717 1607
rect 1786 1564 2717 1573
rect 466 1477 1894 1486
rect 1946 1477 3374 1486
rect 466 1443 478 1477
rect 512 1443 623 1477
rect 657 1443 879 1477
rect 913 1443 1391 1477
rect 1425 1443 1894 1477
rect 1946 1443 2415 1477
rect 2449 1443 2927 1477
rect 2961 1443 3183 1477
rect 3217 1443 3328 1477
rect 3362 1443 3374 1477
rect 466 1434 1894 1443
rect 1946 1434 3374 1443
rect 1123 1347 2054 1356
rect 1123 1313 1135 1347
rect 1169 1313 2054 1347
rect 1123 1304 2054 1313
rect 2106 1347 2717 1356
rect 2106 1313 2671 1347
rect 2705 1313 2717 1347
rect 2106 1304 2717 1313
rect 60 1261 3780 1270
rect 60 1227 553 1261
rect 587 1227 3253 1261
rect 3287 1227 3780 1261
rect 60 1218 3780 1227
rect 60 1000 120 1218
rect 864 1128 870 1180
rect 922 1171 2845 1180
rect 922 1137 1519 1171
rect 1553 1137 1775 1171
rect 1809 1137 2031 1171
rect 2065 1137 2287 1171
rect 2321 1137 2845 1171
rect 922 1128 2845 1137
rect 864 1038 870 1090
rect 922 1081 2845 1090
rect 922 1047 1007 1081
rect 1041 1047 1263 1081
rect 1297 1047 2543 1081
rect 2577 1047 2799 1081
rect 2833 1047 2845 1081
rect 922 1038 2845 1047
rect 60 948 3780 1000
rect 60 730 120 948
rect 1635 858 2054 910
rect 2106 901 3748 910
rect 2106 867 2159 901
rect 2193 867 3748 901
rect 2106 858 3748 867
rect 3800 858 3806 910
rect 1635 811 1734 820
rect 1635 777 1647 811
rect 1681 777 1734 811
rect 1635 768 1734 777
rect 1786 768 3748 820
rect 3800 768 3806 820
rect 60 678 3780 730
rect 60 112 120 678
rect 1758 591 1766 643
rect 1818 591 1826 643
rect 0 80 3840 112
rect 0 46 52 80
rect 3788 46 3840 80
rect 0 0 3840 46
<< via1 >>
rect 2054 2464 2106 2516
rect 1734 2267 1786 2276
rect 1734 2233 1777 2267
rect 1777 2233 1786 2267
rect 1734 2224 1786 2233
rect 2054 1934 2106 1986
rect 2965 2022 3017 2031
rect 2965 1988 2974 2022
rect 2974 1988 3008 2022
rect 3008 1988 3017 2022
rect 2965 1979 3017 1988
rect 1894 1844 1946 1896
rect 1734 1754 1786 1806
rect 1734 1564 1786 1616
rect 1894 1477 1946 1486
rect 1894 1443 1903 1477
rect 1903 1443 1937 1477
rect 1937 1443 1946 1477
rect 1894 1434 1946 1443
rect 2054 1304 2106 1356
rect 870 1128 922 1180
rect 870 1038 922 1090
rect 2054 858 2106 910
rect 3748 858 3800 910
rect 1734 768 1786 820
rect 3748 768 3800 820
rect 1766 634 1818 643
rect 1766 600 1775 634
rect 1775 600 1809 634
rect 1809 600 1818 634
rect 1766 591 1818 600
<< metal2 >>
rect 1734 2276 1786 2522
rect 1734 1806 1786 2224
rect 1894 1896 1946 2916
rect 1894 1838 1946 1844
rect 2054 2516 2106 2522
rect 2054 1986 2106 2464
rect 2965 2031 3017 2916
rect 2965 1973 3017 1979
rect 1734 1616 1786 1754
rect 0 1128 870 1180
rect 922 1128 928 1180
rect 0 1038 870 1090
rect 922 1038 928 1090
rect 1734 820 1786 1564
rect 1734 762 1786 768
rect 1894 1486 1946 1492
rect 1766 643 1818 649
rect 1766 0 1818 591
rect 1894 0 1946 1434
rect 2054 1356 2106 1934
rect 2054 910 2106 1304
rect 3742 858 3748 910
rect 3800 858 3840 910
rect 2054 762 2106 858
rect 3742 768 3748 820
rect 3800 768 3840 820
<< labels >>
rlabel metal2 0 1038 60 1090 0 inp
port 1 nsew
rlabel metal2 0 1128 60 1180 0 inn
port 2 nsew
rlabel metal2 3780 768 3840 820 0 outp
port 3 nsew
rlabel metal2 3780 858 3840 910 0 outn
port 4 nsew
rlabel metal2 1894 0 1946 60 0 tail
port 5 nsew
rlabel metal2 1894 2856 1946 2916 0 vbp
port 6 nsew
rlabel metal2 1766 0 1818 60 0 hold
port 7 nsew
rlabel metal2 2965 2856 3017 2916 0 hold_b
port 8 nsew
rlabel metal1 0 2804 3840 2916 0 vdd
port 9 nsew
rlabel metal1 0 0 3840 112 0 vss
port 10 nsew
<< end >>

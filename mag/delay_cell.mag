magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 128 1730 4672 2916
<< nmos >>
rect 1898 1260 1948 1660
rect 2004 1260 2054 1660
rect 2110 1260 2160 1660
rect 2216 1260 2266 1660
rect 2322 1260 2372 1660
rect 2428 1260 2478 1660
rect 2534 1260 2584 1660
rect 2640 1260 2690 1660
rect 2746 1260 2796 1660
rect 2852 1260 2902 1660
rect 124 160 324 560
rect 380 160 580 560
rect 636 160 836 560
rect 892 160 1092 560
rect 1148 160 1348 560
rect 1404 160 1604 560
rect 1660 160 1860 560
rect 1916 160 2116 560
rect 2172 160 2372 560
rect 2428 160 2628 560
rect 2684 160 2884 560
rect 2940 160 3140 560
rect 3196 160 3396 560
rect 3452 160 3652 560
rect 3708 160 3908 560
rect 3964 160 4164 560
rect 4220 160 4420 560
rect 4476 160 4676 560
<< pmos >>
rect 1294 2070 1364 2670
rect 1420 2070 1490 2670
rect 1546 2070 1616 2670
rect 1672 2070 1742 2670
rect 1798 2070 1868 2670
rect 1924 2070 1994 2670
rect 2050 2070 2120 2670
rect 2176 2070 2246 2670
rect 2302 2070 2372 2670
rect 2428 2070 2498 2670
rect 2554 2070 2624 2670
rect 2680 2070 2750 2670
rect 2806 2070 2876 2670
rect 2932 2070 3002 2670
rect 3058 2070 3128 2670
rect 3184 2070 3254 2670
rect 3310 2070 3380 2670
rect 3436 2070 3506 2670
<< ndiff >>
rect 1840 1648 1898 1660
rect 1840 1272 1853 1648
rect 1887 1272 1898 1648
rect 1840 1260 1898 1272
rect 1948 1648 2004 1660
rect 1948 1272 1959 1648
rect 1993 1272 2004 1648
rect 1948 1260 2004 1272
rect 2054 1648 2110 1660
rect 2054 1272 2065 1648
rect 2099 1272 2110 1648
rect 2054 1260 2110 1272
rect 2160 1648 2216 1660
rect 2160 1272 2171 1648
rect 2205 1272 2216 1648
rect 2160 1260 2216 1272
rect 2266 1648 2322 1660
rect 2266 1272 2277 1648
rect 2311 1272 2322 1648
rect 2266 1260 2322 1272
rect 2372 1648 2428 1660
rect 2372 1272 2383 1648
rect 2417 1272 2428 1648
rect 2372 1260 2428 1272
rect 2478 1648 2534 1660
rect 2478 1272 2489 1648
rect 2523 1272 2534 1648
rect 2478 1260 2534 1272
rect 2584 1648 2640 1660
rect 2584 1272 2595 1648
rect 2629 1272 2640 1648
rect 2584 1260 2640 1272
rect 2690 1648 2746 1660
rect 2690 1272 2701 1648
rect 2735 1272 2746 1648
rect 2690 1260 2746 1272
rect 2796 1648 2852 1660
rect 2796 1272 2807 1648
rect 2841 1272 2852 1648
rect 2796 1260 2852 1272
rect 2902 1648 2960 1660
rect 2902 1272 2913 1648
rect 2947 1272 2960 1648
rect 2902 1260 2960 1272
rect 66 548 124 560
rect 66 172 79 548
rect 113 172 124 548
rect 66 160 124 172
rect 324 548 380 560
rect 324 172 335 548
rect 369 172 380 548
rect 324 160 380 172
rect 580 548 636 560
rect 580 172 591 548
rect 625 172 636 548
rect 580 160 636 172
rect 836 548 892 560
rect 836 172 847 548
rect 881 172 892 548
rect 836 160 892 172
rect 1092 548 1148 560
rect 1092 172 1103 548
rect 1137 172 1148 548
rect 1092 160 1148 172
rect 1348 548 1404 560
rect 1348 172 1359 548
rect 1393 172 1404 548
rect 1348 160 1404 172
rect 1604 548 1660 560
rect 1604 172 1615 548
rect 1649 172 1660 548
rect 1604 160 1660 172
rect 1860 548 1916 560
rect 1860 172 1871 548
rect 1905 172 1916 548
rect 1860 160 1916 172
rect 2116 548 2172 560
rect 2116 172 2127 548
rect 2161 172 2172 548
rect 2116 160 2172 172
rect 2372 548 2428 560
rect 2372 172 2383 548
rect 2417 172 2428 548
rect 2372 160 2428 172
rect 2628 548 2684 560
rect 2628 172 2639 548
rect 2673 172 2684 548
rect 2628 160 2684 172
rect 2884 548 2940 560
rect 2884 172 2895 548
rect 2929 172 2940 548
rect 2884 160 2940 172
rect 3140 548 3196 560
rect 3140 172 3151 548
rect 3185 172 3196 548
rect 3140 160 3196 172
rect 3396 548 3452 560
rect 3396 172 3407 548
rect 3441 172 3452 548
rect 3396 160 3452 172
rect 3652 548 3708 560
rect 3652 172 3663 548
rect 3697 172 3708 548
rect 3652 160 3708 172
rect 3908 548 3964 560
rect 3908 172 3919 548
rect 3953 172 3964 548
rect 3908 160 3964 172
rect 4164 548 4220 560
rect 4164 172 4175 548
rect 4209 172 4220 548
rect 4164 160 4220 172
rect 4420 548 4476 560
rect 4420 172 4431 548
rect 4465 172 4476 548
rect 4420 160 4476 172
rect 4676 548 4734 560
rect 4676 172 4687 548
rect 4721 172 4734 548
rect 4676 160 4734 172
<< pdiff >>
rect 1236 2658 1294 2670
rect 1236 2082 1249 2658
rect 1283 2082 1294 2658
rect 1236 2070 1294 2082
rect 1364 2658 1420 2670
rect 1364 2082 1375 2658
rect 1409 2082 1420 2658
rect 1364 2070 1420 2082
rect 1490 2658 1546 2670
rect 1490 2082 1501 2658
rect 1535 2082 1546 2658
rect 1490 2070 1546 2082
rect 1616 2658 1672 2670
rect 1616 2082 1627 2658
rect 1661 2082 1672 2658
rect 1616 2070 1672 2082
rect 1742 2658 1798 2670
rect 1742 2082 1753 2658
rect 1787 2082 1798 2658
rect 1742 2070 1798 2082
rect 1868 2658 1924 2670
rect 1868 2082 1879 2658
rect 1913 2082 1924 2658
rect 1868 2070 1924 2082
rect 1994 2658 2050 2670
rect 1994 2082 2005 2658
rect 2039 2082 2050 2658
rect 1994 2070 2050 2082
rect 2120 2658 2176 2670
rect 2120 2082 2131 2658
rect 2165 2082 2176 2658
rect 2120 2070 2176 2082
rect 2246 2658 2302 2670
rect 2246 2082 2257 2658
rect 2291 2082 2302 2658
rect 2246 2070 2302 2082
rect 2372 2658 2428 2670
rect 2372 2082 2383 2658
rect 2417 2082 2428 2658
rect 2372 2070 2428 2082
rect 2498 2658 2554 2670
rect 2498 2082 2509 2658
rect 2543 2082 2554 2658
rect 2498 2070 2554 2082
rect 2624 2658 2680 2670
rect 2624 2082 2635 2658
rect 2669 2082 2680 2658
rect 2624 2070 2680 2082
rect 2750 2658 2806 2670
rect 2750 2082 2761 2658
rect 2795 2082 2806 2658
rect 2750 2070 2806 2082
rect 2876 2658 2932 2670
rect 2876 2082 2887 2658
rect 2921 2082 2932 2658
rect 2876 2070 2932 2082
rect 3002 2658 3058 2670
rect 3002 2082 3013 2658
rect 3047 2082 3058 2658
rect 3002 2070 3058 2082
rect 3128 2658 3184 2670
rect 3128 2082 3139 2658
rect 3173 2082 3184 2658
rect 3128 2070 3184 2082
rect 3254 2658 3310 2670
rect 3254 2082 3265 2658
rect 3299 2082 3310 2658
rect 3254 2070 3310 2082
rect 3380 2658 3436 2670
rect 3380 2082 3391 2658
rect 3425 2082 3436 2658
rect 3380 2070 3436 2082
rect 3506 2658 3564 2670
rect 3506 2082 3517 2658
rect 3551 2082 3564 2658
rect 3506 2070 3564 2082
<< ndiffc >>
rect 1853 1272 1887 1648
rect 1959 1272 1993 1648
rect 2065 1272 2099 1648
rect 2171 1272 2205 1648
rect 2277 1272 2311 1648
rect 2383 1272 2417 1648
rect 2489 1272 2523 1648
rect 2595 1272 2629 1648
rect 2701 1272 2735 1648
rect 2807 1272 2841 1648
rect 2913 1272 2947 1648
rect 79 172 113 548
rect 335 172 369 548
rect 591 172 625 548
rect 847 172 881 548
rect 1103 172 1137 548
rect 1359 172 1393 548
rect 1615 172 1649 548
rect 1871 172 1905 548
rect 2127 172 2161 548
rect 2383 172 2417 548
rect 2639 172 2673 548
rect 2895 172 2929 548
rect 3151 172 3185 548
rect 3407 172 3441 548
rect 3663 172 3697 548
rect 3919 172 3953 548
rect 4175 172 4209 548
rect 4431 172 4465 548
rect 4687 172 4721 548
<< pdiffc >>
rect 1249 2082 1283 2658
rect 1375 2082 1409 2658
rect 1501 2082 1535 2658
rect 1627 2082 1661 2658
rect 1753 2082 1787 2658
rect 1879 2082 1913 2658
rect 2005 2082 2039 2658
rect 2131 2082 2165 2658
rect 2257 2082 2291 2658
rect 2383 2082 2417 2658
rect 2509 2082 2543 2658
rect 2635 2082 2669 2658
rect 2761 2082 2795 2658
rect 2887 2082 2921 2658
rect 3013 2082 3047 2658
rect 3139 2082 3173 2658
rect 3265 2082 3299 2658
rect 3391 2082 3425 2658
rect 3517 2082 3551 2658
<< psubdiff >>
rect 1670 1636 1780 1660
rect 1670 1284 1708 1636
rect 1742 1284 1780 1636
rect 1670 1260 1780 1284
rect 3020 1636 3130 1660
rect 3020 1284 3058 1636
rect 3092 1284 3130 1636
rect 3020 1260 3130 1284
rect 28 80 4772 100
rect 28 46 52 80
rect 4748 46 4772 80
rect 28 26 4772 46
<< nsubdiff >>
rect 164 2853 4636 2880
rect 164 2819 188 2853
rect 4612 2819 4636 2853
rect 164 2792 4636 2819
<< psubdiffcont >>
rect 1708 1284 1742 1636
rect 3058 1284 3092 1636
rect 52 46 4748 80
<< nsubdiffcont >>
rect 188 2819 4612 2853
<< poly >>
rect 1294 2752 1364 2768
rect 1294 2718 1312 2752
rect 1346 2718 1364 2752
rect 1294 2670 1364 2718
rect 1420 2670 1490 2696
rect 1546 2670 1616 2696
rect 1672 2670 1742 2696
rect 1798 2670 1868 2696
rect 1924 2670 1994 2696
rect 2050 2670 2120 2696
rect 2176 2670 2246 2696
rect 2302 2670 2372 2696
rect 2428 2670 2498 2696
rect 2554 2670 2624 2696
rect 2680 2670 2750 2696
rect 2806 2670 2876 2696
rect 2932 2670 3002 2696
rect 3058 2670 3128 2696
rect 3184 2670 3254 2696
rect 3310 2670 3380 2696
rect 3436 2670 3506 2696
rect 1294 2044 1364 2070
rect 1420 2022 1490 2070
rect 1420 1988 1438 2022
rect 1472 1988 1490 2022
rect 1420 1972 1490 1988
rect 1546 2022 1616 2070
rect 1546 1988 1564 2022
rect 1598 1988 1616 2022
rect 1546 1972 1616 1988
rect 1672 2022 1742 2070
rect 1672 1988 1690 2022
rect 1724 1988 1742 2022
rect 1672 1972 1742 1988
rect 1798 2022 1868 2070
rect 1798 1988 1816 2022
rect 1850 1988 1868 2022
rect 1798 1972 1868 1988
rect 1924 2022 1994 2070
rect 1924 1988 1942 2022
rect 1976 1988 1994 2022
rect 1924 1972 1994 1988
rect 2050 2022 2120 2070
rect 2050 1988 2068 2022
rect 2102 1988 2120 2022
rect 2050 1972 2120 1988
rect 2176 2022 2246 2070
rect 2176 1988 2194 2022
rect 2228 1988 2246 2022
rect 2176 1972 2246 1988
rect 2302 2022 2372 2070
rect 2302 1988 2320 2022
rect 2354 1988 2372 2022
rect 2302 1972 2372 1988
rect 2428 2022 2498 2070
rect 2428 1988 2446 2022
rect 2480 1988 2498 2022
rect 2428 1972 2498 1988
rect 2554 2022 2624 2070
rect 2554 1988 2572 2022
rect 2606 1988 2624 2022
rect 2554 1972 2624 1988
rect 2680 2022 2750 2070
rect 2680 1988 2698 2022
rect 2732 1988 2750 2022
rect 2680 1972 2750 1988
rect 2806 2022 2876 2070
rect 2806 1988 2824 2022
rect 2858 1988 2876 2022
rect 2806 1972 2876 1988
rect 2932 2022 3002 2070
rect 2932 1988 2950 2022
rect 2984 1988 3002 2022
rect 2932 1972 3002 1988
rect 3058 2022 3128 2070
rect 3058 1988 3076 2022
rect 3110 1988 3128 2022
rect 3058 1972 3128 1988
rect 3184 2022 3254 2070
rect 3184 1988 3202 2022
rect 3236 1988 3254 2022
rect 3184 1972 3254 1988
rect 3310 2022 3380 2070
rect 3310 1988 3328 2022
rect 3362 1988 3380 2022
rect 3310 1972 3380 1988
rect 3436 2022 3506 2070
rect 3436 1988 3454 2022
rect 3488 1988 3506 2022
rect 3436 1972 3506 1988
rect 1898 1660 1948 1686
rect 2004 1660 2054 1686
rect 2110 1660 2160 1686
rect 2216 1660 2266 1686
rect 2322 1660 2372 1686
rect 2428 1660 2478 1686
rect 2534 1660 2584 1686
rect 2640 1660 2690 1686
rect 2746 1660 2796 1686
rect 2852 1660 2902 1686
rect 1898 1236 1948 1260
rect 2004 1236 2054 1260
rect 2110 1236 2160 1260
rect 2216 1236 2266 1260
rect 2322 1236 2372 1260
rect 2428 1236 2478 1260
rect 2534 1236 2584 1260
rect 2640 1236 2690 1260
rect 2746 1236 2796 1260
rect 2852 1236 2902 1260
rect 1896 1220 1950 1236
rect 1896 1186 1906 1220
rect 1940 1186 1950 1220
rect 1896 1170 1950 1186
rect 2002 1220 2056 1236
rect 2002 1186 2012 1220
rect 2046 1186 2056 1220
rect 2002 1170 2056 1186
rect 2108 1220 2162 1236
rect 2108 1186 2118 1220
rect 2152 1186 2162 1220
rect 2108 1170 2162 1186
rect 2214 1220 2268 1236
rect 2214 1186 2224 1220
rect 2258 1186 2268 1220
rect 2214 1170 2268 1186
rect 2320 1220 2374 1236
rect 2320 1186 2330 1220
rect 2364 1186 2374 1220
rect 2320 1170 2374 1186
rect 2426 1220 2480 1236
rect 2426 1186 2436 1220
rect 2470 1186 2480 1220
rect 2426 1170 2480 1186
rect 2532 1220 2586 1236
rect 2532 1186 2542 1220
rect 2576 1186 2586 1220
rect 2532 1170 2586 1186
rect 2638 1220 2692 1236
rect 2638 1186 2648 1220
rect 2682 1186 2692 1220
rect 2638 1170 2692 1186
rect 2744 1220 2798 1236
rect 2744 1186 2754 1220
rect 2788 1186 2798 1220
rect 2744 1170 2798 1186
rect 2850 1220 2904 1236
rect 2850 1186 2860 1220
rect 2894 1186 2904 1220
rect 2850 1170 2904 1186
rect 124 634 324 650
rect 124 600 207 634
rect 241 600 324 634
rect 124 560 324 600
rect 380 634 580 650
rect 380 600 463 634
rect 497 600 580 634
rect 380 560 580 600
rect 636 634 836 650
rect 636 600 719 634
rect 753 600 836 634
rect 636 560 836 600
rect 892 634 1092 650
rect 892 600 975 634
rect 1009 600 1092 634
rect 892 560 1092 600
rect 1148 634 1348 650
rect 1148 600 1231 634
rect 1265 600 1348 634
rect 1148 560 1348 600
rect 1404 634 1604 650
rect 1404 600 1487 634
rect 1521 600 1604 634
rect 1404 560 1604 600
rect 1660 634 1860 650
rect 1660 600 1743 634
rect 1777 600 1860 634
rect 1660 560 1860 600
rect 1916 634 2116 650
rect 1916 600 1999 634
rect 2033 600 2116 634
rect 1916 560 2116 600
rect 2172 634 2372 650
rect 2172 600 2255 634
rect 2289 600 2372 634
rect 2172 560 2372 600
rect 2428 634 2628 650
rect 2428 600 2511 634
rect 2545 600 2628 634
rect 2428 560 2628 600
rect 2684 634 2884 650
rect 2684 600 2767 634
rect 2801 600 2884 634
rect 2684 560 2884 600
rect 2940 634 3140 650
rect 2940 600 3023 634
rect 3057 600 3140 634
rect 2940 560 3140 600
rect 3196 634 3396 650
rect 3196 600 3279 634
rect 3313 600 3396 634
rect 3196 560 3396 600
rect 3452 634 3652 650
rect 3452 600 3535 634
rect 3569 600 3652 634
rect 3452 560 3652 600
rect 3708 634 3908 650
rect 3708 600 3791 634
rect 3825 600 3908 634
rect 3708 560 3908 600
rect 3964 634 4164 650
rect 3964 600 4047 634
rect 4081 600 4164 634
rect 3964 560 4164 600
rect 4220 634 4420 650
rect 4220 600 4303 634
rect 4337 600 4420 634
rect 4220 560 4420 600
rect 4476 634 4676 650
rect 4476 600 4559 634
rect 4593 600 4676 634
rect 4476 560 4676 600
rect 124 134 324 160
rect 380 134 580 160
rect 636 134 836 160
rect 892 134 1092 160
rect 1148 134 1348 160
rect 1404 134 1604 160
rect 1660 134 1860 160
rect 1916 134 2116 160
rect 2172 134 2372 160
rect 2428 134 2628 160
rect 2684 134 2884 160
rect 2940 134 3140 160
rect 3196 134 3396 160
rect 3452 134 3652 160
rect 3708 134 3908 160
rect 3964 134 4164 160
rect 4220 134 4420 160
rect 4476 134 4676 160
<< polycont >>
rect 1312 2718 1346 2752
rect 1438 1988 1472 2022
rect 1564 1988 1598 2022
rect 1690 1988 1724 2022
rect 1816 1988 1850 2022
rect 1942 1988 1976 2022
rect 2068 1988 2102 2022
rect 2194 1988 2228 2022
rect 2320 1988 2354 2022
rect 2446 1988 2480 2022
rect 2572 1988 2606 2022
rect 2698 1988 2732 2022
rect 2824 1988 2858 2022
rect 2950 1988 2984 2022
rect 3076 1988 3110 2022
rect 3202 1988 3236 2022
rect 3328 1988 3362 2022
rect 3454 1988 3488 2022
rect 1906 1186 1940 1220
rect 2012 1186 2046 1220
rect 2118 1186 2152 1220
rect 2224 1186 2258 1220
rect 2330 1186 2364 1220
rect 2436 1186 2470 1220
rect 2542 1186 2576 1220
rect 2648 1186 2682 1220
rect 2754 1186 2788 1220
rect 2860 1186 2894 1220
rect 207 600 241 634
rect 463 600 497 634
rect 719 600 753 634
rect 975 600 1009 634
rect 1231 600 1265 634
rect 1487 600 1521 634
rect 1743 600 1777 634
rect 1999 600 2033 634
rect 2255 600 2289 634
rect 2511 600 2545 634
rect 2767 600 2801 634
rect 3023 600 3057 634
rect 3279 600 3313 634
rect 3535 600 3569 634
rect 3791 600 3825 634
rect 4047 600 4081 634
rect 4303 600 4337 634
rect 4559 600 4593 634
<< locali >>
rect 164 2853 4636 2880
rect 164 2819 188 2853
rect 4612 2819 4636 2853
rect 164 2792 4636 2819
rect 1296 2752 1409 2792
rect 1296 2718 1312 2752
rect 1346 2718 1409 2752
rect 1249 2658 1283 2674
rect 1249 2066 1283 2082
rect 1375 2658 1409 2718
rect 1375 2066 1409 2082
rect 1501 2658 1535 2674
rect 1501 2066 1535 2082
rect 1627 2658 1661 2792
rect 1627 2066 1661 2082
rect 1753 2658 1787 2674
rect 1753 2066 1787 2082
rect 1879 2658 1913 2792
rect 1879 2066 1913 2082
rect 2005 2658 2039 2674
rect 2005 2066 2039 2082
rect 2131 2658 2165 2792
rect 2131 2066 2165 2082
rect 2257 2658 2291 2674
rect 2257 2066 2291 2082
rect 2383 2658 2417 2792
rect 2383 2066 2417 2082
rect 2509 2658 2543 2674
rect 2509 2066 2543 2082
rect 2635 2658 2669 2792
rect 2635 2066 2669 2082
rect 2761 2658 2795 2674
rect 2761 2066 2795 2082
rect 2887 2658 2921 2792
rect 2887 2066 2921 2082
rect 3013 2658 3047 2674
rect 3013 2066 3047 2082
rect 3139 2658 3173 2792
rect 3139 2066 3173 2082
rect 3265 2658 3299 2674
rect 3265 2066 3299 2082
rect 3391 2658 3425 2792
rect 3391 2066 3425 2082
rect 3517 2658 3551 2674
rect 3517 2066 3551 2082
rect 1422 1988 1438 2022
rect 1472 1988 1488 2022
rect 1548 1988 1564 2022
rect 1598 1988 1614 2022
rect 1674 1988 1690 2022
rect 1724 1988 1740 2022
rect 1800 1988 1816 2022
rect 1850 1988 1866 2022
rect 1926 1988 1942 2022
rect 1976 1988 1992 2022
rect 2052 1988 2068 2022
rect 2102 1988 2118 2022
rect 2178 1988 2194 2022
rect 2228 1988 2244 2022
rect 2304 1988 2320 2022
rect 2354 1988 2370 2022
rect 2430 1988 2446 2022
rect 2480 1988 2496 2022
rect 2556 1988 2572 2022
rect 2606 1988 2622 2022
rect 2682 1988 2698 2022
rect 2732 1988 2748 2022
rect 2808 1988 2824 2022
rect 2858 1988 2874 2022
rect 2934 1988 2950 2022
rect 2984 1988 3000 2022
rect 3060 1988 3076 2022
rect 3110 1988 3126 2022
rect 3186 1988 3202 2022
rect 3236 1988 3252 2022
rect 3312 1988 3328 2022
rect 3362 1988 3378 2022
rect 3438 1988 3454 2022
rect 3488 1988 3504 2022
rect 1438 1797 1472 1988
rect 1564 1797 1598 1988
rect 1690 1887 1724 1988
rect 1690 1763 1724 1853
rect 1816 1887 1850 1988
rect 1816 1763 1850 1853
rect 1942 1887 1976 1988
rect 1942 1763 1976 1853
rect 2068 1887 2102 1988
rect 2068 1763 2102 1853
rect 2194 1977 2228 1988
rect 2194 1763 2228 1943
rect 2320 1977 2354 1988
rect 2320 1763 2354 1943
rect 2446 1977 2480 1988
rect 2446 1763 2480 1943
rect 2572 1977 2606 1988
rect 2572 1763 2606 1943
rect 2698 1887 2732 1988
rect 2698 1763 2732 1853
rect 2824 1887 2858 1988
rect 2824 1763 2858 1853
rect 2950 1887 2984 1988
rect 2950 1763 2984 1853
rect 3076 1887 3110 1988
rect 3076 1763 3110 1853
rect 3202 1797 3236 1988
rect 3328 1797 3362 1988
rect 1708 1636 1742 1652
rect 1708 1261 1742 1284
rect 1853 1648 1887 1664
rect 1853 1256 1887 1272
rect 1959 1648 1993 1664
rect 1959 1256 1993 1272
rect 2065 1648 2099 1664
rect 2065 1256 2099 1272
rect 2171 1648 2205 1664
rect 2171 1256 2205 1272
rect 2277 1648 2311 1664
rect 2277 1256 2311 1272
rect 2383 1648 2417 1664
rect 2383 1256 2417 1272
rect 2489 1648 2523 1664
rect 2489 1256 2523 1272
rect 2595 1648 2629 1664
rect 2595 1256 2629 1272
rect 2701 1648 2735 1664
rect 2701 1256 2735 1272
rect 2807 1648 2841 1664
rect 2807 1256 2841 1272
rect 2913 1648 2947 1664
rect 2913 1256 2947 1272
rect 3058 1636 3092 1652
rect 3058 1261 3092 1284
rect 1708 1220 1742 1227
rect 3058 1220 3092 1227
rect 1708 1186 1906 1220
rect 1940 1186 1956 1220
rect 1996 1186 2012 1220
rect 2046 1186 2062 1220
rect 2102 1186 2118 1220
rect 2152 1186 2168 1220
rect 2208 1186 2224 1220
rect 2258 1186 2274 1220
rect 2314 1186 2330 1220
rect 2364 1186 2380 1220
rect 2420 1186 2436 1220
rect 2470 1186 2486 1220
rect 2526 1186 2542 1220
rect 2576 1186 2592 1220
rect 2632 1186 2648 1220
rect 2682 1186 2698 1220
rect 2738 1186 2754 1220
rect 2788 1186 2804 1220
rect 2844 1186 2860 1220
rect 2894 1186 3092 1220
rect 1871 991 1940 1186
rect 2012 1081 2046 1186
rect 2118 1081 2152 1186
rect 2224 1171 2258 1186
rect 2224 1047 2258 1137
rect 2330 1171 2364 1186
rect 2330 1047 2364 1137
rect 2436 1171 2470 1186
rect 2436 1047 2470 1137
rect 2542 1171 2576 1186
rect 2542 1047 2576 1137
rect 2648 1081 2682 1186
rect 2754 1081 2788 1186
rect 1905 957 1940 991
rect 79 811 113 901
rect 79 548 113 777
rect 463 811 497 901
rect 463 634 497 777
rect 719 634 753 867
rect 975 634 1009 867
rect 1231 811 1265 901
rect 1231 634 1265 777
rect 1487 811 1521 901
rect 1487 634 1521 777
rect 1743 634 1777 867
rect 1871 721 1940 957
rect 2860 991 2929 1186
rect 2860 957 2895 991
rect 1905 687 1940 721
rect 191 600 207 634
rect 241 600 257 634
rect 447 600 463 634
rect 497 600 513 634
rect 703 600 719 634
rect 753 600 769 634
rect 959 600 975 634
rect 1009 600 1025 634
rect 1215 600 1231 634
rect 1265 600 1281 634
rect 1471 600 1487 634
rect 1521 600 1537 634
rect 1727 600 1743 634
rect 1777 600 1793 634
rect 79 156 113 172
rect 335 548 369 564
rect 335 100 369 172
rect 591 548 625 564
rect 591 100 625 172
rect 847 548 881 564
rect 847 100 881 172
rect 1103 548 1137 564
rect 1103 100 1137 172
rect 1359 548 1393 564
rect 1359 100 1393 172
rect 1615 548 1649 564
rect 1615 100 1649 172
rect 1871 560 1940 687
rect 1999 634 2033 867
rect 2255 811 2289 901
rect 2255 634 2289 777
rect 2511 634 2545 867
rect 2767 811 2801 901
rect 2767 634 2801 777
rect 2860 721 2929 957
rect 2860 687 2895 721
rect 1983 600 1999 634
rect 2033 600 2049 634
rect 2239 600 2255 634
rect 2289 600 2305 634
rect 2495 600 2511 634
rect 2545 600 2561 634
rect 2751 600 2767 634
rect 2801 600 2817 634
rect 1871 548 1905 560
rect 1871 100 1905 172
rect 2127 548 2161 564
rect 2127 100 2161 172
rect 2383 548 2417 564
rect 2383 100 2417 172
rect 2639 548 2673 564
rect 2860 560 2929 687
rect 3023 811 3057 901
rect 3023 634 3057 777
rect 3279 634 3313 867
rect 3535 634 3569 867
rect 3791 811 3825 901
rect 3791 634 3825 777
rect 4047 811 4081 901
rect 4047 634 4081 777
rect 4303 634 4337 867
rect 3007 600 3023 634
rect 3057 600 3073 634
rect 3263 600 3279 634
rect 3313 600 3329 634
rect 3519 600 3535 634
rect 3569 600 3585 634
rect 3775 600 3791 634
rect 3825 600 3841 634
rect 4031 600 4047 634
rect 4081 600 4097 634
rect 4287 600 4303 634
rect 4337 600 4353 634
rect 4431 600 4559 634
rect 4593 600 4609 634
rect 2639 100 2673 172
rect 2895 548 2929 560
rect 2895 100 2929 172
rect 3151 548 3185 564
rect 3151 100 3185 172
rect 3407 548 3441 564
rect 3407 100 3441 172
rect 3663 548 3697 564
rect 3663 100 3697 172
rect 3919 548 3953 564
rect 3919 100 3953 172
rect 4175 548 4209 564
rect 4175 100 4209 172
rect 4431 548 4465 600
rect 4431 100 4465 172
rect 4687 548 4721 867
rect 4687 156 4721 172
rect 28 80 4772 100
rect 28 46 52 80
rect 4748 46 4772 80
rect 28 26 4772 46
<< viali >>
rect 188 2819 4612 2853
rect 1249 2233 1283 2267
rect 1501 2233 1535 2267
rect 1753 2233 1787 2267
rect 2005 2473 2039 2507
rect 2257 2473 2291 2507
rect 2509 2473 2543 2507
rect 2761 2473 2795 2507
rect 3013 2233 3047 2267
rect 3265 2233 3299 2267
rect 3517 2473 3551 2507
rect 3454 1988 3488 2022
rect 1438 1763 1472 1797
rect 1564 1763 1598 1797
rect 1690 1853 1724 1887
rect 1816 1853 1850 1887
rect 1942 1853 1976 1887
rect 2068 1853 2102 1887
rect 2194 1943 2228 1977
rect 2320 1943 2354 1977
rect 2446 1943 2480 1977
rect 2572 1943 2606 1977
rect 2698 1853 2732 1887
rect 2824 1853 2858 1887
rect 2950 1853 2984 1887
rect 3076 1853 3110 1887
rect 3202 1763 3236 1797
rect 3328 1763 3362 1797
rect 1708 1227 1742 1261
rect 1853 1443 1887 1477
rect 1959 1443 1993 1477
rect 2065 1313 2099 1347
rect 2171 1443 2205 1477
rect 2277 1573 2311 1607
rect 2383 1443 2417 1477
rect 2489 1573 2523 1607
rect 2595 1443 2629 1477
rect 2701 1313 2735 1347
rect 2807 1443 2841 1477
rect 2913 1443 2947 1477
rect 3058 1227 3092 1261
rect 2012 1047 2046 1081
rect 2118 1047 2152 1081
rect 2224 1137 2258 1171
rect 2330 1137 2364 1171
rect 2436 1137 2470 1171
rect 2542 1137 2576 1171
rect 2648 1047 2682 1081
rect 2754 1047 2788 1081
rect 1871 957 1905 991
rect 79 777 113 811
rect 463 777 497 811
rect 719 867 753 901
rect 975 867 1009 901
rect 1231 777 1265 811
rect 1487 777 1521 811
rect 1743 867 1777 901
rect 2895 957 2929 991
rect 1871 687 1905 721
rect 207 600 241 634
rect 1999 867 2033 901
rect 2255 777 2289 811
rect 2511 867 2545 901
rect 2767 777 2801 811
rect 2895 687 2929 721
rect 3023 777 3057 811
rect 3279 867 3313 901
rect 3535 867 3569 901
rect 3791 777 3825 811
rect 4047 777 4081 811
rect 4303 867 4337 901
rect 4687 867 4721 901
rect 52 46 4748 80
<< metal1 >>
rect 0 2853 4800 2916
rect 0 2819 188 2853
rect 4612 2819 4800 2853
rect 0 2804 4800 2819
rect 1237 2507 2534 2516
rect 2586 2507 3563 2516
rect 1237 2473 2005 2507
rect 2039 2473 2257 2507
rect 2291 2473 2509 2507
rect 2586 2473 2761 2507
rect 2795 2473 3517 2507
rect 3551 2473 3563 2507
rect 1237 2464 2534 2473
rect 2586 2464 3563 2473
rect 1237 2267 2214 2276
rect 1237 2233 1249 2267
rect 1283 2233 1501 2267
rect 1535 2233 1753 2267
rect 1787 2233 2214 2267
rect 1237 2224 2214 2233
rect 2266 2267 3563 2276
rect 2266 2233 3013 2267
rect 3047 2233 3265 2267
rect 3299 2233 3563 2267
rect 2266 2224 3563 2233
rect 1426 1977 2534 1986
rect 2586 1977 3374 1986
rect 3437 1979 3445 2031
rect 3497 1979 3505 2031
rect 1426 1943 2194 1977
rect 2228 1943 2320 1977
rect 2354 1943 2446 1977
rect 2480 1943 2534 1977
rect 2606 1943 3374 1977
rect 1426 1934 2534 1943
rect 2586 1934 3374 1943
rect 1426 1887 2374 1896
rect 1426 1853 1690 1887
rect 1724 1853 1816 1887
rect 1850 1853 1942 1887
rect 1976 1853 2068 1887
rect 2102 1853 2374 1887
rect 1426 1844 2374 1853
rect 2426 1887 3374 1896
rect 2426 1853 2698 1887
rect 2732 1853 2824 1887
rect 2858 1853 2950 1887
rect 2984 1853 3076 1887
rect 3110 1853 3374 1887
rect 2426 1844 3374 1853
rect 1426 1797 2214 1806
rect 1426 1763 1438 1797
rect 1472 1763 1564 1797
rect 1598 1763 2214 1797
rect 1426 1754 2214 1763
rect 2266 1797 3374 1806
rect 2266 1763 3202 1797
rect 3236 1763 3328 1797
rect 3362 1763 3374 1797
rect 2266 1754 3374 1763
rect 2053 1564 2214 1616
rect 2266 1607 2747 1616
rect 2266 1573 2277 1607
rect 2311 1573 2489 1607
rect 2523 1573 2747 1607
rect 2266 1564 2747 1573
rect 1841 1477 2374 1486
rect 2426 1477 2959 1486
rect 1841 1443 1853 1477
rect 1887 1443 1959 1477
rect 1993 1443 2171 1477
rect 2205 1443 2374 1477
rect 2426 1443 2595 1477
rect 2629 1443 2807 1477
rect 2841 1443 2913 1477
rect 2947 1443 2959 1477
rect 1841 1434 2374 1443
rect 2426 1434 2959 1443
rect 2053 1347 2534 1356
rect 2053 1313 2065 1347
rect 2099 1313 2534 1347
rect 2053 1304 2534 1313
rect 2586 1347 2747 1356
rect 2586 1313 2701 1347
rect 2735 1313 2747 1347
rect 2586 1304 2747 1313
rect 60 1261 4740 1270
rect 60 1227 1708 1261
rect 1742 1227 3058 1261
rect 3092 1227 4740 1261
rect 60 1218 4740 1227
rect 1928 1128 1934 1180
rect 1986 1171 2800 1180
rect 1986 1137 2224 1171
rect 2258 1137 2330 1171
rect 2364 1137 2436 1171
rect 2470 1137 2542 1171
rect 2576 1137 2800 1171
rect 1986 1128 2800 1137
rect 1928 1038 1934 1090
rect 1986 1081 2800 1090
rect 1986 1047 2012 1081
rect 2046 1047 2118 1081
rect 2152 1047 2648 1081
rect 2682 1047 2754 1081
rect 2788 1047 2800 1081
rect 1986 1038 2800 1047
rect 60 991 4740 1000
rect 60 957 1871 991
rect 1905 957 2895 991
rect 2929 957 4740 991
rect 60 948 4740 957
rect 67 901 2534 910
rect 2586 901 4708 910
rect 67 867 719 901
rect 753 867 975 901
rect 1009 867 1743 901
rect 1777 867 1999 901
rect 2033 867 2511 901
rect 2586 867 3279 901
rect 3313 867 3535 901
rect 3569 867 4303 901
rect 4337 867 4687 901
rect 67 858 2534 867
rect 2586 858 4708 867
rect 4760 858 4766 910
rect 67 811 2214 820
rect 2266 811 4708 820
rect 67 777 79 811
rect 113 777 463 811
rect 497 777 1231 811
rect 1265 777 1487 811
rect 1521 777 2214 811
rect 2289 777 2767 811
rect 2801 777 3023 811
rect 3057 777 3791 811
rect 3825 777 4047 811
rect 4081 777 4708 811
rect 67 768 2214 777
rect 2266 768 4708 777
rect 4760 768 4766 820
rect 60 721 4740 730
rect 60 687 1871 721
rect 1905 687 2895 721
rect 2929 687 4740 721
rect 60 678 4740 687
rect 190 591 198 643
rect 250 591 258 643
rect 0 80 4800 112
rect 0 46 52 80
rect 4748 46 4800 80
rect 0 0 4800 46
<< via1 >>
rect 2534 2507 2586 2516
rect 2534 2473 2543 2507
rect 2543 2473 2586 2507
rect 2534 2464 2586 2473
rect 2214 2224 2266 2276
rect 2534 1977 2586 1986
rect 3445 2022 3497 2031
rect 3445 1988 3454 2022
rect 3454 1988 3488 2022
rect 3488 1988 3497 2022
rect 3445 1979 3497 1988
rect 2534 1943 2572 1977
rect 2572 1943 2586 1977
rect 2534 1934 2586 1943
rect 2374 1844 2426 1896
rect 2214 1754 2266 1806
rect 2214 1564 2266 1616
rect 2374 1477 2426 1486
rect 2374 1443 2383 1477
rect 2383 1443 2417 1477
rect 2417 1443 2426 1477
rect 2374 1434 2426 1443
rect 2534 1304 2586 1356
rect 1934 1128 1986 1180
rect 1934 1038 1986 1090
rect 2534 901 2586 910
rect 4708 901 4760 910
rect 2534 867 2545 901
rect 2545 867 2586 901
rect 4708 867 4721 901
rect 4721 867 4760 901
rect 2534 858 2586 867
rect 4708 858 4760 867
rect 2214 811 2266 820
rect 2214 777 2255 811
rect 2255 777 2266 811
rect 2214 768 2266 777
rect 4708 768 4760 820
rect 198 634 250 643
rect 198 600 207 634
rect 207 600 241 634
rect 241 600 250 634
rect 198 591 250 600
<< metal2 >>
rect 2214 2276 2266 2522
rect 2214 1806 2266 2224
rect 2374 1896 2426 2916
rect 2374 1838 2426 1844
rect 2534 2516 2586 2522
rect 2534 1986 2586 2464
rect 3445 2031 3497 2916
rect 3445 1973 3497 1979
rect 2214 1616 2266 1754
rect 0 1128 1934 1180
rect 1986 1128 1992 1180
rect 0 1038 1934 1090
rect 1986 1038 1992 1090
rect 2214 820 2266 1564
rect 2214 762 2266 768
rect 2374 1486 2426 1492
rect 198 643 250 649
rect 198 0 250 591
rect 2374 0 2426 1434
rect 2534 1356 2586 1934
rect 2534 910 2586 1304
rect 4702 858 4708 910
rect 4760 858 4800 910
rect 2534 762 2586 858
rect 4702 768 4708 820
rect 4760 768 4800 820
<< labels >>
rlabel metal2 0 1038 60 1090 0 inp
port 1 nsew
rlabel metal2 0 1128 60 1180 0 inn
port 2 nsew
rlabel metal2 4740 768 4800 820 0 outp
port 3 nsew
rlabel metal2 4740 858 4800 910 0 outn
port 4 nsew
rlabel metal2 2374 0 2426 60 0 tail
port 5 nsew
rlabel metal2 2374 2856 2426 2916 0 vbp
port 6 nsew
rlabel metal2 198 0 250 60 0 hold
port 7 nsew
rlabel metal2 3445 2856 3497 2916 0 hold_b
port 8 nsew
rlabel metal1 0 2804 4800 2916 0 vdd
port 9 nsew
rlabel metal1 0 0 4800 112 0 vss
port 10 nsew
<< end >>

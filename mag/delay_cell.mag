magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 128 1730 3612 2916
<< nmos >>
rect 618 1260 818 1660
rect 874 1260 1074 1660
rect 1130 1260 1330 1660
rect 1386 1260 1586 1660
rect 1642 1260 1842 1660
rect 1898 1260 2098 1660
rect 2154 1260 2354 1660
rect 2410 1260 2610 1660
rect 2666 1260 2866 1660
rect 2922 1260 3122 1660
rect 1386 160 1586 560
rect 1642 160 1842 560
rect 1898 160 2098 560
rect 2154 160 2354 560
<< pmos >>
rect 260 2070 330 2670
rect 386 2070 456 2670
rect 512 2070 582 2670
rect 638 2070 708 2670
rect 764 2070 834 2670
rect 890 2070 960 2670
rect 1016 2070 1086 2670
rect 1142 2070 1212 2670
rect 1268 2070 1338 2670
rect 1394 2070 1464 2670
rect 1520 2070 1590 2670
rect 1646 2070 1716 2670
rect 1772 2070 1842 2670
rect 1898 2070 1968 2670
rect 2024 2070 2094 2670
rect 2150 2070 2220 2670
rect 2276 2070 2346 2670
rect 2402 2070 2472 2670
rect 2528 2070 2598 2670
rect 2654 2070 2724 2670
rect 2780 2070 2850 2670
rect 2906 2070 2976 2670
rect 3032 2070 3102 2670
rect 3158 2070 3228 2670
rect 3284 2070 3354 2670
rect 3410 2070 3480 2670
<< ndiff >>
rect 560 1648 618 1660
rect 560 1272 573 1648
rect 607 1272 618 1648
rect 560 1260 618 1272
rect 818 1648 874 1660
rect 818 1272 829 1648
rect 863 1272 874 1648
rect 818 1260 874 1272
rect 1074 1648 1130 1660
rect 1074 1272 1085 1648
rect 1119 1272 1130 1648
rect 1074 1260 1130 1272
rect 1330 1648 1386 1660
rect 1330 1272 1341 1648
rect 1375 1272 1386 1648
rect 1330 1260 1386 1272
rect 1586 1648 1642 1660
rect 1586 1272 1597 1648
rect 1631 1272 1642 1648
rect 1586 1260 1642 1272
rect 1842 1648 1898 1660
rect 1842 1272 1853 1648
rect 1887 1272 1898 1648
rect 1842 1260 1898 1272
rect 2098 1648 2154 1660
rect 2098 1272 2109 1648
rect 2143 1272 2154 1648
rect 2098 1260 2154 1272
rect 2354 1648 2410 1660
rect 2354 1272 2365 1648
rect 2399 1272 2410 1648
rect 2354 1260 2410 1272
rect 2610 1648 2666 1660
rect 2610 1272 2621 1648
rect 2655 1272 2666 1648
rect 2610 1260 2666 1272
rect 2866 1648 2922 1660
rect 2866 1272 2877 1648
rect 2911 1272 2922 1648
rect 2866 1260 2922 1272
rect 3122 1648 3180 1660
rect 3122 1272 3133 1648
rect 3167 1272 3180 1648
rect 3122 1260 3180 1272
rect 1328 548 1386 560
rect 1328 172 1341 548
rect 1375 172 1386 548
rect 1328 160 1386 172
rect 1586 548 1642 560
rect 1586 172 1597 548
rect 1631 172 1642 548
rect 1586 160 1642 172
rect 1842 548 1898 560
rect 1842 172 1853 548
rect 1887 172 1898 548
rect 1842 160 1898 172
rect 2098 548 2154 560
rect 2098 172 2109 548
rect 2143 172 2154 548
rect 2098 160 2154 172
rect 2354 548 2412 560
rect 2354 172 2365 548
rect 2399 172 2412 548
rect 2354 160 2412 172
<< pdiff >>
rect 202 2658 260 2670
rect 202 2082 215 2658
rect 249 2082 260 2658
rect 202 2070 260 2082
rect 330 2658 386 2670
rect 330 2082 341 2658
rect 375 2082 386 2658
rect 330 2070 386 2082
rect 456 2658 512 2670
rect 456 2082 467 2658
rect 501 2082 512 2658
rect 456 2070 512 2082
rect 582 2658 638 2670
rect 582 2082 593 2658
rect 627 2082 638 2658
rect 582 2070 638 2082
rect 708 2658 764 2670
rect 708 2082 719 2658
rect 753 2082 764 2658
rect 708 2070 764 2082
rect 834 2658 890 2670
rect 834 2082 845 2658
rect 879 2082 890 2658
rect 834 2070 890 2082
rect 960 2658 1016 2670
rect 960 2082 971 2658
rect 1005 2082 1016 2658
rect 960 2070 1016 2082
rect 1086 2658 1142 2670
rect 1086 2082 1097 2658
rect 1131 2082 1142 2658
rect 1086 2070 1142 2082
rect 1212 2658 1268 2670
rect 1212 2082 1223 2658
rect 1257 2082 1268 2658
rect 1212 2070 1268 2082
rect 1338 2658 1394 2670
rect 1338 2082 1349 2658
rect 1383 2082 1394 2658
rect 1338 2070 1394 2082
rect 1464 2658 1520 2670
rect 1464 2082 1475 2658
rect 1509 2082 1520 2658
rect 1464 2070 1520 2082
rect 1590 2658 1646 2670
rect 1590 2082 1601 2658
rect 1635 2082 1646 2658
rect 1590 2070 1646 2082
rect 1716 2658 1772 2670
rect 1716 2082 1727 2658
rect 1761 2082 1772 2658
rect 1716 2070 1772 2082
rect 1842 2658 1898 2670
rect 1842 2082 1853 2658
rect 1887 2082 1898 2658
rect 1842 2070 1898 2082
rect 1968 2658 2024 2670
rect 1968 2082 1979 2658
rect 2013 2082 2024 2658
rect 1968 2070 2024 2082
rect 2094 2658 2150 2670
rect 2094 2082 2105 2658
rect 2139 2082 2150 2658
rect 2094 2070 2150 2082
rect 2220 2658 2276 2670
rect 2220 2082 2231 2658
rect 2265 2082 2276 2658
rect 2220 2070 2276 2082
rect 2346 2658 2402 2670
rect 2346 2082 2357 2658
rect 2391 2082 2402 2658
rect 2346 2070 2402 2082
rect 2472 2658 2528 2670
rect 2472 2082 2483 2658
rect 2517 2082 2528 2658
rect 2472 2070 2528 2082
rect 2598 2658 2654 2670
rect 2598 2082 2609 2658
rect 2643 2082 2654 2658
rect 2598 2070 2654 2082
rect 2724 2658 2780 2670
rect 2724 2082 2735 2658
rect 2769 2082 2780 2658
rect 2724 2070 2780 2082
rect 2850 2658 2906 2670
rect 2850 2082 2861 2658
rect 2895 2082 2906 2658
rect 2850 2070 2906 2082
rect 2976 2658 3032 2670
rect 2976 2082 2987 2658
rect 3021 2082 3032 2658
rect 2976 2070 3032 2082
rect 3102 2658 3158 2670
rect 3102 2082 3113 2658
rect 3147 2082 3158 2658
rect 3102 2070 3158 2082
rect 3228 2658 3284 2670
rect 3228 2082 3239 2658
rect 3273 2082 3284 2658
rect 3228 2070 3284 2082
rect 3354 2658 3410 2670
rect 3354 2082 3365 2658
rect 3399 2082 3410 2658
rect 3354 2070 3410 2082
rect 3480 2658 3538 2670
rect 3480 2082 3491 2658
rect 3525 2082 3538 2658
rect 3480 2070 3538 2082
<< ndiffc >>
rect 573 1272 607 1648
rect 829 1272 863 1648
rect 1085 1272 1119 1648
rect 1341 1272 1375 1648
rect 1597 1272 1631 1648
rect 1853 1272 1887 1648
rect 2109 1272 2143 1648
rect 2365 1272 2399 1648
rect 2621 1272 2655 1648
rect 2877 1272 2911 1648
rect 3133 1272 3167 1648
rect 1341 172 1375 548
rect 1597 172 1631 548
rect 1853 172 1887 548
rect 2109 172 2143 548
rect 2365 172 2399 548
<< pdiffc >>
rect 215 2082 249 2658
rect 341 2082 375 2658
rect 467 2082 501 2658
rect 593 2082 627 2658
rect 719 2082 753 2658
rect 845 2082 879 2658
rect 971 2082 1005 2658
rect 1097 2082 1131 2658
rect 1223 2082 1257 2658
rect 1349 2082 1383 2658
rect 1475 2082 1509 2658
rect 1601 2082 1635 2658
rect 1727 2082 1761 2658
rect 1853 2082 1887 2658
rect 1979 2082 2013 2658
rect 2105 2082 2139 2658
rect 2231 2082 2265 2658
rect 2357 2082 2391 2658
rect 2483 2082 2517 2658
rect 2609 2082 2643 2658
rect 2735 2082 2769 2658
rect 2861 2082 2895 2658
rect 2987 2082 3021 2658
rect 3113 2082 3147 2658
rect 3239 2082 3273 2658
rect 3365 2082 3399 2658
rect 3491 2082 3525 2658
<< psubdiff >>
rect 390 1636 500 1660
rect 390 1284 428 1636
rect 462 1284 500 1636
rect 390 1260 500 1284
rect 3240 1636 3350 1660
rect 3240 1284 3278 1636
rect 3312 1284 3350 1636
rect 3240 1260 3350 1284
rect 28 80 3712 100
rect 28 46 52 80
rect 3688 46 3712 80
rect 28 26 3712 46
<< nsubdiff >>
rect 164 2853 3576 2880
rect 164 2819 188 2853
rect 3552 2819 3576 2853
rect 164 2792 3576 2819
<< psubdiffcont >>
rect 428 1284 462 1636
rect 3278 1284 3312 1636
rect 52 46 3688 80
<< nsubdiffcont >>
rect 188 2819 3552 2853
<< poly >>
rect 260 2752 330 2768
rect 260 2718 278 2752
rect 312 2718 330 2752
rect 260 2670 330 2718
rect 386 2670 456 2696
rect 512 2670 582 2696
rect 638 2670 708 2696
rect 764 2670 834 2696
rect 890 2670 960 2696
rect 1016 2670 1086 2696
rect 1142 2670 1212 2696
rect 1268 2670 1338 2696
rect 1394 2670 1464 2696
rect 1520 2670 1590 2696
rect 1646 2670 1716 2696
rect 1772 2670 1842 2696
rect 1898 2670 1968 2696
rect 2024 2670 2094 2696
rect 2150 2670 2220 2696
rect 2276 2670 2346 2696
rect 2402 2670 2472 2696
rect 2528 2670 2598 2696
rect 2654 2670 2724 2696
rect 2780 2670 2850 2696
rect 2906 2670 2976 2696
rect 3032 2670 3102 2696
rect 3158 2670 3228 2696
rect 3284 2670 3354 2696
rect 3410 2670 3480 2696
rect 260 2044 330 2070
rect 386 2022 456 2070
rect 386 1988 404 2022
rect 438 1988 456 2022
rect 386 1972 456 1988
rect 512 2022 582 2070
rect 512 1988 530 2022
rect 564 1988 582 2022
rect 512 1972 582 1988
rect 638 2022 708 2070
rect 638 1988 656 2022
rect 690 1988 708 2022
rect 638 1972 708 1988
rect 764 2022 834 2070
rect 764 1988 782 2022
rect 816 1988 834 2022
rect 764 1972 834 1988
rect 890 2022 960 2070
rect 890 1988 908 2022
rect 942 1988 960 2022
rect 890 1972 960 1988
rect 1016 2022 1086 2070
rect 1016 1988 1034 2022
rect 1068 1988 1086 2022
rect 1016 1972 1086 1988
rect 1142 2022 1212 2070
rect 1142 1988 1160 2022
rect 1194 1988 1212 2022
rect 1142 1972 1212 1988
rect 1268 2022 1338 2070
rect 1268 1988 1286 2022
rect 1320 1988 1338 2022
rect 1268 1972 1338 1988
rect 1394 2022 1464 2070
rect 1394 1988 1412 2022
rect 1446 1988 1464 2022
rect 1394 1972 1464 1988
rect 1520 2022 1590 2070
rect 1520 1988 1538 2022
rect 1572 1988 1590 2022
rect 1520 1972 1590 1988
rect 1646 2022 1716 2070
rect 1646 1988 1664 2022
rect 1698 1988 1716 2022
rect 1646 1972 1716 1988
rect 1772 2022 1842 2070
rect 1772 1988 1790 2022
rect 1824 1988 1842 2022
rect 1772 1972 1842 1988
rect 1898 2022 1968 2070
rect 1898 1988 1916 2022
rect 1950 1988 1968 2022
rect 1898 1972 1968 1988
rect 2024 2022 2094 2070
rect 2024 1988 2042 2022
rect 2076 1988 2094 2022
rect 2024 1972 2094 1988
rect 2150 2022 2220 2070
rect 2150 1988 2168 2022
rect 2202 1988 2220 2022
rect 2150 1972 2220 1988
rect 2276 2022 2346 2070
rect 2276 1988 2294 2022
rect 2328 1988 2346 2022
rect 2276 1972 2346 1988
rect 2402 2022 2472 2070
rect 2402 1988 2420 2022
rect 2454 1988 2472 2022
rect 2402 1972 2472 1988
rect 2528 2022 2598 2070
rect 2528 1988 2546 2022
rect 2580 1988 2598 2022
rect 2528 1972 2598 1988
rect 2654 2022 2724 2070
rect 2654 1988 2672 2022
rect 2706 1988 2724 2022
rect 2654 1972 2724 1988
rect 2780 2022 2850 2070
rect 2780 1988 2798 2022
rect 2832 1988 2850 2022
rect 2780 1972 2850 1988
rect 2906 2022 2976 2070
rect 2906 1988 2924 2022
rect 2958 1988 2976 2022
rect 2906 1972 2976 1988
rect 3032 2022 3102 2070
rect 3032 1988 3050 2022
rect 3084 1988 3102 2022
rect 3032 1972 3102 1988
rect 3158 2022 3228 2070
rect 3158 1988 3176 2022
rect 3210 1988 3228 2022
rect 3158 1972 3228 1988
rect 3284 2022 3354 2070
rect 3284 1988 3302 2022
rect 3336 1988 3354 2022
rect 3284 1972 3354 1988
rect 3410 2022 3480 2070
rect 3410 1988 3428 2022
rect 3462 1988 3480 2022
rect 3410 1972 3480 1988
rect 618 1660 818 1686
rect 874 1660 1074 1686
rect 1130 1660 1330 1686
rect 1386 1660 1586 1686
rect 1642 1660 1842 1686
rect 1898 1660 2098 1686
rect 2154 1660 2354 1686
rect 2410 1660 2610 1686
rect 2666 1660 2866 1686
rect 2922 1660 3122 1686
rect 618 1220 818 1260
rect 618 1186 701 1220
rect 735 1186 818 1220
rect 618 1170 818 1186
rect 874 1220 1074 1260
rect 874 1186 957 1220
rect 991 1186 1074 1220
rect 874 1170 1074 1186
rect 1130 1220 1330 1260
rect 1130 1186 1213 1220
rect 1247 1186 1330 1220
rect 1130 1170 1330 1186
rect 1386 1220 1586 1260
rect 1386 1186 1469 1220
rect 1503 1186 1586 1220
rect 1386 1170 1586 1186
rect 1642 1220 1842 1260
rect 1642 1186 1725 1220
rect 1759 1186 1842 1220
rect 1642 1170 1842 1186
rect 1898 1220 2098 1260
rect 1898 1186 1981 1220
rect 2015 1186 2098 1220
rect 1898 1170 2098 1186
rect 2154 1220 2354 1260
rect 2154 1186 2237 1220
rect 2271 1186 2354 1220
rect 2154 1170 2354 1186
rect 2410 1220 2610 1260
rect 2410 1186 2493 1220
rect 2527 1186 2610 1220
rect 2410 1170 2610 1186
rect 2666 1220 2866 1260
rect 2666 1186 2749 1220
rect 2783 1186 2866 1220
rect 2666 1170 2866 1186
rect 2922 1220 3122 1260
rect 2922 1186 3005 1220
rect 3039 1186 3122 1220
rect 2922 1170 3122 1186
rect 1386 634 1586 650
rect 1386 600 1469 634
rect 1503 600 1586 634
rect 1386 560 1586 600
rect 1642 634 1842 650
rect 1642 600 1725 634
rect 1759 600 1842 634
rect 1642 560 1842 600
rect 1898 634 2098 650
rect 1898 600 1981 634
rect 2015 600 2098 634
rect 1898 560 2098 600
rect 2154 634 2354 650
rect 2154 600 2237 634
rect 2271 600 2354 634
rect 2154 560 2354 600
rect 1386 134 1586 160
rect 1642 134 1842 160
rect 1898 134 2098 160
rect 2154 134 2354 160
<< polycont >>
rect 278 2718 312 2752
rect 404 1988 438 2022
rect 530 1988 564 2022
rect 656 1988 690 2022
rect 782 1988 816 2022
rect 908 1988 942 2022
rect 1034 1988 1068 2022
rect 1160 1988 1194 2022
rect 1286 1988 1320 2022
rect 1412 1988 1446 2022
rect 1538 1988 1572 2022
rect 1664 1988 1698 2022
rect 1790 1988 1824 2022
rect 1916 1988 1950 2022
rect 2042 1988 2076 2022
rect 2168 1988 2202 2022
rect 2294 1988 2328 2022
rect 2420 1988 2454 2022
rect 2546 1988 2580 2022
rect 2672 1988 2706 2022
rect 2798 1988 2832 2022
rect 2924 1988 2958 2022
rect 3050 1988 3084 2022
rect 3176 1988 3210 2022
rect 3302 1988 3336 2022
rect 3428 1988 3462 2022
rect 701 1186 735 1220
rect 957 1186 991 1220
rect 1213 1186 1247 1220
rect 1469 1186 1503 1220
rect 1725 1186 1759 1220
rect 1981 1186 2015 1220
rect 2237 1186 2271 1220
rect 2493 1186 2527 1220
rect 2749 1186 2783 1220
rect 3005 1186 3039 1220
rect 1469 600 1503 634
rect 1725 600 1759 634
rect 1981 600 2015 634
rect 2237 600 2271 634
<< locali >>
rect 164 2853 3576 2880
rect 164 2819 188 2853
rect 3552 2819 3576 2853
rect 164 2792 3576 2819
rect 262 2752 375 2792
rect 262 2718 278 2752
rect 312 2718 375 2752
rect 215 2658 249 2674
rect 215 2066 249 2082
rect 341 2658 375 2718
rect 341 2066 375 2082
rect 467 2658 501 2674
rect 467 2066 501 2082
rect 593 2658 627 2792
rect 593 2066 627 2082
rect 719 2658 753 2674
rect 719 2066 753 2082
rect 845 2658 879 2792
rect 845 2066 879 2082
rect 971 2658 1005 2674
rect 971 2066 1005 2082
rect 1097 2658 1131 2792
rect 1097 2066 1131 2082
rect 1223 2658 1257 2674
rect 1223 2066 1257 2082
rect 1349 2658 1383 2792
rect 1349 2066 1383 2082
rect 1475 2658 1509 2674
rect 1475 2066 1509 2082
rect 1601 2658 1635 2792
rect 1601 2066 1635 2082
rect 1727 2658 1761 2674
rect 1727 2066 1761 2082
rect 1853 2658 1887 2792
rect 1853 2066 1887 2082
rect 1979 2658 2013 2674
rect 1979 2066 2013 2082
rect 2105 2658 2139 2792
rect 2105 2066 2139 2082
rect 2231 2658 2265 2674
rect 2231 2066 2265 2082
rect 2357 2658 2391 2792
rect 2357 2066 2391 2082
rect 2483 2658 2517 2674
rect 2483 2066 2517 2082
rect 2609 2658 2643 2792
rect 2609 2066 2643 2082
rect 2735 2658 2769 2674
rect 2735 2066 2769 2082
rect 2861 2658 2895 2792
rect 2861 2066 2895 2082
rect 2987 2658 3021 2674
rect 2987 2066 3021 2082
rect 3113 2658 3147 2792
rect 3113 2066 3147 2082
rect 3239 2658 3273 2674
rect 3239 2066 3273 2082
rect 3365 2658 3399 2792
rect 3365 2066 3399 2082
rect 3491 2658 3525 2674
rect 3491 2066 3525 2082
rect 388 1988 404 2022
rect 438 1988 454 2022
rect 514 1988 530 2022
rect 564 1988 580 2022
rect 640 1988 656 2022
rect 690 1988 706 2022
rect 766 1988 782 2022
rect 816 1988 832 2022
rect 892 1988 908 2022
rect 942 1988 958 2022
rect 1018 1988 1034 2022
rect 1068 1988 1084 2022
rect 1144 1988 1160 2022
rect 1194 1988 1210 2022
rect 1270 1988 1286 2022
rect 1320 1988 1336 2022
rect 1396 1988 1412 2022
rect 1446 1988 1462 2022
rect 1522 1988 1538 2022
rect 1572 1988 1588 2022
rect 1648 1988 1664 2022
rect 1698 1988 1714 2022
rect 1774 1988 1790 2022
rect 1824 1988 1840 2022
rect 1900 1988 1916 2022
rect 1950 1988 1966 2022
rect 2026 1988 2042 2022
rect 2076 1988 2092 2022
rect 2152 1988 2168 2022
rect 2202 1988 2218 2022
rect 2278 1988 2294 2022
rect 2328 1988 2344 2022
rect 2404 1988 2420 2022
rect 2454 1988 2470 2022
rect 2530 1988 2546 2022
rect 2580 1988 2596 2022
rect 2656 1988 2672 2022
rect 2706 1988 2722 2022
rect 2782 1988 2798 2022
rect 2832 1988 2848 2022
rect 2908 1988 2924 2022
rect 2958 1988 2974 2022
rect 3034 1988 3050 2022
rect 3084 1988 3100 2022
rect 3160 1988 3176 2022
rect 3210 1988 3226 2022
rect 3286 1988 3302 2022
rect 3336 1988 3352 2022
rect 3412 1988 3428 2022
rect 3462 1988 3478 2022
rect 404 1797 438 1988
rect 530 1797 564 1988
rect 656 1977 690 1988
rect 656 1763 690 1943
rect 782 1977 816 1988
rect 782 1763 816 1943
rect 908 1887 942 1988
rect 908 1763 942 1853
rect 1034 1887 1068 1988
rect 1034 1763 1068 1853
rect 1160 1887 1194 1988
rect 1160 1763 1194 1853
rect 1286 1887 1320 1988
rect 1286 1763 1320 1853
rect 1412 1887 1446 1988
rect 1412 1763 1446 1853
rect 1538 1887 1572 1988
rect 1538 1763 1572 1853
rect 1664 1977 1698 1988
rect 1664 1763 1698 1943
rect 1790 1977 1824 1988
rect 1790 1763 1824 1943
rect 1916 1887 1950 1988
rect 1916 1763 1950 1853
rect 2042 1887 2076 1988
rect 2042 1763 2076 1853
rect 2168 1797 2202 1988
rect 2294 1797 2328 1988
rect 2420 1797 2454 1988
rect 2546 1797 2580 1988
rect 2672 1977 2706 1988
rect 2672 1763 2706 1943
rect 2798 1977 2832 1988
rect 2798 1763 2832 1943
rect 2924 1887 2958 1988
rect 2924 1763 2958 1853
rect 3050 1887 3084 1988
rect 3050 1763 3084 1853
rect 3176 1887 3210 1988
rect 3176 1763 3210 1853
rect 3302 1887 3336 1988
rect 3302 1763 3336 1853
rect 428 1636 462 1652
rect 428 1261 462 1284
rect 573 1648 607 1664
rect 573 1256 607 1272
rect 829 1648 863 1664
rect 829 1256 863 1272
rect 1085 1648 1119 1664
rect 1085 1256 1119 1272
rect 1341 1648 1375 1664
rect 1341 1256 1375 1272
rect 1597 1648 1631 1664
rect 1597 1256 1631 1272
rect 1853 1648 1887 1664
rect 1853 1256 1887 1272
rect 2109 1648 2143 1664
rect 2109 1256 2143 1272
rect 2365 1648 2399 1664
rect 2365 1256 2399 1272
rect 2621 1648 2655 1664
rect 2621 1256 2655 1272
rect 2877 1648 2911 1664
rect 2877 1256 2911 1272
rect 3133 1648 3167 1664
rect 3133 1256 3167 1272
rect 3278 1636 3312 1652
rect 3278 1261 3312 1284
rect 428 1220 462 1227
rect 3278 1220 3312 1227
rect 428 1186 701 1220
rect 735 1186 751 1220
rect 941 1186 957 1220
rect 991 1186 1007 1220
rect 1197 1186 1213 1220
rect 1247 1186 1263 1220
rect 1453 1186 1469 1220
rect 1503 1186 1519 1220
rect 1709 1186 1725 1220
rect 1759 1186 1775 1220
rect 1965 1186 1981 1220
rect 2015 1186 2031 1220
rect 2221 1186 2237 1220
rect 2271 1186 2287 1220
rect 2477 1186 2493 1220
rect 2527 1186 2543 1220
rect 2733 1186 2749 1220
rect 2783 1186 2799 1220
rect 2989 1186 3005 1220
rect 3039 1186 3312 1220
rect 428 991 462 1186
rect 957 1081 991 1186
rect 1213 1081 1247 1186
rect 1469 1171 1503 1186
rect 1469 1047 1503 1137
rect 1725 1171 1759 1186
rect 1725 1047 1759 1137
rect 1981 1171 2015 1186
rect 1981 1047 2015 1137
rect 2237 1171 2271 1186
rect 2237 1047 2271 1137
rect 2493 1081 2527 1186
rect 2749 1081 2783 1186
rect 428 721 462 957
rect 3278 991 3312 1186
rect 428 100 462 687
rect 1341 811 1375 901
rect 1341 548 1375 777
rect 1725 811 1759 901
rect 1725 634 1759 777
rect 1981 634 2015 867
rect 1453 600 1469 634
rect 1503 600 1519 634
rect 1709 600 1725 634
rect 1759 600 1775 634
rect 1965 600 1981 634
rect 2015 600 2031 634
rect 2109 600 2237 634
rect 2271 600 2287 634
rect 1341 156 1375 172
rect 1597 548 1631 564
rect 1597 100 1631 172
rect 1853 548 1887 564
rect 1853 100 1887 172
rect 2109 548 2143 600
rect 2109 100 2143 172
rect 2365 548 2399 867
rect 2365 156 2399 172
rect 3278 721 3312 957
rect 3278 100 3312 687
rect 28 80 3712 100
rect 28 46 52 80
rect 3688 46 3712 80
rect 28 26 3712 46
<< viali >>
rect 188 2819 3552 2853
rect 215 2233 249 2267
rect 467 2233 501 2267
rect 719 2473 753 2507
rect 971 2473 1005 2507
rect 1223 2233 1257 2267
rect 1475 2233 1509 2267
rect 1727 2473 1761 2507
rect 1979 2473 2013 2507
rect 2231 2233 2265 2267
rect 2483 2233 2517 2267
rect 2735 2473 2769 2507
rect 2987 2473 3021 2507
rect 3239 2233 3273 2267
rect 3491 2473 3525 2507
rect 3428 1988 3462 2022
rect 404 1763 438 1797
rect 530 1763 564 1797
rect 656 1943 690 1977
rect 782 1943 816 1977
rect 908 1853 942 1887
rect 1034 1853 1068 1887
rect 1160 1853 1194 1887
rect 1286 1853 1320 1887
rect 1412 1853 1446 1887
rect 1538 1853 1572 1887
rect 1664 1943 1698 1977
rect 1790 1943 1824 1977
rect 1916 1853 1950 1887
rect 2042 1853 2076 1887
rect 2168 1763 2202 1797
rect 2294 1763 2328 1797
rect 2420 1763 2454 1797
rect 2546 1763 2580 1797
rect 2672 1943 2706 1977
rect 2798 1943 2832 1977
rect 2924 1853 2958 1887
rect 3050 1853 3084 1887
rect 3176 1853 3210 1887
rect 3302 1853 3336 1887
rect 428 1227 462 1261
rect 573 1443 607 1477
rect 829 1443 863 1477
rect 1085 1313 1119 1347
rect 1341 1443 1375 1477
rect 1597 1573 1631 1607
rect 1853 1443 1887 1477
rect 2109 1573 2143 1607
rect 2365 1443 2399 1477
rect 2621 1313 2655 1347
rect 2877 1443 2911 1477
rect 3133 1443 3167 1477
rect 3278 1227 3312 1261
rect 957 1047 991 1081
rect 1213 1047 1247 1081
rect 1469 1137 1503 1171
rect 1725 1137 1759 1171
rect 1981 1137 2015 1171
rect 2237 1137 2271 1171
rect 2493 1047 2527 1081
rect 2749 1047 2783 1081
rect 428 957 462 991
rect 3278 957 3312 991
rect 428 687 462 721
rect 1341 777 1375 811
rect 1725 777 1759 811
rect 1981 867 2015 901
rect 2365 867 2399 901
rect 1469 600 1503 634
rect 3278 687 3312 721
rect 52 46 3688 80
<< metal1 >>
rect 0 2853 3740 2916
rect 0 2819 188 2853
rect 3552 2819 3740 2853
rect 0 2804 3740 2819
rect 203 2507 2004 2516
rect 2056 2507 3537 2516
rect 203 2473 719 2507
rect 753 2473 971 2507
rect 1005 2473 1727 2507
rect 1761 2473 1979 2507
rect 2056 2473 2735 2507
rect 2769 2473 2987 2507
rect 3021 2473 3491 2507
rect 3525 2473 3537 2507
rect 203 2464 2004 2473
rect 2056 2464 3537 2473
rect 203 2267 1684 2276
rect 203 2233 215 2267
rect 249 2233 467 2267
rect 501 2233 1223 2267
rect 1257 2233 1475 2267
rect 1509 2233 1684 2267
rect 203 2224 1684 2233
rect 1736 2267 3537 2276
rect 1736 2233 2231 2267
rect 2265 2233 2483 2267
rect 2517 2233 3239 2267
rect 3273 2233 3537 2267
rect 1736 2224 3537 2233
rect 392 1977 2004 1986
rect 392 1943 656 1977
rect 690 1943 782 1977
rect 816 1943 1664 1977
rect 1698 1943 1790 1977
rect 1824 1943 2004 1977
rect 392 1934 2004 1943
rect 2056 1977 3348 1986
rect 3411 1979 3419 2031
rect 3471 1979 3479 2031
rect 2056 1943 2672 1977
rect 2706 1943 2798 1977
rect 2832 1943 3348 1977
rect 2056 1934 3348 1943
rect 392 1887 1844 1896
rect 392 1853 908 1887
rect 942 1853 1034 1887
rect 1068 1853 1160 1887
rect 1194 1853 1286 1887
rect 1320 1853 1412 1887
rect 1446 1853 1538 1887
rect 1572 1853 1844 1887
rect 392 1844 1844 1853
rect 1896 1887 3348 1896
rect 1896 1853 1916 1887
rect 1950 1853 2042 1887
rect 2076 1853 2924 1887
rect 2958 1853 3050 1887
rect 3084 1853 3176 1887
rect 3210 1853 3302 1887
rect 3336 1853 3348 1887
rect 1896 1844 3348 1853
rect 392 1797 1684 1806
rect 392 1763 404 1797
rect 438 1763 530 1797
rect 564 1763 1684 1797
rect 392 1754 1684 1763
rect 1736 1797 3348 1806
rect 1736 1763 2168 1797
rect 2202 1763 2294 1797
rect 2328 1763 2420 1797
rect 2454 1763 2546 1797
rect 2580 1763 3348 1797
rect 1736 1754 3348 1763
rect 1073 1607 1684 1616
rect 1073 1573 1597 1607
rect 1631 1573 1684 1607
rect 1073 1564 1684 1573
rect 1736 1607 2667 1616
rect 1736 1573 2109 1607
rect 2143 1573 2667 1607
rect 1736 1564 2667 1573
rect 561 1477 1844 1486
rect 1896 1477 3179 1486
rect 561 1443 573 1477
rect 607 1443 829 1477
rect 863 1443 1341 1477
rect 1375 1443 1844 1477
rect 1896 1443 2365 1477
rect 2399 1443 2877 1477
rect 2911 1443 3133 1477
rect 3167 1443 3179 1477
rect 561 1434 1844 1443
rect 1896 1434 3179 1443
rect 1073 1347 2004 1356
rect 1073 1313 1085 1347
rect 1119 1313 2004 1347
rect 1073 1304 2004 1313
rect 2056 1347 2667 1356
rect 2056 1313 2621 1347
rect 2655 1313 2667 1347
rect 2056 1304 2667 1313
rect 60 1261 3680 1270
rect 60 1227 428 1261
rect 462 1227 3278 1261
rect 3312 1227 3680 1261
rect 60 1218 3680 1227
rect 814 1128 820 1180
rect 872 1171 2795 1180
rect 872 1137 1469 1171
rect 1503 1137 1725 1171
rect 1759 1137 1981 1171
rect 2015 1137 2237 1171
rect 2271 1137 2795 1171
rect 872 1128 2795 1137
rect 814 1038 820 1090
rect 872 1081 2795 1090
rect 872 1047 957 1081
rect 991 1047 1213 1081
rect 1247 1047 2493 1081
rect 2527 1047 2749 1081
rect 2783 1047 2795 1081
rect 872 1038 2795 1047
rect 60 991 3680 1000
rect 60 957 428 991
rect 462 957 3278 991
rect 3312 957 3680 991
rect 60 948 3680 957
rect 1329 901 2004 910
rect 2056 901 3648 910
rect 1329 867 1981 901
rect 2056 867 2365 901
rect 2399 867 3648 901
rect 1329 858 2004 867
rect 2056 858 3648 867
rect 3700 858 3706 910
rect 1329 811 1684 820
rect 1736 811 3648 820
rect 1329 777 1341 811
rect 1375 777 1684 811
rect 1759 777 3648 811
rect 1329 768 1684 777
rect 1736 768 3648 777
rect 3700 768 3706 820
rect 60 721 3680 730
rect 60 687 428 721
rect 462 687 3278 721
rect 3312 687 3680 721
rect 60 678 3680 687
rect 1452 591 1460 643
rect 1512 591 1520 643
rect 0 80 3740 112
rect 0 46 52 80
rect 3688 46 3740 80
rect 0 0 3740 46
<< via1 >>
rect 2004 2507 2056 2516
rect 2004 2473 2013 2507
rect 2013 2473 2056 2507
rect 2004 2464 2056 2473
rect 1684 2224 1736 2276
rect 2004 1934 2056 1986
rect 3419 2022 3471 2031
rect 3419 1988 3428 2022
rect 3428 1988 3462 2022
rect 3462 1988 3471 2022
rect 3419 1979 3471 1988
rect 1844 1844 1896 1896
rect 1684 1754 1736 1806
rect 1684 1564 1736 1616
rect 1844 1477 1896 1486
rect 1844 1443 1853 1477
rect 1853 1443 1887 1477
rect 1887 1443 1896 1477
rect 1844 1434 1896 1443
rect 2004 1304 2056 1356
rect 820 1128 872 1180
rect 820 1038 872 1090
rect 2004 901 2056 910
rect 2004 867 2015 901
rect 2015 867 2056 901
rect 2004 858 2056 867
rect 3648 858 3700 910
rect 1684 811 1736 820
rect 1684 777 1725 811
rect 1725 777 1736 811
rect 1684 768 1736 777
rect 3648 768 3700 820
rect 1460 634 1512 643
rect 1460 600 1469 634
rect 1469 600 1503 634
rect 1503 600 1512 634
rect 1460 591 1512 600
<< metal2 >>
rect 1684 2276 1736 2522
rect 1684 1806 1736 2224
rect 1844 1896 1896 2916
rect 1844 1838 1896 1844
rect 2004 2516 2056 2522
rect 2004 1986 2056 2464
rect 3419 2031 3471 2916
rect 3419 1973 3471 1979
rect 1684 1616 1736 1754
rect 0 1128 820 1180
rect 872 1128 878 1180
rect 0 1038 820 1090
rect 872 1038 878 1090
rect 1684 820 1736 1564
rect 1684 762 1736 768
rect 1844 1486 1896 1492
rect 1460 643 1512 649
rect 1460 0 1512 591
rect 1844 0 1896 1434
rect 2004 1356 2056 1934
rect 2004 910 2056 1304
rect 3642 858 3648 910
rect 3700 858 3740 910
rect 2004 762 2056 858
rect 3642 768 3648 820
rect 3700 768 3740 820
<< labels >>
rlabel metal2 0 1038 60 1090 0 inp
port 1 nsew
rlabel metal2 0 1128 60 1180 0 inn
port 2 nsew
rlabel metal2 3680 768 3740 820 0 outp
port 3 nsew
rlabel metal2 3680 858 3740 910 0 outn
port 4 nsew
rlabel metal2 1844 0 1896 60 0 tail
port 5 nsew
rlabel metal2 1844 2856 1896 2916 0 vbp
port 6 nsew
rlabel metal2 1460 0 1512 60 0 hold
port 7 nsew
rlabel metal2 3419 2856 3471 2916 0 hold_b
port 8 nsew
rlabel metal1 0 2804 3740 2916 0 vdd
port 9 nsew
rlabel metal1 0 0 3740 112 0 vss
port 10 nsew
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 128 1730 4992 2916
<< nmos >>
rect 284 1260 484 1660
rect 540 1260 740 1660
rect 796 1260 996 1660
rect 1052 1260 1252 1660
rect 1308 1260 1508 1660
rect 1564 1260 1764 1660
rect 1820 1260 2020 1660
rect 2076 1260 2276 1660
rect 2332 1260 2532 1660
rect 2588 1260 2788 1660
rect 2844 1260 3044 1660
rect 3100 1260 3300 1660
rect 3356 1260 3556 1660
rect 3612 1260 3812 1660
rect 3868 1260 4068 1660
rect 4124 1260 4324 1660
rect 4380 1260 4580 1660
rect 4636 1260 4836 1660
rect 2332 160 2532 560
rect 2588 160 2788 560
<< pmos >>
rect 950 2070 1020 2670
rect 1076 2070 1146 2670
rect 1202 2070 1272 2670
rect 1328 2070 1398 2670
rect 1454 2070 1524 2670
rect 1580 2070 1650 2670
rect 1706 2070 1776 2670
rect 1832 2070 1902 2670
rect 1958 2070 2028 2670
rect 2084 2070 2154 2670
rect 2210 2070 2280 2670
rect 2336 2070 2406 2670
rect 2462 2070 2532 2670
rect 2588 2070 2658 2670
rect 2714 2070 2784 2670
rect 2840 2070 2910 2670
rect 2966 2070 3036 2670
rect 3092 2070 3162 2670
rect 3218 2070 3288 2670
rect 3344 2070 3414 2670
rect 3470 2070 3540 2670
rect 3596 2070 3666 2670
rect 3722 2070 3792 2670
rect 3848 2070 3918 2670
rect 3974 2070 4044 2670
rect 4100 2070 4170 2670
<< ndiff >>
rect 226 1648 284 1660
rect 226 1272 239 1648
rect 273 1272 284 1648
rect 226 1260 284 1272
rect 484 1648 540 1660
rect 484 1272 495 1648
rect 529 1272 540 1648
rect 484 1260 540 1272
rect 740 1648 796 1660
rect 740 1272 751 1648
rect 785 1272 796 1648
rect 740 1260 796 1272
rect 996 1648 1052 1660
rect 996 1272 1007 1648
rect 1041 1272 1052 1648
rect 996 1260 1052 1272
rect 1252 1648 1308 1660
rect 1252 1272 1263 1648
rect 1297 1272 1308 1648
rect 1252 1260 1308 1272
rect 1508 1648 1564 1660
rect 1508 1272 1519 1648
rect 1553 1272 1564 1648
rect 1508 1260 1564 1272
rect 1764 1648 1820 1660
rect 1764 1272 1775 1648
rect 1809 1272 1820 1648
rect 1764 1260 1820 1272
rect 2020 1648 2076 1660
rect 2020 1272 2031 1648
rect 2065 1272 2076 1648
rect 2020 1260 2076 1272
rect 2276 1648 2332 1660
rect 2276 1272 2287 1648
rect 2321 1272 2332 1648
rect 2276 1260 2332 1272
rect 2532 1648 2588 1660
rect 2532 1272 2543 1648
rect 2577 1272 2588 1648
rect 2532 1260 2588 1272
rect 2788 1648 2844 1660
rect 2788 1272 2799 1648
rect 2833 1272 2844 1648
rect 2788 1260 2844 1272
rect 3044 1648 3100 1660
rect 3044 1272 3055 1648
rect 3089 1272 3100 1648
rect 3044 1260 3100 1272
rect 3300 1648 3356 1660
rect 3300 1272 3311 1648
rect 3345 1272 3356 1648
rect 3300 1260 3356 1272
rect 3556 1648 3612 1660
rect 3556 1272 3567 1648
rect 3601 1272 3612 1648
rect 3556 1260 3612 1272
rect 3812 1648 3868 1660
rect 3812 1272 3823 1648
rect 3857 1272 3868 1648
rect 3812 1260 3868 1272
rect 4068 1648 4124 1660
rect 4068 1272 4079 1648
rect 4113 1272 4124 1648
rect 4068 1260 4124 1272
rect 4324 1648 4380 1660
rect 4324 1272 4335 1648
rect 4369 1272 4380 1648
rect 4324 1260 4380 1272
rect 4580 1648 4636 1660
rect 4580 1272 4591 1648
rect 4625 1272 4636 1648
rect 4580 1260 4636 1272
rect 4836 1648 4894 1660
rect 4836 1272 4847 1648
rect 4881 1272 4894 1648
rect 4836 1260 4894 1272
rect 2274 548 2332 560
rect 2274 172 2287 548
rect 2321 172 2332 548
rect 2274 160 2332 172
rect 2532 548 2588 560
rect 2532 172 2543 548
rect 2577 172 2588 548
rect 2532 160 2588 172
rect 2788 548 2846 560
rect 2788 172 2799 548
rect 2833 172 2846 548
rect 2788 160 2846 172
<< pdiff >>
rect 892 2658 950 2670
rect 892 2082 905 2658
rect 939 2082 950 2658
rect 892 2070 950 2082
rect 1020 2658 1076 2670
rect 1020 2082 1031 2658
rect 1065 2082 1076 2658
rect 1020 2070 1076 2082
rect 1146 2658 1202 2670
rect 1146 2082 1157 2658
rect 1191 2082 1202 2658
rect 1146 2070 1202 2082
rect 1272 2658 1328 2670
rect 1272 2082 1283 2658
rect 1317 2082 1328 2658
rect 1272 2070 1328 2082
rect 1398 2658 1454 2670
rect 1398 2082 1409 2658
rect 1443 2082 1454 2658
rect 1398 2070 1454 2082
rect 1524 2658 1580 2670
rect 1524 2082 1535 2658
rect 1569 2082 1580 2658
rect 1524 2070 1580 2082
rect 1650 2658 1706 2670
rect 1650 2082 1661 2658
rect 1695 2082 1706 2658
rect 1650 2070 1706 2082
rect 1776 2658 1832 2670
rect 1776 2082 1787 2658
rect 1821 2082 1832 2658
rect 1776 2070 1832 2082
rect 1902 2658 1958 2670
rect 1902 2082 1913 2658
rect 1947 2082 1958 2658
rect 1902 2070 1958 2082
rect 2028 2658 2084 2670
rect 2028 2082 2039 2658
rect 2073 2082 2084 2658
rect 2028 2070 2084 2082
rect 2154 2658 2210 2670
rect 2154 2082 2165 2658
rect 2199 2082 2210 2658
rect 2154 2070 2210 2082
rect 2280 2658 2336 2670
rect 2280 2082 2291 2658
rect 2325 2082 2336 2658
rect 2280 2070 2336 2082
rect 2406 2658 2462 2670
rect 2406 2082 2417 2658
rect 2451 2082 2462 2658
rect 2406 2070 2462 2082
rect 2532 2658 2588 2670
rect 2532 2082 2543 2658
rect 2577 2082 2588 2658
rect 2532 2070 2588 2082
rect 2658 2658 2714 2670
rect 2658 2082 2669 2658
rect 2703 2082 2714 2658
rect 2658 2070 2714 2082
rect 2784 2658 2840 2670
rect 2784 2082 2795 2658
rect 2829 2082 2840 2658
rect 2784 2070 2840 2082
rect 2910 2658 2966 2670
rect 2910 2082 2921 2658
rect 2955 2082 2966 2658
rect 2910 2070 2966 2082
rect 3036 2658 3092 2670
rect 3036 2082 3047 2658
rect 3081 2082 3092 2658
rect 3036 2070 3092 2082
rect 3162 2658 3218 2670
rect 3162 2082 3173 2658
rect 3207 2082 3218 2658
rect 3162 2070 3218 2082
rect 3288 2658 3344 2670
rect 3288 2082 3299 2658
rect 3333 2082 3344 2658
rect 3288 2070 3344 2082
rect 3414 2658 3470 2670
rect 3414 2082 3425 2658
rect 3459 2082 3470 2658
rect 3414 2070 3470 2082
rect 3540 2658 3596 2670
rect 3540 2082 3551 2658
rect 3585 2082 3596 2658
rect 3540 2070 3596 2082
rect 3666 2658 3722 2670
rect 3666 2082 3677 2658
rect 3711 2082 3722 2658
rect 3666 2070 3722 2082
rect 3792 2658 3848 2670
rect 3792 2082 3803 2658
rect 3837 2082 3848 2658
rect 3792 2070 3848 2082
rect 3918 2658 3974 2670
rect 3918 2082 3929 2658
rect 3963 2082 3974 2658
rect 3918 2070 3974 2082
rect 4044 2658 4100 2670
rect 4044 2082 4055 2658
rect 4089 2082 4100 2658
rect 4044 2070 4100 2082
rect 4170 2658 4228 2670
rect 4170 2082 4181 2658
rect 4215 2082 4228 2658
rect 4170 2070 4228 2082
<< ndiffc >>
rect 239 1272 273 1648
rect 495 1272 529 1648
rect 751 1272 785 1648
rect 1007 1272 1041 1648
rect 1263 1272 1297 1648
rect 1519 1272 1553 1648
rect 1775 1272 1809 1648
rect 2031 1272 2065 1648
rect 2287 1272 2321 1648
rect 2543 1272 2577 1648
rect 2799 1272 2833 1648
rect 3055 1272 3089 1648
rect 3311 1272 3345 1648
rect 3567 1272 3601 1648
rect 3823 1272 3857 1648
rect 4079 1272 4113 1648
rect 4335 1272 4369 1648
rect 4591 1272 4625 1648
rect 4847 1272 4881 1648
rect 2287 172 2321 548
rect 2543 172 2577 548
rect 2799 172 2833 548
<< pdiffc >>
rect 905 2082 939 2658
rect 1031 2082 1065 2658
rect 1157 2082 1191 2658
rect 1283 2082 1317 2658
rect 1409 2082 1443 2658
rect 1535 2082 1569 2658
rect 1661 2082 1695 2658
rect 1787 2082 1821 2658
rect 1913 2082 1947 2658
rect 2039 2082 2073 2658
rect 2165 2082 2199 2658
rect 2291 2082 2325 2658
rect 2417 2082 2451 2658
rect 2543 2082 2577 2658
rect 2669 2082 2703 2658
rect 2795 2082 2829 2658
rect 2921 2082 2955 2658
rect 3047 2082 3081 2658
rect 3173 2082 3207 2658
rect 3299 2082 3333 2658
rect 3425 2082 3459 2658
rect 3551 2082 3585 2658
rect 3677 2082 3711 2658
rect 3803 2082 3837 2658
rect 3929 2082 3963 2658
rect 4055 2082 4089 2658
rect 4181 2082 4215 2658
<< psubdiff >>
rect 56 1636 166 1660
rect 56 1284 94 1636
rect 128 1284 166 1636
rect 56 1260 166 1284
rect 4954 1636 5064 1660
rect 4954 1284 4992 1636
rect 5026 1284 5064 1636
rect 4954 1260 5064 1284
rect 28 80 5092 100
rect 28 46 52 80
rect 5068 46 5092 80
rect 28 26 5092 46
<< nsubdiff >>
rect 164 2853 4956 2880
rect 164 2819 188 2853
rect 4932 2819 4956 2853
rect 164 2792 4956 2819
<< psubdiffcont >>
rect 94 1284 128 1636
rect 4992 1284 5026 1636
rect 52 46 5068 80
<< nsubdiffcont >>
rect 188 2819 4932 2853
<< poly >>
rect 950 2752 1020 2768
rect 950 2718 968 2752
rect 1002 2718 1020 2752
rect 950 2670 1020 2718
rect 1076 2670 1146 2696
rect 1202 2670 1272 2696
rect 1328 2670 1398 2696
rect 1454 2670 1524 2696
rect 1580 2670 1650 2696
rect 1706 2670 1776 2696
rect 1832 2670 1902 2696
rect 1958 2670 2028 2696
rect 2084 2670 2154 2696
rect 2210 2670 2280 2696
rect 2336 2670 2406 2696
rect 2462 2670 2532 2696
rect 2588 2670 2658 2696
rect 2714 2670 2784 2696
rect 2840 2670 2910 2696
rect 2966 2670 3036 2696
rect 3092 2670 3162 2696
rect 3218 2670 3288 2696
rect 3344 2670 3414 2696
rect 3470 2670 3540 2696
rect 3596 2670 3666 2696
rect 3722 2670 3792 2696
rect 3848 2670 3918 2696
rect 3974 2670 4044 2696
rect 4100 2670 4170 2696
rect 950 2044 1020 2070
rect 1076 2022 1146 2070
rect 1076 1988 1094 2022
rect 1128 1988 1146 2022
rect 1076 1972 1146 1988
rect 1202 2022 1272 2070
rect 1202 1988 1220 2022
rect 1254 1988 1272 2022
rect 1202 1972 1272 1988
rect 1328 2022 1398 2070
rect 1328 1988 1346 2022
rect 1380 1988 1398 2022
rect 1328 1972 1398 1988
rect 1454 2022 1524 2070
rect 1454 1988 1472 2022
rect 1506 1988 1524 2022
rect 1454 1972 1524 1988
rect 1580 2022 1650 2070
rect 1580 1988 1598 2022
rect 1632 1988 1650 2022
rect 1580 1972 1650 1988
rect 1706 2022 1776 2070
rect 1706 1988 1724 2022
rect 1758 1988 1776 2022
rect 1706 1972 1776 1988
rect 1832 2022 1902 2070
rect 1832 1988 1850 2022
rect 1884 1988 1902 2022
rect 1832 1972 1902 1988
rect 1958 2022 2028 2070
rect 1958 1988 1976 2022
rect 2010 1988 2028 2022
rect 1958 1972 2028 1988
rect 2084 2022 2154 2070
rect 2084 1988 2102 2022
rect 2136 1988 2154 2022
rect 2084 1972 2154 1988
rect 2210 2022 2280 2070
rect 2210 1988 2228 2022
rect 2262 1988 2280 2022
rect 2210 1972 2280 1988
rect 2336 2022 2406 2070
rect 2336 1988 2354 2022
rect 2388 1988 2406 2022
rect 2336 1972 2406 1988
rect 2462 2022 2532 2070
rect 2462 1988 2480 2022
rect 2514 1988 2532 2022
rect 2462 1972 2532 1988
rect 2588 2022 2658 2070
rect 2588 1988 2606 2022
rect 2640 1988 2658 2022
rect 2588 1972 2658 1988
rect 2714 2022 2784 2070
rect 2714 1988 2732 2022
rect 2766 1988 2784 2022
rect 2714 1972 2784 1988
rect 2840 2022 2910 2070
rect 2840 1988 2858 2022
rect 2892 1988 2910 2022
rect 2840 1972 2910 1988
rect 2966 2022 3036 2070
rect 2966 1988 2984 2022
rect 3018 1988 3036 2022
rect 2966 1972 3036 1988
rect 3092 2022 3162 2070
rect 3092 1988 3110 2022
rect 3144 1988 3162 2022
rect 3092 1972 3162 1988
rect 3218 2022 3288 2070
rect 3218 1988 3236 2022
rect 3270 1988 3288 2022
rect 3218 1972 3288 1988
rect 3344 2022 3414 2070
rect 3344 1988 3362 2022
rect 3396 1988 3414 2022
rect 3344 1972 3414 1988
rect 3470 2022 3540 2070
rect 3470 1988 3488 2022
rect 3522 1988 3540 2022
rect 3470 1972 3540 1988
rect 3596 2022 3666 2070
rect 3596 1988 3614 2022
rect 3648 1988 3666 2022
rect 3596 1972 3666 1988
rect 3722 2022 3792 2070
rect 3722 1988 3740 2022
rect 3774 1988 3792 2022
rect 3722 1972 3792 1988
rect 3848 2022 3918 2070
rect 3848 1988 3866 2022
rect 3900 1988 3918 2022
rect 3848 1972 3918 1988
rect 3974 2022 4044 2070
rect 3974 1988 3992 2022
rect 4026 1988 4044 2022
rect 3974 1972 4044 1988
rect 4100 2022 4170 2070
rect 4100 1988 4118 2022
rect 4152 1988 4170 2022
rect 4100 1972 4170 1988
rect 284 1660 484 1686
rect 540 1660 740 1686
rect 796 1660 996 1686
rect 1052 1660 1252 1686
rect 1308 1660 1508 1686
rect 1564 1660 1764 1686
rect 1820 1660 2020 1686
rect 2076 1660 2276 1686
rect 2332 1660 2532 1686
rect 2588 1660 2788 1686
rect 2844 1660 3044 1686
rect 3100 1660 3300 1686
rect 3356 1660 3556 1686
rect 3612 1660 3812 1686
rect 3868 1660 4068 1686
rect 4124 1660 4324 1686
rect 4380 1660 4580 1686
rect 4636 1660 4836 1686
rect 284 1220 484 1260
rect 284 1186 367 1220
rect 401 1186 484 1220
rect 284 1170 484 1186
rect 540 1220 740 1260
rect 540 1186 623 1220
rect 657 1186 740 1220
rect 540 1170 740 1186
rect 796 1220 996 1260
rect 796 1186 879 1220
rect 913 1186 996 1220
rect 796 1170 996 1186
rect 1052 1220 1252 1260
rect 1052 1186 1135 1220
rect 1169 1186 1252 1220
rect 1052 1170 1252 1186
rect 1308 1220 1508 1260
rect 1308 1186 1391 1220
rect 1425 1186 1508 1220
rect 1308 1170 1508 1186
rect 1564 1220 1764 1260
rect 1564 1186 1647 1220
rect 1681 1186 1764 1220
rect 1564 1170 1764 1186
rect 1820 1220 2020 1260
rect 1820 1186 1903 1220
rect 1937 1186 2020 1220
rect 1820 1170 2020 1186
rect 2076 1220 2276 1260
rect 2076 1186 2159 1220
rect 2193 1186 2276 1220
rect 2076 1170 2276 1186
rect 2332 1220 2532 1260
rect 2332 1186 2415 1220
rect 2449 1186 2532 1220
rect 2332 1170 2532 1186
rect 2588 1220 2788 1260
rect 2588 1186 2671 1220
rect 2705 1186 2788 1220
rect 2588 1170 2788 1186
rect 2844 1220 3044 1260
rect 2844 1186 2927 1220
rect 2961 1186 3044 1220
rect 2844 1170 3044 1186
rect 3100 1220 3300 1260
rect 3100 1186 3183 1220
rect 3217 1186 3300 1220
rect 3100 1170 3300 1186
rect 3356 1220 3556 1260
rect 3356 1186 3439 1220
rect 3473 1186 3556 1220
rect 3356 1170 3556 1186
rect 3612 1220 3812 1260
rect 3612 1186 3695 1220
rect 3729 1186 3812 1220
rect 3612 1170 3812 1186
rect 3868 1220 4068 1260
rect 3868 1186 3951 1220
rect 3985 1186 4068 1220
rect 3868 1170 4068 1186
rect 4124 1220 4324 1260
rect 4124 1186 4207 1220
rect 4241 1186 4324 1220
rect 4124 1170 4324 1186
rect 4380 1220 4580 1260
rect 4380 1186 4463 1220
rect 4497 1186 4580 1220
rect 4380 1170 4580 1186
rect 4636 1220 4836 1260
rect 4636 1186 4719 1220
rect 4753 1186 4836 1220
rect 4636 1170 4836 1186
rect 2332 634 2532 650
rect 2332 600 2415 634
rect 2449 600 2532 634
rect 2332 560 2532 600
rect 2588 634 2788 650
rect 2588 600 2671 634
rect 2705 600 2788 634
rect 2588 560 2788 600
rect 2332 134 2532 160
rect 2588 134 2788 160
<< polycont >>
rect 968 2718 1002 2752
rect 1094 1988 1128 2022
rect 1220 1988 1254 2022
rect 1346 1988 1380 2022
rect 1472 1988 1506 2022
rect 1598 1988 1632 2022
rect 1724 1988 1758 2022
rect 1850 1988 1884 2022
rect 1976 1988 2010 2022
rect 2102 1988 2136 2022
rect 2228 1988 2262 2022
rect 2354 1988 2388 2022
rect 2480 1988 2514 2022
rect 2606 1988 2640 2022
rect 2732 1988 2766 2022
rect 2858 1988 2892 2022
rect 2984 1988 3018 2022
rect 3110 1988 3144 2022
rect 3236 1988 3270 2022
rect 3362 1988 3396 2022
rect 3488 1988 3522 2022
rect 3614 1988 3648 2022
rect 3740 1988 3774 2022
rect 3866 1988 3900 2022
rect 3992 1988 4026 2022
rect 4118 1988 4152 2022
rect 367 1186 401 1220
rect 623 1186 657 1220
rect 879 1186 913 1220
rect 1135 1186 1169 1220
rect 1391 1186 1425 1220
rect 1647 1186 1681 1220
rect 1903 1186 1937 1220
rect 2159 1186 2193 1220
rect 2415 1186 2449 1220
rect 2671 1186 2705 1220
rect 2927 1186 2961 1220
rect 3183 1186 3217 1220
rect 3439 1186 3473 1220
rect 3695 1186 3729 1220
rect 3951 1186 3985 1220
rect 4207 1186 4241 1220
rect 4463 1186 4497 1220
rect 4719 1186 4753 1220
rect 2415 600 2449 634
rect 2671 600 2705 634
<< locali >>
rect 164 2853 4956 2880
rect 164 2819 188 2853
rect 4932 2819 4956 2853
rect 164 2792 4956 2819
rect 952 2752 1065 2792
rect 952 2718 968 2752
rect 1002 2718 1065 2752
rect 905 2658 939 2674
rect 905 2066 939 2082
rect 1031 2658 1065 2718
rect 1031 2066 1065 2082
rect 1157 2658 1191 2674
rect 1157 2066 1191 2082
rect 1283 2658 1317 2792
rect 1283 2066 1317 2082
rect 1409 2658 1443 2674
rect 1409 2066 1443 2082
rect 1535 2658 1569 2792
rect 1535 2066 1569 2082
rect 1661 2658 1695 2674
rect 1661 2066 1695 2082
rect 1787 2658 1821 2792
rect 1787 2066 1821 2082
rect 1913 2658 1947 2674
rect 1913 2066 1947 2082
rect 2039 2658 2073 2792
rect 2039 2066 2073 2082
rect 2165 2658 2199 2674
rect 2165 2066 2199 2082
rect 2291 2658 2325 2792
rect 2291 2066 2325 2082
rect 2417 2658 2451 2674
rect 2417 2066 2451 2082
rect 2543 2658 2577 2792
rect 2543 2066 2577 2082
rect 2669 2658 2703 2674
rect 2669 2066 2703 2082
rect 2795 2658 2829 2792
rect 2795 2066 2829 2082
rect 2921 2658 2955 2674
rect 2921 2066 2955 2082
rect 3047 2658 3081 2792
rect 3047 2066 3081 2082
rect 3173 2658 3207 2674
rect 3173 2066 3207 2082
rect 3299 2658 3333 2792
rect 3299 2066 3333 2082
rect 3425 2658 3459 2674
rect 3425 2066 3459 2082
rect 3551 2658 3585 2792
rect 3551 2066 3585 2082
rect 3677 2658 3711 2674
rect 3677 2066 3711 2082
rect 3803 2658 3837 2792
rect 3803 2066 3837 2082
rect 3929 2658 3963 2674
rect 3929 2066 3963 2082
rect 4055 2658 4089 2792
rect 4055 2066 4089 2082
rect 4181 2658 4215 2674
rect 4181 2066 4215 2082
rect 1078 1988 1094 2022
rect 1128 1988 1144 2022
rect 1204 1988 1220 2022
rect 1254 1988 1270 2022
rect 1330 1988 1346 2022
rect 1380 1988 1396 2022
rect 1456 1988 1472 2022
rect 1506 1988 1522 2022
rect 1582 1988 1598 2022
rect 1632 1988 1648 2022
rect 1708 1988 1724 2022
rect 1758 1988 1774 2022
rect 1834 1988 1850 2022
rect 1884 1988 1900 2022
rect 1960 1988 1976 2022
rect 2010 1988 2026 2022
rect 2086 1988 2102 2022
rect 2136 1988 2152 2022
rect 2212 1988 2228 2022
rect 2262 1988 2278 2022
rect 2338 1988 2354 2022
rect 2388 1988 2404 2022
rect 2464 1988 2480 2022
rect 2514 1988 2530 2022
rect 2590 1988 2606 2022
rect 2640 1988 2656 2022
rect 2716 1988 2732 2022
rect 2766 1988 2782 2022
rect 2842 1988 2858 2022
rect 2892 1988 2908 2022
rect 2968 1988 2984 2022
rect 3018 1988 3034 2022
rect 3094 1988 3110 2022
rect 3144 1988 3160 2022
rect 3220 1988 3236 2022
rect 3270 1988 3286 2022
rect 3346 1988 3362 2022
rect 3396 1988 3412 2022
rect 3472 1988 3488 2022
rect 3522 1988 3538 2022
rect 3598 1988 3614 2022
rect 3648 1988 3664 2022
rect 3724 1988 3740 2022
rect 3774 1988 3790 2022
rect 3850 1988 3866 2022
rect 3900 1988 3916 2022
rect 3976 1988 3992 2022
rect 4026 1988 4042 2022
rect 4102 1988 4118 2022
rect 4152 1988 4168 2022
rect 1094 1797 1128 1988
rect 1220 1797 1254 1988
rect 1346 1977 1380 1988
rect 1346 1763 1380 1943
rect 1472 1977 1506 1988
rect 1472 1763 1506 1943
rect 1598 1887 1632 1988
rect 1598 1763 1632 1853
rect 1724 1887 1758 1988
rect 1724 1763 1758 1853
rect 1850 1887 1884 1988
rect 1850 1763 1884 1853
rect 1976 1887 2010 1988
rect 1976 1763 2010 1853
rect 2102 1887 2136 1988
rect 2102 1763 2136 1853
rect 2228 1887 2262 1988
rect 2228 1763 2262 1853
rect 2354 1977 2388 1988
rect 2354 1763 2388 1943
rect 2480 1977 2514 1988
rect 2480 1763 2514 1943
rect 2606 1887 2640 1988
rect 2606 1763 2640 1853
rect 2732 1887 2766 1988
rect 2732 1763 2766 1853
rect 2858 1797 2892 1988
rect 2984 1797 3018 1988
rect 3110 1797 3144 1988
rect 3236 1797 3270 1988
rect 3362 1977 3396 1988
rect 3362 1763 3396 1943
rect 3488 1977 3522 1988
rect 3488 1763 3522 1943
rect 3614 1887 3648 1988
rect 3614 1763 3648 1853
rect 3740 1887 3774 1988
rect 3740 1763 3774 1853
rect 3866 1887 3900 1988
rect 3866 1763 3900 1853
rect 3992 1887 4026 1988
rect 3992 1763 4026 1853
rect 94 1636 128 1652
rect 94 1261 128 1284
rect 239 1648 273 1664
rect 239 1256 273 1272
rect 495 1648 529 1664
rect 495 1256 529 1272
rect 751 1648 785 1664
rect 751 1256 785 1272
rect 1007 1648 1041 1664
rect 1007 1256 1041 1272
rect 1263 1648 1297 1664
rect 1263 1256 1297 1272
rect 1519 1648 1553 1664
rect 1519 1256 1553 1272
rect 1775 1648 1809 1664
rect 1775 1256 1809 1272
rect 2031 1648 2065 1664
rect 2031 1256 2065 1272
rect 2287 1648 2321 1664
rect 2287 1256 2321 1272
rect 2543 1648 2577 1664
rect 2543 1256 2577 1272
rect 2799 1648 2833 1664
rect 2799 1256 2833 1272
rect 3055 1648 3089 1664
rect 3055 1256 3089 1272
rect 3311 1648 3345 1664
rect 3311 1256 3345 1272
rect 3567 1648 3601 1664
rect 3567 1256 3601 1272
rect 3823 1648 3857 1664
rect 3823 1256 3857 1272
rect 4079 1648 4113 1664
rect 4079 1256 4113 1272
rect 4335 1648 4369 1664
rect 4335 1256 4369 1272
rect 4591 1648 4625 1664
rect 4591 1256 4625 1272
rect 4847 1648 4881 1664
rect 4847 1256 4881 1272
rect 4992 1636 5026 1652
rect 4992 1261 5026 1284
rect 94 1220 128 1227
rect 4992 1220 5026 1227
rect 94 1186 367 1220
rect 401 1186 417 1220
rect 607 1186 623 1220
rect 657 1186 673 1220
rect 863 1186 879 1220
rect 913 1186 929 1220
rect 1119 1186 1135 1220
rect 1169 1186 1185 1220
rect 1375 1186 1391 1220
rect 1425 1186 1441 1220
rect 1631 1186 1647 1220
rect 1681 1186 1697 1220
rect 1887 1186 1903 1220
rect 1937 1186 1953 1220
rect 2143 1186 2159 1220
rect 2193 1186 2209 1220
rect 2399 1186 2415 1220
rect 2449 1186 2465 1220
rect 2655 1186 2671 1220
rect 2705 1186 2721 1220
rect 2911 1186 2927 1220
rect 2961 1186 2977 1220
rect 3167 1186 3183 1220
rect 3217 1186 3233 1220
rect 3423 1186 3439 1220
rect 3473 1186 3489 1220
rect 3679 1186 3695 1220
rect 3729 1186 3745 1220
rect 3935 1186 3951 1220
rect 3985 1186 4001 1220
rect 4191 1186 4207 1220
rect 4241 1186 4257 1220
rect 4447 1186 4463 1220
rect 4497 1186 4513 1220
rect 4703 1186 4719 1220
rect 4753 1186 5026 1220
rect 94 991 128 1186
rect 623 1081 657 1186
rect 879 1081 913 1186
rect 1135 1171 1169 1186
rect 1135 1047 1169 1137
rect 1391 1171 1425 1186
rect 1391 1047 1425 1137
rect 1647 1171 1681 1186
rect 1647 1047 1681 1137
rect 1903 1171 1937 1186
rect 1903 1047 1937 1137
rect 2159 1081 2193 1186
rect 2415 1081 2449 1186
rect 2671 1081 2705 1186
rect 2927 1081 2961 1186
rect 3183 1171 3217 1186
rect 3183 1047 3217 1137
rect 3439 1171 3473 1186
rect 3439 1047 3473 1137
rect 3695 1171 3729 1186
rect 3695 1047 3729 1137
rect 3951 1171 3985 1186
rect 3951 1047 3985 1137
rect 4207 1081 4241 1186
rect 4463 1081 4497 1186
rect 94 721 128 957
rect 4992 991 5026 1186
rect 94 100 128 687
rect 2287 811 2321 901
rect 2287 548 2321 777
rect 2399 600 2415 634
rect 2449 600 2465 634
rect 2543 600 2671 634
rect 2705 600 2721 634
rect 2287 156 2321 172
rect 2543 548 2577 600
rect 2543 100 2577 172
rect 2799 548 2833 867
rect 2799 156 2833 172
rect 4992 721 5026 957
rect 4992 100 5026 687
rect 28 80 5092 100
rect 28 46 52 80
rect 5068 46 5092 80
rect 28 26 5092 46
<< viali >>
rect 188 2819 4932 2853
rect 905 2233 939 2267
rect 1157 2233 1191 2267
rect 1409 2473 1443 2507
rect 1661 2473 1695 2507
rect 1913 2233 1947 2267
rect 2165 2233 2199 2267
rect 2417 2473 2451 2507
rect 2669 2473 2703 2507
rect 2921 2233 2955 2267
rect 3173 2233 3207 2267
rect 3425 2473 3459 2507
rect 3677 2473 3711 2507
rect 3929 2233 3963 2267
rect 4181 2473 4215 2507
rect 4118 1988 4152 2022
rect 1094 1763 1128 1797
rect 1220 1763 1254 1797
rect 1346 1943 1380 1977
rect 1472 1943 1506 1977
rect 1598 1853 1632 1887
rect 1724 1853 1758 1887
rect 1850 1853 1884 1887
rect 1976 1853 2010 1887
rect 2102 1853 2136 1887
rect 2228 1853 2262 1887
rect 2354 1943 2388 1977
rect 2480 1943 2514 1977
rect 2606 1853 2640 1887
rect 2732 1853 2766 1887
rect 2858 1763 2892 1797
rect 2984 1763 3018 1797
rect 3110 1763 3144 1797
rect 3236 1763 3270 1797
rect 3362 1943 3396 1977
rect 3488 1943 3522 1977
rect 3614 1853 3648 1887
rect 3740 1853 3774 1887
rect 3866 1853 3900 1887
rect 3992 1853 4026 1887
rect 94 1227 128 1261
rect 239 1443 273 1477
rect 495 1443 529 1477
rect 751 1313 785 1347
rect 1007 1443 1041 1477
rect 1263 1573 1297 1607
rect 1519 1443 1553 1477
rect 1775 1573 1809 1607
rect 2031 1443 2065 1477
rect 2287 1313 2321 1347
rect 2543 1443 2577 1477
rect 2799 1313 2833 1347
rect 3055 1443 3089 1477
rect 3311 1573 3345 1607
rect 3567 1443 3601 1477
rect 3823 1573 3857 1607
rect 4079 1443 4113 1477
rect 4335 1313 4369 1347
rect 4591 1443 4625 1477
rect 4847 1443 4881 1477
rect 4992 1227 5026 1261
rect 623 1047 657 1081
rect 879 1047 913 1081
rect 1135 1137 1169 1171
rect 1391 1137 1425 1171
rect 1647 1137 1681 1171
rect 1903 1137 1937 1171
rect 2159 1047 2193 1081
rect 2415 1047 2449 1081
rect 2671 1047 2705 1081
rect 2927 1047 2961 1081
rect 3183 1137 3217 1171
rect 3439 1137 3473 1171
rect 3695 1137 3729 1171
rect 3951 1137 3985 1171
rect 4207 1047 4241 1081
rect 4463 1047 4497 1081
rect 94 957 128 991
rect 4992 957 5026 991
rect 94 687 128 721
rect 2287 777 2321 811
rect 2799 867 2833 901
rect 2415 600 2449 634
rect 4992 687 5026 721
rect 52 46 5068 80
<< metal1 >>
rect 0 2853 5120 2916
rect 0 2819 188 2853
rect 4932 2819 5120 2853
rect 0 2804 5120 2819
rect 893 2507 2694 2516
rect 2746 2507 4227 2516
rect 893 2473 1409 2507
rect 1443 2473 1661 2507
rect 1695 2473 2417 2507
rect 2451 2473 2669 2507
rect 2746 2473 3425 2507
rect 3459 2473 3677 2507
rect 3711 2473 4181 2507
rect 4215 2473 4227 2507
rect 893 2464 2694 2473
rect 2746 2464 4227 2473
rect 893 2267 2374 2276
rect 893 2233 905 2267
rect 939 2233 1157 2267
rect 1191 2233 1913 2267
rect 1947 2233 2165 2267
rect 2199 2233 2374 2267
rect 893 2224 2374 2233
rect 2426 2267 4227 2276
rect 2426 2233 2921 2267
rect 2955 2233 3173 2267
rect 3207 2233 3929 2267
rect 3963 2233 4227 2267
rect 2426 2224 4227 2233
rect 1082 1977 2694 1986
rect 1082 1943 1346 1977
rect 1380 1943 1472 1977
rect 1506 1943 2354 1977
rect 2388 1943 2480 1977
rect 2514 1943 2694 1977
rect 1082 1934 2694 1943
rect 2746 1977 4038 1986
rect 4101 1979 4109 2031
rect 4161 1979 4169 2031
rect 2746 1943 3362 1977
rect 3396 1943 3488 1977
rect 3522 1943 4038 1977
rect 2746 1934 4038 1943
rect 1082 1887 2534 1896
rect 1082 1853 1598 1887
rect 1632 1853 1724 1887
rect 1758 1853 1850 1887
rect 1884 1853 1976 1887
rect 2010 1853 2102 1887
rect 2136 1853 2228 1887
rect 2262 1853 2534 1887
rect 1082 1844 2534 1853
rect 2586 1887 4038 1896
rect 2586 1853 2606 1887
rect 2640 1853 2732 1887
rect 2766 1853 3614 1887
rect 3648 1853 3740 1887
rect 3774 1853 3866 1887
rect 3900 1853 3992 1887
rect 4026 1853 4038 1887
rect 2586 1844 4038 1853
rect 1082 1797 2374 1806
rect 1082 1763 1094 1797
rect 1128 1763 1220 1797
rect 1254 1763 2374 1797
rect 1082 1754 2374 1763
rect 2426 1797 4038 1806
rect 2426 1763 2858 1797
rect 2892 1763 2984 1797
rect 3018 1763 3110 1797
rect 3144 1763 3236 1797
rect 3270 1763 4038 1797
rect 2426 1754 4038 1763
rect 739 1607 2374 1616
rect 739 1573 1263 1607
rect 1297 1573 1775 1607
rect 1809 1573 2374 1607
rect 739 1564 2374 1573
rect 2426 1607 4381 1616
rect 2426 1573 3311 1607
rect 3345 1573 3823 1607
rect 3857 1573 4381 1607
rect 2426 1564 4381 1573
rect 227 1477 2534 1486
rect 2586 1477 4893 1486
rect 227 1443 239 1477
rect 273 1443 495 1477
rect 529 1443 1007 1477
rect 1041 1443 1519 1477
rect 1553 1443 2031 1477
rect 2065 1443 2534 1477
rect 2586 1443 3055 1477
rect 3089 1443 3567 1477
rect 3601 1443 4079 1477
rect 4113 1443 4591 1477
rect 4625 1443 4847 1477
rect 4881 1443 4893 1477
rect 227 1434 2534 1443
rect 2586 1434 4893 1443
rect 739 1347 2694 1356
rect 739 1313 751 1347
rect 785 1313 2287 1347
rect 2321 1313 2694 1347
rect 739 1304 2694 1313
rect 2746 1347 4381 1356
rect 2746 1313 2799 1347
rect 2833 1313 4335 1347
rect 4369 1313 4381 1347
rect 2746 1304 4381 1313
rect 60 1261 5060 1270
rect 60 1227 94 1261
rect 128 1227 4992 1261
rect 5026 1227 5060 1261
rect 60 1218 5060 1227
rect 480 1128 486 1180
rect 538 1171 4509 1180
rect 538 1137 1135 1171
rect 1169 1137 1391 1171
rect 1425 1137 1647 1171
rect 1681 1137 1903 1171
rect 1937 1137 3183 1171
rect 3217 1137 3439 1171
rect 3473 1137 3695 1171
rect 3729 1137 3951 1171
rect 3985 1137 4509 1171
rect 538 1128 4509 1137
rect 480 1038 486 1090
rect 538 1081 4509 1090
rect 538 1047 623 1081
rect 657 1047 879 1081
rect 913 1047 2159 1081
rect 2193 1047 2415 1081
rect 2449 1047 2671 1081
rect 2705 1047 2927 1081
rect 2961 1047 4207 1081
rect 4241 1047 4463 1081
rect 4497 1047 4509 1081
rect 538 1038 4509 1047
rect 60 991 5060 1000
rect 60 957 94 991
rect 128 957 4992 991
rect 5026 957 5060 991
rect 60 948 5060 957
rect 2275 858 2694 910
rect 2746 901 5028 910
rect 2746 867 2799 901
rect 2833 867 5028 901
rect 2746 858 5028 867
rect 5080 858 5086 910
rect 2275 811 2374 820
rect 2275 777 2287 811
rect 2321 777 2374 811
rect 2275 768 2374 777
rect 2426 768 5028 820
rect 5080 768 5086 820
rect 60 721 5060 730
rect 60 687 94 721
rect 128 687 4992 721
rect 5026 687 5060 721
rect 60 678 5060 687
rect 2398 591 2406 643
rect 2458 591 2466 643
rect 0 80 5120 112
rect 0 46 52 80
rect 5068 46 5120 80
rect 0 0 5120 46
<< via1 >>
rect 2694 2507 2746 2516
rect 2694 2473 2703 2507
rect 2703 2473 2746 2507
rect 2694 2464 2746 2473
rect 2374 2224 2426 2276
rect 2694 1934 2746 1986
rect 4109 2022 4161 2031
rect 4109 1988 4118 2022
rect 4118 1988 4152 2022
rect 4152 1988 4161 2022
rect 4109 1979 4161 1988
rect 2534 1844 2586 1896
rect 2374 1754 2426 1806
rect 2374 1564 2426 1616
rect 2534 1477 2586 1486
rect 2534 1443 2543 1477
rect 2543 1443 2577 1477
rect 2577 1443 2586 1477
rect 2534 1434 2586 1443
rect 2694 1304 2746 1356
rect 486 1128 538 1180
rect 486 1038 538 1090
rect 2694 858 2746 910
rect 5028 858 5080 910
rect 2374 768 2426 820
rect 5028 768 5080 820
rect 2406 634 2458 643
rect 2406 600 2415 634
rect 2415 600 2449 634
rect 2449 600 2458 634
rect 2406 591 2458 600
<< metal2 >>
rect 2374 2276 2426 2522
rect 2374 1806 2426 2224
rect 2534 1896 2586 2916
rect 2534 1838 2586 1844
rect 2694 2516 2746 2522
rect 2694 1986 2746 2464
rect 4109 2031 4161 2916
rect 4109 1973 4161 1979
rect 2374 1616 2426 1754
rect 0 1128 486 1180
rect 538 1128 544 1180
rect 0 1038 486 1090
rect 538 1038 544 1090
rect 2374 820 2426 1564
rect 2374 762 2426 768
rect 2534 1486 2586 1492
rect 2406 643 2458 649
rect 2406 0 2458 591
rect 2534 0 2586 1434
rect 2694 1356 2746 1934
rect 2694 910 2746 1304
rect 5022 858 5028 910
rect 5080 858 5120 910
rect 2694 762 2746 858
rect 5022 768 5028 820
rect 5080 768 5120 820
<< labels >>
rlabel metal2 0 1038 60 1090 0 inp
port 1 nsew
rlabel metal2 0 1128 60 1180 0 inn
port 2 nsew
rlabel metal2 5060 768 5120 820 0 outp
port 3 nsew
rlabel metal2 5060 858 5120 910 0 outn
port 4 nsew
rlabel metal2 2534 0 2586 60 0 tail
port 5 nsew
rlabel metal2 2534 2856 2586 2916 0 vbp
port 6 nsew
rlabel metal2 2406 0 2458 60 0 hold
port 7 nsew
rlabel metal2 4109 2856 4161 2916 0 hold_b
port 8 nsew
rlabel metal1 0 2804 5120 2916 0 vdd
port 9 nsew
rlabel metal1 0 0 5120 112 0 vss
port 10 nsew
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 214 986 5686 1936
<< nwell >>
rect 128 1730 5772 2916
rect 128 1192 420 1730
rect 5480 1192 5772 1730
rect 128 904 5772 1192
<< nmos >>
rect 674 1260 874 1660
rect 930 1260 1130 1660
rect 1186 1260 1386 1660
rect 1442 1260 1642 1660
rect 1698 1260 1898 1660
rect 1954 1260 2154 1660
rect 2210 1260 2410 1660
rect 2466 1260 2666 1660
rect 2722 1260 2922 1660
rect 2978 1260 3178 1660
rect 3234 1260 3434 1660
rect 3490 1260 3690 1660
rect 3746 1260 3946 1660
rect 4002 1260 4202 1660
rect 4258 1260 4458 1660
rect 4514 1260 4714 1660
rect 4770 1260 4970 1660
rect 5026 1260 5226 1660
rect 2722 160 2922 560
rect 2978 160 3178 560
<< pmos >>
rect 836 2070 906 2670
rect 962 2070 1032 2670
rect 1088 2070 1158 2670
rect 1214 2070 1284 2670
rect 1340 2070 1410 2670
rect 1466 2070 1536 2670
rect 1592 2070 1662 2670
rect 1718 2070 1788 2670
rect 1844 2070 1914 2670
rect 1970 2070 2040 2670
rect 2096 2070 2166 2670
rect 2222 2070 2292 2670
rect 2348 2070 2418 2670
rect 2474 2070 2544 2670
rect 2600 2070 2670 2670
rect 2726 2070 2796 2670
rect 2852 2070 2922 2670
rect 2978 2070 3048 2670
rect 3104 2070 3174 2670
rect 3230 2070 3300 2670
rect 3356 2070 3426 2670
rect 3482 2070 3552 2670
rect 3608 2070 3678 2670
rect 3734 2070 3804 2670
rect 3860 2070 3930 2670
rect 3986 2070 4056 2670
rect 4112 2070 4182 2670
rect 4238 2070 4308 2670
rect 4364 2070 4434 2670
rect 4490 2070 4560 2670
rect 4616 2070 4686 2670
rect 4742 2070 4812 2670
rect 4868 2070 4938 2670
rect 4994 2070 5064 2670
<< ndiff >>
rect 616 1648 674 1660
rect 616 1272 629 1648
rect 663 1272 674 1648
rect 616 1260 674 1272
rect 874 1648 930 1660
rect 874 1272 885 1648
rect 919 1272 930 1648
rect 874 1260 930 1272
rect 1130 1648 1186 1660
rect 1130 1272 1141 1648
rect 1175 1272 1186 1648
rect 1130 1260 1186 1272
rect 1386 1648 1442 1660
rect 1386 1272 1397 1648
rect 1431 1272 1442 1648
rect 1386 1260 1442 1272
rect 1642 1648 1698 1660
rect 1642 1272 1653 1648
rect 1687 1272 1698 1648
rect 1642 1260 1698 1272
rect 1898 1648 1954 1660
rect 1898 1272 1909 1648
rect 1943 1272 1954 1648
rect 1898 1260 1954 1272
rect 2154 1648 2210 1660
rect 2154 1272 2165 1648
rect 2199 1272 2210 1648
rect 2154 1260 2210 1272
rect 2410 1648 2466 1660
rect 2410 1272 2421 1648
rect 2455 1272 2466 1648
rect 2410 1260 2466 1272
rect 2666 1648 2722 1660
rect 2666 1272 2677 1648
rect 2711 1272 2722 1648
rect 2666 1260 2722 1272
rect 2922 1648 2978 1660
rect 2922 1272 2933 1648
rect 2967 1272 2978 1648
rect 2922 1260 2978 1272
rect 3178 1648 3234 1660
rect 3178 1272 3189 1648
rect 3223 1272 3234 1648
rect 3178 1260 3234 1272
rect 3434 1648 3490 1660
rect 3434 1272 3445 1648
rect 3479 1272 3490 1648
rect 3434 1260 3490 1272
rect 3690 1648 3746 1660
rect 3690 1272 3701 1648
rect 3735 1272 3746 1648
rect 3690 1260 3746 1272
rect 3946 1648 4002 1660
rect 3946 1272 3957 1648
rect 3991 1272 4002 1648
rect 3946 1260 4002 1272
rect 4202 1648 4258 1660
rect 4202 1272 4213 1648
rect 4247 1272 4258 1648
rect 4202 1260 4258 1272
rect 4458 1648 4514 1660
rect 4458 1272 4469 1648
rect 4503 1272 4514 1648
rect 4458 1260 4514 1272
rect 4714 1648 4770 1660
rect 4714 1272 4725 1648
rect 4759 1272 4770 1648
rect 4714 1260 4770 1272
rect 4970 1648 5026 1660
rect 4970 1272 4981 1648
rect 5015 1272 5026 1648
rect 4970 1260 5026 1272
rect 5226 1648 5284 1660
rect 5226 1272 5237 1648
rect 5271 1272 5284 1648
rect 5226 1260 5284 1272
rect 2664 548 2722 560
rect 2664 172 2677 548
rect 2711 172 2722 548
rect 2664 160 2722 172
rect 2922 548 2978 560
rect 2922 172 2933 548
rect 2967 172 2978 548
rect 2922 160 2978 172
rect 3178 548 3236 560
rect 3178 172 3189 548
rect 3223 172 3236 548
rect 3178 160 3236 172
<< pdiff >>
rect 778 2658 836 2670
rect 778 2082 791 2658
rect 825 2082 836 2658
rect 778 2070 836 2082
rect 906 2658 962 2670
rect 906 2082 917 2658
rect 951 2082 962 2658
rect 906 2070 962 2082
rect 1032 2658 1088 2670
rect 1032 2082 1043 2658
rect 1077 2082 1088 2658
rect 1032 2070 1088 2082
rect 1158 2658 1214 2670
rect 1158 2082 1169 2658
rect 1203 2082 1214 2658
rect 1158 2070 1214 2082
rect 1284 2658 1340 2670
rect 1284 2082 1295 2658
rect 1329 2082 1340 2658
rect 1284 2070 1340 2082
rect 1410 2658 1466 2670
rect 1410 2082 1421 2658
rect 1455 2082 1466 2658
rect 1410 2070 1466 2082
rect 1536 2658 1592 2670
rect 1536 2082 1547 2658
rect 1581 2082 1592 2658
rect 1536 2070 1592 2082
rect 1662 2658 1718 2670
rect 1662 2082 1673 2658
rect 1707 2082 1718 2658
rect 1662 2070 1718 2082
rect 1788 2658 1844 2670
rect 1788 2082 1799 2658
rect 1833 2082 1844 2658
rect 1788 2070 1844 2082
rect 1914 2658 1970 2670
rect 1914 2082 1925 2658
rect 1959 2082 1970 2658
rect 1914 2070 1970 2082
rect 2040 2658 2096 2670
rect 2040 2082 2051 2658
rect 2085 2082 2096 2658
rect 2040 2070 2096 2082
rect 2166 2658 2222 2670
rect 2166 2082 2177 2658
rect 2211 2082 2222 2658
rect 2166 2070 2222 2082
rect 2292 2658 2348 2670
rect 2292 2082 2303 2658
rect 2337 2082 2348 2658
rect 2292 2070 2348 2082
rect 2418 2658 2474 2670
rect 2418 2082 2429 2658
rect 2463 2082 2474 2658
rect 2418 2070 2474 2082
rect 2544 2658 2600 2670
rect 2544 2082 2555 2658
rect 2589 2082 2600 2658
rect 2544 2070 2600 2082
rect 2670 2658 2726 2670
rect 2670 2082 2681 2658
rect 2715 2082 2726 2658
rect 2670 2070 2726 2082
rect 2796 2658 2852 2670
rect 2796 2082 2807 2658
rect 2841 2082 2852 2658
rect 2796 2070 2852 2082
rect 2922 2658 2978 2670
rect 2922 2082 2933 2658
rect 2967 2082 2978 2658
rect 2922 2070 2978 2082
rect 3048 2658 3104 2670
rect 3048 2082 3059 2658
rect 3093 2082 3104 2658
rect 3048 2070 3104 2082
rect 3174 2658 3230 2670
rect 3174 2082 3185 2658
rect 3219 2082 3230 2658
rect 3174 2070 3230 2082
rect 3300 2658 3356 2670
rect 3300 2082 3311 2658
rect 3345 2082 3356 2658
rect 3300 2070 3356 2082
rect 3426 2658 3482 2670
rect 3426 2082 3437 2658
rect 3471 2082 3482 2658
rect 3426 2070 3482 2082
rect 3552 2658 3608 2670
rect 3552 2082 3563 2658
rect 3597 2082 3608 2658
rect 3552 2070 3608 2082
rect 3678 2658 3734 2670
rect 3678 2082 3689 2658
rect 3723 2082 3734 2658
rect 3678 2070 3734 2082
rect 3804 2658 3860 2670
rect 3804 2082 3815 2658
rect 3849 2082 3860 2658
rect 3804 2070 3860 2082
rect 3930 2658 3986 2670
rect 3930 2082 3941 2658
rect 3975 2082 3986 2658
rect 3930 2070 3986 2082
rect 4056 2658 4112 2670
rect 4056 2082 4067 2658
rect 4101 2082 4112 2658
rect 4056 2070 4112 2082
rect 4182 2658 4238 2670
rect 4182 2082 4193 2658
rect 4227 2082 4238 2658
rect 4182 2070 4238 2082
rect 4308 2658 4364 2670
rect 4308 2082 4319 2658
rect 4353 2082 4364 2658
rect 4308 2070 4364 2082
rect 4434 2658 4490 2670
rect 4434 2082 4445 2658
rect 4479 2082 4490 2658
rect 4434 2070 4490 2082
rect 4560 2658 4616 2670
rect 4560 2082 4571 2658
rect 4605 2082 4616 2658
rect 4560 2070 4616 2082
rect 4686 2658 4742 2670
rect 4686 2082 4697 2658
rect 4731 2082 4742 2658
rect 4686 2070 4742 2082
rect 4812 2658 4868 2670
rect 4812 2082 4823 2658
rect 4857 2082 4868 2658
rect 4812 2070 4868 2082
rect 4938 2658 4994 2670
rect 4938 2082 4949 2658
rect 4983 2082 4994 2658
rect 4938 2070 4994 2082
rect 5064 2658 5122 2670
rect 5064 2082 5075 2658
rect 5109 2082 5122 2658
rect 5064 2070 5122 2082
<< ndiffc >>
rect 629 1272 663 1648
rect 885 1272 919 1648
rect 1141 1272 1175 1648
rect 1397 1272 1431 1648
rect 1653 1272 1687 1648
rect 1909 1272 1943 1648
rect 2165 1272 2199 1648
rect 2421 1272 2455 1648
rect 2677 1272 2711 1648
rect 2933 1272 2967 1648
rect 3189 1272 3223 1648
rect 3445 1272 3479 1648
rect 3701 1272 3735 1648
rect 3957 1272 3991 1648
rect 4213 1272 4247 1648
rect 4469 1272 4503 1648
rect 4725 1272 4759 1648
rect 4981 1272 5015 1648
rect 5237 1272 5271 1648
rect 2677 172 2711 548
rect 2933 172 2967 548
rect 3189 172 3223 548
<< pdiffc >>
rect 791 2082 825 2658
rect 917 2082 951 2658
rect 1043 2082 1077 2658
rect 1169 2082 1203 2658
rect 1295 2082 1329 2658
rect 1421 2082 1455 2658
rect 1547 2082 1581 2658
rect 1673 2082 1707 2658
rect 1799 2082 1833 2658
rect 1925 2082 1959 2658
rect 2051 2082 2085 2658
rect 2177 2082 2211 2658
rect 2303 2082 2337 2658
rect 2429 2082 2463 2658
rect 2555 2082 2589 2658
rect 2681 2082 2715 2658
rect 2807 2082 2841 2658
rect 2933 2082 2967 2658
rect 3059 2082 3093 2658
rect 3185 2082 3219 2658
rect 3311 2082 3345 2658
rect 3437 2082 3471 2658
rect 3563 2082 3597 2658
rect 3689 2082 3723 2658
rect 3815 2082 3849 2658
rect 3941 2082 3975 2658
rect 4067 2082 4101 2658
rect 4193 2082 4227 2658
rect 4319 2082 4353 2658
rect 4445 2082 4479 2658
rect 4571 2082 4605 2658
rect 4697 2082 4731 2658
rect 4823 2082 4857 2658
rect 4949 2082 4983 2658
rect 5075 2082 5109 2658
<< psubdiff >>
rect 446 1636 556 1660
rect 446 1284 484 1636
rect 518 1284 556 1636
rect 446 1260 556 1284
rect 5344 1636 5454 1660
rect 5344 1284 5382 1636
rect 5416 1284 5454 1636
rect 5344 1260 5454 1284
rect 28 80 5872 100
rect 28 46 52 80
rect 5848 46 5872 80
rect 28 26 5872 46
<< nsubdiff >>
rect 164 2853 5736 2880
rect 164 2819 188 2853
rect 5712 2819 5736 2853
rect 164 2792 5736 2819
rect 164 2768 238 2792
rect 5662 2768 5736 2792
rect 164 1036 184 2768
rect 218 1036 238 2768
rect 164 1012 238 1036
rect 5662 1036 5682 2768
rect 5716 1036 5736 2768
rect 5662 1012 5736 1036
rect 164 993 5736 1012
rect 164 959 188 993
rect 5712 959 5736 993
rect 164 940 5736 959
<< psubdiffcont >>
rect 484 1284 518 1636
rect 5382 1284 5416 1636
rect 52 46 5848 80
<< nsubdiffcont >>
rect 188 2819 5712 2853
rect 184 1036 218 2768
rect 5682 1036 5716 2768
rect 188 959 5712 993
<< poly >>
rect 836 2752 906 2768
rect 836 2718 854 2752
rect 888 2718 906 2752
rect 836 2670 906 2718
rect 962 2670 1032 2696
rect 1088 2670 1158 2696
rect 1214 2670 1284 2696
rect 1340 2670 1410 2696
rect 1466 2670 1536 2696
rect 1592 2670 1662 2696
rect 1718 2670 1788 2696
rect 1844 2670 1914 2696
rect 1970 2670 2040 2696
rect 2096 2670 2166 2696
rect 2222 2670 2292 2696
rect 2348 2670 2418 2696
rect 2474 2670 2544 2696
rect 2600 2670 2670 2696
rect 2726 2670 2796 2696
rect 2852 2670 2922 2696
rect 2978 2670 3048 2696
rect 3104 2670 3174 2696
rect 3230 2670 3300 2696
rect 3356 2670 3426 2696
rect 3482 2670 3552 2696
rect 3608 2670 3678 2696
rect 3734 2670 3804 2696
rect 3860 2670 3930 2696
rect 3986 2670 4056 2696
rect 4112 2670 4182 2696
rect 4238 2670 4308 2696
rect 4364 2670 4434 2696
rect 4490 2670 4560 2696
rect 4616 2670 4686 2696
rect 4742 2670 4812 2696
rect 4868 2670 4938 2696
rect 4994 2670 5064 2696
rect 836 2044 906 2070
rect 962 2022 1032 2070
rect 962 1988 980 2022
rect 1014 1988 1032 2022
rect 962 1972 1032 1988
rect 1088 2022 1158 2070
rect 1088 1988 1106 2022
rect 1140 1988 1158 2022
rect 1088 1972 1158 1988
rect 1214 2022 1284 2070
rect 1214 1988 1232 2022
rect 1266 1988 1284 2022
rect 1214 1972 1284 1988
rect 1340 2022 1410 2070
rect 1340 1988 1358 2022
rect 1392 1988 1410 2022
rect 1340 1972 1410 1988
rect 1466 2022 1536 2070
rect 1466 1988 1484 2022
rect 1518 1988 1536 2022
rect 1466 1972 1536 1988
rect 1592 2022 1662 2070
rect 1592 1988 1610 2022
rect 1644 1988 1662 2022
rect 1592 1972 1662 1988
rect 1718 2022 1788 2070
rect 1718 1988 1736 2022
rect 1770 1988 1788 2022
rect 1718 1972 1788 1988
rect 1844 2022 1914 2070
rect 1844 1988 1862 2022
rect 1896 1988 1914 2022
rect 1844 1972 1914 1988
rect 1970 2022 2040 2070
rect 1970 1988 1988 2022
rect 2022 1988 2040 2022
rect 1970 1972 2040 1988
rect 2096 2022 2166 2070
rect 2096 1988 2114 2022
rect 2148 1988 2166 2022
rect 2096 1972 2166 1988
rect 2222 2022 2292 2070
rect 2222 1988 2240 2022
rect 2274 1988 2292 2022
rect 2222 1972 2292 1988
rect 2348 2022 2418 2070
rect 2348 1988 2366 2022
rect 2400 1988 2418 2022
rect 2348 1972 2418 1988
rect 2474 2022 2544 2070
rect 2474 1988 2492 2022
rect 2526 1988 2544 2022
rect 2474 1972 2544 1988
rect 2600 2022 2670 2070
rect 2600 1988 2618 2022
rect 2652 1988 2670 2022
rect 2600 1972 2670 1988
rect 2726 2022 2796 2070
rect 2726 1988 2744 2022
rect 2778 1988 2796 2022
rect 2726 1972 2796 1988
rect 2852 2022 2922 2070
rect 2852 1988 2870 2022
rect 2904 1988 2922 2022
rect 2852 1972 2922 1988
rect 2978 2022 3048 2070
rect 2978 1988 2996 2022
rect 3030 1988 3048 2022
rect 2978 1972 3048 1988
rect 3104 2022 3174 2070
rect 3104 1988 3122 2022
rect 3156 1988 3174 2022
rect 3104 1972 3174 1988
rect 3230 2022 3300 2070
rect 3230 1988 3248 2022
rect 3282 1988 3300 2022
rect 3230 1972 3300 1988
rect 3356 2022 3426 2070
rect 3356 1988 3374 2022
rect 3408 1988 3426 2022
rect 3356 1972 3426 1988
rect 3482 2022 3552 2070
rect 3482 1988 3500 2022
rect 3534 1988 3552 2022
rect 3482 1972 3552 1988
rect 3608 2022 3678 2070
rect 3608 1988 3626 2022
rect 3660 1988 3678 2022
rect 3608 1972 3678 1988
rect 3734 2022 3804 2070
rect 3734 1988 3752 2022
rect 3786 1988 3804 2022
rect 3734 1972 3804 1988
rect 3860 2022 3930 2070
rect 3860 1988 3878 2022
rect 3912 1988 3930 2022
rect 3860 1972 3930 1988
rect 3986 2022 4056 2070
rect 3986 1988 4004 2022
rect 4038 1988 4056 2022
rect 3986 1972 4056 1988
rect 4112 2022 4182 2070
rect 4112 1988 4130 2022
rect 4164 1988 4182 2022
rect 4112 1972 4182 1988
rect 4238 2022 4308 2070
rect 4238 1988 4256 2022
rect 4290 1988 4308 2022
rect 4238 1972 4308 1988
rect 4364 2022 4434 2070
rect 4364 1988 4382 2022
rect 4416 1988 4434 2022
rect 4364 1972 4434 1988
rect 4490 2022 4560 2070
rect 4490 1988 4508 2022
rect 4542 1988 4560 2022
rect 4490 1972 4560 1988
rect 4616 2022 4686 2070
rect 4616 1988 4634 2022
rect 4668 1988 4686 2022
rect 4616 1972 4686 1988
rect 4742 2022 4812 2070
rect 4742 1988 4760 2022
rect 4794 1988 4812 2022
rect 4742 1972 4812 1988
rect 4868 2022 4938 2070
rect 4868 1988 4886 2022
rect 4920 1988 4938 2022
rect 4868 1972 4938 1988
rect 4994 2022 5064 2070
rect 4994 1988 5012 2022
rect 5046 1988 5064 2022
rect 4994 1972 5064 1988
rect 674 1660 874 1686
rect 930 1660 1130 1686
rect 1186 1660 1386 1686
rect 1442 1660 1642 1686
rect 1698 1660 1898 1686
rect 1954 1660 2154 1686
rect 2210 1660 2410 1686
rect 2466 1660 2666 1686
rect 2722 1660 2922 1686
rect 2978 1660 3178 1686
rect 3234 1660 3434 1686
rect 3490 1660 3690 1686
rect 3746 1660 3946 1686
rect 4002 1660 4202 1686
rect 4258 1660 4458 1686
rect 4514 1660 4714 1686
rect 4770 1660 4970 1686
rect 5026 1660 5226 1686
rect 674 1220 874 1260
rect 674 1186 757 1220
rect 791 1186 874 1220
rect 674 1170 874 1186
rect 930 1220 1130 1260
rect 930 1186 1013 1220
rect 1047 1186 1130 1220
rect 930 1170 1130 1186
rect 1186 1220 1386 1260
rect 1186 1186 1269 1220
rect 1303 1186 1386 1220
rect 1186 1170 1386 1186
rect 1442 1220 1642 1260
rect 1442 1186 1525 1220
rect 1559 1186 1642 1220
rect 1442 1170 1642 1186
rect 1698 1220 1898 1260
rect 1698 1186 1781 1220
rect 1815 1186 1898 1220
rect 1698 1170 1898 1186
rect 1954 1220 2154 1260
rect 1954 1186 2037 1220
rect 2071 1186 2154 1220
rect 1954 1170 2154 1186
rect 2210 1220 2410 1260
rect 2210 1186 2293 1220
rect 2327 1186 2410 1220
rect 2210 1170 2410 1186
rect 2466 1220 2666 1260
rect 2466 1186 2549 1220
rect 2583 1186 2666 1220
rect 2466 1170 2666 1186
rect 2722 1220 2922 1260
rect 2722 1186 2805 1220
rect 2839 1186 2922 1220
rect 2722 1170 2922 1186
rect 2978 1220 3178 1260
rect 2978 1186 3061 1220
rect 3095 1186 3178 1220
rect 2978 1170 3178 1186
rect 3234 1220 3434 1260
rect 3234 1186 3317 1220
rect 3351 1186 3434 1220
rect 3234 1170 3434 1186
rect 3490 1220 3690 1260
rect 3490 1186 3573 1220
rect 3607 1186 3690 1220
rect 3490 1170 3690 1186
rect 3746 1220 3946 1260
rect 3746 1186 3829 1220
rect 3863 1186 3946 1220
rect 3746 1170 3946 1186
rect 4002 1220 4202 1260
rect 4002 1186 4085 1220
rect 4119 1186 4202 1220
rect 4002 1170 4202 1186
rect 4258 1220 4458 1260
rect 4258 1186 4341 1220
rect 4375 1186 4458 1220
rect 4258 1170 4458 1186
rect 4514 1220 4714 1260
rect 4514 1186 4597 1220
rect 4631 1186 4714 1220
rect 4514 1170 4714 1186
rect 4770 1220 4970 1260
rect 4770 1186 4853 1220
rect 4887 1186 4970 1220
rect 4770 1170 4970 1186
rect 5026 1220 5226 1260
rect 5026 1186 5109 1220
rect 5143 1186 5226 1220
rect 5026 1170 5226 1186
rect 2722 634 2922 650
rect 2722 600 2805 634
rect 2839 600 2922 634
rect 2722 560 2922 600
rect 2978 634 3178 650
rect 2978 600 3061 634
rect 3095 600 3178 634
rect 2978 560 3178 600
rect 2722 134 2922 160
rect 2978 134 3178 160
<< polycont >>
rect 854 2718 888 2752
rect 980 1988 1014 2022
rect 1106 1988 1140 2022
rect 1232 1988 1266 2022
rect 1358 1988 1392 2022
rect 1484 1988 1518 2022
rect 1610 1988 1644 2022
rect 1736 1988 1770 2022
rect 1862 1988 1896 2022
rect 1988 1988 2022 2022
rect 2114 1988 2148 2022
rect 2240 1988 2274 2022
rect 2366 1988 2400 2022
rect 2492 1988 2526 2022
rect 2618 1988 2652 2022
rect 2744 1988 2778 2022
rect 2870 1988 2904 2022
rect 2996 1988 3030 2022
rect 3122 1988 3156 2022
rect 3248 1988 3282 2022
rect 3374 1988 3408 2022
rect 3500 1988 3534 2022
rect 3626 1988 3660 2022
rect 3752 1988 3786 2022
rect 3878 1988 3912 2022
rect 4004 1988 4038 2022
rect 4130 1988 4164 2022
rect 4256 1988 4290 2022
rect 4382 1988 4416 2022
rect 4508 1988 4542 2022
rect 4634 1988 4668 2022
rect 4760 1988 4794 2022
rect 4886 1988 4920 2022
rect 5012 1988 5046 2022
rect 757 1186 791 1220
rect 1013 1186 1047 1220
rect 1269 1186 1303 1220
rect 1525 1186 1559 1220
rect 1781 1186 1815 1220
rect 2037 1186 2071 1220
rect 2293 1186 2327 1220
rect 2549 1186 2583 1220
rect 2805 1186 2839 1220
rect 3061 1186 3095 1220
rect 3317 1186 3351 1220
rect 3573 1186 3607 1220
rect 3829 1186 3863 1220
rect 4085 1186 4119 1220
rect 4341 1186 4375 1220
rect 4597 1186 4631 1220
rect 4853 1186 4887 1220
rect 5109 1186 5143 1220
rect 2805 600 2839 634
rect 3061 600 3095 634
<< locali >>
rect 164 2853 5736 2880
rect 164 2819 188 2853
rect 5712 2819 5736 2853
rect 164 2792 5736 2819
rect 184 2768 218 2792
rect 838 2752 951 2792
rect 838 2718 854 2752
rect 888 2718 951 2752
rect 791 2658 825 2674
rect 791 2066 825 2082
rect 917 2658 951 2718
rect 917 2066 951 2082
rect 1043 2658 1077 2674
rect 1043 2066 1077 2082
rect 1169 2658 1203 2792
rect 1169 2066 1203 2082
rect 1295 2658 1329 2674
rect 1295 2066 1329 2082
rect 1421 2658 1455 2792
rect 1421 2066 1455 2082
rect 1547 2658 1581 2674
rect 1547 2066 1581 2082
rect 1673 2658 1707 2792
rect 1673 2066 1707 2082
rect 1799 2658 1833 2674
rect 1799 2066 1833 2082
rect 1925 2658 1959 2792
rect 1925 2066 1959 2082
rect 2051 2658 2085 2674
rect 2051 2066 2085 2082
rect 2177 2658 2211 2792
rect 2177 2066 2211 2082
rect 2303 2658 2337 2674
rect 2303 2066 2337 2082
rect 2429 2658 2463 2792
rect 2429 2066 2463 2082
rect 2555 2658 2589 2674
rect 2555 2066 2589 2082
rect 2681 2658 2715 2792
rect 2681 2066 2715 2082
rect 2807 2658 2841 2674
rect 2807 2066 2841 2082
rect 2933 2658 2967 2792
rect 2933 2066 2967 2082
rect 3059 2658 3093 2674
rect 3059 2066 3093 2082
rect 3185 2658 3219 2792
rect 3185 2066 3219 2082
rect 3311 2658 3345 2674
rect 3311 2066 3345 2082
rect 3437 2658 3471 2792
rect 3437 2066 3471 2082
rect 3563 2658 3597 2674
rect 3563 2066 3597 2082
rect 3689 2658 3723 2792
rect 3689 2066 3723 2082
rect 3815 2658 3849 2674
rect 3815 2066 3849 2082
rect 3941 2658 3975 2792
rect 3941 2066 3975 2082
rect 4067 2658 4101 2674
rect 4067 2066 4101 2082
rect 4193 2658 4227 2792
rect 4193 2066 4227 2082
rect 4319 2658 4353 2674
rect 4319 2066 4353 2082
rect 4445 2658 4479 2792
rect 4445 2066 4479 2082
rect 4571 2658 4605 2674
rect 4571 2066 4605 2082
rect 4697 2658 4731 2792
rect 4697 2066 4731 2082
rect 4823 2658 4857 2674
rect 4823 2066 4857 2082
rect 4949 2658 4983 2792
rect 5682 2768 5716 2792
rect 4949 2066 4983 2082
rect 5075 2658 5109 2674
rect 5075 2066 5109 2082
rect 964 1988 980 2022
rect 1014 1988 1030 2022
rect 1090 1988 1106 2022
rect 1140 1988 1156 2022
rect 1216 1988 1232 2022
rect 1266 1988 1282 2022
rect 1342 1988 1358 2022
rect 1392 1988 1408 2022
rect 1468 1988 1484 2022
rect 1518 1988 1534 2022
rect 1594 1988 1610 2022
rect 1644 1988 1660 2022
rect 1720 1988 1736 2022
rect 1770 1988 1786 2022
rect 1846 1988 1862 2022
rect 1896 1988 1912 2022
rect 1972 1988 1988 2022
rect 2022 1988 2038 2022
rect 2098 1988 2114 2022
rect 2148 1988 2164 2022
rect 2224 1988 2240 2022
rect 2274 1988 2290 2022
rect 2350 1988 2366 2022
rect 2400 1988 2416 2022
rect 2476 1988 2492 2022
rect 2526 1988 2542 2022
rect 2602 1988 2618 2022
rect 2652 1988 2668 2022
rect 2728 1988 2744 2022
rect 2778 1988 2794 2022
rect 2854 1988 2870 2022
rect 2904 1988 2920 2022
rect 2980 1988 2996 2022
rect 3030 1988 3046 2022
rect 3106 1988 3122 2022
rect 3156 1988 3172 2022
rect 3232 1988 3248 2022
rect 3282 1988 3298 2022
rect 3358 1988 3374 2022
rect 3408 1988 3424 2022
rect 3484 1988 3500 2022
rect 3534 1988 3550 2022
rect 3610 1988 3626 2022
rect 3660 1988 3676 2022
rect 3736 1988 3752 2022
rect 3786 1988 3802 2022
rect 3862 1988 3878 2022
rect 3912 1988 3928 2022
rect 3988 1988 4004 2022
rect 4038 1988 4054 2022
rect 4114 1988 4130 2022
rect 4164 1988 4180 2022
rect 4240 1988 4256 2022
rect 4290 1988 4306 2022
rect 4366 1988 4382 2022
rect 4416 1988 4432 2022
rect 4492 1988 4508 2022
rect 4542 1988 4558 2022
rect 4618 1988 4634 2022
rect 4668 1988 4684 2022
rect 4744 1988 4760 2022
rect 4794 1988 4810 2022
rect 4870 1988 4886 2022
rect 4920 1988 4936 2022
rect 4996 1988 5012 2022
rect 5046 1988 5062 2022
rect 980 1797 1014 1988
rect 1106 1797 1140 1988
rect 1232 1977 1266 1988
rect 1232 1763 1266 1943
rect 1358 1977 1392 1988
rect 1358 1763 1392 1943
rect 1484 1887 1518 1988
rect 1484 1763 1518 1853
rect 1610 1887 1644 1988
rect 1610 1763 1644 1853
rect 1736 1887 1770 1988
rect 1736 1763 1770 1853
rect 1862 1887 1896 1988
rect 1862 1763 1896 1853
rect 1988 1887 2022 1988
rect 1988 1763 2022 1853
rect 2114 1887 2148 1988
rect 2114 1763 2148 1853
rect 2240 1887 2274 1988
rect 2240 1763 2274 1853
rect 2366 1887 2400 1988
rect 2366 1763 2400 1853
rect 2492 1977 2526 1988
rect 2492 1763 2526 1943
rect 2618 1977 2652 1988
rect 2618 1763 2652 1943
rect 2744 1797 2778 1988
rect 2870 1797 2904 1988
rect 2996 1797 3030 1988
rect 3122 1797 3156 1988
rect 3248 1977 3282 1988
rect 3248 1763 3282 1943
rect 3374 1977 3408 1988
rect 3374 1763 3408 1943
rect 3500 1887 3534 1988
rect 3500 1763 3534 1853
rect 3626 1887 3660 1988
rect 3626 1763 3660 1853
rect 3752 1887 3786 1988
rect 3752 1763 3786 1853
rect 3878 1887 3912 1988
rect 3878 1763 3912 1853
rect 4004 1887 4038 1988
rect 4004 1763 4038 1853
rect 4130 1887 4164 1988
rect 4130 1763 4164 1853
rect 4256 1887 4290 1988
rect 4256 1763 4290 1853
rect 4382 1887 4416 1988
rect 4382 1763 4416 1853
rect 4508 1977 4542 1988
rect 4508 1763 4542 1943
rect 4634 1977 4668 1988
rect 4634 1763 4668 1943
rect 4760 1797 4794 1988
rect 4886 1797 4920 1988
rect 484 1636 518 1652
rect 484 1268 518 1284
rect 629 1648 663 1664
rect 629 1256 663 1272
rect 885 1648 919 1664
rect 885 1256 919 1272
rect 1141 1648 1175 1664
rect 1141 1256 1175 1272
rect 1397 1648 1431 1664
rect 1397 1256 1431 1272
rect 1653 1648 1687 1664
rect 1653 1256 1687 1272
rect 1909 1648 1943 1664
rect 1909 1256 1943 1272
rect 2165 1648 2199 1664
rect 2165 1256 2199 1272
rect 2421 1648 2455 1664
rect 2421 1256 2455 1272
rect 2677 1648 2711 1664
rect 2677 1256 2711 1272
rect 2933 1648 2967 1664
rect 2933 1256 2967 1272
rect 3189 1648 3223 1664
rect 3189 1256 3223 1272
rect 3445 1648 3479 1664
rect 3445 1256 3479 1272
rect 3701 1648 3735 1664
rect 3701 1256 3735 1272
rect 3957 1648 3991 1664
rect 3957 1256 3991 1272
rect 4213 1648 4247 1664
rect 4213 1256 4247 1272
rect 4469 1648 4503 1664
rect 4469 1256 4503 1272
rect 4725 1648 4759 1664
rect 4725 1256 4759 1272
rect 4981 1648 5015 1664
rect 4981 1256 5015 1272
rect 5237 1648 5271 1664
rect 5237 1256 5271 1272
rect 5382 1636 5416 1652
rect 5382 1268 5416 1284
rect 559 1220 593 1227
rect 5307 1220 5341 1227
rect 559 1186 757 1220
rect 791 1186 807 1220
rect 997 1186 1013 1220
rect 1047 1186 1063 1220
rect 1253 1186 1269 1220
rect 1303 1186 1319 1220
rect 1509 1186 1525 1220
rect 1559 1186 1575 1220
rect 1765 1186 1781 1220
rect 1815 1186 1831 1220
rect 2021 1186 2037 1220
rect 2071 1186 2087 1220
rect 2277 1186 2293 1220
rect 2327 1186 2343 1220
rect 2533 1186 2549 1220
rect 2583 1186 2599 1220
rect 2789 1186 2805 1220
rect 2839 1186 2855 1220
rect 3045 1186 3061 1220
rect 3095 1186 3111 1220
rect 3301 1186 3317 1220
rect 3351 1186 3367 1220
rect 3557 1186 3573 1220
rect 3607 1186 3623 1220
rect 3813 1186 3829 1220
rect 3863 1186 3879 1220
rect 4069 1186 4085 1220
rect 4119 1186 4135 1220
rect 4325 1186 4341 1220
rect 4375 1186 4391 1220
rect 4581 1186 4597 1220
rect 4631 1186 4647 1220
rect 4837 1186 4853 1220
rect 4887 1186 4903 1220
rect 5093 1186 5109 1220
rect 5143 1186 5341 1220
rect 1013 1081 1047 1186
rect 1269 1081 1303 1186
rect 1525 1171 1559 1186
rect 1525 1047 1559 1137
rect 1781 1171 1815 1186
rect 1781 1047 1815 1137
rect 2037 1171 2071 1186
rect 2037 1047 2071 1137
rect 2293 1171 2327 1186
rect 2293 1047 2327 1137
rect 2549 1081 2583 1186
rect 2805 1081 2839 1186
rect 3061 1081 3095 1186
rect 3317 1081 3351 1186
rect 3573 1171 3607 1186
rect 3573 1047 3607 1137
rect 3829 1171 3863 1186
rect 3829 1047 3863 1137
rect 4085 1171 4119 1186
rect 4085 1047 4119 1137
rect 4341 1171 4375 1186
rect 4341 1047 4375 1137
rect 4597 1081 4631 1186
rect 4853 1081 4887 1186
rect 184 1012 218 1036
rect 5682 1012 5716 1036
rect 164 993 5736 1012
rect 164 959 188 993
rect 5712 959 5736 993
rect 164 940 5736 959
rect 2677 811 2711 901
rect 2677 548 2711 777
rect 2789 600 2805 634
rect 2839 600 2855 634
rect 2933 600 3061 634
rect 3095 600 3111 634
rect 2677 156 2711 172
rect 2933 548 2967 600
rect 2933 100 2967 172
rect 3189 548 3223 867
rect 3189 156 3223 172
rect 28 80 5872 100
rect 28 46 52 80
rect 5848 46 5872 80
rect 28 26 5872 46
<< viali >>
rect 188 2819 5712 2853
rect 791 2233 825 2267
rect 1043 2233 1077 2267
rect 1295 2473 1329 2507
rect 1547 2473 1581 2507
rect 1799 2233 1833 2267
rect 2051 2233 2085 2267
rect 2303 2473 2337 2507
rect 2555 2473 2589 2507
rect 2807 2233 2841 2267
rect 3059 2233 3093 2267
rect 3311 2473 3345 2507
rect 3563 2473 3597 2507
rect 3815 2233 3849 2267
rect 4067 2233 4101 2267
rect 4319 2473 4353 2507
rect 4571 2473 4605 2507
rect 4823 2233 4857 2267
rect 5075 2473 5109 2507
rect 5012 1988 5046 2022
rect 980 1763 1014 1797
rect 1106 1763 1140 1797
rect 1232 1943 1266 1977
rect 1358 1943 1392 1977
rect 1484 1853 1518 1887
rect 1610 1853 1644 1887
rect 1736 1853 1770 1887
rect 1862 1853 1896 1887
rect 1988 1853 2022 1887
rect 2114 1853 2148 1887
rect 2240 1853 2274 1887
rect 2366 1853 2400 1887
rect 2492 1943 2526 1977
rect 2618 1943 2652 1977
rect 2744 1763 2778 1797
rect 2870 1763 2904 1797
rect 2996 1763 3030 1797
rect 3122 1763 3156 1797
rect 3248 1943 3282 1977
rect 3374 1943 3408 1977
rect 3500 1853 3534 1887
rect 3626 1853 3660 1887
rect 3752 1853 3786 1887
rect 3878 1853 3912 1887
rect 4004 1853 4038 1887
rect 4130 1853 4164 1887
rect 4256 1853 4290 1887
rect 4382 1853 4416 1887
rect 4508 1943 4542 1977
rect 4634 1943 4668 1977
rect 4760 1763 4794 1797
rect 4886 1763 4920 1797
rect 484 1443 518 1477
rect 629 1443 663 1477
rect 559 1227 593 1261
rect 885 1443 919 1477
rect 1141 1313 1175 1347
rect 1397 1443 1431 1477
rect 1653 1573 1687 1607
rect 1909 1443 1943 1477
rect 2165 1573 2199 1607
rect 2421 1443 2455 1477
rect 2677 1313 2711 1347
rect 2933 1443 2967 1477
rect 3189 1313 3223 1347
rect 3445 1443 3479 1477
rect 3701 1573 3735 1607
rect 3957 1443 3991 1477
rect 4213 1573 4247 1607
rect 4469 1443 4503 1477
rect 4725 1313 4759 1347
rect 4981 1443 5015 1477
rect 5237 1443 5271 1477
rect 5382 1443 5416 1477
rect 5307 1227 5341 1261
rect 1013 1047 1047 1081
rect 1269 1047 1303 1081
rect 1525 1137 1559 1171
rect 1781 1137 1815 1171
rect 2037 1137 2071 1171
rect 2293 1137 2327 1171
rect 2549 1047 2583 1081
rect 2805 1047 2839 1081
rect 3061 1047 3095 1081
rect 3317 1047 3351 1081
rect 3573 1137 3607 1171
rect 3829 1137 3863 1171
rect 4085 1137 4119 1171
rect 4341 1137 4375 1171
rect 4597 1047 4631 1081
rect 4853 1047 4887 1081
rect 2677 777 2711 811
rect 3189 867 3223 901
rect 2805 600 2839 634
rect 52 46 5848 80
<< metal1 >>
rect 0 2853 5900 2916
rect 0 2819 188 2853
rect 5712 2819 5900 2853
rect 0 2804 5900 2819
rect 779 2507 3084 2516
rect 779 2473 1295 2507
rect 1329 2473 1547 2507
rect 1581 2473 2303 2507
rect 2337 2473 2555 2507
rect 2589 2473 3084 2507
rect 779 2464 3084 2473
rect 3136 2507 5121 2516
rect 3136 2473 3311 2507
rect 3345 2473 3563 2507
rect 3597 2473 4319 2507
rect 4353 2473 4571 2507
rect 4605 2473 5075 2507
rect 5109 2473 5121 2507
rect 3136 2464 5121 2473
rect 779 2267 2764 2276
rect 2816 2267 5121 2276
rect 779 2233 791 2267
rect 825 2233 1043 2267
rect 1077 2233 1799 2267
rect 1833 2233 2051 2267
rect 2085 2233 2764 2267
rect 2841 2233 3059 2267
rect 3093 2233 3815 2267
rect 3849 2233 4067 2267
rect 4101 2233 4823 2267
rect 4857 2233 5121 2267
rect 779 2224 2764 2233
rect 2816 2224 5121 2233
rect 968 1977 3084 1986
rect 968 1943 1232 1977
rect 1266 1943 1358 1977
rect 1392 1943 2492 1977
rect 2526 1943 2618 1977
rect 2652 1943 3084 1977
rect 968 1934 3084 1943
rect 3136 1977 4932 1986
rect 4995 1979 5003 2031
rect 5055 1979 5063 2031
rect 3136 1943 3248 1977
rect 3282 1943 3374 1977
rect 3408 1943 4508 1977
rect 4542 1943 4634 1977
rect 4668 1943 4932 1977
rect 3136 1934 4932 1943
rect 968 1887 2924 1896
rect 968 1853 1484 1887
rect 1518 1853 1610 1887
rect 1644 1853 1736 1887
rect 1770 1853 1862 1887
rect 1896 1853 1988 1887
rect 2022 1853 2114 1887
rect 2148 1853 2240 1887
rect 2274 1853 2366 1887
rect 2400 1853 2924 1887
rect 968 1844 2924 1853
rect 2976 1887 4932 1896
rect 2976 1853 3500 1887
rect 3534 1853 3626 1887
rect 3660 1853 3752 1887
rect 3786 1853 3878 1887
rect 3912 1853 4004 1887
rect 4038 1853 4130 1887
rect 4164 1853 4256 1887
rect 4290 1853 4382 1887
rect 4416 1853 4932 1887
rect 2976 1844 4932 1853
rect 968 1797 2764 1806
rect 2816 1797 4932 1806
rect 968 1763 980 1797
rect 1014 1763 1106 1797
rect 1140 1763 2744 1797
rect 2816 1763 2870 1797
rect 2904 1763 2996 1797
rect 3030 1763 3122 1797
rect 3156 1763 4760 1797
rect 4794 1763 4886 1797
rect 4920 1763 4932 1797
rect 968 1754 2764 1763
rect 2816 1754 4932 1763
rect 1129 1607 2764 1616
rect 1129 1573 1653 1607
rect 1687 1573 2165 1607
rect 2199 1573 2764 1607
rect 1129 1564 2764 1573
rect 2816 1607 4771 1616
rect 2816 1573 3701 1607
rect 3735 1573 4213 1607
rect 4247 1573 4771 1607
rect 2816 1564 4771 1573
rect 472 1477 2924 1486
rect 2976 1477 5428 1486
rect 472 1443 484 1477
rect 518 1443 629 1477
rect 663 1443 885 1477
rect 919 1443 1397 1477
rect 1431 1443 1909 1477
rect 1943 1443 2421 1477
rect 2455 1443 2924 1477
rect 2976 1443 3445 1477
rect 3479 1443 3957 1477
rect 3991 1443 4469 1477
rect 4503 1443 4981 1477
rect 5015 1443 5237 1477
rect 5271 1443 5382 1477
rect 5416 1443 5428 1477
rect 472 1434 2924 1443
rect 2976 1434 5428 1443
rect 1129 1347 3084 1356
rect 1129 1313 1141 1347
rect 1175 1313 2677 1347
rect 2711 1313 3084 1347
rect 1129 1304 3084 1313
rect 3136 1347 4771 1356
rect 3136 1313 3189 1347
rect 3223 1313 4725 1347
rect 4759 1313 4771 1347
rect 3136 1304 4771 1313
rect 60 1261 5840 1270
rect 60 1227 559 1261
rect 593 1227 5307 1261
rect 5341 1227 5840 1261
rect 60 1218 5840 1227
rect 60 1000 120 1218
rect 870 1128 876 1180
rect 928 1171 4899 1180
rect 928 1137 1525 1171
rect 1559 1137 1781 1171
rect 1815 1137 2037 1171
rect 2071 1137 2293 1171
rect 2327 1137 3573 1171
rect 3607 1137 3829 1171
rect 3863 1137 4085 1171
rect 4119 1137 4341 1171
rect 4375 1137 4899 1171
rect 928 1128 4899 1137
rect 870 1038 876 1090
rect 928 1081 4899 1090
rect 928 1047 1013 1081
rect 1047 1047 1269 1081
rect 1303 1047 2549 1081
rect 2583 1047 2805 1081
rect 2839 1047 3061 1081
rect 3095 1047 3317 1081
rect 3351 1047 4597 1081
rect 4631 1047 4853 1081
rect 4887 1047 4899 1081
rect 928 1038 4899 1047
rect 60 948 5840 1000
rect 60 730 120 948
rect 2665 858 3084 910
rect 3136 901 5808 910
rect 3136 867 3189 901
rect 3223 867 5808 901
rect 3136 858 5808 867
rect 5860 858 5866 910
rect 2665 811 2764 820
rect 2665 777 2677 811
rect 2711 777 2764 811
rect 2665 768 2764 777
rect 2816 768 5808 820
rect 5860 768 5866 820
rect 60 678 5840 730
rect 60 112 120 678
rect 2788 591 2796 643
rect 2848 591 2856 643
rect 0 80 5900 112
rect 0 46 52 80
rect 5848 46 5900 80
rect 0 0 5900 46
<< via1 >>
rect 3084 2464 3136 2516
rect 2764 2267 2816 2276
rect 2764 2233 2807 2267
rect 2807 2233 2816 2267
rect 2764 2224 2816 2233
rect 3084 1934 3136 1986
rect 5003 2022 5055 2031
rect 5003 1988 5012 2022
rect 5012 1988 5046 2022
rect 5046 1988 5055 2022
rect 5003 1979 5055 1988
rect 2924 1844 2976 1896
rect 2764 1797 2816 1806
rect 2764 1763 2778 1797
rect 2778 1763 2816 1797
rect 2764 1754 2816 1763
rect 2764 1564 2816 1616
rect 2924 1477 2976 1486
rect 2924 1443 2933 1477
rect 2933 1443 2967 1477
rect 2967 1443 2976 1477
rect 2924 1434 2976 1443
rect 3084 1304 3136 1356
rect 876 1128 928 1180
rect 876 1038 928 1090
rect 3084 858 3136 910
rect 5808 858 5860 910
rect 2764 768 2816 820
rect 5808 768 5860 820
rect 2796 634 2848 643
rect 2796 600 2805 634
rect 2805 600 2839 634
rect 2839 600 2848 634
rect 2796 591 2848 600
<< metal2 >>
rect 2764 2276 2816 2522
rect 2764 1806 2816 2224
rect 2924 1896 2976 2916
rect 2924 1838 2976 1844
rect 3084 2516 3136 2522
rect 3084 1986 3136 2464
rect 5003 2031 5055 2916
rect 5003 1973 5055 1979
rect 2764 1616 2816 1754
rect 0 1128 876 1180
rect 928 1128 934 1180
rect 0 1038 876 1090
rect 928 1038 934 1090
rect 2764 820 2816 1564
rect 2764 762 2816 768
rect 2924 1486 2976 1492
rect 2796 643 2848 649
rect 2796 0 2848 591
rect 2924 0 2976 1434
rect 3084 1356 3136 1934
rect 3084 910 3136 1304
rect 5802 858 5808 910
rect 5860 858 5900 910
rect 3084 762 3136 858
rect 5802 768 5808 820
rect 5860 768 5900 820
<< labels >>
rlabel metal2 0 1038 60 1090 0 inp
port 1 nsew
rlabel metal2 0 1128 60 1180 0 inn
port 2 nsew
rlabel metal2 5840 768 5900 820 0 outp
port 3 nsew
rlabel metal2 5840 858 5900 910 0 outn
port 4 nsew
rlabel metal2 2924 0 2976 60 0 tail
port 5 nsew
rlabel metal2 2924 2856 2976 2916 0 vbp
port 6 nsew
rlabel metal2 2796 0 2848 60 0 hold
port 7 nsew
rlabel metal2 5003 2856 5055 2916 0 hold_b
port 8 nsew
rlabel metal1 0 2804 5900 2916 0 vdd
port 9 nsew
rlabel metal1 0 0 5900 112 0 vss
port 10 nsew
<< end >>

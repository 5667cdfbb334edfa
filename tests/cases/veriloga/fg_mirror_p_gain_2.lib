* fg_mirror_p_gain_2.lib   deliberate test bug: a mirror map with twice the output current
* Written from the committed cards of cells/fg_mirror_p_map.lib (commit 42d6ab1) by adding
* ln 2 to every m0; the comparison with the transistor-level cell must fail it.

.lib typical
.model fg_mirror_p_va fg_mirror_p_map
+ k0=0.0002219
+ k1=13.4034489
+ k2=-2.49454715
+ k3=-8.42488672
+ k4=-34.3551912
+ k5=-2.06371192
+ m0=0.687828993
+ m1=0.997083365
+ m2=0.000162332181
+ m3=2.43150208e-05
+ m4=2.7891696e-05
+ m5=-3.60683372e-06
+ o1=-0.00088592926
+ o2=-0.000202800473
+ o3=-0.000104584513
+ shi=0.184650285
+ slo=-0.167577485
+ umax=0.85
+ vsg=1.64782328
+ xhi=2.29741491
+ xlo=-2.30258509
.endl typical

.lib slow_hot
.model fg_mirror_p_va fg_mirror_p_map
+ k0=0.000135806489
+ k1=10.289596
+ k2=-0.996283637
+ k3=-1.68492213
+ k4=-13.4872886
+ k5=-7.85571682
+ m0=0.691576472
+ m1=0.994491022
+ m2=0.00134211518
+ m3=-0.000411853069
+ m4=0.000159131116
+ m5=-2.71401407e-05
+ o1=-0.000771743706
+ o2=-0.000195947438
+ o3=-0.000107047207
+ shi=0.235266892
+ slo=-0.218307038
+ umax=0.85
+ vsg=1.64780941
+ xhi=2.29741491
+ xlo=-2.30258509
.endl slow_hot

.lib fast_cold
.model fg_mirror_p_va fg_mirror_p_map
+ k0=0.000234289535
+ k1=16.6754124
+ k2=-5.96441879
+ k3=-20.4631617
+ k4=-72.43344
+ k5=101.338439
+ m0=0.686600094
+ m1=0.997193316
+ m2=0.000206999499
+ m3=4.50322151e-05
+ m4=2.34164005e-05
+ m5=-3.87082736e-06
+ o1=-0.0010275453
+ o2=-0.00021876443
+ o3=-0.000110827372
+ shi=0.152155321
+ slo=-0.133075829
+ umax=0.85
+ vsg=1.6479105
+ xhi=2.29741491
+ xlo=-2.30258509
.endl fast_cold

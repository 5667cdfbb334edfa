* fg_mirror_p_gain_2.lib   deliberate test bug: a mirror map with twice the output current
* Written from a trial fit of kobfgsizer.veriloga to a spec-only signoff run of the extracted
* mirror by adding ln 2 to every m0; the comparison with the transistor-level cell must fail it.

.lib typical
.model fg_mirror_p_va fg_mirror_p_map
+ k0=0.000111677478
+ k1=13.6087192
+ k2=-2.04551354
+ k3=-3.74013493
+ k4=-32.4999826
+ k5=-58.9475221
+ m0=0.681252337
+ m1=0.997473327
+ m2=0.000143795729
+ m3=3.44009044e-05
+ m4=3.35582895e-05
+ m5=-2.96670055e-06
+ o1=-0.00171512807
+ o2=-0.000216429885
+ o3=-0.000144087499
+ shi=0.178309081
+ slo=-0.165119019
+ umax=0.85
+ vsg=1.6459417
+ xhi=2.29741491
+ xlo=-2.30258509
.endl typical

.lib slow_hot
.model fg_mirror_p_va fg_mirror_p_map
+ k0=1.85087189e-05
+ k1=10.3967545
+ k2=-0.87707871
+ k3=0.175215758
+ k4=-11.4121484
+ k5=-18.6281359
+ m0=0.686581261
+ m1=0.994840059
+ m2=0.00131665466
+ m3=-0.000411877109
+ m4=0.000162552864
+ m5=-2.64674034e-05
+ o1=-0.00146434255
+ o2=-0.000215049294
+ o3=-0.000141055127
+ shi=0.229362226
+ slo=-0.215827594
+ umax=0.85
+ vsg=1.64537604
+ xhi=2.29741491
+ xlo=-2.30258509
.endl slow_hot

.lib fast_cold
.model fg_mirror_p_va fg_mirror_p_map
+ k0=0.000162456816
+ k1=17.0336164
+ k2=-5.06358526
+ k3=-11.9626077
+ k4=-76.6537611
+ k5=-79.8073646
+ m0=0.678271073
+ m1=0.99769205
+ m2=0.000206582035
+ m3=6.68862519e-05
+ m4=3.07264372e-05
+ m5=-3.62130992e-06
+ o1=-0.00202230778
+ o2=-0.000240952436
+ o3=-0.000154262427
+ shi=0.145639351
+ slo=-0.130575249
+ umax=0.85
+ vsg=1.64636252
+ xhi=2.29741491
+ xlo=-2.30258509
.endl fast_cold

* sink_fed_source.lib   deliberate test bug: a current map whose sink mode has the source mode's cards
* Written from cells/fg_bias_cell_map.lib by giving every n_ card the value of its p_ card; the
* comparison with the transistor-level cell must fail it.

.lib typical
.model fg_bias_cell_va fg_bias_cell_map
+ n_a0=0.000454475624
+ n_a1=-0.000168795564
+ n_a2=-0.000126691119
+ n_b0=0.000110002302
+ n_b1=-2.84232743e-05
+ n_b2=-2.8582485e-05
+ n_m0=0.59600879
+ n_m1=1.000111
+ n_m2=0.000482131967
+ n_m3=0.000111996573
+ n_m4=-5.01256911e-05
+ n_m5=-2.92287629e-05
+ n_o1=-0.00110934375
+ n_o2=-0.000148049698
+ n_o3=-0.000115849501
+ n_xhi=2.29735127
+ n_xlo=-2.30202221
+ n_yhi=2.89956272
+ n_ylo=-1.70551939
+ p_a0=0.000454475624
+ p_a1=-0.000168795564
+ p_a2=-0.000126691119
+ p_b0=0.000110002302
+ p_b1=-2.84232743e-05
+ p_b2=-2.8582485e-05
+ p_m0=0.59600879
+ p_m1=1.000111
+ p_m2=0.000482131967
+ p_m3=0.000111996573
+ p_m4=-5.01256911e-05
+ p_m5=-2.92287629e-05
+ p_o1=-0.00110934375
+ p_o2=-0.000148049698
+ p_o3=-0.000115849501
+ p_xhi=2.29735127
+ p_xlo=-2.30202221
+ p_yhi=2.89956272
+ p_ylo=-1.70551939
+ umax=0.85
.endl typical

.lib slow_hot
.model fg_bias_cell_va fg_bias_cell_map
+ n_a0=0.000402954199
+ n_a1=-0.000148344723
+ n_a2=-0.000100904335
+ n_b0=9.35591519e-05
+ n_b1=-2.72696408e-05
+ n_b2=-2.3794414e-05
+ n_m0=0.541788097
+ n_m1=0.999655779
+ n_m2=0.000488950593
+ n_m3=0.000288849123
+ n_m4=4.38177617e-05
+ n_m5=-1.34430441e-05
+ n_o1=-0.000977670941
+ n_o2=-0.000152566466
+ n_o3=-0.000112793904
+ n_xhi=2.29911147
+ n_xlo=-2.2982468
+ n_yhi=2.8501977
+ n_ylo=-1.75978417
+ p_a0=0.000402954199
+ p_a1=-0.000148344723
+ p_a2=-0.000100904335
+ p_b0=9.35591519e-05
+ p_b1=-2.72696408e-05
+ p_b2=-2.3794414e-05
+ p_m0=0.541788097
+ p_m1=0.999655779
+ p_m2=0.000488950593
+ p_m3=0.000288849123
+ p_m4=4.38177617e-05
+ p_m5=-1.34430441e-05
+ p_o1=-0.000977670941
+ p_o2=-0.000152566466
+ p_o3=-0.000112793904
+ p_xhi=2.29911147
+ p_xlo=-2.2982468
+ p_yhi=2.8501977
+ p_ylo=-1.75978417
+ umax=0.85
.endl slow_hot

.lib fast_cold
.model fg_bias_cell_va fg_bias_cell_map
+ n_a0=0.000564899459
+ n_a1=-0.00019797998
+ n_a2=-0.000165079367
+ n_b0=0.000132685262
+ n_b1=-3.51474158e-05
+ n_b2=-3.43506626e-05
+ n_m0=0.662968668
+ n_m1=0.99888683
+ n_m2=-6.44891344e-05
+ n_m3=-0.000219946895
+ n_m4=-0.000130281026
+ n_m5=-3.60053375e-05
+ n_o1=-0.00134058487
+ n_o2=-0.000169800491
+ n_o3=-0.000126059112
+ n_xhi=2.29759714
+ n_xlo=-2.29791925
+ n_yhi=2.95413394
+ n_ylo=-1.63602832
+ p_a0=0.000564899459
+ p_a1=-0.00019797998
+ p_a2=-0.000165079367
+ p_b0=0.000132685262
+ p_b1=-3.51474158e-05
+ p_b2=-3.43506626e-05
+ p_m0=0.662968668
+ p_m1=0.99888683
+ p_m2=-6.44891344e-05
+ p_m3=-0.000219946895
+ p_m4=-0.000130281026
+ p_m5=-3.60053375e-05
+ p_o1=-0.00134058487
+ p_o2=-0.000169800491
+ p_o3=-0.000126059112
+ p_xhi=2.29759714
+ p_xlo=-2.29791925
+ p_yhi=2.95413394
+ p_ylo=-1.63602832
+ umax=0.85
.endl fast_cold

..
   =============================================================================
   range_crossings_table.rst     Bench figures at the range crossings
   =============================================================================
   Written by crossings/gather.py from the runs of signoff sim in build/crossings/sim; not edited by hand.

==========================================  ================  ===============  ==============  ===============  ================  ===============  ===============  ==============
Figure                                      Limit             ss_cold_1v7_low  ff_hot_1v7_low  ff_hot_1v7_high  ff_cold_1v8_high  ff_hot_1v8_high  ss_cold_1v8_low  ss_hot_1v8_low
==========================================  ================  ===============  ==============  ===============  ================  ===============  ===============  ==============
folder_dc.amplitude_a_mv                                      24.88            28.22           35.12            28.03             35.99            25.55            27.88
folder_dc.amplitude_b_mv                                      24.65            28.24           35.11            27.96             35.98            25.35            27.85
folder_dc.slope_min_mv                                        9.47             10.59           13.09            11.22             13.4             9.75             10.48
folder_dc.array_gain                                          2.986            3.353           3.621            3.212             3.652            3.019            3.343
folder_dc.crossing_error_lsb                                  0.0118           0.0595          0.0259           0.0077            0.0229           0.0109           0.0626
folder_dc.end_crossing_error_lsb            max 0.06          0.011            0.059           0.0247           0.0069            0.0215           0.0102           0.0626 miss
folder_dc.folder_cm_v                                         1.556            1.478           1.475            1.654             1.573            1.654            1.574
stage_ac.pole_array_mhz                     min 700           227.6 miss       227.5 miss      174 miss         186.9 miss        177 miss         230 miss         221.1 miss
stage_ac.pole_folder_mhz                    min 700           399.6 miss       354.3 miss      295.1 miss       339.5 miss        302.7 miss       406.6 miss       346.6 miss
stage_ac.pole_comp_mhz                      min 1000          1596             1504            1081             1161              1086             1603             1517
stage_ac.gain_array                                           2.988            3.354           3.623            3.216             3.654            3.021            3.344
stage_ac.gain_folder                                          0.2567           0.2541          0.2907           0.2813            0.295            0.2611           0.2526
stage_ac.gain_comp                                            2.314            2.237           2.653            3.025             2.676            2.343            2.031
stage_ac.delay_fine_ns                                        1.435            1.425           1.78             1.64              1.73             1.414            1.48
stage_ac.delay_coarse_ns                                      1.284            1.263           1.649            1.55              1.615            1.272            1.293
stage_ac.skew_ns                            max 0.4           0.1509           0.1621          0.1311           0.09006           0.1154           0.1417           0.187
interpolation.angle_22_error_lsb            max 0.05          0.0743 miss      0.0669 miss     0.074 miss       0.0195            0.0856 miss      0.0753 miss      0.0691 miss
interpolation.angle_45_error_lsb            max 0.05          0.0377           0.0116          0.0196           0.0088            0.0352           0.0398           0.0098
interpolation.angle_22_signed_lsb                             0.0743           0.0669          0.074            0.0195            0.0856           0.0753           0.0691
interpolation.angle_45_signed_lsb                             0.0377           0.0116          0.0196           0.0088            0.0352           0.0398           0.0098
interpolation.crossing_worst_lsb            max 0.1           0.152 miss       0.2773 miss     0.1831 miss      0.099             0.1294 miss      0.15 miss        0.2978 miss
interpolation.comparator_0_mean_lsb                           0.0056           -0.0034         -0.0034          0.0011            -0.0034          0.0056           -0.0011
interpolation.comparator_1_mean_lsb                           0.0743           0.0543          0.0472           0.0195            0.0357           0.0753           0.0691
interpolation.comparator_2_mean_lsb                           0.0377           -0.0114         -0.0195          0.0088            -0.0351          0.0398           0.0098
interpolation.comparator_3_mean_lsb                           -0.0164          -0.0668         -0.074           -0.0058           -0.0855          -0.0144          -0.0493
interpolation.comparator_4_mean_lsb                           0                0               0                0                 0                0                0
interpolation.comparator_5_mean_lsb                           0.0164           0.0669          0.074            0.0058            0.0856           0.0144           0.0494
interpolation.comparator_6_mean_lsb                           -0.0376          0.0116          0.0196           -0.0087           0.0352           -0.0397          -0.0096
interpolation.comparator_7_mean_lsb                           -0.0741          -0.054          -0.0477          -0.0193           -0.0355          -0.0751          -0.0688
interpolation.angle_22_before_error_lsb                       0.0462           0.0767          0.0687           0.0127            0.0687           0.0448           0.0753
interpolation.angle_45_before_error_lsb                       0.0055           0.0188          0.0079           0.0002            0.0077           0.0043           0.0183
interpolation.angle_22_before_signed_lsb                      0.0462           0.0767          0.0687           0.0127            0.0687           0.0448           0.0753
interpolation.angle_45_before_signed_lsb                      0.0055           0.0188          0.0079           0.0002            0.0077           0.0043           0.0183
interpolation.crossing_worst_before_lsb                       0.1145           0.313           0.2224           0.0919            0.2309           0.1117           0.309
interpolation.comparator_0_before_mean_lsb                    0.0056           -0.0034         -0.0034          0.0011            -0.0034          0.0056           -0.0011
interpolation.comparator_1_before_mean_lsb                    0.0402           0.0767          0.0687           0.0127            0.0687           0.0403           0.0753
interpolation.comparator_2_before_mean_lsb                    -0.0053          0.0188          0.0079           -0.0001           0.0077           -0.0043          0.0183
interpolation.comparator_3_before_mean_lsb                    -0.0462          -0.0438         -0.054           -0.0115           -0.0545          -0.0448          -0.0428
interpolation.comparator_4_before_mean_lsb                    0                0               0                0                 0                0                0
interpolation.comparator_5_before_mean_lsb                    0.0462           0.0439          0.054            0.0115            0.0545           0.0448           0.0429
interpolation.comparator_6_before_mean_lsb                    0.0055           -0.0186         -0.0078          0.0002            -0.0076          0.0043           -0.018
interpolation.comparator_7_before_mean_lsb                    -0.04            -0.0764         -0.0685          -0.0124           -0.0684          -0.0401          -0.075
interpolation.trim_code                                       14               2               4                9                 2                14               6
interpolation.trim_rail                                       0                0               0                0                 0                0                0
interpolation.ctrim_0_code                                    32               0               0                32                0                32               0
interpolation.ctrim_1_code                                    0                0               0                0                 1                0                0
interpolation.ctrim_2_code                                    32               0               0                32                0                32               0
interpolation.ctrim_3_code                                    0                0               0                0                 1                0                0
interpolation.ctrim_4_code                                    32               0               0                32                0                32               0
interpolation.ctrim_5_code                                    0                0               0                0                 1                0                0
interpolation.ctrim_6_code                                    32               0               0                0                 0                32               0
interpolation.ctrim_7_code                                    0                0               1                0                 1                0                0
interpolation.sweep_time_s                                    142.3            143.4           139              198.4             188.2            219.7            195.8
interpolation.latch_time_s                                    196.8            169.8           150              214.9             319.5            305.7            190.8
interpolation.trim_time_s                                     27.2             25.9            20.5             44.2              49.7             23.8             27.5
interpolation.run_time_s                                      372.3            344.9           315.2            463.6             563.4            562.7            421.9
input_mux.ron_max_ohm                       max 250           104.1            44.74           44.74            36.52             39.67            72.2             59.12
input_mux.ron_cal_max_ohm                                     1716             717.9           717.9            591.6             635.7            1180             957.5
trim_dac.trim_step_pct                                        0.9011           0.9498          0.9573           0.9303            0.9684           0.9181           0.9498
trim_dac.trim_min_pct                                         -7.185           -7.602          -7.668           -7.457            -7.758           -7.331           -7.583
trim_dac.trim_max_pct                                         6.331            6.644           6.692            6.498             6.768            6.44             6.663
trim_dac.trim_dnl_max                                         0.05369          0.0512          0.02419          0.01249           0.01859          0.02897          0.07981
trim_dac.trim_monotonic                     min 1             1                1               1                1                 1                1                1
trim_dac.trim_settle_ns                     max 25            5.7              5.62            5.62             5.11              5.42             4.71             6.05
trim_dac.trim_settle_1000_1100_ns                             3.93             4.35            4.81             4.3               4.74             3.83             4.38
trim_dac.trim_settle_1100_1000_ns                             3.82             4.26            4.66             4.22              4.64             3.74             4.36
trim_dac.trim_settle_1000_0111_ns                             4.38             4.13            4.21             3.58              4.14             3.82             4.9
trim_dac.trim_settle_0111_1000_ns                             5.7              5.62            5.62             5.11              5.42             4.71             6.05
comparator.tail_ua                                            101.9            98.77           98.76            99.82             98.77            101.9            100.5
comparator.tails_weighted_ua                                  203.7            197.5           197.5            199.6             197.5            203.7            201.1
comparator.out_cm                                             1.356            1.342           1.222            1.345             1.322            1.456            1.439
comparator.delay_ns                         max 2             1.846            1.258           1.16             0.8647            0.9823           1.409            1.384
comparator.min_delay_ns                                       1.815            0.9571          0.9737           0.9083            0.8666           1.444            1.201
comparator.source_delay_ns                                    2.343            1.632           1.535            1.198             1.331            1.841            1.832
comparator.source_min_delay_ns                                2.087            1.172           1.188            1.091             1.067            1.688            1.455
comparator.correct                          min 1             1                1               1                1                 1                1                1
comparator.hold_ok                          min 1             1                1               1                1                 1                1                1
comparator.source_fast_delay_ns                               0.7915           0.6102          0.6096           0.5172            0.5614           0.7024           0.7434
comparator.clk_rise_ps                                        139.8            113.9           113.4            100.9             107.3            125.1            123.4
comparator.clk_fall_ps                                        102.9            108.4           108.4            74.12             103.6            96.54            117
comparator.buffer_rise_ps                                     133              107.4           107.6            93.89             100.7            119.4            122.2
comparator.buffer_fall_ps                                     101.3            97.93           97.93            78.2              92.97            93.51            115
comparator.gain                                               2.366            2.004           2.577            3.439             2.633            2.384            1.833
comparator.weight                                             0.4286           0.4286          0.4286           0.4286            0.4286           0.4286           0.4286
comparator.gain_large                                         1.657            1.403           1.804            2.407             1.843            1.669            1.283
comparator.gain_small                                         0.7099           0.6013          0.773            1.032             0.79             0.7151           0.5499
comparator.pole_mhz                                           1125             1104            878.3            892.3             874              1126             1116
comparator.cin_ff                                             32.99            31.95           33.34            35.55             33.37            33.02            31.47
comparator.clk_cin_ff                                         12.37            12.5            12.5             12.52             12.51            12.38            12.34
offset_array.offset_at                                        2.139e-13        2.626e-13       1.072e-13        2.814e-13         1.184e-13        1.13e-13         -9.146e-14
offset_array.slope_at                                         2.988            3.354           3.623            3.216             3.654            3.021            3.344
offset_array.cm_at                                            1.39             1.214           1.207            1.485             1.302            1.486            1.306
offset_array.offset_mv                      max 1.5           2.139e-10        2.626e-10       1.072e-10        2.814e-10         1.184e-10        1.13e-10         -9.146e-11
offset_array.gain                                             2.988            3.354           3.623            3.216             3.654            3.021            3.344
offset_array.cm_v                                             1.39             1.214           1.207            1.485             1.302            1.486            1.306
linearity.dnl_lsb                           max 0.6, max 0.6  0.1308           0.1291          0.1131           0.0644            0.1123           failed           failed
linearity.inl_lsb                           max 0.8, max 0.8  0.1526           0.2781          0.1835           0.0997            0.1297           failed           failed
linearity.dnl_before_lsb                                      0.1272           0.1496          0.1521           0.0665            0.1684           failed           failed
linearity.inl_before_lsb                                      0.115            0.3137          0.2229           0.0927            0.2314           failed           failed
linearity.inl_change_lsb                    max 0             0.0376 miss      -0.0357         -0.0394          0.007 miss        -0.1017          failed           failed
linearity.trim_code                                           14               2               4                9                 2                failed           failed
linearity.trim_rail                                           0                0               0                0                 0                failed           failed
linearity.best_trim_code                                      10               9               8                8                 8                failed           failed
linearity.best_trim_exact                                     9.54             8.52            8.4              8.34              8.26             failed           failed
linearity.trim_error                        max 1             4 miss           7 miss          4 miss           1                 6 miss           failed           failed
linearity.trim_error_averaged                                 0                1               0                0                 0                failed           failed
linearity.threshold_34_error_lsb                              -0.0056          -0.004          -0.0032          -0.0012           -0.002           failed           failed
linearity.ba_error_lsb                                        0.0237           -0.0226         -0.0216          0.0043            -0.0326          failed           failed
linearity.ba_per_code_lsb                                     0.00531          0.00346         0.00491          0.00655           0.00521          failed           failed
linearity.ctrim_0_code                                        32               0               0                32                0                failed           failed
linearity.ctrim_1_code                                        0                0               0                0                 1                failed           failed
linearity.ctrim_2_code                                        32               0               0                32                0                failed           failed
linearity.ctrim_3_code                                        0                0               0                0                 1                failed           failed
linearity.ctrim_4_code                                        32               0               0                32                0                failed           failed
linearity.ctrim_5_code                                        0                0               0                0                 1                failed           failed
linearity.ctrim_6_code                                        32               0               0                0                 0                failed           failed
linearity.ctrim_7_code                                        0                0               1                0                 1                failed           failed
linearity.ctrim_rails                                         0                0               0                0                 0                failed           failed
linearity.comp_residual_lsb                                   0.0383           0.0709          0.0561           0.0546            0.0401           failed           failed
linearity.coarse_margin_lsb                 min 0             4                4               4                4                 4                failed           failed
linearity.coarse_1_margin_lsb                                 4                4               4                4                 4                failed           failed
linearity.coarse_2_margin_lsb                                 4                4               4                4                 4                failed           failed
linearity.coarse_3_margin_lsb                                 4                4               4                4                 4                failed           failed
linearity.coarse_4_margin_lsb                                 4                4               4                4                 4                failed           failed
linearity.coarse_5_margin_lsb                                 4                4               4                4                 4                failed           failed
linearity.coarse_6_margin_lsb                                 4                4               4                4                 4                failed           failed
linearity.coarse_7_margin_lsb                                 4                4               4                4                 4                failed           failed
linearity.latch_shift_peak_lsb                                0.0383           0.0706          0.0708           0.0547            0.0869           failed           failed
linearity.dnl_worst_code                                      58               15              1                1                 51               failed           failed
linearity.inl_worst_threshold                                 63               63              1                63                63               failed           failed
linearity.sweep_time_s                                        77.3             57.7            56.3             72.4              59               failed           failed
linearity.latch_time_s                                        237.4            184.2           197.9            303.6             180.4            failed           failed
linearity.trim_time_s                                         37.1             35.7            21.5             64.1              27.7             failed           failed
linearity.run_time_s                                          358.3            285.5           281.6            450.1             273              failed           failed
calibrate.cycles                            max 64            57               57              57               57                57               57               57
calibrate.trim_code                                           0                0               0                0                 0                0                0
calibrate.zero_cycles                                         32               32              32               32                32               32               32
calibrate.ctrim_0_code                                        35               35              35               34                35               35               35
calibrate.ctrim_1_code                                        34               35              35               33                34               34               34
calibrate.ctrim_2_code                                        35               35              35               34                35               35               35
calibrate.ctrim_3_code                                        34               35              35               33                34               34               34
calibrate.ctrim_4_code                                        35               35              35               34                35               35               35
calibrate.ctrim_5_code                                        32               33              33               0                 0                32               33
calibrate.ctrim_6_code                                        32               0               0                0                 0                32               0
calibrate.ctrim_7_code                                        1                1               1                1                 1                1                1
calibrate.ctrim_rails                                         0                0               0                0                 0                0                0
model.sndr_db                               min 34            36.9             36.74           36.95            36.98             36.91            36.91            36.7
model.sndr_25mhz_db                         min 35            36.71            36.47           36.46            36.67             36.47            36.73            36.46
model.sndr_150msps_db                       min 34            36.91            36.79           36.91            36.98             36.87            36.9             36.75
==========================================  ================  ===============  ==============  ===============  ================  ===============  ===============  ==============

Runs that failed, with the message of signoff sim:

=========  ===============  =======================================================================================================================================================================
Bench      Crossing         Message
=========  ===============  =======================================================================================================================================================================
linearity  ss_cold_1v8_low  the command of bench linearity exited with 1: linearity: ngspice ended during: resume; see build/crossings/sim/spec/linearity/ss_cold_1v8_low/command.log
linearity  ss_hot_1v8_low   the command of bench linearity exited with 1: linearity: ngspice ended during: tran 1n 1.31e-06 0 1n; see build/crossings/sim/spec/linearity/ss_hot_1v8_low/command.log
=========  ===============  =======================================================================================================================================================================

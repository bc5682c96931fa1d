..
   =============================================================================
   range_crossings_table.rst     Bench figures at the range crossings
   =============================================================================
   Written by crossings/gather.py from the runs of signoff sim in build/crossings/sim; not edited by hand.

===================================  ========  ===============  ==============  ===============  ================  ===============  ===============  ==============
Figure                               Limit     ss_cold_1v7_low  ff_hot_1v7_low  ff_hot_1v7_high  ff_cold_1v8_high  ff_hot_1v8_high  ss_cold_1v8_low  ss_hot_1v8_low
===================================  ========  ===============  ==============  ===============  ================  ===============  ===============  ==============
folder_dc.amplitude_a_mv                       75.64            80.49           89.33            81.27             92.77            79.38            82.34
folder_dc.amplitude_b_mv                       75.35            80.7            89.63            81.76             93.11            79.14            82.29
folder_dc.slope_min_mv                         29.87            30.09           33.85            34.28             35.15            31.5             30.71
folder_dc.array_gain                           3.252            3.375           3.536            3.48              3.594            3.333            3.4
folder_dc.crossing_error_lsb                   0.0084           0.0378          0.0203           0.0071            0.0179           0.0079           0.0376
folder_dc.end_crossing_error_lsb     max 0.06  0.0071           0.0358          0.0182           0.0057            0.0158           0.0066           0.0359
folder_dc.folder_cm_v                          1.303            1.149           1.165            1.401             1.252            1.389            1.228
stage_ac.pole_array_mhz              min 700   172.9 miss       171.4 miss      130.9 miss       138.5 miss        132.6 miss       174.4 miss       168.5 miss
stage_ac.pole_folder_mhz             min 700   222.7 miss       173.8 miss      131.3 miss       168.6 miss        131.2 miss       224.2 miss       182.8 miss
stage_ac.pole_comp_mhz               min 1000  1427             1360            966.5 miss       1066              974.2 miss       1438             1347
stage_ac.gain_array                            3.253            3.376           3.538            3.484             3.597            3.334            3.401
stage_ac.gain_folder                           0.7397           0.717           0.7697           0.7916            0.7861           0.7605           0.7267
stage_ac.gain_comp                             4.202            3.769           4.369            5.03              4.435            4.298            3.694
interpolation.angle_22_error_lsb     max 0.05  0.001            0.0454          0.0231           0.0494            0.0228           0.0039           0.0353
interpolation.angle_45_error_lsb     max 0.05  0.0021           0.0141          0.0098           0.0083            0.0097           0.0015           0.0109
interpolation.angle_22_signed_lsb              0.001            0.0454          0.0231           -0.0494           0.0228           0.0039           0.0353
interpolation.angle_45_signed_lsb              0.0021           0.0141          0.0098           0.0083            0.0097           0.0015           0.0109
interpolation.crossing_worst_lsb               0.0282           0.1612          0.0909           0.0606            0.085            0.0226           0.154
interpolation.comparator_0_mean_lsb            0                0               0                0                 0                0                0
interpolation.comparator_1_mean_lsb            -0.0009          0.0454          0.0231           -0.0378           0.0228           -0.0039          0.0353
interpolation.comparator_2_mean_lsb            -0.0021          0.0141          0.0098           0.0083            0.0097           -0.0015          0.0109
interpolation.comparator_3_mean_lsb            -0.0004          -0.0205         -0.0062          0.0494            -0.0062          0.0032           -0.0151
interpolation.comparator_4_mean_lsb            0                0               0                0                 0                0                0
interpolation.comparator_5_mean_lsb            0.0004           0.0206          0.0062           -0.0494           0.0063           -0.0032          0.0151
interpolation.comparator_6_mean_lsb            0.0021           -0.0141         -0.0098          -0.0083           -0.0096          0.0015           -0.0109
interpolation.comparator_7_mean_lsb            0.001            -0.0453         -0.023           0.0379            -0.0227          0.0039           -0.0352
interpolation.run_time_s                       25.9             24.5            23               24.7              22.8             27.5             26.3
input_mux.ron_max_ohm                max 250   104.1            44.74           44.74            36.52             39.67            72.2             59.12
input_mux.ron_cal_max_ohm                      1716             717.9           717.9            591.6             635.7            1180             957.5
trim_dac.trim_step_pct                         0.4902           0.5158          0.5274           0.5429            0.5331           0.4988           0.4991
trim_dac.trim_min_pct                          -3.907           -4.145          -4.241           -4.37             -4.288           -3.979           -3.988
trim_dac.trim_max_pct                          3.445            3.593           3.67             3.774             3.708            3.503            3.499
trim_dac.trim_dnl_max                          0.02601          0.01899         0.01667          0.01816           0.01683          0.01714          0.02226
trim_dac.trim_monotonic              min 1     1                1               1                1                 1                1                1
trim_dac.trim_settle_ns              max 25    2.29             2.78            3.36             2.59              3.27             2.08             2.72
trim_dac.trim_settle_1000_1100_ns              1.94             2.5             3.05             2.24              2.98             1.88             2.54
trim_dac.trim_settle_1100_1000_ns              1.87             2.43            2.99             2.15              2.92             1.83             2.52
trim_dac.trim_settle_1000_0111_ns              1.47             1.84            2.16             1.3               2.17             1.47             2.21
trim_dac.trim_settle_0111_1000_ns              2.29             2.78            3.36             2.59              3.27             2.08             2.72
comparator.tail_ua                             67.57            64.44           64.44            64.79             64.44            67.58            66.56
comparator.tail_large_ua                       94.94            90.28           90.27            90.79             90.28            94.95            93.48
comparator.tail_small_ua                       40.28            38.64           38.63            38.87             38.64            40.29            39.69
comparator.out_cm                              1.265            1.25            1.099            1.231             1.199            1.365            1.345
comparator.delay_ns                  max 2     0.5865           0.4242          0.4666           0.363             0.4051           0.4833           0.4952
comparator.min_delay_ns                        0.7084           0.5207          0.5632           0.4532            0.4955           0.5996           0.6179
comparator.correct                   min 1     1                1               1                1                 1                1                1
comparator.hold_ok                   min 1     1                1               1                1                 1                1                1
comparator.clk_rise_ps                         106.9            91.01           90.6             78.41             85.5             96.18            97.2
comparator.clk_fall_ps                         80.66            84.78           84.76            59.22             81.63            75.37            91.7
comparator.buffer_rise_ps                      129.5            103.4           103.2            90.6              97.06            115.7            118.9
comparator.buffer_fall_ps                      100.6            96.94           96.87            77.77             91.59            93.21            113.8
comparator.gain                                4.107            3.342           4.363            5.544             4.403            4.119            3.252
comparator.weight                              0.4233           0.4162          0.4148           0.4285            0.4158           0.4239           0.4121
comparator.gain_large                          2.963            2.397           3.117            3.983             3.153            2.973            2.343
comparator.gain_small                          1.254            0.9977          1.293            1.707             1.311            1.26             0.9655
comparator.pole_mhz                            971.8            975.6           754.8            777.7             759.6            978.4            981.9
comparator.cin_ff                              35.14            33.63           35.12            37.4              35.01            35.12            33.14
comparator.clk_cin_ff                          6.626            6.747           6.747            6.761             6.752            6.632            6.592
offset_array.offset_mv                         6.654e-12        1.885e-11       -6.222e-11       -7.491e-11        4.991e-11        1.428e-11        2.262e-11
offset_array.gain                              3.253            3.376           3.538            3.484             3.597            3.334            3.401
offset_array.cm_v                              1.352            1.209           1.223            1.45              1.313            1.44             1.293
linearity.dnl_lsb                    max 0.6   0.0693           0.094           0.0777           0.0971            0.0781           0.0955           0.0834
linearity.inl_lsb                    max 0.8   0.0591           0.1905          0.1212           0.0966            0.1153           0.0711           0.1833
linearity.dnl_before_lsb                       0.0693           0.094           0.0777           0.1047            0.0781           0.0717           0.0834
linearity.inl_before_lsb                       0.0591           0.1905          0.1212           0.0903            0.1153           0.0534           0.1833
linearity.trim_code                            8                8               8                10                8                1                8
linearity.trim_rail                            1                1               1                0                 1                0                1
linearity.coarse_margin_lsb          min 0     4                4               4                4                 4                4                4
linearity.coarse_1_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_2_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_3_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_4_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_5_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_6_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_7_margin_lsb                  4                4               4                4                 4                4                4
linearity.latch_shift_peak_lsb                 0.0313           0.0314          0.0314           0.0319            0.0313           0.032            0.0315
linearity.dnl_worst_code                       56               48              48               56                48               7                48
linearity.inl_worst_threshold                  1                1               1                61                1                10               1
linearity.run_time_s                           50.3             38.2            44               56.2              40.3             50.6             38.6
calibrate.cycles                     max 64    48               48              48               48                48               48               48
calibrate.trim_code                            9                8               4                8                 4                10               8
===================================  ========  ===============  ==============  ===============  ================  ===============  ===============  ==============

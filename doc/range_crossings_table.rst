..
   =============================================================================
   range_crossings_table.rst     Bench figures at the range crossings
   =============================================================================
   Written by crossings/gather.py from the runs of signoff sim in build/crossings/sim; not edited by hand.

===================================  ========  ===============  ==============  ===============  ================  ===============  ===============  ==============
Figure                               Limit     ss_cold_1v7_low  ff_hot_1v7_low  ff_hot_1v7_high  ff_cold_1v8_high  ff_hot_1v8_high  ss_cold_1v8_low  ss_hot_1v8_low
===================================  ========  ===============  ==============  ===============  ================  ===============  ===============  ==============
folder_dc.amplitude_a_mv                       64.71            79.44           93.6             71.17             95.72            66.34            79.49
folder_dc.amplitude_b_mv                       64.48            79.64           93.91            71.62             96.06            66.16            79.44
folder_dc.slope_min_mv                         25.39            29.71           35.46            29.47             36.25            26.1             29.7
folder_dc.array_gain                           2.986            3.353           3.621            3.212             3.652            3.019            3.343
folder_dc.crossing_error_lsb                   0.0095           0.0381          0.0194           0.0073            0.0173           0.0089           0.0387
folder_dc.end_crossing_error_lsb     max 0.06  0.0082           0.0361          0.0173           0.006             0.0152           0.0077           0.0371
folder_dc.folder_cm_v                          1.347            1.154           1.146            1.441             1.239            1.441            1.242
stage_ac.pole_array_mhz              min 700   173.9 miss       172 miss        131.5 miss       138.9 miss        133.3 miss       175.4 miss       169.2 miss
stage_ac.pole_folder_mhz             min 700   186.9 miss       151.9 miss      109.9 miss       140.8 miss        110.7 miss       187.8 miss       159.8 miss
stage_ac.pole_comp_mhz               min 1000  1577             1501            1051             1129              1056             1584             1516
stage_ac.gain_array                            2.988            3.354           3.623            3.216             3.654            3.021            3.344
stage_ac.gain_folder                           0.6847           0.7125          0.7871           0.7376            0.7979           0.6958           0.7146
stage_ac.gain_comp                             2.417            2.283           2.711            3.063             2.741            2.445            2.132
stage_ac.delay_fine_ns                         2.104            2.227           2.925            2.571             2.871            2.084            2.225
stage_ac.delay_coarse_ns                       1.879            1.893           2.482            2.351             2.448            1.866            1.911
stage_ac.skew_ns                     max 0.4   0.2248           0.3338          0.4431 miss      0.2206            0.4235 miss      0.2171           0.3143
interpolation.angle_22_error_lsb     max 0.05  0.0228           0.0713 miss     0.054 miss       0.0251            0.0537 miss      0.0218           0.0708 miss
interpolation.angle_45_error_lsb     max 0.05  0.0008           0.0141          0.009            0.0095            0.0092           0.0002           0.0115
interpolation.angle_22_signed_lsb              0.0228           0.0713          0.054            -0.0251           0.0537           0.0218           0.0708
interpolation.angle_45_signed_lsb              0.0008           0.0141          0.009            0.0095            0.0092           0.0002           0.0115
interpolation.crossing_worst_lsb     max 0.1   0.0616           0.1891 miss     0.1185 miss      0.0369            0.1137 miss      0.0584           0.194 miss
interpolation.comparator_0_mean_lsb            0                0               0                0                 0                0                0
interpolation.comparator_1_mean_lsb            0.0228           0.0713          0.054            -0.0111           0.0537           0.0218           0.0708
interpolation.comparator_2_mean_lsb            -0.0008          0.0141          0.009            0.0095            0.0092           -0.0002          0.0115
interpolation.comparator_3_mean_lsb            -0.0221          -0.0463         -0.0381          0.025             -0.0376          -0.0203          -0.0493
interpolation.comparator_4_mean_lsb            0                0               0                0                 0                0                0
interpolation.comparator_5_mean_lsb            0.0221           0.0463          0.0381           -0.0251           0.0376           0.0203           0.0494
interpolation.comparator_6_mean_lsb            0.0008           -0.014          -0.009           -0.0095           -0.0092          0.0002           -0.0115
interpolation.comparator_7_mean_lsb            -0.0227          -0.0713         -0.054           0.0112            -0.0536          -0.0217          -0.0707
interpolation.run_time_s                       65.2             55.1            53.4             51.3              59.4             58.7             65
input_mux.ron_max_ohm                max 250   104.1            44.74           44.74            36.52             39.67            72.2             59.12
input_mux.ron_cal_max_ohm                      1716             717.9           717.9            591.6             635.7            1180             957.5
trim_dac.trim_step_pct                         0.4933           0.5162          0.5258           0.5475            0.5321           0.5022           0.4999
trim_dac.trim_min_pct                          -3.933           -4.148          -4.229           -4.408            -4.28            -4.006           -3.994
trim_dac.trim_max_pct                          3.467            3.596           3.659            3.805             3.701            3.527            3.505
trim_dac.trim_dnl_max                          0.02067          0.01873         0.01668          0.01877           0.01681          0.01402          0.02118
trim_dac.trim_monotonic              min 1     1                1               1                1                 1                1                1
trim_dac.trim_settle_ns              max 25    2.34             2.77            3.38             2.69              3.28             2.17             2.69
trim_dac.trim_settle_1000_1100_ns              2.02             2.49            3.08             2.31              2.99             1.96             2.51
trim_dac.trim_settle_1100_1000_ns              1.94             2.43            3                2.2               2.94             1.91             2.5
trim_dac.trim_settle_1000_0111_ns              1.45             1.83            2.17             1.27              2.22             1.42             2.18
trim_dac.trim_settle_0111_1000_ns              2.34             2.77            3.38             2.69              3.28             2.17             2.69
comparator.tail_ua                             99.15            96.57           96.55            97.26             96.56            99.16            98.12
comparator.tails_weighted_ua                   198.3            193.1           193.1            194.5             193.1            198.3            196.2
comparator.out_cm                              1.365            1.35            1.233            1.357             1.333            1.465            1.448
comparator.delay_ns                  max 2     1.882            1.266           1.151            0.889             0.9881           1.428            1.396
comparator.min_delay_ns                        1.871            0.9553          0.9682           0.9121            0.8632           1.474            1.201
comparator.correct                   min 1     1                1               1                1                 1                1                1
comparator.hold_ok                   min 1     1                1               1                1                 1                1                1
comparator.clk_rise_ps                         139.5            113.7           113.3            100.7             107.1            124.9            123.2
comparator.clk_fall_ps                         102.6            108.1           108.1            73.91             103.3            96.22            116.6
comparator.buffer_rise_ps                      133.2            107.4           107.4            94.35             100.4            119.1            122.3
comparator.buffer_fall_ps                      100.7            98.27           97.93            77.88             92.91            93.5             114.9
comparator.gain                                2.475            2.042           2.679            3.514             2.699            2.484            1.904
comparator.weight                              0.4286           0.4286          0.4286           0.4286            0.4286           0.4286           0.4286
comparator.gain_large                          1.733            1.43            1.876            2.459             1.889            1.738            1.333
comparator.gain_small                          0.7426           0.6127          0.8038           1.054             0.8097           0.7451           0.5711
comparator.pole_mhz                            892.5            898.1           728.8            730.9             729.4            894.4            908.4
comparator.cin_ff                              49.81            47.98           49.85            53.05             49.86            49.81            47.42
comparator.clk_cin_ff                          11.75            11.88           11.88            11.9              11.89            11.76            11.72
offset_array.offset_at                         2.133e-13        2.628e-13       1.072e-13        2.813e-13         1.188e-13        1.121e-13        -9.086e-14
offset_array.slope_at                          2.988            3.354           3.623            3.216             3.654            3.021            3.344
offset_array.cm_at                             1.39             1.214           1.207            1.485             1.302            1.486            1.306
offset_array.offset_mv               max 1.5   2.133e-10        2.628e-10       1.072e-10        2.813e-10         1.188e-10        1.121e-10        -9.086e-11
offset_array.gain                              2.988            3.354           3.623            3.216             3.654            3.021            3.344
offset_array.cm_v                              1.39             1.214           1.207            1.485             1.302            1.486            1.306
linearity.dnl_lsb                    max 0.6   0.04             0.0928          0.0649           0.0473            0.0635           0.0446           0.0954
linearity.inl_lsb                    max 0.8   0.0696           0.1969          0.1265           0.0624            0.1218           0.0563           0.2018
linearity.dnl_before_lsb                       0.04             0.0928          0.0649           0.0439            0.0635           0.0333           0.0954
linearity.inl_before_lsb                       0.0696           0.1969          0.1265           0.059             0.1218           0.0664           0.2018
linearity.trim_code                            8                8               8                9                 8                1                8
linearity.trim_rail                            1                1               1                0                 1                0                1
linearity.coarse_margin_lsb          min 0     4                4               4                4                 4                4                4
linearity.coarse_1_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_2_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_3_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_4_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_5_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_6_margin_lsb                  4                4               4                4                 4                4                4
linearity.coarse_7_margin_lsb                  4                4               4                4                 4                4                4
linearity.latch_shift_peak_lsb                 0.0234           0.0079          0.0079           0.0235            0.0079           0.008            0.0079
linearity.dnl_worst_code                       11               2               2                3                 2                12               2
linearity.inl_worst_threshold                  1                1               1                3                 1                5                1
linearity.run_time_s                           197.6            165.6           139.6            156.9             115.8            155.6            127.2
calibrate.cycles                     max 64    48               48              48               48                48               48               48
calibrate.trim_code                            8                8               8                8                 8                8                8
===================================  ========  ===============  ==============  ===============  ================  ===============  ===============  ==============

Corner crossings
================

The sign-off corners move transistors, resistors and capacitors together, so a block that only
works because its poly resistors track its transistors would pass every corner. We ran the
block testbenches and two top-level benches at crossings that break that tracking. Every run
below used the cells of commit a31c346, was run once with ngspice 45 on one thread, and had the
kit's ``.spiceinit`` beside its deck with ``PDK=ihp-sg13g2`` exported. The corner copies differ
from the committed or assembled decks only in their ``.lib`` corner lines, ``.temp`` and ``vdd``.
HBT and diode libraries stay typical because the regulator contains no such devices.

Block testbenches
-----------------

Each block testbench was copied and set to slow_cold (mos_ss, res_wcs, cap_wcs, -20 C) and to
fast_hot (mos_ff, res_bcs, cap_bcs, 100 C), both at VIN = 1.45 V. The typical column is the
committed deck as it stands (mos_tt, typical passives, 27 C, 1.55 V), so it also differs in
supply. Each run was made with::

   cd /tmp/crossings/blocks/<run> && ngspice -b <bench>.sp

where ``<run>`` is ``typical``, ``slow_cold_145`` or ``fast_hot_145``.

Every operating point converged without the transient fall-back, and every block still works
at both crossings. The error amplifier and the driver ran with no error. The feedforward
amplifier's testbench ran to the end but printed 21 errors, described below.

Error amplifier
~~~~~~~~~~~~~~~

These runs use the committed testbench with its ideal bias stand-ins, before the change
described in the last section. EAO balances between 0.78 and 0.94 V, and the DC sweep found
MN1's 30 nA, 100 uA and range-top currents in both ranges, so EAO covers the whole load range.
The gain falls to 25.1 dB at fast_hot, the bottom of the 25 to 29 dB band of the loop design,
and to 20.1 dB at the 30 nA end of the high range. The supply figures of this bench are referred
to the gain from VREF.

=========================  =======  ================  ===============
Figure                     typical  slow_cold 1.45 V  fast_hot 1.45 V
=========================  =======  ================  ===============
eao_balanced_v_high        0.8704   0.9332            0.7874
iq_ua_high                 13.34    13.27             13.38
gain_db_high               27.4     28.87             25.06
f3db_hz_high               2.855e6  2.681e6           2.999e6
supply_gain_db_1k_high     -88.78   -78               -105.3
supply_gain_db_100k_high   -88.56   -77.95            -104.1
supply_gain_db_1m_high     -78.2    -73.94            -78.78
supply_gain_db_worst_high  -78.2    -73.94            -78.78
offset_mv_high             -0.1306  -0.2377           -0.3126
eao_at_100u_v_high         0.8735   0.9398            0.793
gain_db_bottom_high        26.92    28.63             20.12
gain_db_top_high           27.27    28.54             24.84
eao_balanced_v_low         0.8704   0.9365            0.7825
iq_ua_low                  3.975    3.959             3.984
gain_db_low                27.62    29.35             25.32
f3db_hz_low                5.801e5  5.524e5           6.003e5
supply_gain_db_1k_low      -90.13   -90.45            -75.2
supply_gain_db_100k_low    -89.91   -90.26            -75.14
supply_gain_db_1m_low      -79.03   -80.29            -70.39
supply_gain_db_worst_low   -79.03   -80.29            -70.39
offset_mv_low              -0.1286  -0.1125           -0.5661
eao_at_100u_v_low          0.8735   0.9398            0.793
gain_db_bottom_low         27.05    29                21.83
gain_db_top_low            27.6     29.35             25.29
=========================  =======  ================  ===============

Driver and pass device
~~~~~~~~~~~~~~~~~~~~~~

VOUT holds 1.1999 V in every case. MP's intrinsic gain at 20 mA falls from 42.6 to 19.7 at
slow_cold and to 13.7 at fast_hot, and g_gain follows its ideal 1 + 1/Aint within 0.2%. Least
rejection from 10 kHz to 1 MHz in the high range drops from 58.1 dB to 57.0 and 55.3 dB. The
deck warns about nodesets on the nonexistent node ``xdrv.vrl`` at every corner. Those nodesets
are ignored and have no effect.

======================  =========  ================  ===============
Figure                  typical    slow_cold 1.45 V  fast_hot 1.45 V
======================  =========  ================  ===============
vout_v_high             1.1999     1.1999            1.1999
vout_v_low              1.1999     1.1999            1.1999
vout_quiet_v_high       1.1999     1.1999            1.1999
vout_quiet_v_low        1.1999     1.1999            1.1999
g_v_high                0.7533     0.5448            0.7823
vx_v_high               0.7533     0.5448            0.7823
vxl_offset_mv_high      -2.19e-5   -2.213e-5         -1.448e-5
aint_mp_high            42.56      19.74             13.67
i_md_ua_high            52.36      54.24             53.77
i_mi_ua_high            12.56      12.78             13.13
i_mj_ua_high            65.44      67.78             67.2
excess_pct_high         30.21      32.59             27.98
i_mn1_ua_high           67.53      71.42             68.36
i_mr_ua_high            25         25                25
f_gate_mhz_high         5.28       5.559             4.711
iq_ua_high              159.3      163.7             163
g_v_low                 0.9777     0.7571            1.038
vx_v_low                0.9778     0.7573            1.038
vxl_offset_mv_low       -2.847e-5  -3.085e-5         -1.917e-5
aint_mp_low             120.1      104.7             73.47
i_md_ua_low             2.596      2.705             2.582
i_mi_ua_low             0.6407     0.6476            0.6582
i_mj_ua_low             3.235      3.371             3.217
excess_pct_low          26.24      30.14             22.17
i_mn1_ua_low            3.264      3.484             3.16
i_mr_ua_low             1.25       1.25              1.25
f_gate_mhz_low          0.9686     1.089             0.8228
iq_ua_low               11.67      11.86             11.65
g_gain_100k_high        1.024      1.051             1.075
g_gain_1m_high          1.055      1.069             1.108
g_gain_ideal_high       1.023      1.051             1.073
rej_10k_db_high         64.94      71.49             61.1
rej_100k_db_high        64.86      71.54             63.64
rej_1m_db_high          58.07      57.03             55.35
rej_10m_db_high         53.2       51.31             51.15
rej_10k_1m_db_high      58.07      57.03             55.35
rej_quiet_10k_db_high   32.49      32.32             31.1
rej_quiet_100k_db_high  32.49      32.33             31.06
rej_quiet_1m_db_high    35.8       35.36             35.75
rej_quiet_10m_db_high   49.15      47.81             48.69
g_gain_100k_low         1.038      1.033             1.051
g_gain_1m_low           0.8877     0.9033            0.8696
g_gain_ideal_low        1.008      1.01              1.014
rej_10k_db_low          60.63      62.79             59.13
rej_100k_db_low         59.78      61                58.88
rej_1m_db_low           65.6       65.18             66.28
rej_10m_db_low          69.51      68.8              70.46
rej_10k_1m_db_low       59.61      60.28             58.88
rej_quiet_10k_db_low    32.91      33.2              32.08
rej_quiet_100k_db_low   35.95      35.69             36.18
rej_quiet_1m_db_low     58.66      57.23             60.48
rej_quiet_10m_db_low    69.54      68.8              70.52
======================  =========  ================  ===============

Feedforward amplifier
~~~~~~~~~~~~~~~~~~~~~

The amplifier's loop keeps 63 to 85 degrees of phase margin at every load, and the replica gain
error stays within 2.2%. The EAOL corner moves from 412 Hz to 270 Hz at slow_cold and 723 Hz
at fast_hot, following the rhigh resistor and the MIM capacitor, and the EAOL settling time
after a tenfold step reaches 2.65 ms at slow_cold.

Two parts of the testbench no longer match the cell, and we left them as they are.

- The operating-point table names seven devices of the old gm-C follower (xlm1, xlm2, xlt,
  xlh, xls, xli1 and xli2). Each gives three ``no such device`` errors, and its row repeats
  the previous device's values. Those rows are left out of the table. The remaining devices
  that are saturated at typical stay saturated at both crossings.
- The deck still switches ``vrh`` and ``vrhb``, which no longer reach the amplifier, so each
  ``_high`` and ``_low`` pair of EAOL figures is the same measurement twice.

============================  ==========  ================  ===============
Figure                        typical     slow_cold 1.45 V  fast_hot 1.45 V
============================  ==========  ================  ===============
eao_l10u                      0.4447      0.5544            0.2831
eao_h100u                     0.5252      0.6219            0.3858
eao_l2m                       0.6523      0.7337            0.5405
eao_h20m                      0.8463      0.9144            0.7622
eao_l200u                     0.5504      0.6434            0.4176
eaol_error_mv_high            1.73e-5     2.397e-5          1.107e-5
eaol_error_mv_low             1.73e-5     2.397e-5          1.107e-5
eaol_corner_hz_low            412.2       269.9             722.7
eaol_corner_hz_high           412.2       269.8             722.5
eao_v_l10u                    0.4447      0.5544            0.2831
ix_ua_l10u                    0.1144      0.1137            0.1142
sink_ua_l10u                  0.01403     0.01402           0.01375
vx_v_l10u                     1.066       0.8338            1.147
xd_offset_mv_l10u             3.857       1.506             5.232
isup_ua_l10u                  1.573       1.174             1.584
aint_l10u                     127.6       119.5             82.33
fc_hz_l10u                    9.596e5     1.182e6           7.189e5
pm_deg_l10u                   66.6        68.41             63.9
loop_dc_db_l10u               84.65       83.19             80.14
loop_peak_above_3fc_db_l10u   -11.05      -10.81            -11.03
eao_v_h100u                   0.5252      0.6219            0.3858
ix_ua_h100u                   0.2402      0.2395            0.2375
sink_ua_h100u                 0.14        0.14              0.1371
vx_v_h100u                    1.036       0.8082            1.111
xd_offset_mv_h100u            2.869       0.9272            4.044
isup_ua_h100u                 1.618       1.216             1.632
aint_h100u                    125.9       116.5             80.81
fc_hz_h100u                   1.88e6      2.293e6           1.41e6
pm_deg_h100u                  65.38       66.24             64.06
loop_dc_db_h100u              86.17       84.81             81.96
loop_peak_above_3fc_db_h100u  -11.62      -11.64            -11.37
eao_v_l2m                     0.6523      0.7337            0.5405
ix_ua_l2m                     2.863       2.857             2.808
sink_ua_l2m                   2.763       2.758             2.709
vx_v_l2m                      0.9152      0.6996            0.967
xd_offset_mv_l2m              1.05        -0.2805           1.811
isup_ua_l2m                   2.218       1.776             2.272
aint_l2m                      100.7       78.16             53.65
fc_hz_l2m                     1.321e7     1.503e7           1.053e7
pm_deg_l2m                    63.42       63.28             65.48
loop_dc_db_l2m                86.93       84.31             81.22
loop_peak_above_3fc_db_l2m    -11.63      -12.59            -11.08
vx_gain_100k_l2m              1.01        1.005             1.019
vx_gain_1m_l2m                1.028       1.02              1.04
vx_gain_ideal_l2m             1.01        1.013             1.019
vx_gain_error_100k_pct_l2m    -0.0001347  -0.7827           0.008651
vx_gain_error_1m_pct_l2m      1.817       0.7447            2.107
vx_phase_1m_deg_l2m           -0.5209     -0.6128           -1.214
eao_v_h20m                    0.8463      0.9144            0.7622
ix_ua_h20m                    27.21       27.16             26.62
sink_ua_h20m                  27.11       27.06             26.52
vx_v_h20m                     0.702       0.4939            0.7277
xd_offset_mv_h20m             -0.7679     -2.005            -0.3804
isup_ua_h20m                  6.013       5.476             6.146
aint_h20m                     29.12       12.44             8.814
fc_hz_h20m                    5.011e7     5.068e7           3.366e7
pm_deg_h20m                   66.36       74.52             84.94
loop_dc_db_h20m               76.12       67.12             65.25
loop_peak_above_3fc_db_h20m   -11.59      -11.21            -9.514
vx_gain_100k_h20m             1.034       1.065             1.113
vx_gain_1m_h20m               1.035       1.065             1.113
vx_gain_ideal_h20m            1.034       1.08              1.113
vx_gain_error_100k_pct_h20m   -0.04137    -1.425            -0.06842
vx_gain_error_1m_pct_h20m     0.03066     -1.392            -0.06159
vx_phase_1m_deg_h20m          -0.3136     -0.7456           -1.386
eaol_settle_ms_up_low         1.514       2.243             0.9037
eaol_settle_ms_down_low       1.514       2.242             0.9033
eaol_settle_ms_up_high        1.763       2.652             1.034
eaol_settle_ms_down_high      1.763       2.652             1.033
============================  ==========  ================  ===============

Top level with passives against transistors
-------------------------------------------

psrr_high and regulation were run with slow transistors on best-case passives and fast
transistors on worst-case passives, each at -20 C and 100 C, all at VIN = 1.45 V. The psrr_high
deck is the one that ``signoff sim signoff/bodvane.toml psrr_high --corner typical --samples 0``
wrote to ``spec/psrr_high/typical_vdd_1.45`` at commit a31c346. The regulation deck was
assembled from the same header and ``cells.spice`` with ``/tmp/crossings/assemble_regulation.py``,
because its own build folder predated the last cell change. Both keep the sign-off options
(``method=gear reltol=1e-4 rshunt=1e11``). Each run was made with::

   cd /tmp/crossings/top/<bench>_<crossing> && ngspice -b run.sp

The typical column (tt, 27 C, 1.45 V) is the unchanged assembled deck, run the same way, and
reproduces the signoff log to every printed digit. No run fell back to a transient operating
point and none printed an error.

Supply rejection
~~~~~~~~~~~~~~~~

rejection_high_band asks for at least 50 dB from 10 kHz to 1 MHz, and rejection_high_10m for at
least 40 dB at 10 MHz. The band row is missed at all four crossings, as it is at typical and
1.45 V, and the least value still sits between 0.7 and 0.9 MHz. The 10 MHz row is met with
about 6 dB to spare.

==========================  ===========  ==============  ==============  ==============  ==============
Figure                      typical      ss, bcs, -20 C  ss, bcs, 100 C  ff, wcs, -20 C  ff, wcs, 100 C
==========================  ===========  ==============  ==============  ==============  ==============
rej_10k_1m_db (min 50)      49.19 miss   49.81 miss      48.79 miss      48.82 miss      48.01 miss
frequency of least (kHz)    794          891             708             891             708
rej_100k_db                 65.70        61.87           60.26           70.26           62.37
rej_1m_db                   49.63        50.05           49.44           48.97           48.91
rej_10m_db (min 40)         46.65 meets  47.31 meets     46.62 meets     46.74 meets     46.44 meets
vout_error_pct              0.224        0.174           0.416           0.129           0.286
ix_density_ratio            0.900        0.935           0.907           0.885           0.851
ff_share_100k_db            34.27        30.51           33.22           35.58           32.09
ff_share_1m_db              15.41        16.22           13.44           16.49           13.59
==========================  ===========  ==============  ==============  ==============  ==============

Output accuracy
~~~~~~~~~~~~~~~

output_accuracy asks for at most 1.5% from 1.2 V over both ranges' loads. It is missed at three
of the four crossings and at typical. The error is positive and grows as the load falls, as
described under output accuracy in the failure notes, and the hot crossings are the worst.
Some operating points needed source stepping after gmin stepping failed (five of the eight
loads at ff, wcs and -20 C, two at ff, wcs and 100 C, one at typical), and every one of them
completed.

==========================  ===========  ==============  ==============  ==============  ==============
Error from 1.2 V (%)        typical      ss, bcs, -20 C  ss, bcs, 100 C  ff, wcs, -20 C  ff, wcs, 100 C
==========================  ===========  ==============  ==============  ==============  ==============
high range, 100 uA          1.681        1.548           3.022           1.088           2.114
high range, 1 mA            1.272        1.185           2.254           0.829           1.553
high range, 5 mA            0.842        0.779           1.492           0.544           1.021
high range, 20 mA           0.224        0.174           0.416           0.129           0.286
low range, 10 uA            1.869        1.670           3.186           1.219           2.451
low range, 100 uA           1.636        1.483           2.742           1.077           2.041
low range, 1 mA             1.237        1.137           2.036           0.821           1.495
low range, 2 mA             1.079        0.994           1.768           0.716           1.295
vout_error_pct (max 1.5)    1.869 miss   1.670 miss      3.186 miss      1.219 meets     2.451 miss
==========================  ===========  ==============  ==============  ==============  ==============

Error amplifier with its bias
-----------------------------

The error amplifier's budget is -70 dB of VIN at EAO, referred to its input, up to 1 MHz at
every corner. Its testbench (``benches/blocks/ea_tb.sp``) now runs the amplifier on the real
ldo_bias instead of ideal stand-ins. IBIAS takes 1 uA from VIN as on the board, RANGE is driven
through 1 kOhm from 1.2 V (high range) or 0 V (low range), and the bias outputs for the driver
and the feedforward amplifier end in copies of those blocks' own diodes. RH and RHB now come
from the bias cell's inverters. ``iq_ua`` is taken at the amplifier's own supply pin less the
1 uA of IBN, which is the quantity the stand-in deck reported.

The new figure is the worst over 10 Hz to 1 MHz of ``20*log10(|EAO/vin| / |EAO/vdiff|)``.
EAO/vin is taken from an AC run with only the supply driven, and EAO/vdiff from one with VREF
and FB driven in antiphase, where vdiff is the voltage across the amplifier's input pins.
The deck prints ``ea_vin_rejection_db_high``, ``ea_vin_rejection_db_low`` and their worse as
``ea_vin_rejection_db``, with both curves at 100 kHz and 1 MHz. Its existing figures are kept,
so the ``supply_gain_db`` figures are now also taken with the real bias.

The committed deck stays at typical with ``{vdd}``, ``{vref}`` and ``{ibias}``. Each corner
was run from a copy with::

   cd /tmp/crossings/ea/<corner> && ngspice -b ea_tb.sp

Every operating point converged and no run printed an error.

=========================  =======  =========  ========  =========  ========
Figure                     typical  slow_cold  slow_hot  fast_cold  fast_hot
=========================  =======  =========  ========  =========  ========
eao_balanced_v_high        0.8712   0.9332     0.9011    0.8253     0.7891
iq_ua_high                 13.36    13.21      13.31     13.42      13.48
gain_db_high               27.38    28.81      26        28.02      25.16
f3db_hz_high               2.855e6  2.682e6    2.569e6   3.141e6    3.003e6
supply_gain_db_1k_high     -78      -73.66     -78.64    -80.61     -79.23
supply_gain_db_100k_high   -77.67   -73.46     -77.91    -80.36     -78.92
supply_gain_db_1m_high     -67.78   -65.36     -64.99    -71.26     -69.08
supply_gain_db_worst_high  -67.78   -65.36     -64.99    -71.26     -69.08
ea_vin_rejection_db_high   -67.79   -65.37     -65       -71.26     -69.09
ea_vin_gain_db_100k_high   -50.3    -44.66     -51.92    -52.34     -53.76
ea_vin_gain_db_1m_high     -40.85   -37.08     -39.53    -43.62     -44.31
ea_diff_gain_db_100k_high  27.38    28.81      26        28.03      25.17
ea_diff_gain_db_1m_high    26.93    28.29      25.47     27.65      24.78
offset_mv_high             -0.0974  -0.2383    0.1505    -0.386     -0.2168
eao_at_100u_v_high         0.8735   0.9398     0.8981    0.835      0.793
gain_db_bottom_high        26.9     28.56      24.29     27.65      20.2
gain_db_top_high           27.26    28.47      24.72     27.93      25.02
eao_balanced_v_low         0.8714   0.9368     0.8964    0.8264     0.7847
iq_ua_low                  3.98     3.939      3.974     3.996      4.019
gain_db_low                27.6     29.29      26.64     28.13      25.35
f3db_hz_low                5.803e5  5.525e5    5.165e5   6.464e5    6.01e5
supply_gain_db_1k_low      -79.26   -80.68     -73.44    -80.96     -77.33
supply_gain_db_100k_low    -78.99   -80.42     -73.24    -80.71     -76.97
supply_gain_db_1m_low      -67.5    -69.77     -63.54    -69.35     -63.73
supply_gain_db_worst_low   -67.5    -69.77     -63.54    -69.35     -63.73
ea_vin_rejection_db_low    -67.5    -69.78     -63.54    -69.36     -63.73
ea_vin_gain_db_100k_low    -51.52   -51.27     -46.75    -52.69     -51.74
ea_vin_gain_db_1m_low      -45.82   -46.68     -43.59    -46.48     -44.11
ea_diff_gain_db_100k_low   27.48    29.15      26.49     28.03      25.24
ea_diff_gain_db_1m_low     21.69    23.09      19.96     22.88      19.62
offset_mv_low              -0.0849  -0.1019    -0.0791   -0.3391    -0.4459
eao_at_100u_v_low          0.8735   0.9398     0.8981    0.835      0.793
gain_db_bottom_low         27.03    28.93      25.12     27.64      21.79
gain_db_top_low            27.58    29.28      26.63     28.11      25.32
ea_vin_rejection_db        -67.5    -65.37     -63.54    -69.36     -63.73
=========================  =======  =========  ========  =========  ========

The figure misses -70 dB at every corner. Only fast_cold's high range meets it (-71.3 dB). In
every case the worst point is the top of the band, 1 MHz, and the figure rises by about 10 dB a
decade towards it. At 100 kHz it is met everywhere, with -73.2 dB at slow_hot's low range as the
closest. The worst corners are slow_hot (-63.5 dB, low range) and fast_hot (-63.7 dB, low
range), where the differential gain has fallen to about 20 dB at 1 MHz because the low range's
3 dB corner is near 550 kHz. At typical the ideal stand-ins gave supply_gain_db_1m of -78.2 dB
(high range) and -79.0 dB (low range) against -67.8 and -67.5 dB with the real bias, and the
bias adds 10 to 12 dB at every frequency from 1 kHz up.

Operating point at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

One operating-point run at slow_hot (``/tmp/crossings/ea/oplook_slow_hot/ea_op.sp``, the
slow_hot copy with a control block that prints node voltages and device currents, drain
voltages and saturation voltages in both ranges) gave these bias and cascode levels.

==========================  =============  =============
Node                        High range     Low range
==========================  =============  =============
IBIAS                       0.717 V        0.717 V
pg (PMOS rail of the bias)  VIN - 0.920 V  VIN - 0.920 V
IBN of the amplifier        VIN - 0.723 V  VIN - 0.723 V
IBP of the amplifier        0.644 V        0.644 V
casc_p                      VIN - 1.024 V  VIN - 1.024 V
casc_n                      1.054 V        1.054 V
input_casc                  1.152 V        1.213 V
tail                        0.248 V        0.297 V
fold_ref, fold_fb           VIN - 0.205 V  VIN - 0.293 V
mirror gate and EAO         0.901 V        0.896 V
range_gate                  0.001 V        0.993 V
==========================  =============  =============

The devices with the least margin, and the bias devices whose drains or sources face VIN, are
these.

=====================================  ===========================  =====  =======  =========  ========
Device                                 Role                         Range  Vds (V)  Vdsat (V)  gds (nS)
=====================================  ===========================  =====  =======  =========  ========
xbias.xnet                             top of the IBN sink          both   0.601    0.132      149
xbias.xneb                             bottom of the IBN sink       both   0.126    0.203      2972
xbias.xnpt                             top of the pg sink           both   0.405    0.132      167
xbias.xpet                             top of the IBP source        both   0.596    0.139      22
xea.xcasc_n_cas                        cascode of the casc_n feed   both   0.104    0.140      486
xea.xinput_ref, xinput_fb              input pair                   high   0.119    0.134      4928
xea.xmirror_ref, xmirror_fb            mirror                       high   0.268    0.288      417
xea.xmirror_ref_high, xmirror_fb_high  mirror, high range           high   0.251    0.288      2055
xea.xfold_ref_high, xfold_fb_high      folding sources, high range  high   0.180    0.167      1402
=====================================  ===========================  =====  =======  =========  ========

We think the IBN sink of the bias, xnet over xneb, dominates the supply path. Its drain is the
amplifier's PMOS diode, which sits 0.72 V below VIN and carries the whole ripple, while its
source is on ground. The top device's drain conductance is 149 nS, about seven times that of the
PMOS source xpet that feeds IBP, and the bottom device runs in triode by design. The sink's
current sets every PMOS source in the amplifier. In the folding branches its ripple reaches the
mirror diode, and EAO follows the mirror gate because the gain resistor carries no DC current.
The pg sink xnpt reaches the tail the same way but in the opposite sense, so it partly cancels.
At typical in the high range the real bias raises EAO's ripple by the same 10.5 dB at 1 kHz,
100 kHz and 1 MHz, so its ripple enters where the amplifier's own does, as a common current in
the folding branches, rather than through a capacitance of its own. xcasc_n_cas is the only
cascode out of saturation in both ranges, but it only sets the mirror cascodes' gates. This is a
reading of one operating point, and an AC probe of the sink currents would confirm it. No cell
was changed.

Open points
-----------

- The feedforward amplifier's testbench still names seven devices of the old gm-C follower in
  its operating-point table and still switches RH and RHB, which no longer reach the cell. It
  was not rewritten.
- The driver testbench sets nodesets on ``xdrv.vrl``, which no longer exists. ngspice ignores
  them.
- rejection_high_band and output_accuracy are missed at the crossings as they are at typical,
  and the error amplifier misses its -70 dB budget at 1 MHz at every corner.
- The cells in the working tree have changed since these runs (bodvane_core and ldo_driver),
  so the top-level and driver figures belong to commit a31c346.

Final design
------------

The tables of this section are of the cells of commit 52e4097, with the pass array and the
feedforward amplifier extracted as in that commit's sign-off and the other blocks on their
schematics; the shipped design, with all six blocks drawn, differs from them. The runs above were
made before the error amplifier was reworked, the soft start and the pull-up on G were added, and
the pass array and the feedforward amplifier were drawn. The top-level crossings and the error
amplifier's and driver's testbenches were run once more on those cells. The top-level decks are
copies of that commit's CI run's assembled ``typical_vdd_1.45`` decks with only the ``.lib``
corner lines and ``.temp`` changed, run with ``ngspice -b run.sp``. Every operating point
converged without the transient fall-back.

=======================================  ==========  ==========  ==========  ==========
Figure (limit), VIN 1.45 V               ss/bcs -20  ss/bcs 100  ff/wcs -20  ff/wcs 100
=======================================  ==========  ==========  ==========  ==========
rej_10k_1m_db (at least 50 dB)           53.68       52.13       54.22       52.10
rej_10m_db (at least 40 dB)              49.06       47.68       49.18       48.07
regulation vout_error_pct (at most 1.5)  0.757       1.294       0.564       0.934
=======================================  ==========  ==========  ==========  ==========

Every crossing met its limits on commit 52e4097. That does not hold for the shipped design: the
whole extracted macro's least rejection from 10 kHz to 1 MHz at 20 mA fails its 50 dB limit at the
crossing of ss transistors with bcs resistors and capacitors at 100 C and 1.45 V, as it does at
slow_hot. That crossing gives 48.55 dB at 501 kHz, where slow_hot gives 49.17 dB at 708 kHz
(macro_psrr deck of the clean-clone CI run of commit 74c42a2 at slow_hot, run again with only its
resistor and capacitor corner lines set to bcs, ngspice 45 with the kit's ``.spiceinit``; the
unchanged deck run the same way gave the CI run's 49.17 dB). The 10 MHz and low-range rows hold
there (48.30 and 62.28 dB). This is the row that signoff/pending lists as
macro_rejection_high_band. The block testbenches of commit 52e4097, run the same way from corner
copies:

=============================  ================  ================  ===============
Figure                         typical 1.55 V    slow_cold 1.45 V  fast_hot 1.45 V
=============================  ================  ================  ===============
ea_tb gain_db_high / low       29.2 / 27.9       30.7 / 29.3       27.1 / 25.8
ea_tb ea_vin_rejection_db      -69.2             -65.1             -66.8
driver_tb aint_mp_high         42.6              19.7              13.7
driver_tb rej_10k_1m_db_high   58.07             57.03             55.35
driver_tb rej_10m_db_high      53.21             51.31             51.15
=============================  ================  ================  ===============

The error amplifier's supply figure misses the review's -70 dB budget at all three. The soft
start's clamp couples VIN into the filtered reference node (see the design review, R10). The
clamp was made smaller and the node's capacitor larger after these runs, which the crossings
have not seen. The feedforward amplifier's testbench was not run at the crossings again. Its deck
was mended after these runs (the earlier follower's devices and the range sources are gone) and
runs without an error at typical.

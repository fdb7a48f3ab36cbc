Crossings
=========

The sign-off corners move process, supply, temperature and passives together: ss_cold is slow silicon at
-20 C and 1.7 V with high resistors and capacitors, and ff_hot is fast silicon at 85 C and 1.9 V with low
ones. The specification's ranges (1.7 to 1.9 V, -20 to 85 C) also allow corners where the supply or the
passives move against the process. We run each block's shortest testbench at four of them before the corners
count as closed.

======================= ======= ====== ======= ===================
corner                  process supply temp    resistors, capacitors
======================= ======= ====== ======= ===================
``ss_cold_1v7_low_rc``  ss      1.7 V  -20 C   low
``ff_hot_1v7``          ff      1.7 V  85 C    typical
``ff_hot_1v9_high_rc``  ff      1.9 V  85 C    high
``ss_cold_1v9``         ss      1.9 V  -20 C   typical
======================= ======= ====== ======= ===================

signoff/crossings.toml holds these corners, the six block testbenches and rows of its own. It is a
configuration of kind models, like the channel's, because kind analog needs a typical corner beside the
extremes and fails every row of a block without a layout. It includes no locked limits, so its limits are
the project's own, each derived from a budget of the architecture or a limit of the specification.

Rows
----

=============================== ================================== ==================== ==========================================
row                             figure                             limit                reason
=============================== ================================== ==================== ==========================================
bias_current_ratio              ``bias_op.current_ratio``          9.26 to 10.87        full-scale range of 20 ns ±8 % referred to
                                                                                        the stage-to-reference current ratio
bias_ibiasp                     ``bias_op.ibiasp``                 562.5 to 687.5 nA    IREF/4 within 10 %; more takes the 20 ns
                                                                                        held level near the 0.56 V top
bias_ibiasn                     ``bias_op.itail``                  562.5 to 687.5 nA    one IbiasN copy, the same window
core_slope_ratio_stage1, 2      ``ramp_core.ratio1``, ``ratio2``   37.04 to 43.48       full-scale range referred to the slope
                                                                                        ratio (nominal 40)
core_held_range                 ``ramp_core.vo_peak``              at most 0.56 V       top of the held range
core_droop                      ``ramp_core.droop1_mv``            ±0.98 mV             0.25 LSB over 3 us
core_reference_reset            ``ramp_core.vref_reset_20ns_size`` at most 0.33 mV      VREF's distance from VSSA 20 ns into its
                                                                                        reset from the top of the ramp, within the
                                                                                        13 ps pedestal share
driver_rise_fall                ``gate_driver.``                   ±15 ps               the gate drivers' 15 ps share of the code
                                ``rise_fall_asymmetry_ps_switch``                       offset
driver_skew                     ``gate_driver.skew_ps_worst``      at most 15 ps        the same share
logic_code_stage1, 2            ``logic_cosim.code1``, ``code2``   exactly 12 and 115   the codes of the bench's two decisions
logic_charge_width_stage1, 2    ``logic_cosim.charge1_offset_ps``  ±20 ps               the logic's 20 ps share of the code offset
                                and ``charge2_offset_ps``
logic_hit_stage1, 2             ``logic_cosim.hit1``, ``hit2``     at least 1           each bank marked as holding a photon
comparator_decisions            ``comparator.failures``            0                    conversions with no decision or no
                                                                                        preamplifier crossing, or COMP left high
comparator_error                ``comparator.error_mv_worst``      at most 0.75 mV      the comparator's 0.75 mV share of the code
                                                                                        offset
comparator_delay                ``comparator.delay_ps_worst``      at most 6250 ps      one CLK period, so that the logic registers
                                                                                        each decision at the next edge
=============================== ================================== ==================== ==========================================

CI runs the configuration with every other one in signoff/. To keep it near 5 CPU-minutes, the rows of the
three long testbenches (ramp_core, logic_cosim and comparator, about 1.5 CPU-minutes each) are held at the one
crossing that is hardest for them, ss_cold_1v7_low_rc, and stage_ramp has no row because ramp_core measures the
same stages inside the core. ``signoff run signoff/crossings.toml -j 3`` took 6.5 CPU-minutes here, on a machine
that ran the channel bench about 2.1 times slower than CI. ``make crossings`` runs all six testbenches at all four
crossings and records what they print in results/crossings.md.

Results
-------

Every figure below is from the schematic (transistors with junction areas and estimated wire loads) at
commit 4b6069d, one run per block and crossing, made by ``make crossings JOBS=3``, that is

.. code-block:: sh

   signoff sim signoff/crossings.toml bias_op stage_ramp ramp_core gate_driver logic_cosim comparator \
       --corner ss_cold_1v7_low_rc,ff_hot_1v7,ff_hot_1v9_high_rc,ss_cold_1v9 -j 3 --out build/sim/crossings

It took 26 CPU-minutes. Before it, each testbench had been run alone at the four crossings with ``signoff sim
signoff/crossings.toml BENCH --corner ... -j 1 --out build/sim/xing-BENCH``, the comparator last, and every
figure came out the same. The comparator is the one with source followers on its inputs, and its testbench
the one that checks the held-node move through the conversion frame. A figure that a testbench prints more
than once (an edge time for each load, a crossing time for each conversion) is given as its range.

Two rows are missed, and both stand in signoff/pending until the circuits are mended:

======================= ==================== ========================= ===============
row                     crossing             figure                    limit
======================= ==================== ========================= ===============
driver_rise_fall        ff_hot_1v7           15.05 ps                  ±15 ps
comparator_error        ss_cold_1v7_low_rc   1.31 mV                   at most 0.75 mV
======================= ==================== ========================= ===============

Every other row held at every crossing, and no block stopped working at any of them.

Since then the gate driver was resized, the ramp benches were loaded with the comparator itself and read
the settled held level, and the comparator was reworked with its lead set for the channel's code offset
(design notes, under those headings). ``signoff sim signoff/crossings.toml comparator ramp_core`` and
``... gate_driver`` at the four crossings then give these rows that differ from the table above:

======================= ==================== ========================= ===============
row                     crossing             figure                    limit
======================= ==================== ========================= ===============
driver_rise_fall        ff_hot_1v7           6.28 ps (met)             ±15 ps
comparator_error        ss_cold_1v7_low_rc   4.75 mV                   at most 0.75 mV
comparator_error        ff_hot_1v7           4.62 mV                   at most 0.75 mV
core_droop              ss_cold_1v7_low_rc   1.38 mV                   ±0.98 mV
core_reference_reset    ss_cold_1v7_low_rc   0.83 mV                   at most 0.33 mV
core_reference_reset    ff_hot_1v7           2.10 mV                   at most 0.33 mV
======================= ==================== ========================= ===============

Over all four crossings the comparator's error is 3.99 to 4.90 mV (4.90 mV at ff_hot_1v9_high_rc), the
slope ratios are 41.5 to 42.0 and the held range at most 0.543 V. The four misses stand in signoff/pending.
``make crossings`` was run again on this design and its output is in results/crossings.md. The block tables
below are still those of commit 4b6069d.

The comparator's lead was then steered at the ramp's start edge and given a feed and a centring unit (design
notes, "Code 0 three LSB wide at the first strobes"). In the CI run of commit e705f8a the rows that CI judges
at one crossing read comparator_error 7.45 mV at ss_cold_1v7_low_rc, nearly all of it the centring unit,
core_droop 1.03 mV there, and core_reference_reset 0.85 and 2.14 mV at ss_cold_1v7_low_rc and ff_hot_1v7.
Every other row of the configuration is met. ``make crossings`` was not run again on this design, so the
other crossings of these rows and results/crossings.md are still those of the design before. The centring
unit has since been halved (design notes, "Code 0 missing on a settled channel"). In the CI run of commit
111c768, with the half unit, comparator_error reads 5.51 mV at ss_cold_1v7_low_rc, and core_droop (1.03 mV)
and core_reference_reset (0.85 and 2.14 mV) read as before. ``make crossings`` was not run on that circuit.

Bias
~~~~

All three currents copy IREF/4 within 0.6 % at every crossing, and the source keeps 54 mV above its
saturation voltage at ss_cold_1v7_low_rc, the least headroom of the four.

================= ================== ========== ================== ===========
figure            ss_cold_1v7_low_rc ff_hot_1v7 ff_hot_1v9_high_rc ss_cold_1v9
================= ================== ========== ================== ===========
ibiasp            6.2664e-07         6.2659e-07 6.2689e-07         6.2666e-07
istage            6.249e-06          6.2602e-06 6.2664e-06         6.2605e-06
current_ratio     9.9722             9.9909     9.9959             9.9903
itail             6.2554e-07         6.2792e-07 6.2821e-07         6.2542e-07
viref             0.33536            0.47877    0.67901            0.53615
vbp_v             0.33536            0.47877    0.67901            0.53615
vbc_v             0.27291            0.38057    0.50658            0.40539
vbn_v             0.74386            0.65177    0.65181            0.74385
vsd_source        0.2881             0.39191    0.4529             0.34438
vsd_input         0.29471            0.39684    0.45667            0.34989
vsd_cascode       0.25541            0.36271    0.47198            0.37115
vdsat_source      0.2342             0.27303    0.27285            0.23358
vdsat_cascode     0.061998           0.078317   0.078376           0.061978
gm_over_id_source 7.0324             6.1051     6.134              7.1546
x_stage_charge    1.1565             0.94538    0.97512            1.1845
x_stage_idle      1.1519             0.93768    0.9674             1.1798
x_ref_charge      1.054              0.81368    0.84269            1.0814
x_ref_idle        1.0484             0.80491    0.83395            1.0758
dump_stage        0.028256           0.045951   0.045989           0.028319
dump_ref          0.035923           0.051066   0.051077           0.03593
================= ================== ========== ================== ===========

Charge stage
~~~~~~~~~~~~

The stage charges 0.39 to 0.49 V in 20 ns, below the 0.56 V top of the held range. The slope ratio to the
reference is 37.7 to 38.9 against a nominal 40 (gain error -5.6 to -2.7 %), lowest at ss_cold_1v7_low_rc, and
the held level drifts less than 0.013 LSB over 3 us. This testbench loads the held nodes with one PMOS device of
the first comparator's input size, not with the followers.

===================== ================== ========== ================== ===========
figure                ss_cold_1v7_low_rc ff_hot_1v7 ff_hot_1v9_high_rc ss_cold_1v9
===================== ================== ========== ================== ===========
v_reset_end           -0.0041751         -0.0040467 -0.0041624         -0.0043289
v10a                  0.042575           0.037497   0.033021           0.037383
v10b                  0.092169           0.081415   0.072244           0.081527
v90a                  0.38852            0.34419    0.30714            0.34566
v90b                  0.4377             0.38786    0.34621            0.38956
v_mid_a               0.11694            0.10336    0.091847           0.10358
v_mid_b               0.36391            0.32234    0.28759            0.3237
v_before              0.46226            0.40968    0.36573            0.4115
v_held                0.48987            0.43409    0.38751            0.43602
v_late                0.4899             0.43413    0.38756            0.43607
vr_a                  0.087069           0.075609   0.065966           0.075411
vr_b                  0.47966            0.41832    0.36759            0.41848
vr_start              -0.004384          -0.0041936 -0.0042545         -0.0044716
x_stage_charge        1.1553             0.94233    0.9714             1.1828
x_stage_idle          1.1519             0.93768    0.9674             1.1798
x_stage_after         1.1519             0.93768    0.9674             1.1798
dump_stage            0.028256           0.045951   0.045989           0.028319
x_ref_charge          1.0536             0.81166    0.83959            1.0802
x_ref_idle            1.0484             0.80491    0.83395            1.0758
x_stage_peak          1.2013             0.99763    1.0286             1.2312
slope_stage           0.024696           0.021898   0.019574           0.022012
slope_ref             0.00065432         0.00057118 0.00050271         0.00057178
slope_ratio           37.743             38.339     38.938             38.497
gain_error_pct        -5.6415            -4.1532    -2.6554            -3.758
held_20ns             0.48987            0.43409    0.38751            0.43602
slope_10              0.024797           0.021959   0.019612           0.022072
slope_90              0.02459            0.021835   0.019536           0.021948
linearity_pct         -0.83717           -0.5668    -0.38714           -0.55827
pedestal_end_mv       1.6738             1.4147     1.2207             1.4172
pedestal_reset_mv     -4.1751            -4.0467    -4.1624            -4.3289
ref_reset_pedestal_mv -4.384             -4.1936    -4.2545            -4.4716
droop_3us_mv          0.0371             0.0451     0.048              0.0416
droop_3us_lsb         0.0094976          0.011546   0.012288           0.01065
===================== ================== ========== ================== ===========

Ramp core
~~~~~~~~~

The core matches stage_ramp: ratios of 37.75 to 38.99 on both stages, held levels up to 0.49 V, droop under
0.05 mV over 3 us, and VREF within 9 uV of ground 20 ns into its reset. The conversion error that an ideal
comparator would see (``error1_lsb`` for 20 ns on stage 1) is -7.1 LSB at ss_cold_1v7_low_rc.

=============== ================== =========== ================== ===========
figure          ss_cold_1v7_low_rc ff_hot_1v7  ff_hot_1v9_high_rc ss_cold_1v9
=============== ================== =========== ================== ===========
v1a             0.11694            0.10336     0.091847           0.10358
v1b             0.3639             0.32234     0.28759            0.3237
v2a             0.042572           0.037496    0.03302            0.037382
v2b             0.19118            0.16914     0.15062            0.16971
held1           0.48987            0.43409     0.38751            0.43602
held2           0.2436             0.21556     0.19202            0.21631
held1_late      0.4899             0.43413     0.38756            0.43607
vo_peak         0.4899             0.43413     0.38756            0.43607
vr_a            0.12637            0.1099      0.096142           0.10974
vr_b            0.51886            0.45256     0.39774            0.45276
vref_peak       0.68208            0.59514     0.5233             0.5955
cross1          8.5563e-07         8.6765e-07  8.7966e-07         8.7073e-07
cross2          4.7908e-07         4.8493e-07  4.9068e-07         4.8633e-07
vref_reset_10ns 0.00067217         0.0029926   0.0026086          0.00048671
vref_reset_20ns 3.0659e-07         9.0523e-06  8.7676e-06         2.278e-07
vref_reset_50ns 1.1131e-08         1.8644e-08  1.5056e-08         1.0577e-08
idda            -3.2504e-05        -3.2529e-05 -3.2548e-05        -3.253e-05
slope_stage1    0.024696           0.021898    0.019574           0.022012
slope_stage2    0.024768           0.021941    0.019601           0.022054
slope_ref       0.00065416         0.00057109  0.00050266         0.00057169
ratio1          37.752             38.345      38.942             38.503
ratio2          37.862             38.42       38.994             38.577
gain_error1_pct -5.6195            -4.1387     -2.6458            -3.7437
gain_error2_pct -5.3448            -3.9507     -2.5153            -3.5573
droop1_mv       0.0372             0.0452      0.0483             0.0418
error1_lsb      -7.1069            -5.1832     -3.2621            -4.6912
error2_lsb      -3.3556            -2.4189     -1.4987            -2.1957
supply_ua       32.504             32.529      32.548             32.53
=============== ================== =========== ================== ===========

Gate driver
~~~~~~~~~~~

The switch driver's rise-fall asymmetry is 15.05 ps at ff_hot_1v7, just over the 15 ps share, and 14.3 ps at
ff_hot_1v9_high_rc: at 85 C on fast silicon OUT falls about 15 ps sooner than it rises, while at -20 C the two
stay within 5 ps. Skew between OUT and OUT_B stays within 5.3 ps everywhere.

============================= ======================== ======================== ======================== ========================
figure                        ss_cold_1v7_low_rc       ff_hot_1v7               ff_hot_1v9_high_rc       ss_cold_1v9
============================= ======================== ======================== ======================== ========================
in_rise                       1.0585e-09               1.0598e-09               1.0602e-09               1.0593e-09
in_fall                       6.0577e-09               6.0591e-09               6.0593e-09               6.0583e-09
out_rise                      1.2146e-09 to 1.2295e-09 1.1806e-09 to 1.1973e-09 1.165e-09 to 1.1785e-09  1.1886e-09 to 1.2002e-09
out_fall                      6.2172e-09 to 6.2278e-09 6.1715e-09 to 6.1816e-09 6.1545e-09 to 6.1633e-09 6.1853e-09 to 6.1945e-09
out_b_fall                    1.2168e-09 to 1.2263e-09 1.1841e-09 to 1.1929e-09 1.1694e-09 to 1.1771e-09 1.1907e-09 to 1.1989e-09
out_b_rise                    6.2126e-09 to 6.2238e-09 6.1729e-09 to 6.1848e-09 6.1588e-09 to 6.1686e-09 6.1866e-09 to 6.1953e-09
delay_ps_switch_in_rise_out   170.97                   137.5                    118.28                   140.87
delay_ps_switch_in_rise_out_b 167.79                   133.13                   116.95                   139.62
delay_ps_switch_in_fall_out   170.12                   122.46                   103.98                   136.2
delay_ps_switch_in_fall_out_b 166.11                   125.63                   109.28                   137.01
skew_ps_switch_in_rise        3.178                    4.368                    1.333                    1.256
skew_ps_switch_in_fall        4.012                    -3.172                   -5.301                   -0.819
rise_fall_asymmetry_ps_switch 0.85                     15.046                   14.307                   4.675
delay_ps_reset_in_rise_out    156.01                   120.78                   104.83                   129.33
delay_ps_reset_in_rise_out_b  158.28                   124.29                   109.17                   131.4
delay_ps_reset_in_fall_out    159.49                   112.38                   95.19                    127.02
delay_ps_reset_in_fall_out_b  154.9                    113.71                   99.459                   128.32
skew_ps_reset_in_rise         -2.27                    -3.504                   -4.343                   -2.069
skew_ps_reset_in_fall         4.591                    -1.325                   -4.269                   -1.3
rise_fall_asymmetry_ps_reset  -3.477                   8.398                    9.635                    2.308
skew_ps_worst                 4.591                    4.368                    5.301                    2.069
rise_fall_asymmetry_ps_worst  3.477                    15.046                   14.307                   4.675
============================= ======================== ======================== ======================== ========================

Conversion logic
~~~~~~~~~~~~~~~~

The logic runs in Icarus, so only the SPAD bench model, the bridge thresholds and the supply move with the
crossing. Both codes (12 and 115) and both HIT bits come out right at every crossing, and CHARGE is within
6 ps of the EVENT-to-STOP delay.

==================== ================== ========== ================== ===========
figure               ss_cold_1v7_low_rc ff_hot_1v7 ff_hot_1v9_high_rc ss_cold_1v9
==================== ================== ========== ================== ===========
vdd_level            1.7                1.7        1.9                1.9
event1               2.0098e-07         2.007e-07  2.0065e-07         2.0075e-07
stop1                2.0275e-07         2.0275e-07 2.0275e-07         2.0275e-07
charge1_rise         2.0106e-07         2.0078e-07 2.0073e-07         2.0083e-07
charge1_fall         2.0283e-07         2.0283e-07 2.0282e-07         2.0282e-07
event2               2.185e-06          2.1847e-06 2.1847e-06         2.1848e-06
stop2                2.2028e-06         2.2028e-06 2.2028e-06         2.2028e-06
charge2_rise         2.1851e-06         2.1848e-06 2.1847e-06         2.1848e-06
charge2_fall         2.2028e-06         2.2028e-06 2.2028e-06         2.2028e-06
reset1_release       5.113e-08          5.113e-08  5.1126e-08         5.1126e-08
park1_low            2.0761e-06         2.0761e-06 2.0761e-06         2.0761e-06
reset_ref_low        9.4875e-08         9.4875e-08 9.4875e-08         9.4875e-08
charge_ref_high      9.4875e-08         9.4875e-08 9.4875e-08         9.4875e-08
charge_ref_low       9.0738e-07         9.0738e-07 9.0738e-07         9.0738e-07
park1_high           2.9136e-06         2.9136e-06 2.9136e-06         2.9136e-06
reset1_high          2.9136e-06         2.9136e-06 2.9136e-06         2.9136e-06
c1_6                 0                  0          0                  0
c1_5                 0                  0          0                  0
c1_4                 0                  0          0                  0
c1_3                 1.7                1.7        1.9                1.9
c1_2                 0                  0          0                  0
c1_1                 1.7                1.7        1.9                1.9
c1_0                 0                  0          0                  0
c2_6                 1.7                1.7        1.9                1.9
c2_5                 0                  0          0                  0
c2_4                 0                  0          0                  0
c2_3                 1.7                1.7        1.9                1.9
c2_2                 0                  0          0                  0
c2_1                 1.7                1.7        1.9                1.9
c2_0                 0                  0          0                  0
h1                   1.7                1.7        1.9                1.9
h2                   1.7                1.7        1.9                1.9
event_to_stop1_ns    1.7685             2.0545     2.0969             1.9998
charge1_width_ns     1.7689             2.0489     2.0983             1.9983
charge1_offset_ps    0.4                -5.6       1.4                -1.5
event_to_stop2_ns    17.769             18.055     18.097             18
charge2_width_ns     17.769             18.049     18.099             17.999
charge2_offset_ps    -4.2352e-10        -6         2                  -1
reset1_release_edge  0.012803           0.012803   0.01209            0.01209
park1_low_edge       4.0128             4.0128     4.0122             4.0122
reset_ref_low_edge   7.012              7.012      7.012              7.012
charge_ref_high_edge 7.012              7.012      7.012              7.012
charge_ref_low_edge  137.01             137.01     137.01             137.01
park1_high_edge      138.01             138.01     138.01             138.01
reset1_high_edge     138.01             138.01     138.01             138.01
code1                12                 12         12                 12
code1_gray           10                 10         10                 10
code1_expected       12                 12         12                 12
hit1                 1                  1          1                  1
code2                115                115        115                115
code2_gray           74                 74         74                 74
code2_expected       115                115        115                115
hit2                 1                  1          1                  1
==================== ================== ========== ================== ===========

Comparator
~~~~~~~~~~

The comparator decides every conversion at every crossing, with COMP cleared between them and at most
3.4 ns from strobe to COMP. At ss_cold_1v7_low_rc, where the preamplifiers' res_high_po loads are low and
the supply is 1.7 V, the error at the decision (held-node move plus offset) reaches 1.31 mV, on pair 2 at the
0.56 V level, where the held node moves by -2.29 mV. Pair 1 there is at 0.79 mV at 0.56 V and 0.76 mV at
0.05 V. At the other crossings the error stays within 0.47 mV. The testbench notes that COMP was high before
edge 8 in 20 of the 24 conversions, which it reports and does not count, because the logic reads COMP from
edge 9.

=========================== ========================== ========================== ========================== ==========================
figure                      ss_cold_1v7_low_rc         ff_hot_1v7                 ff_hot_1v9_high_rc         ss_cold_1v9
=========================== ========================== ========================== ========================== ==========================
early_high                  0.00027607 to 1.7323       1.7097 to 1.7419           1.921 to 1.9369            1.9288 to 1.9388
t_comp                      1.8373e-07 to 2.1598e-06   1.8985e-07 to 2.2649e-06   2.0153e-07 to 2.3826e-06   1.9534e-07 to 2.2647e-06
held_end                    0.049996 to 0.56           0.049987 to 0.56           0.04999 to 0.56            0.049997 to 0.56
held_first                  0.049981 to 0.56002        0.049994 to 0.56007        0.050015 to 0.56013        0.049982 to 0.56001
held_high                   0.050315 to 0.55979        0.05026 to 0.56022         0.050252 to 0.56023        0.050259 to 0.56019
held_low                    0.050302 to 0.55981        0.050246 to 0.56022        0.05024 to 0.56022         0.050249 to 0.56018
ripple_max                  0.050581 to 0.56055        0.05052 to 0.56051         0.050527 to 0.5606         0.050542 to 0.56049
ripple_min                  0.049745 to 0.55934        0.049702 to 0.55953        0.049674 to 0.55942        0.049732 to 0.55958
out_high                    0.0023529 to 0.025334      0.00015585 to 0.016203     0.00085298 to 0.016205     0.0016803 to 0.025639
out_low                     -0.024175 to -0.00067681   -0.019088 to -0.0027274    -0.018442 to -0.0035934    -0.026471 to -0.0017658
vref_high                   0.053076 to 0.56483        0.050412 to 0.56019        0.051129 to 0.56259        0.053929 to 0.56058
vref_low                    0.048867 to 0.5607         0.046681 to 0.55646        0.0478 to 0.55927          0.0502 to 0.55685
lead_low_strobe_mv_p1_l50   -1.447                     -3.6025                    -2.4689                    -0.05886
lead_high_strobe_mv_p1_l50  2.7483                     0.11355                    0.84865                    3.6606
move_mv_p1_l50              0.33895                    0.33366                    0.30793                    0.2766
strobe_move_mv_p1_l50       0.3453                     0.30288                    0.26468                    0.28494
ripple_mv_p1_l50            0.84696                    0.85375                    0.88129                    0.81913
offset_mv_p1_l50            0.42131                    -0.077813                  -0.29652                   0.18943
error_mv_p1_l50             0.76026                    0.25585                    0.011405                   0.46603
delay_ps_p1_l50             2183.9                     2046.8                     1229.1                     1291.3
lead_low_strobe_mv_p2_l50   -1.4342                    -3.565                     -2.4403                    -0.04946
lead_high_strobe_mv_p2_l50  2.7611                     0.15129                    0.87745                    3.67
move_mv_p2_l50              0.31946                    0.27314                    0.26153                    0.26202
strobe_move_mv_p2_l50       0.33392                    0.26683                    0.23681                    0.27633
ripple_mv_p2_l50            0.83584                    0.81792                    0.85313                    0.81059
offset_mv_p2_l50            0.42247                    -0.071874                  -0.29304                   0.1902
error_mv_p2_l50             0.74193                    0.20127                    -0.031515                  0.45222
delay_ps_p2_l50             2180.6                     2028.6                     1226.8                     1290.3
comp_parked                 0.00011338 to 0.00011724   0.00011319 to 0.0002403    8.8128e-05 to 0.0002948    6.704e-05 to 8.0373e-05
supply_run                  -6.7556e-05 to -5.8851e-05 -6.5342e-05 to -5.7291e-05 -6.9772e-05 to -6.0964e-05 -7.2104e-05 to -6.2319e-05
vdda_current_ua_l50         58.851                     57.291                     60.964                     62.319
lead_low_strobe_mv_p1_l300  -3.4027                    -0.6419                    -3.4565                    -0.4396
lead_high_strobe_mv_p1_l300 0.7939                     3.0766                     -0.1369                    3.2818
move_mv_p1_l300             0.2466                     0.2647                     0.2397                     0.2276
strobe_move_mv_p1_l300      0.2433                     0.1958                     0.1115                     0.2166
ripple_mv_p1_l300           0.9002                     0.9281                     1.044                      0.8782
offset_mv_p1_l300           0.42168                    -0.065544                  -0.28365                   0.16464
error_mv_p1_l300            0.66828                    0.19916                    -0.043949                  0.39224
delay_ps_p1_l300            3387.5                     1445.7                     1476.1                     1255.3
lead_low_strobe_mv_p2_l300  -3.3404                    -0.6012                    -3.4285                    -0.4013
lead_high_strobe_mv_p2_l300 0.8562                     3.1174                     -0.1088                    3.3201
move_mv_p2_l300             0.0434                     0.1256                     0.1323                     0.0886
strobe_move_mv_p2_l300      0.0855                     0.0862                     0.0257                     0.1074
ripple_mv_p2_l300           0.8805                     0.93                       1.1046                     0.8638
offset_mv_p2_l300           0.42173                    -0.065437                  -0.28359                   0.16474
error_mv_p2_l300            0.46513                    0.060163                   -0.15129                   0.25334
delay_ps_p2_l300            3290                       1442                       1450                       1252
vdda_current_ua_l300        66.091                     63.777                     68.087                     70.166
lead_low_strobe_mv_p1_l560  0.8918                     -3.7551                    -0.9563                    -3.3237
lead_high_strobe_mv_p1_l560 5.0408                     -0.0355                    2.3651                     0.396
move_mv_p1_l560             -0.2119                    0.2248                     0.2294                     0.1872
strobe_move_mv_p1_l560      -0.2325                    0.1596                     0.1005                     0.1783
ripple_mv_p1_l560           1.203                      0.9797                     1.1761                     0.9143
offset_mv_p1_l560           0.99976                    -0.065625                  -0.30615                   0.17398
error_mv_p1_l560            0.78786                    0.15918                    -0.076751                  0.36118
delay_ps_p1_l560            1771                       2209                       1088                       1936
lead_low_strobe_mv_p2_l560  -2.6941                    -3.6799                    -0.9089                    -3.2335
lead_high_strobe_mv_p2_l560 1.4594                     0.0395                     2.4126                     0.486
move_mv_p2_l560             -2.2928                    -0.1137                    -0.0163                    -0.1474
strobe_move_mv_p2_l560      -1.9357                    -0.1202                    -0.1045                    -0.0902
ripple_mv_p2_l560           2.8649                     1.2221                     1.3535                     1.0978
offset_mv_p2_l560           0.9794                     -0.065475                  -0.30606                   0.17394
error_mv_p2_l560            -1.3134                    -0.17918                   -0.32236                   0.026536
delay_ps_p2_l560            3232                       2115                       1086                       1868
vdda_current_ua_l560        67.556                     65.342                     69.772                     72.104
error_mv_worst              1.3134                     0.25585                    0.32236                    0.46603
delay_ps_worst              3387.5                     2209                       1476.1                     1936
failures                    0                          0                          0                          0
=========================== ========================== ========================== ========================== ==========================

Later runs
----------

The figures above predate two changes. The gate driver was resized and its testbench now loads it with the
switches as drawn (L = 0.25 um), and stage_ramp and ramp_core now load the core with the parked comparator
instead of one PMOS input device on each node. The rows of those three testbenches were rerun at the four
crossings with

.. code-block:: sh

   signoff sim signoff/crossings.toml gate_driver ramp_core stage_ramp \
       --corner ss_cold_1v7_low_rc,ff_hot_1v7,ff_hot_1v9_high_rc,ss_cold_1v9 -j 2 --out build/sim/h2-x

and gave the figures below (schematic). The design notes give the causes.

======================= ======================== ==================== ===============
row                     range over the crossings status               limit
======================= ======================== ==================== ===============
driver_rise_fall        -5.64 to 6.28 ps         met                  ±15 ps
driver_skew             4.72 to 9.89 ps          met                  at most 15 ps
core_slope_ratio_stage1 37.31 to 38.82           met                  37.04 to 43.48
core_slope_ratio_stage2 35.20 to 37.11           missed at three      37.04 to 43.48
core_held_range         0.415 to 0.540 V         met                  at most 0.56 V
core_droop              10.8 to 26.6 mV          missed at all four   ±0.98 mV
core_reference_reset    -0.83 to -0.28 mV        not judged, negative at most 0.33 mV
======================= ======================== ==================== ===============

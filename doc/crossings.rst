Crossing corners and mismatch
=============================

**Partial run.** Only these runs were made, and every other cell reads "not run": startup at every crossing corner; stability at every crossing corner; comparator at every crossing corner; integrator at every crossing corner; ratio at every crossing corner; wakeup at every crossing corner; conversion under mismatch with 3 samples; comparator under mismatch with 10 samples.

The sign-off corners pair the slow process with the cold end and the low supply, and the fast process with the hot end and the high supply. Two of the crossing corners below keep process and temperature and swap the supply, and two set the resistors and capacitors against the transistors. Each block is simulated with its shortest testbench at these corners, and the whole circuit, the comparator and the integrator are simulated under mismatch at the typical corner.

+------------------+---------+---------+-----------------+-----------+------------+
| Corner           | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |
+==================+=========+=========+=================+===========+============+
| fast_hot_1v7     | ff      | 1.7     | 100             | low       | low        |
+------------------+---------+---------+-----------------+-----------+------------+
| slow_cold_1v9    | ss      | 1.9     | -40             | high      | high       |
+------------------+---------+---------+-----------------+-----------+------------+
| slow_mos_fast_rc | ss      | 1.7     | -40             | low       | low        |
+------------------+---------+---------+-----------------+-----------+------------+
| fast_mos_slow_rc | ff      | 1.9     | 100             | high      | high       |
+------------------+---------+---------+-----------------+-----------+------------+
| fast_cold_1v9    | ff      | 1.9     | -40             | high      | high       |
+------------------+---------+---------+-----------------+-----------+------------+

The figures come from ``signoff sim`` on the configuration ``sweeps/crossings.toml``, which CI does not run, and are made with ``make crossings`` and ``make mismatch``. They come from the schematic for every block except pnp_pair and units, which are simulated as extracted layout (capacitance only).

Runs made at commits ``7516438d8f5e``, ``7516438d8f5e-dirty`` (with uncommitted changes).

A cell that shows MISSED is outside its limit. A testbench that crashed, or printed no value for a figure, shows as such, and so does a run that was not made.

Crossing corners
----------------

Each cell is the nominal value at that corner. The ratio row is drawn under mismatch at every corner it is run at, so its cells give the worst of its samples. The mismatch rows of the integrator and the comparator are left out here with ``--samples 0``.

+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| Bench      | Figure                 | fast_hot_1v7                 | slow_cold_1v9                | slow_mos_fast_rc             | fast_mos_slow_rc             | fast_cold_1v9                | Limit            |
+============+========================+==============================+==============================+==============================+==============================+==============================+==================+
| startup    | err_ramp_pct           | -0.0017063                   | 3.8869e-05                   | -0.00011969                  | -0.0036489                   | -9.945e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | err_enable_pct         | -0.0017063                   | 3.8867e-05                   | -0.00011969                  | -0.0036488                   | -9.9472e-05                  |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | t_settle_us            | 1.0464                       | 2.0932                       | 1.6862                       | 1.9199                       | 2.3359                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | bias_error_pct         | -0.0017063                   | 3.8869e-05                   | -0.00011969                  | -0.0036488                   | -9.9472e-05                  | -2 to 2 %        |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu                     | 2.8451e+06                   | 1.7953e+06                   | 2.8626e+06                   | 1.8078e+06                   | 1.9128e+06                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | phu                    | -85.782                      | -90.338                      | -77.899                      | -91.745                      | -92.861                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_cds_dm_deg          | 88.634                       | 99.776                       | 83.255                       | 96.905                       | 99.748                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_cds_dm_mhz          | 12.755                       | 8.0954                       | 13.129                       | 9.007                        | 7.6695                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_cds_cm_deg          | 98.847                       | 96.526                       | 110.71                       | 94.498                       | 93.611                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_cds_cm_mhz          | 0.97036                      | 0.65299                      | 0.97714                      | 0.66792                      | 0.70087                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_one_dm_deg          | 89.352                       | 97.421                       | 89.353                       | 95.359                       | 96.754                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_one_dm_mhz          | 9.8878                       | 6.4722                       | 10.081                       | 7.0637                       | 6.2138                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_one_cm_deg          | 92.434                       | 88.962                       | 102.44                       | 86.317                       | 84.949                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_one_cm_mhz          | 3.4433                       | 2.1008                       | 3.3392                       | 2.1788                       | 2.2487                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_sixteen_dm_deg      | 88.478                       | 97.148                       | 88.784                       | 94.025                       | 96.549                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_sixteen_dm_mhz      | 10.519                       | 6.9241                       | 10.477                       | 7.6543                       | 6.711                        |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_sixteen_cm_deg      | 94.218                       | 89.662                       | 102.1                        | 88.255                       | 87.139                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_sixteen_cm_mhz      | 2.8451                       | 1.7953                       | 2.8626                       | 1.8078                       | 1.9128                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_deg                 | 88.478                       | 97.148                       | 83.255                       | 94.025                       | 96.549                       | at least 60 deg  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | cmfb_pm_deg            | 92.434                       | 88.962                       | 102.1                        | 86.317                       | 84.949                       | at least 45 deg  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | vdiff                  | -0.001                       | -0.00099999                  | -0.001                       | -0.001                       | -0.00099998                  |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | vc                     | 0.00022938                   | 1.5554e-08                   | 1.1901e-08                   | 0.00030756                   | 1.4796e-07                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | v1                     | 1.7                          | 1.9                          | 1.7                          | 1.9                          | 1.9                          |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | v2                     | 0.00011155                   | 9.6097e-09                   | 5.7914e-09                   | 0.00014821                   | 7.3128e-08                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | ts                     | 2.1007e-05                   | 2.1008e-05                   | 2.1009e-05                   | 2.1006e-05                   | 2.1006e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | tset                   | 2.1007e-05                   | 2.1008e-05                   | 2.101e-05                    | 2.1007e-05                   | 2.1006e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | tc                     | 2.0007e-05                   | 2.0008e-05                   | 2.0011e-05                   | 2.0007e-05                   | 2.0006e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | wrong_decisions        | 0                            | 0                            | 0                            | 0                            | 0                            | at most 0        |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | t_decide_ns            | 0.59                         | 0.65                         | 1.18                         | 0.45                         | 0.44                         | at most 100 ns   |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | t_decide_1mv_ns        | 0.59                         | 0.65                         | 1.18                         | 0.45                         | 0.44                         |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | kick_mv                | 1.6659                       | 1.0298                       | 1.2283                       | 1.4714                       | 1.1788                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | idd_ua                 | 0.27827                      | 0.053637                     | 0.046315                     | 0.38377                      | 0.054436                     |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | cycles_dvbe_after_dvbe | 5                            | 16                           | 16                           | 5                            | 16                           |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | cycles_dvbe_after_vbe  | 20                           | 22                           | 22                           | 20                           | 22                           |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | cycles_vbe_after_dvbe  | 20                           | 22                           | 22                           | 20                           | 22                           |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | cycles_vbe_after_vbe   | 19                           | 4                            | 4                            | 19                           | 4                            |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_dvbe_after_dvbe   | 0.99843                      | 0.99959                      | 0.99931                      | 0.99879                      | 0.9998                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_dvbe_after_vbe    | 0.999                        | 1.0019                       | 1.0002                       | 1.0006                       | 1.002                        |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_vbe_after_dvbe    | 0.99921                      | 1.0002                       | 0.99966                      | 1.001                        | 1.0003                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_vbe_after_vbe     | 0.9986                       | 0.99872                      | 0.99911                      | 0.99814                      | 0.99873                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | eps_per_v              | -0.000968                    | -1.5e-05                     | -0.000334                    | -0.000193                    | 0.000216                     |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | fit_residual_uv        | 55.1                         | 62.56                        | 14.41                        | 98.26                        | 111.84                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | held_min_v             | -0.2563                      | -0.3597                      | -0.3581                      | -0.2694                      | -0.3511                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | held_max_v             | 0.3097                       | 0.2562                       | 0.2565                       | 0.3012                       | 0.2575                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | worst_gain_error_pct   | 0.1572                       | 0.1945                       | 0.0894                       | 0.186                        | 0.1957                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | dem_ratio              | 5 worst of 10                | 5.0002 worst of 10           | 5.0001 worst of 10           | 5.0001 worst of 10           | 5.0002 worst of 10           | 4.9975 to 5.0025 |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | vbe_small              | 0.52132 to 0.52261 over 10   | 0.7902 to 0.7916 over 10     | 0.78965 to 0.79095 over 10   | 0.52264 to 0.52406 over 10   | 0.78844 to 0.78987 over 10   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | dvbe                   | 0.052596 to 0.052606 over 10 | 0.032724 to 0.032729 over 10 | 0.032723 to 0.032728 over 10 | 0.052543 to 0.052551 over 10 | 0.032711 to 0.032716 over 10 |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | vpb_final              | 0.48305                      | 0.57452                      | 0.34154                      | 0.72931                      | 0.60389                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_run                  | 1.2056e-05                   | 1.2061e-05                   | 1.2072e-05                   | 1.2057e-05                   | 1.2047e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_decide               | 1.3003e-05                   | 1.3003e-05                   | 1.3003e-05                   | 1.3003e-05                   | 1.3003e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_bias_us              | 2.1332                       | 2.1582                       | 2.0034                       | 2.3655                       | 2.163                        |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_wake_us              | 12.003                       | 12.003                       | 12.004                       | 12.003                       | 12.003                       | at most 20 us    |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+

Mismatch at the typical corner
------------------------------

Samples use signoff's fixed mismatch seeds. The worst sample is the one nearest to, or furthest outside, its limit. The integrator's gains have no limit, so their range is given.

+------------+-----------------+------------+------------+------------+------------+----------+----------+----------+----------+----------+----------+-----------+------------+---------------+
| Bench      | Figure          | Nominal    | Sample 1   | Sample 2   | Sample 3   | Sample 4 | Sample 5 | Sample 6 | Sample 7 | Sample 8 | Sample 9 | Sample 10 | Worst      | Limit         |
+============+=================+============+============+============+============+==========+==========+==========+==========+==========+==========+===========+============+===============+
| conversion | mu_error        | 4.6905e-05 | 1.1077e-05 | 2.8376e-05 | 2.1491e-05 |          |          |          |          |          |          |           | 2.8376e-05 | at most 0.001 |
+------------+-----------------+------------+------------+------------+------------+----------+----------+----------+----------+----------+----------+-----------+------------+---------------+
| conversion | wrong_decisions | 0          | 0          | 0          | 0          |          |          |          |          |          |          |           | 0          | at most 0     |
+------------+-----------------+------------+------------+------------+------------+----------+----------+----------+----------+----------+----------+-----------+------------+---------------+
| comparator | wrong_decisions | 0          | 6          | 6          | 4          | 6        | 6        | 6        | 6        | 4        | 4        | 6         | 6 MISSED   | at most 0     |
+------------+-----------------+------------+------------+------------+------------+----------+----------+----------+----------+----------+----------+-----------+------------+---------------+
| integrator | (all)           | not run    |            |            |            |          |          |          |          |          |          |           |            |               |
+------------+-----------------+------------+------------+------------+------------+----------+----------+----------+----------+----------+----------+-----------+------------+---------------+

Run times
---------

Wall and CPU time of each ``signoff sim`` call, one core each, two at a time.

+--------------------------------+------+----------+---------+
| Run                            | Exit | Wall (s) | CPU (s) |
+================================+======+==========+=========+
| startup at fast_hot_1v7        | 0    | 13       | 7       |
+--------------------------------+------+----------+---------+
| startup at slow_cold_1v9       | 0    | 20       | 10      |
+--------------------------------+------+----------+---------+
| startup at slow_mos_fast_rc    | 0    | 12       | 9       |
+--------------------------------+------+----------+---------+
| startup at fast_mos_slow_rc    | 0    | 13       | 7       |
+--------------------------------+------+----------+---------+
| startup at fast_cold_1v9       | 0    | 15       | 8       |
+--------------------------------+------+----------+---------+
| stability at fast_hot_1v7      | 0    | 47       | 26      |
+--------------------------------+------+----------+---------+
| stability at slow_cold_1v9     | 0    | 45       | 27      |
+--------------------------------+------+----------+---------+
| stability at slow_mos_fast_rc  | 0    | 38       | 21      |
+--------------------------------+------+----------+---------+
| stability at fast_mos_slow_rc  | 0    | 45       | 25      |
+--------------------------------+------+----------+---------+
| stability at fast_cold_1v9     | 0    | 61       | 32      |
+--------------------------------+------+----------+---------+
| comparator at fast_hot_1v7     | 0    | 198      | 118     |
+--------------------------------+------+----------+---------+
| comparator at slow_cold_1v9    | 0    | 197      | 113     |
+--------------------------------+------+----------+---------+
| comparator at slow_mos_fast_rc | 0    | 191      | 106     |
+--------------------------------+------+----------+---------+
| comparator at fast_mos_slow_rc | 0    | 180      | 104     |
+--------------------------------+------+----------+---------+
| comparator at fast_cold_1v9    | 0    | 222      | 129     |
+--------------------------------+------+----------+---------+
| integrator at fast_hot_1v7     | 0    | 1079     | 700     |
+--------------------------------+------+----------+---------+
| integrator at slow_cold_1v9    | 0    | 1143     | 768     |
+--------------------------------+------+----------+---------+
| integrator at slow_mos_fast_rc | 0    | 1756     | 867     |
+--------------------------------+------+----------+---------+
| integrator at fast_mos_slow_rc | 0    | 1660     | 808     |
+--------------------------------+------+----------+---------+
| integrator at fast_cold_1v9    | 0    | 738      | 687     |
+--------------------------------+------+----------+---------+
| ratio at fast_hot_1v7          | 0    | 31       | 25      |
+--------------------------------+------+----------+---------+
| ratio at slow_cold_1v9         | 0    | 31       | 27      |
+--------------------------------+------+----------+---------+
| ratio at slow_mos_fast_rc      | 0    | 25       | 22      |
+--------------------------------+------+----------+---------+
| ratio at fast_mos_slow_rc      | 0    | 33       | 29      |
+--------------------------------+------+----------+---------+
| ratio at fast_cold_1v9         | 0    | 32       | 28      |
+--------------------------------+------+----------+---------+
| wakeup at fast_hot_1v7         | 0    | 185      | 178     |
+--------------------------------+------+----------+---------+
| wakeup at slow_cold_1v9        | 0    | 198      | 197     |
+--------------------------------+------+----------+---------+
| wakeup at slow_mos_fast_rc     | 0    | 164      | 157     |
+--------------------------------+------+----------+---------+
| wakeup at fast_mos_slow_rc     | 0    | 161      | 156     |
+--------------------------------+------+----------+---------+
| wakeup at fast_cold_1v9        | 0    | 241      | 241     |
+--------------------------------+------+----------+---------+
| conversion mismatch            | 0    | 3559     | 7148    |
+--------------------------------+------+----------+---------+
| comparator mismatch            | 1    | 1115     | 1292    |
+--------------------------------+------+----------+---------+

This file is generated by ``tools/sweep_table.py`` (``make sweep-table``).

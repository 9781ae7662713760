Crossing corners and mismatch
=============================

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

The figures come from ``signoff sim`` on the configuration ``sweeps/crossings.toml``, which CI does not run, and are made with ``make crossings`` and ``make mismatch``. They come from the schematic for every block except pnp_pair and units, which are simulated as extracted layout (capacitance only).

Runs made at commits ``74e6d62cff4e``, ``74e6d62cff4e-dirty``, ``f44224c19c42-dirty`` (with uncommitted changes).

A cell that shows MISSED is outside its limit. A testbench that crashed, or printed no value for a figure, shows as such, and so does a run that was not made.

Crossing corners
----------------

Each cell is the nominal value at that corner. The ratio row is drawn under mismatch at every corner it is run at, so its cells give the worst of its samples. The mismatch rows of the integrator and the comparator are left out here with ``--samples 0``.

+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| Bench      | Figure                 | fast_hot_1v7                 | slow_cold_1v9                | slow_mos_fast_rc             | fast_mos_slow_rc             | Limit            |
+============+========================+==============================+==============================+==============================+==============================+==================+
| startup    | err_ramp_pct           | -0.001172                    | -3.5104e-05                  | 0.00038489                   | -3.9122e-05                  |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | err_enable_pct         | -0.001172                    | -3.5073e-05                  | 0.00038487                   | -3.9154e-05                  |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | t_settle_us            | 1.1905                       | 1.9302                       | 1.0974                       | 1.8317                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | bias_error_pct         | -0.001172                    | -3.5104e-05                  | 0.00038489                   | -3.9154e-05                  | -2 to 2 %        |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu                     | 2.7982e+06                   | 1.7548e+06                   | 2.6382e+06                   | 1.8083e+06                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | phu                    | -86.909                      | -92.213                      | -86.393                      | -92.417                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_cds_dm_deg          | 90.719                       | 102.13                       | 98.53                        | 97.783                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_cds_dm_mhz          | 12.377                       | 7.7706                       | 12.855                       | 8.9012                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_cds_cm_deg          | 96.967                       | 93.413                       | 97.464                       | 93.296                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_cds_cm_mhz          | 0.94896                      | 0.63273                      | 0.8881                       | 0.66327                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_one_dm_deg          | 90.529                       | 98.893                       | 98.848                       | 95.837                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_one_dm_mhz          | 9.6088                       | 6.2105                       | 9.5449                       | 7.0051                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_one_cm_deg          | 91.009                       | 86.473                       | 92.099                       | 85.504                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_one_cm_mhz          | 3.3654                       | 2.0391                       | 2.9855                       | 2.1679                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_sixteen_dm_deg      | 89.944                       | 98.904                       | 98.816                       | 94.714                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_sixteen_dm_mhz      | 10.187                       | 6.6652                       | 10.009                       | 7.5776                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_sixteen_cm_deg      | 93.091                       | 87.787                       | 93.607                       | 87.583                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_sixteen_cm_mhz      | 2.7982                       | 1.7548                       | 2.6382                       | 1.8083                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_deg                 | 89.944                       | 98.893                       | 98.53                        | 94.714                       | at least 60 deg  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | cmfb_pm_deg            | 91.009                       | 86.473                       | 92.099                       | 85.504                       | at least 45 deg  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | vdiff                  | -0.001                       | -0.00099999                  | -0.001                       | -0.001                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | vc                     | 0.00022938                   | 1.5554e-08                   | 1.1901e-08                   | 0.00030756                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | v1                     | 1.7                          | 1.9                          | 1.7                          | 1.9                          |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | v2                     | 0.00011155                   | 9.6097e-09                   | 5.7914e-09                   | 0.00014821                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | ts                     | 2.1007e-05                   | 2.1008e-05                   | 2.1009e-05                   | 2.1006e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | tset                   | 2.1007e-05                   | 2.1008e-05                   | 2.101e-05                    | 2.1007e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | tc                     | 2.0007e-05                   | 2.0008e-05                   | 2.0011e-05                   | 2.0007e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | wrong_decisions        | 0                            | 0                            | 0                            | 0                            | at most 0        |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | t_decide_ns            | 0.59                         | 0.65                         | 1.18                         | 0.45                         | at most 100 ns   |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | t_decide_1mv_ns        | 0.59                         | 0.65                         | 1.18                         | 0.45                         |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | kick_mv                | 1.6659                       | 1.0298                       | 1.2283                       | 1.4714                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | idd_ua                 | 0.27827                      | 0.053637                     | 0.046315                     | 0.38377                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | cycles_dvbe_after_dvbe | 5                            | 16                           | 16                           | 5                            |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | cycles_dvbe_after_vbe  | 20                           | 22                           | 22                           | 20                           |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | cycles_vbe_after_dvbe  | 20                           | 22                           | 22                           | 20                           |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | cycles_vbe_after_vbe   | 19                           | 4                            | 4                            | 19                           |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_dvbe_after_dvbe   | 0.99805                      | 0.99972                      | 0.99934                      | 0.99869                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_dvbe_after_vbe    | 0.99906                      | 1.0023                       | 1.0003                       | 1.0006                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_vbe_after_dvbe    | 0.99919                      | 1.0001                       | 0.99955                      | 1.0007                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_vbe_after_vbe     | 0.99853                      | 0.99863                      | 0.99895                      | 0.99801                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | eps_per_v              | -0.00099                     | -2.2e-05                     | -0.000362                    | -0.000219                    |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | fit_residual_uv        | 105.59                       | 95.7                         | 25.2                         | 123.84                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | held_min_v             | -0.2546                      | -0.3555                      | -0.3511                      | -0.273                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | held_max_v             | 0.3106                       | 0.2568                       | 0.2575                       | 0.2988                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | worst_gain_error_pct   | 0.1947                       | 0.2257                       | 0.1048                       | 0.1987                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | dem_ratio              | 5.0001 worst of 10           | 5.0004 worst of 10           | 5.0003 worst of 10           | 5.0001 worst of 10           | 4.9975 to 5.0025 |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | vbe_small              | 0.5212 to 0.52246 over 10    | 0.78993 to 0.79124 over 10   | 0.78874 to 0.78998 over 10   | 0.52325 to 0.52459 over 10   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | dvbe                   | 0.052594 to 0.052606 over 10 | 0.032722 to 0.032726 over 10 | 0.032717 to 0.032723 over 10 | 0.052545 to 0.052556 over 10 |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | vpb_final              | 0.48412                      | 0.57671                      | 0.3477                       | 0.72687                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_run                  | 1.2053e-05                   | 1.2058e-05                   | 1.2068e-05                   | 1.2054e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_decide               | 1.3001e-05                   | 1.3001e-05                   | 1.3001e-05                   | 1.3001e-05                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_bias_us              | 2.0034                       | 2.031                        | 1.8943                       | 2.1932                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_wake_us              | 12.001                       | 12.001                       | 12.002                       | 12.001                       | at most 20 us    |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+

Mismatch at the typical corner
------------------------------

Samples use signoff's fixed mismatch seeds. The worst sample is the one nearest to, or furthest outside, its limit. The integrator's gains have no limit, so their range is given.

+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+
| Bench      | Figure               | Nominal    | Sample 1   | Sample 2   | Sample 3   | Sample 4  | Sample 5  | Sample 6 | Sample 7  | Sample 8  | Sample 9  | Sample 10 | Worst              | Limit           |
+============+======================+============+============+============+============+===========+===========+==========+===========+===========+===========+===========+====================+=================+
| conversion | mu_error             | 4.5128e-05 | 5.7022e-05 | 0.00010852 | 5.4185e-05 |           |           |          |           |           |           |           | 0.00010852         | at most 0.001   |
+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+
| conversion | wrong_decisions      | 0          | 0          | 3          | 0          |           |           |          |           |           |           |           | 3 MISSED           | at most 0       |
+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+
| comparator | wrong_decisions      | 0          | 6          | 6          | 4          | 6         | 6         | 6        | 6         | 4         | 4         | 6         | 6 MISSED           | at most 0       |
+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+
| integrator | eps_per_v            |            | -0.000536  | -0.000374  | -0.000431  | -0.000228 | -0.000531 | -0.00026 | -0.000406 | -0.000386 | -0.000196 | -0.000396 | -0.000536          | -0.001 to 0.001 |
+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+
| integrator | gain_dvbe_after_dvbe |            | 0.998      | 0.99962    | 0.9993     | 0.99976   | 0.99908   | 0.99801  | 0.99898   | 0.99987   | 1.0001    | 0.99874   | 0.998 to 1.0001    |                 |
+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+
| integrator | gain_dvbe_after_vbe  |            | 0.99909    | 1.0008     | 1.0005     | 1.0012    | 1.0003    | 0.99923  | 1.0002    | 1.0014    | 1.0014    | 0.99982   | 0.99909 to 1.0014  |                 |
+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+
| integrator | gain_vbe_after_dvbe  |            | 1.0003     | 1.0002     | 0.99869    | 0.99992   | 0.9996    | 1.0012   | 1.0002    | 0.99982   | 0.99961   | 0.99937   | 0.99869 to 1.0012  |                 |
+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+
| integrator | gain_vbe_after_vbe   |            | 0.99917    | 0.99901    | 0.99781    | 0.99894   | 0.99825   | 0.99999  | 0.99899   | 0.99853   | 0.99873   | 0.99842   | 0.99781 to 0.99999 |                 |
+------------+----------------------+------------+------------+------------+------------+-----------+-----------+----------+-----------+-----------+-----------+-----------+--------------------+-----------------+

Run times
---------

Wall and CPU time of each ``signoff sim`` call, one core each, two at a time.

+--------------------------------+------+----------+---------+
| Run                            | Exit | Wall (s) | CPU (s) |
+================================+======+==========+=========+
| startup at fast_hot_1v7        | 0    | 6        | 6       |
+--------------------------------+------+----------+---------+
| startup at slow_cold_1v9       | 0    | 6        | 6       |
+--------------------------------+------+----------+---------+
| startup at slow_mos_fast_rc    | 0    | 7        | 7       |
+--------------------------------+------+----------+---------+
| startup at fast_mos_slow_rc    | 0    | 7        | 7       |
+--------------------------------+------+----------+---------+
| stability at fast_hot_1v7      | 0    | 22       | 22      |
+--------------------------------+------+----------+---------+
| stability at slow_cold_1v9     | 0    | 21       | 21      |
+--------------------------------+------+----------+---------+
| stability at slow_mos_fast_rc  | 0    | 22       | 22      |
+--------------------------------+------+----------+---------+
| stability at fast_mos_slow_rc  | 0    | 17       | 17      |
+--------------------------------+------+----------+---------+
| comparator at fast_hot_1v7     | 0    | 113      | 113     |
+--------------------------------+------+----------+---------+
| comparator at slow_cold_1v9    | 0    | 124      | 124     |
+--------------------------------+------+----------+---------+
| comparator at slow_mos_fast_rc | 0    | 113      | 113     |
+--------------------------------+------+----------+---------+
| comparator at fast_mos_slow_rc | 0    | 107      | 107     |
+--------------------------------+------+----------+---------+
| integrator at fast_hot_1v7     | 0    | 597      | 529     |
+--------------------------------+------+----------+---------+
| integrator at slow_cold_1v9    | 0    | 609      | 556     |
+--------------------------------+------+----------+---------+
| integrator at slow_mos_fast_rc | 0    | 914      | 609     |
+--------------------------------+------+----------+---------+
| integrator at fast_mos_slow_rc | 0    | 930      | 594     |
+--------------------------------+------+----------+---------+
| ratio at fast_hot_1v7          | 0    | 35       | 21      |
+--------------------------------+------+----------+---------+
| ratio at slow_cold_1v9         | 0    | 35       | 23      |
+--------------------------------+------+----------+---------+
| ratio at slow_mos_fast_rc      | 0    | 31       | 21      |
+--------------------------------+------+----------+---------+
| ratio at fast_mos_slow_rc      | 0    | 32       | 22      |
+--------------------------------+------+----------+---------+
| wakeup at fast_hot_1v7         | 0    | 1058     | 739     |
+--------------------------------+------+----------+---------+
| wakeup at slow_cold_1v9        | 0    | 1133     | 778     |
+--------------------------------+------+----------+---------+
| wakeup at slow_mos_fast_rc     | 0    | 1196     | 771     |
+--------------------------------+------+----------+---------+
| wakeup at fast_mos_slow_rc     | 0    | 1152     | 776     |
+--------------------------------+------+----------+---------+
| conversion mismatch            | 1    | 5375     | 4992    |
+--------------------------------+------+----------+---------+
| comparator mismatch            | 1    | 1382     | 1155    |
+--------------------------------+------+----------+---------+
| integrator mismatch            | 0    | 6261     | 5130    |
+--------------------------------+------+----------+---------+

This file is generated by ``tools/sweep_table.py`` (``make sweep-table``).

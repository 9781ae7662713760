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

Runs made at commit ``d2fa0a228689``.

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
| stability  | fu                     | 2.7742e+06                   | 1.7309e+06                   | 2.8097e+06                   | 1.7381e+06                   |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | phu                    | -83.993                      | -88.809                      | -81.057                      | -89.608                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_cds_dm_deg          | 90.226                       | 101.56                       | 98.231                       | 97.298                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_cds_dm_mhz          | 12.362                       | 7.7213                       | 12.669                       | 8.8905                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_cds_cm_deg          | 98.595                       | 94.9                         | 100.52                       | 94.562                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_cds_cm_mhz          | 0.91784                      | 0.61758                      | 0.90115                      | 0.62762                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_one_dm_deg          | 90.222                       | 98.546                       | 98.525                       | 95.512                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_one_dm_mhz          | 9.638                        | 6.2081                       | 9.4937                       | 7.0368                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_one_cm_deg          | 94.477                       | 90.666                       | 97.326                       | 89.389                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_one_cm_mhz          | 3.3588                       | 2.0215                       | 3.2433                       | 2.0917                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_sixteen_dm_deg      | 89.886                       | 98.984                       | 98.776                       | 94.795                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_sixteen_dm_mhz      | 10.196                       | 6.6479                       | 9.9924                       | 7.598                        |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_sixteen_cm_deg      | 96.007                       | 91.191                       | 98.943                       | 90.392                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | fu_sixteen_cm_mhz      | 2.7742                       | 1.7309                       | 2.8097                       | 1.7381                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_deg                 | 89.886                       | 98.546                       | 98.231                       | 94.795                       | at least 60 deg  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | cmfb_pm_deg            | 94.477                       | 90.666                       | 97.326                       | 89.389                       | at least 45 deg  |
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
| integrator | gain_dvbe_after_dvbe   | 0.9976                       | 0.99952                      | 0.99927                      | 0.99841                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_dvbe_after_vbe    | 0.99845                      | 1.002                        | 1.0002                       | 1.0004                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_vbe_after_dvbe    | 0.99835                      | 1                            | 0.99958                      | 1.0003                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | gain_vbe_after_vbe     | 0.99808                      | 0.99864                      | 0.99904                      | 0.9982                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | eps_per_v              | -0.001503                    | -0.000153                    | -0.000345                    | -0.000405                    |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | fit_residual_uv        | 112.5                        | 87.82                        | 30                           | 116.67                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | held_min_v             | -0.2557                      | -0.3559                      | -0.3519                      | -0.2739                      |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | held_max_v             | 0.3096                       | 0.2566                       | 0.2574                       | 0.2981                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | worst_gain_error_pct   | 0.2397                       | 0.2049                       | 0.0957                       | 0.1798                       |                  |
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
| wakeup     | t_bias_us              | 2.0034                       | 2.0308                       | 1.8978                       | 2.1951                       |                  |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_wake_us              | 12.001                       | 12.001                       | 12.002                       | 12.001                       | at most 20 us    |
+------------+------------------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+

Mismatch at the typical corner
------------------------------

Samples use signoff's fixed mismatch seeds. The worst sample is the one nearest to, or furthest outside, its limit. The integrator's gains have no limit, so their range is given.

+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+
| Bench      | Figure               | Nominal    | Sample 1   | Sample 2   | Sample 3   | Sample 4 | Sample 5  | Sample 6 | Sample 7 | Sample 8  | Sample 9 | Sample 10 | Worst             | Limit           |
+============+======================+============+============+============+============+==========+===========+==========+==========+===========+==========+===========+===================+=================+
| conversion | mu_error             | 4.4909e-05 | 2.3585e-05 | 0.00011192 | 6.5702e-05 |          |           |          |          |           |          |           | 0.00011192        | at most 0.001   |
+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+
| conversion | wrong_decisions      | 0          | 0          | 6          | 0          |          |           |          |          |           |          |           | 6 MISSED          | at most 0       |
+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+
| comparator | wrong_decisions      | 0          | 6          | 6          | 4          | 6        | 6         | 6        | 6        | 4         | 4        | 6         | 6 MISSED          | at most 0       |
+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+
| integrator | eps_per_v            |            | 0.003909   | -0.003565  | -0.00055   | -0.00104 | -0.002863 | 0.001894 | 0.001018 | -0.004057 | 0.0016   | 0.001376  | -0.004057 MISSED  | -0.001 to 0.001 |
+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+
| integrator | gain_dvbe_after_dvbe |            | 1.0045     | 0.99505    | 0.9996     | 0.99878  | 0.99606   | 1.0008   | 1.001    | 0.9949    | 1.0022   | 1.0005    | 0.9949 to 1.0045  |                 |
+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+
| integrator | gain_dvbe_after_vbe  |            | 1.0055     | 0.9962     | 1.0004     | 0.99996  | 0.99709   | 1.0021   | 1.0023   | 0.9961    | 1.0038   | 1.0022    | 0.9961 to 1.0055  |                 |
+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+
| integrator | gain_vbe_after_dvbe  |            | 1.0065     | 0.99567    | 0.9985     | 0.9987   | 0.99626   | 1.0042   | 1.0022   | 0.99475   | 1.0022   | 1.0019    | 0.99475 to 1.0065 |                 |
+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+
| integrator | gain_vbe_after_vbe   |            | 1.0053     | 0.9947     | 0.99696    | 0.99767  | 0.99511   | 1.0033   | 1.0011   | 0.9931    | 1.0019   | 1.0019    | 0.9931 to 1.0053  |                 |
+------------+----------------------+------------+------------+------------+------------+----------+-----------+----------+----------+-----------+----------+-----------+-------------------+-----------------+

Run times
---------

Wall and CPU time of each ``signoff sim`` call, one core each, two at a time.

+--------------------------------+------+----------+---------+
| Run                            | Exit | Wall (s) | CPU (s) |
+================================+======+==========+=========+
| startup at fast_hot_1v7        | 0    | 7        | 7       |
+--------------------------------+------+----------+---------+
| startup at slow_cold_1v9       | 0    | 9        | 7       |
+--------------------------------+------+----------+---------+
| startup at slow_mos_fast_rc    | 0    | 9        | 8       |
+--------------------------------+------+----------+---------+
| startup at fast_mos_slow_rc    | 0    | 8        | 8       |
+--------------------------------+------+----------+---------+
| stability at fast_hot_1v7      | 0    | 28       | 22      |
+--------------------------------+------+----------+---------+
| stability at slow_cold_1v9     | 0    | 35       | 28      |
+--------------------------------+------+----------+---------+
| stability at slow_mos_fast_rc  | 0    | 31       | 23      |
+--------------------------------+------+----------+---------+
| stability at fast_mos_slow_rc  | 0    | 32       | 25      |
+--------------------------------+------+----------+---------+
| comparator at fast_hot_1v7     | 0    | 156      | 126     |
+--------------------------------+------+----------+---------+
| comparator at slow_cold_1v9    | 0    | 165      | 128     |
+--------------------------------+------+----------+---------+
| comparator at slow_mos_fast_rc | 0    | 171      | 130     |
+--------------------------------+------+----------+---------+
| comparator at fast_mos_slow_rc | 0    | 162      | 129     |
+--------------------------------+------+----------+---------+
| integrator at fast_hot_1v7     | 0    | 727      | 621     |
+--------------------------------+------+----------+---------+
| integrator at slow_cold_1v9    | 0    | 754      | 642     |
+--------------------------------+------+----------+---------+
| integrator at slow_mos_fast_rc | 0    | 727      | 620     |
+--------------------------------+------+----------+---------+
| integrator at fast_mos_slow_rc | 0    | 717      | 620     |
+--------------------------------+------+----------+---------+
| ratio at fast_hot_1v7          | 0    | 34       | 33      |
+--------------------------------+------+----------+---------+
| ratio at slow_cold_1v9         | 0    | 32       | 31      |
+--------------------------------+------+----------+---------+
| ratio at slow_mos_fast_rc      | 0    | 32       | 31      |
+--------------------------------+------+----------+---------+
| ratio at fast_mos_slow_rc      | 0    | 32       | 31      |
+--------------------------------+------+----------+---------+
| wakeup at fast_hot_1v7         | 0    | 879      | 875     |
+--------------------------------+------+----------+---------+
| wakeup at slow_cold_1v9        | 0    | 937      | 936     |
+--------------------------------+------+----------+---------+
| wakeup at slow_mos_fast_rc     | 0    | 894      | 890     |
+--------------------------------+------+----------+---------+
| wakeup at fast_mos_slow_rc     | 0    | 888      | 885     |
+--------------------------------+------+----------+---------+
| conversion mismatch            | 1    | 2942     | 5436    |
+--------------------------------+------+----------+---------+
| comparator mismatch            | 1    | 837      | 1234    |
+--------------------------------+------+----------+---------+
| integrator mismatch            | 1    | 3078     | 5852    |
+--------------------------------+------+----------+---------+

This file is generated by ``tools/sweep_table.py`` (``make sweep-table``).

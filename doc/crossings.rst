Crossing corners and mismatch
=============================

**Partial run.** Only these runs were made, and every other cell reads "not run": startup at every crossing corner; ratio at every crossing corner; integrator under mismatch with 2 samples of the 10 that its rows ask for.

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

Runs made at commit ``3af08608bd6f``.

A cell that shows MISSED is outside its limit. A testbench that crashed, or printed no value for a figure, shows as such, and so does a run that was not made.

Crossing corners
----------------

Each cell is the nominal value at that corner. The ratio row is drawn under mismatch at every corner it is run at, so its cells give the worst of its samples. The mismatch rows of the integrator and the comparator are left out here with ``--samples 0``.

+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| Bench      | Figure          | fast_hot_1v7                 | slow_cold_1v9                | slow_mos_fast_rc             | fast_mos_slow_rc             | Limit            |
+============+=================+==============================+==============================+==============================+==============================+==================+
| startup    | err_ramp_pct    | -0.001172                    | -3.5104e-05                  | 0.00038489                   | -3.9122e-05                  |                  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | err_enable_pct  | -0.001172                    | -3.5073e-05                  | 0.00038487                   | -3.9154e-05                  |                  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | t_settle_us     | 1.1905                       | 1.9302                       | 1.0974                       | 1.8317                       |                  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| startup    | bias_error_pct  | -0.001172                    | -3.5104e-05                  | 0.00038489                   | -3.9154e-05                  | -2 to 2 %        |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | pm_deg          | not run                      | not run                      | not run                      | not run                      | at least 60 deg  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| stability  | cmfb_pm_deg     | not run                      | not run                      | not run                      | not run                      | at least 45 deg  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| comparator | wrong_decisions | not run                      | not run                      | not run                      | not run                      |                  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| integrator | eps_per_v       | not run                      | not run                      | not run                      | not run                      |                  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | dem_ratio       | 5.0001 worst of 10           | 5.0004 worst of 10           | 5.0003 worst of 10           | 5.0001 worst of 10           | 4.9975 to 5.0025 |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | vbe_small       | 0.5212 to 0.52246 over 10    | 0.78993 to 0.79124 over 10   | 0.78874 to 0.78998 over 10   | 0.52325 to 0.52459 over 10   |                  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| ratio      | dvbe            | 0.052594 to 0.052606 over 10 | 0.032722 to 0.032726 over 10 | 0.032717 to 0.032723 over 10 | 0.052545 to 0.052556 over 10 |                  |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+
| wakeup     | t_wake_us       | not run                      | not run                      | not run                      | not run                      | at most 20 us    |
+------------+-----------------+------------------------------+------------------------------+------------------------------+------------------------------+------------------+

Mismatch at the typical corner
------------------------------

Samples use signoff's fixed mismatch seeds. The worst sample is the one nearest to, or furthest outside, its limit. The integrator's gains have no limit, so their range is given.

+------------+----------------------+---------+----------+----------+------------------+-----------------+
| Bench      | Figure               | Nominal | Sample 1 | Sample 2 | Worst            | Limit           |
+============+======================+=========+==========+==========+==================+=================+
| conversion | (all)                | not run |          |          |                  |                 |
+------------+----------------------+---------+----------+----------+------------------+-----------------+
| comparator | (all)                | not run |          |          |                  |                 |
+------------+----------------------+---------+----------+----------+------------------+-----------------+
| integrator | eps_per_v            |         | 0.001548 | 0.000177 | 0.001548 MISSED  | -0.001 to 0.001 |
+------------+----------------------+---------+----------+----------+------------------+-----------------+
| integrator | gain_dvbe_after_dvbe |         | 1.0033   | 1.0018   | 1.0018 to 1.0033 |                 |
+------------+----------------------+---------+----------+----------+------------------+-----------------+
| integrator | gain_dvbe_after_vbe  |         | 1.0041   | 1.0026   | 1.0026 to 1.0041 |                 |
+------------+----------------------+---------+----------+----------+------------------+-----------------+
| integrator | gain_vbe_after_dvbe  |         | 1.0076   | 1.0047   | 1.0047 to 1.0076 |                 |
+------------+----------------------+---------+----------+----------+------------------+-----------------+
| integrator | gain_vbe_after_vbe   |         | 1.0063   | 1.0041   | 1.0041 to 1.0063 |                 |
+------------+----------------------+---------+----------+----------+------------------+-----------------+

Run times
---------

Wall and CPU time of each ``signoff sim`` call, one core each, two at a time.

+-----------------------------+------+----------+---------+
| Run                         | Exit | Wall (s) | CPU (s) |
+=============================+======+==========+=========+
| startup at fast_hot_1v7     | 0    | 3        | 3       |
+-----------------------------+------+----------+---------+
| startup at slow_cold_1v9    | 0    | 3        | 3       |
+-----------------------------+------+----------+---------+
| startup at slow_mos_fast_rc | 0    | 3        | 3       |
+-----------------------------+------+----------+---------+
| startup at fast_mos_slow_rc | 0    | 3        | 3       |
+-----------------------------+------+----------+---------+
| ratio at fast_hot_1v7       | 0    | 11       | 11      |
+-----------------------------+------+----------+---------+
| ratio at slow_cold_1v9      | 0    | 12       | 11      |
+-----------------------------+------+----------+---------+
| ratio at slow_mos_fast_rc   | 0    | 11       | 11      |
+-----------------------------+------+----------+---------+
| ratio at fast_mos_slow_rc   | 0    | 11       | 11      |
+-----------------------------+------+----------+---------+
| integrator mismatch         | 1    | 493      | 494     |
+-----------------------------+------+----------+---------+

This file is generated by ``tools/sweep_table.py`` (``make sweep-table``).

# Sensor

Some text above the table, with a | bar and trailing spaces   
and a figure that stays: 4.99996 to 5.00019.

<!-- results: written by tools/datasheet_table.py from the runs named in its last column -->
| Row | stale | table |
|---|---|---|
| wakeup | 99 | 99 |
<!-- end of results -->

Text below the table, kept by hand.

| Figure | Value |
|---|---|
| Area | 4136.5 um2 |

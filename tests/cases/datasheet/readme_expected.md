# Sensor

Some text above the table, with a | bar and trailing spaces   
and a figure that stays: 4.99996 to 5.00019.

<!-- results: written by tools/datasheet_table.py from the runs named in its last column -->

| Row | Limit | typical | slow_cold | fast_hot | Margin | Source | Run |
|---|---|---|---|---|---|---|---|
| power | at most 70 uA | 36.9 |  |  | 33.1 | schematic with the extracted core | CI run |
| wakeup | at most 20 us | 12.0 | 14.5 | 11.0 | 5.50 | schematic with the extracted core | CI run |
| ratio | 4.9975 to 5.0025 | 4.9980 | 5.0020 |  | 0.000500 | schematic with the extracted core | CI run |
| inaccuracy | at most 1.5 C | 1.26 |  |  | 0.243 | model fed by the blocks' schematics and the extracted core | make accuracy |
| supply_sensitivity (stretch) | at most 0.2 |  |  |  |  | not measured |  |

<!-- end of results -->

Text below the table, kept by hand.

| Figure | Value |
|---|---|
| Area | 4136.5 um2 |

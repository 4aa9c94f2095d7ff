# Results table test

Text above the table.

<!-- begin results table -->
| Row | Figure |
|---|---|
<!-- end results table -->

Text below the table.

# wesplit case

Hand-written text that the generator must leave as it is.

<!-- table: characteristics -->
<!-- end table -->

<!-- table: low_gain -->
<!-- end table -->

Between the tables.

<!-- table: core -->
<!-- end table -->

<!-- table: mismatch -->
stale text that the generator replaces
<!-- end table -->

<!-- table: model -->
<!-- end table -->

<!-- table: iip3 -->
<!-- end table -->

<!-- table: core_area -->
<!-- end table -->

<!-- table: outside_area -->
<!-- end table -->

The last line.

before
<!-- corner_table: offsets -->
old line
<!-- end -->
after

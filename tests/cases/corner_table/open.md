x
<!-- corner_table: offsets -->
old

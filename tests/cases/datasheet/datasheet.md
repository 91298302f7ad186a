# A datasheet

<!-- rows table: written by doc/datasheet_table.py -->
<!-- end of rows table -->

Text after the table.

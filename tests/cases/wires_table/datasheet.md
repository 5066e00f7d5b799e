# Datasheet

Text before.

<!-- wire-load table: written by tools/wires_table.py from two sign-off runs; do not edit by hand -->
old table
<!-- end of wire-load table -->

Text after.

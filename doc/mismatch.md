# Mismatch

<!-- BEGIN table: written by `make mismatch` (python3 -m caurb.mismatch table) -->
<!-- END table -->

## Sources of the low-range sigma at slow

<!-- BEGIN sensitivity: written by `make breakdown` (python3 -m caurb.mismatch sensitivity) -->
<!-- END sensitivity -->

<!-- BEGIN breakdown: written by `make breakdown` (python3 -m caurb.mismatch breakdown) -->
<!-- END breakdown -->

# Mismatch

<!-- BEGIN table: written by `make mismatch` (python3 -m caurb.mismatch table) -->
Run: `signoff sim signoff/caurb.toml dc --corner CORNER --samples 500` for each corner, fixed seeds.

| Corner | Figure | Netlist | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|
| tt | track_hi_pct (%) | schematic | 0.86 | 1.27 | -2.94 | 4.67 |
| tt | track_lo_pct (%) | schematic | 1.05 | 2.02 | -5.01 | 7.10 |
| tt | ratio | schematic | 0.2504 | 0.0019 | 0.2446 | 0.2562 |
| slow | track_hi_pct (%) | schematic | -0.11 | 1.80 | -5.52 | 5.30 |
| slow | track_lo_pct (%) | schematic | -1.21 | 2.75 | -9.47 | 7.04 |
| slow | ratio | schematic | 0.2472 | 0.0025 | 0.2397 | 0.2547 |
| fast | track_hi_pct (%) | schematic | 0.97 | 0.96 | -1.90 | 3.84 |
| fast | track_lo_pct (%) | schematic | 2.34 | 1.57 | -2.35 | 7.04 |
| fast | ratio | schematic | 0.2534 | 0.0016 | 0.2487 | 0.2581 |
<!-- END table -->

## Sources of the low-range sigma at slow

<!-- BEGIN sensitivity: written by `make breakdown` (python3 -m caurb.mismatch sensitivity) -->
<!-- END sensitivity -->

<!-- BEGIN breakdown: written by `make breakdown` (python3 -m caurb.mismatch breakdown) -->
<!-- END breakdown -->

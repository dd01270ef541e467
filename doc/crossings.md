# Crossed corners

This file is written by `bench/crossings.py`, and was made by `build/venv/bin/python3 bench/crossings.py` (`make crossings`).

The sign-off corners put the slow MOS corner with low supply and cold, and the fast one with high
supply and hot. The block benches below are also run at crossings of the specification's ranges
(supply 1.08 to 1.32 V, -40 to 85 °C). A column gives the MOS corner, the corner of the passives
(RES, CAP and HBT), the supply and the temperature. The first three columns are run by `signoff sim`
at its slow or fast corner with `--at temp=... --at vdd=...`, and the model sections in each run's
`run.sp` are checked against the column. The last two columns are run in ngspice from a deck that
the script writes in the same form, with the passives' corner crossed against the MOS corner and the
cells that `signoff sim` wrote for that bench. In every run slice_array is the netlist that signoff sim extracts from its layout, as in sign-off.
Each run is one nominal run without mismatch.

The 30 runs, at most 2 at a time, took 24.2 minutes, and started from commit 949f9e7 with uncommitted changes to spice/clkgen.sp.
Each figure is judged against every row of `signoff/livarix.toml` and its included limits that
names it, and a missed row is marked in its cell. The comparator's offset row is a sigma over
mismatch samples, so it is not judged here, and `offset_mv` is the offset without mismatch. The runs
are kept in `build/crossings/`.

## trim

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| step_pct | 0.15 to 0.25 % | 0.1704 | 0.2091 | 0.2484 | 0.1918 | 0.2125 |
| weight_err_lsb | none | 0.8141 | 0.3902 | 1.0641 | 1.3357 | 1.168 |
| vsb_zero | none | -0.0025014 | 0.0010312 | 0.0026268 | -0.002974 | 0.0032068 |
| vsb_pos31 | none | 0.094334 | 0.081337 | 0.075041 | 0.089976 | 0.083546 |

## sampler_timing

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| window_min_ps | ≥ 180 ps, every sample ≥ 180 ps over 8 samples | 185.05 | 205.48 | 222.94 | 183.81 | 219.08 |
| share_join_ps | ≥ 150 ps | 183.38 | 206.85 | 220.35 | 185.21 | 218.02 |
| sample_lead_ps | ≥ 15 ps | 39.169 | 25.256 | 15.93 | 40.973 | 16.765 |
| transfer_reset_gap_ps | ≥ 0 ps | 40.854 | 22.467 | 13.461 | 44.269 | 12.768 |
| edge_spacing_err_ps | ≤ 3 ps, every sample ≤ 3 ps over 8 samples | 0.596 | 0.065 | 0.034 | 1.179 | 0.025 |
| track_join_gap_ps | none | 27.553 | 14.282 | 10.113 | 26.299 | 10.362 |
| reset_track_gap_ps | none | 46.273 | 15.91 | 9.248 | 46.319 | 9.042 |
| share_transfer_gap_ps | none | 3.337 | 4.48 | 2.779 | 3.359 | 3.741 |

## clkgen

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| track_ps | 150 to 240 ps | 193.57 | 218.6 | 230.87 | 193.66 | 231.72 |
| nonoverlap_ps | ≥ 10 ps | 42.396 | 24.323 | 14.485 | 40.238 | 14.204 |
| f_max_ghz | ≥ 5 GHz | 4 missed | 6 | 7 | 4 missed | 7 |
| lclk_skew_ps | ≤ 40 ps | 23.386 | 8.221 | 4.761 | 29.101 | 4.348 |
| phase_after_clks_min_ps | ≥ 70 ps | 99.599 | 113.11 | 118.53 | 88.54 | 118.59 |
| phase_after_clks_max_ps | ≤ 180 ps | 156.71 | 144.76 | 137.63 | 147.87 | 137.04 |
| clks_duty_pct | 45 to 55 % | 50.785 | 52.632 | 51.732 | 52.526 | 51.983 |
| clks_swing_pct | ≥ 90 % | 92.286 | 101.91 | 105.96 | 95.901 | 104.11 |
| ph0_rise_after_clk_ps | none | 202.19 | 205.45 | 55.241 | 200.4 | 80.728 |
| ph0_fall_after_clk_ps | none | 166.89 | 185.15 | 42.95 | 167.81 | 68.688 |
| idd_ma | none | 4.8811 | 5.7643 | 7.3213 | 4.8837 | 7.3322 |

## clkgen_start

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| start_cycles_max | ≤ 12 cycles | 8 | 5 | 3 | 9 | 4 |

## clkgen_duty

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| duty_low_pct | ≤ 45 % | 40 | 40 | 40 | 40 | 40 |
| duty_high_pct | ≥ 55 % | 60 | 60 | 60 | 60 | 60 |
| divides | none | 1 | 1 | 1 | 1 | 1 |
| divides_off_duty | none | 1 | 1 | 1 | 1 | 1 |
| phase_peak_min_pct | none | 93.6 | 102.2 | 102.4 | 95.5 | 102 |

## comparator

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| offset_mv | sigma ≤ 1.3 mV over 40 samples | 0.055921 | -0.021151 | -0.0057669 | 0.0057669 | -0.013498 |
| offset_swap_mv | none | -0.055921 | 0.021151 | 0.0057669 | -0.0057669 | 0.013498 |
| decide_ok | ≥ 1 | 1 | 1 | 1 | 1 | 1 |
| decide_ps | none | 549.56 | 377.08 | 223.1 | 505.02 | 265.49 |

## Misses

- clk_fmax (clkgen.f_max_ghz, ≥ 5 GHz): 4 at ss, wcs, 1.08 V, 85 °C
- clk_fmax (clkgen.f_max_ghz, ≥ 5 GHz): 4 at ss, bcs, 1.08 V, -40 °C

## Failed runs

Every run ended with its figures.

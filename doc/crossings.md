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

The 25 runs, at most 2 at a time, took 36.5 minutes on commit 16285b8 with uncommitted changes in spice/, bench/ or signoff/.
Each figure is judged against every row of `signoff/livarix.toml` and its included limits that
names it, and a missed row is marked in its cell. The comparator's offset row is a sigma over
mismatch samples, so it is not judged here, and `offset_mv` is the offset without mismatch. The runs
are kept in `build/crossings/`.

## trim

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| step_pct | 0.15 to 0.25 % | 0.2035 | 0.2502 missed | 0.29 missed | 0.2311 | 0.2582 missed |
| weight_err_lsb | none | 0.8228 | 0.4969 | 1.087 | 1.378 | 1.184 |
| vsb_zero | none | -0.002351 | 0.001298 | 0.00264 | -0.002744 | 0.003203 |
| vsb_pos31 | none | 0.093 | 0.08032 | 0.07405 | 0.08861 | 0.0823 |

## sampler_timing

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| window_min_ps | ≥ 180 ps | 178.6 missed | 205.5 | 222.7 | 183 | 219.2 |
| share_join_ps | ≥ 150 ps | 177.4 | 207 | 220.4 | 184.4 | 218.2 |
| sample_lead_ps | ≥ 15 ps | 38.43 | 25.2 | 15.77 | 40.44 | 16.66 |
| transfer_reset_gap_ps | ≥ 0 ps | 40.23 | 22.3 | 13.28 | 44.21 | 13.03 |
| edge_spacing_err_ps | ≤ 3 ps | 9.44 missed | 0.025 | 0.055 | 1.441 | 0.036 |
| track_join_gap_ps | none | 26.05 | 14.15 | 10.23 | 26.38 | 10.4 |
| reset_track_gap_ps | none | 41.53 | 15.86 | 9.269 | 46.24 | 8.955 |
| share_transfer_gap_ps | none | 2.418 | 4.643 | 2.78 | 2.998 | 3.776 |

## clkgen

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| track_ps | 150 to 240 ps | 199.6 | 223.5 | 233.4 | 191.3 | 234.8 |
| nonoverlap_ps | ≥ 10 ps | 20.5 | 21.9 | 13.75 | 31.27 | 12.85 |
| f_max_ghz | ≥ 5 GHz | 4 missed | 6 | 7 | 4 missed | 7 |
| lclk_skew_ps | ≤ 40 ps | 23.75 | 7.649 | 4.799 | 30.05 | 4.378 |
| phase_after_clks_min_ps | ≥ 70 ps | 119.8 | 115.5 | 116 | 104.4 | 118 |
| phase_after_clks_max_ps | ≤ 180 ps | 168.2 | 142 | 132.6 | 162.7 | 133.3 |
| clks_duty_pct | 45 to 55 % | 51.24 | 54.11 | 51.71 | 51.28 | 52.34 |
| clks_swing_pct | ≥ 90 % | 102.6 | 105.7 | 107 | 105.5 | 105.6 |
| ph0_rise_after_clk_ps | none | 107.4 | 156.5 | 22.78 | 97.19 | 44.57 |
| ph0_fall_after_clk_ps | none | 80.15 | 134.4 | 9.171 | 65.57 | 31.57 |
| idd_ma | none | 4.692 | 5.306 | 6.62 | 4.74 | 6.691 |

## clkgen_start

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| start_cycles_max | ≤ 12 cycles | 9 | 3 | 3 | 8 | 3 |

## comparator

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| offset_mv | sigma ≤ 1.3 mV over 40 samples | 0.05592 | -0.02115 | -0.005767 | 0.005767 | -0.0135 |
| offset_swap_mv | none | -0.05592 | 0.02115 | 0.005767 | -0.005767 | 0.0135 |
| decide_ok | ≥ 1 | 1 | 1 | 1 | 1 | 1 |
| decide_ps | none | 549.6 | 377.1 | 223.1 | 505 | 265.5 |

## Misses

- trim_step (trim.step_pct, 0.15 to 0.25 %): 0.2502 at ff, bcs, 1.08 V, 85 °C
- trim_step (trim.step_pct, 0.15 to 0.25 %): 0.29 at ff, bcs, 1.32 V, -40 °C
- trim_step (trim.step_pct, 0.15 to 0.25 %): 0.2582 at ff, wcs, 1.32 V, 85 °C
- smp_window (sampler_timing.window_min_ps, ≥ 180 ps): 178.6 at ss, wcs, 1.08 V, 85 °C
- smp_edges (sampler_timing.edge_spacing_err_ps, ≤ 3 ps): 9.44 at ss, wcs, 1.08 V, 85 °C
- clk_fmax (clkgen.f_max_ghz, ≥ 5 GHz): 4 at ss, wcs, 1.08 V, 85 °C
- clk_fmax (clkgen.f_max_ghz, ≥ 5 GHz): 4 at ss, bcs, 1.08 V, -40 °C

## Failed runs

Every run ended with its figures.

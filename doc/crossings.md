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

The 25 runs, at most 2 at a time, took 43.5 minutes, and started from commit 76b83e5.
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
| window_min_ps | ≥ 180 ps, every sample ≥ 180 ps over 8 samples | 183.5 | 205.49 | 222.89 | 182.69 | 219.21 |
| share_join_ps | ≥ 150 ps | 182.61 | 206.87 | 220.47 | 184.74 | 218.24 |
| sample_lead_ps | ≥ 15 ps | 38.855 | 25.125 | 15.848 | 40.479 | 16.722 |
| transfer_reset_gap_ps | ≥ 0 ps | 40.944 | 22.195 | 13.529 | 44.144 | 12.947 |
| edge_spacing_err_ps | ≤ 3 ps, every sample ≤ 3 ps over 8 samples | 1.59 | 0.03 | 0.018 | 1.672 | 0.034 |
| track_join_gap_ps | none | 27.487 | 14.319 | 10.112 | 26.25 | 10.343 |
| reset_track_gap_ps | none | 46.022 | 15.835 | 9.192 | 46.163 | 8.941 |
| share_transfer_gap_ps | none | 3.268 | 4.639 | 2.728 | 2.896 | 3.679 |

## clkgen

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| track_ps | 150 to 240 ps | 198.39 | 223.76 | 233.12 | 187.46 | 234.92 |
| nonoverlap_ps | ≥ 10 ps | 20.788 | 21.765 | 14.169 | 35.656 | 12.637 |
| f_max_ghz | ≥ 5 GHz | 4 missed | 6 | 7 | 4 missed | 7 |
| lclk_skew_ps | ≤ 40 ps | 23.859 | 7.598 | 4.874 | 30.249 | 4.424 |
| phase_after_clks_min_ps | ≥ 70 ps | 105.92 | 114.69 | 119.2 | 87.107 | 119.99 |
| phase_after_clks_max_ps | ≤ 180 ps | 157.67 | 141.18 | 136.25 | 146.26 | 135.12 |
| clks_duty_pct | 45 to 55 % | 50.564 | 52.177 | 51.737 | 50.955 | 52.116 |
| clks_swing_pct | ≥ 90 % | 92.143 | 102.79 | 106 | 93.402 | 104.47 |
| ph0_rise_after_clk_ps | none | 107.97 | 156.54 | 22.955 | 99.02 | 43.949 |
| ph0_fall_after_clk_ps | none | 81.685 | 134.37 | 9.123 | 65.698 | 31.066 |
| idd_ma | none | 4.6874 | 5.4812 | 6.931 | 4.6887 | 6.9645 |

## clkgen_start

| Figure | Limit | ss, wcs, 1.08 V, 85 °C | ff, bcs, 1.08 V, 85 °C | ff, bcs, 1.32 V, -40 °C | ss, bcs, 1.08 V, -40 °C | ff, wcs, 1.32 V, 85 °C |
|---|---|---|---|---|---|---|
| start_cycles_max | ≤ 12 cycles | 7 | 3 | 3 | 8 | 3 |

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

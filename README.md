# Livarix

Livarix is a discrete-time charge-sharing mixer for the receive path of a software-defined radio on IHP
SG13G2. It samples a 50 Ω RF input at 4 GS/s with four time-interleaved samplers running at 1 GS/s. Each
sample is weighted by a signed 6-bit coefficient through 31 unary capacitor slices, and its charge is moved
onto a differential IIR output capacitor. The local oscillator is therefore a 128-entry coefficient sequence
set by pins rather than a clock, and the IF output is the low-pass filtered product.

```
            rf ──┬── termination (rppd, 66 Ω)
                 ├── sampler 0 ──┐ half A ── outp, outn
                 ├── sampler 1 ──┤
                 ├── sampler 2 ──┤ half B
                 └── sampler 3 ──┘    │
 clk4g ── clkgen ── ph0..ph3, clks ── samplers   comparator ── logic
             └──── lclk0..lclk3 ── logic lanes ── en, dm, sign, tx ── samplers
```

Each sampler tracks in ph[k], shares its sampled charge onto its charge-sharing capacitor C_SH in
ph[k+1], transfers it to the output through a sign swap in ph[k+2], and resets in ph[k+3]. Its gain is
C_S / (C_S + C_SH + C_P), and a 6-bit binary trim on C_SH equalises the four samplers.

The clock generator divides the 4 GHz clock by four in a two-bit twisted ring of TSPC flops and sends each
sampler the four phases and a 4 GHz clock, clks, whose edges it places midway between the phase edges at
every corner. The second stage of its input buffer is coupled in through a capacitor and biased from the
ring clock, so that the ring clock keeps its duty whatever the duty of clk4g, and each ring flop drives only
the next flop and a keeper, while the decode and lane gates read buffered copies of the rails. The ring
therefore divides at slow under transistor mismatch and with clk4g off 50 % duty
(`doc/notes/clkgen-divider-mismatch.md`). Two stages of the clks chain take their bias through a resistor
from three stages on, so that the chain holds its duty near 50 % under transistor mismatch
(`doc/notes/clkgen-clks-mismatch.md`). Each sampler retimes the phases on its own copy of clks with
clocked pulse stages that set and reset static latches, and every switch window runs from one clock edge to
the next through drivers of equal depth. The sampling instant, the fall of the bottom switch, is therefore a
clks edge in all four samplers, and no window is carried as a pulse through a chain.

## Results

Figures come from one whole run of `.ci/run` in a fresh clone of commit f015a41 (the CI run, 54 minutes
on eight cores). The mixer, S11, trim, sampler timing and sampler mismatch figures use the
extracted slice array with the other blocks as schematics with junction areas and estimated wire loads; the
clock generator and comparator figures are schematic only, and the logic rows are RTL in Icarus. The corners are tt
(1.2 V, 27 °C), slow (ss, 1.08 V, -40 °C) and fast (ff, 1.32 V, 85 °C). Rows marked pending are listed with
their reasons in `signoff/pending`, which CI prints.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Conversion gain, LO 7 (cg_7_db) | -12 to -7 dB | -7.80 | -8.09 | -8.03 | met |
| Gain at LO 59 | | -8.48 | -8.83 | -8.64 | |
| Flatness, LO 59 less LO 7 (cg_flat_db) | ±1.5 dB | -0.68 | -0.74 | -0.61 | met |
| Fixed tone on the IF, LO 59, 25 mV on the pin (fixed_tone_59_dbc) | ≤ -40 dBc | -26.4 | -25.3 | -26.1 | pending |
| Fixed tone on the IF, LO 7 | | -54.3 | -45.5 | -50.4 | |
| Power (power_mw) | ≤ 30 mW at tt | 39.32 | 30.79 | 49.02 | pending |
| of which clkgen, samplers with output and comparator, logic | | 7.18, 26.03, 6.11 | 5.07, 19.61, 6.11 | 9.36, 33.55, 6.11 | |
| S11, 0.0625 to 1.906 GHz (s11_max_db) | ≤ -8 dB | -7.74 | -8.31 | -7.89 | pending |
| Trim step (step_pct) | 0.15 to 0.25 % | 0.2054 | 0.1756 | 0.2373 | met |
| Shortest switch window, any sampler (window_min_ps) | ≥ 180 ps | 214.04 | 183.98 | 219.10 | met |
| Slice share switches with the C_SH switch (share_join_ps) | ≥ 150 ps | 207.83 | 185.74 | 218.29 | met |
| Bottom switch ahead of the rf switches (sample_lead_ps) | ≥ 15 ps | 23.51 | 40.86 | 16.85 | met |
| Transfer below 20% before reset above 20% (transfer_reset_gap_ps) | ≥ 0 ps | 20.39 | 44.13 | 12.78 | met |
| Sampling edges off 250 ps (edge_spacing_err_ps) | ≤ 3 ps | 0.023 | 0.477 | 0.021 | met |
| Divider f_max (f_max_ghz) | ≥ 5 GHz | 6 | 4 | 7 | pending at slow |
| clk4g duty over which the divider works, 40 to 60 % swept (duty_low_pct, duty_high_pct) | ≤ 45 %, ≥ 55 % | 40 to 60 | 40 to 60 | 40 to 60 | met |
| Track window at the clkgen pins (track_ps) | 150 to 240 ps | 217.9 | 191.0 | 232.3 | met |
| Phase non-overlap (nonoverlap_ps) | ≥ 10 ps | 24.0 | 43.0 | 13.7 | met |
| Phase edges after clks | 70 to 180 ps | 106 to 138 | 89 to 152 | 122 to 140 | met |
| clks duty (clks_duty_pct) | 45 to 55 % | 52.1 | 52.0 | 52.0 | met |
| Divider start from any ring state (start_cycles_max) | ≤ 12 cycles | 6 | 10 | 3 | met |
| Comparator offset σ over 40 seeds (offset_mv) | ≤ 1.3 mV | 1.12 | 1.02 | | met |
| Comparator decides ±1 mV in both orders (decide_ok) | 1 | 1 | 1 | 1 | met |
| Slice array: DRC errors, LVS | 0, match | 0, match | | | met (`signoff/slice_array.toml`) |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met (Icarus) |

Mismatch rows of the project's own, with fixed seeds (`signoff/livarix.toml`; per-seed figures and causes
in `doc/notes/sampler-mismatch.md`, and for the divider in `doc/notes/clkgen-divider-mismatch.md`):

| Row | Limit | tt | slow | Status |
|---|---|---|---|---|
| Sampler gain at +31, σ / mean over 20 seeds (smp_gain_spread) | ≤ 1.71 % at tt, ≤ 1.46 % at slow | 1.68 % | 1.45 % | met |
| Trim step in every seed (smp_trim_step_mc) | 0.15 to 0.25 % | 0.202 to 0.208 | 0.169 to 0.180 | met |
| Share-injection offset at +0, σ in slice weights (smp_offset_spread) | ≤ 0.3, stretch | 0.46 | 0.26 | stretch: met at slow, missed at tt |
| Shortest window in every seed, 8 seeds (smp_window_mc) | ≥ 180 ps | | 155.5 to 183.2 ps | pending |
| Sampling edges off 250 ps in every seed, 8 seeds (smp_skew_mc) | ≤ 3 ps | | 6.4 to 19.6 ps | pending |
| Divider at 4 GHz and 50 % duty, 24 seeds at slow and at ss 1.08 V 85 °C (clk_divide_mc) | every seed | | 24 of 24 at -40 and at 85 °C | met |
| Divider at both 45 and 55 % clk4g duty, the same seeds (clk_divide_duty_mc) | every seed | | 24 of 24 at -40 and at 85 °C | met |

The power figure adds the transistors' supply power over the measured LUT period (clkgen on its own supply
pin) to the logic's power from OpenSTA on the Yosys netlist at the activity of the LO 7 sequence, which is
the same at every corner. Conversion gain is half the difference of two runs with the RF phase inverted over
the pin's component at the RF tone, and the fixed tone is half their sum on the IF bin. Whole-circuit runs
take a 5 ps step; a 20 ps step lost sampler windows at slow (`doc/notes/mixer-time-step.md`).

The rows of the specification that wait for the numpy model (quantization spur, noise figure, interleaving
spurs and their yield, model agreement), the calibration search, and the stock OpenROAD flow of the logic are
not built yet. The block benches at the crossed corners of the supply and temperature ranges, with the
passives crossed against the MOS corner, are recorded in `doc/crossings.md` (`make crossings` on commit
949f9e7 with a comment of spice/clkgen.sp changed as in e7a67a4, 30 runs in 24.2 minutes). Every bench meets
its rows there, and the divider works from 40 to 60 % clk4g duty at every crossing, except f_max, which
reaches 4 GHz against 5 at both ss crossings as at slow. It stands in `signoff/pending`.

## Using it

| Port | Direction | Description |
|---|---|---|
| rf | in | RF input, 50 Ω, DC 0 V |
| clk4g | in | 4 GHz sample clock, CMOS levels, 40 to 60 % duty at every corner (45 to 55 % in every mismatch seed at slow; clkgen_duty and clkgen_match in the CI run, schematic) |
| rst_n | in | reset, low active |
| coef[767:0] | in | 128 entries of 6 bits (bit 5 sign, bits 4:0 magnitude); entry j weights sample j |
| trim_ext | in | 1 uses trim_in |
| trim_in[23:0] | in | trims of samplers 0 to 3, 6 bits each |
| outp, outn | out | differential IF output |
| cal_tone | out | polarity of the calibration tone wanted at rf (held low) |
| trim_out[23:0] | out | trims in use |
| cal_done, cal_fail | out | calibration finished, a search ended at a range limit (held low) |
| vdd, vss | supply | 1.08 to 1.32 V |
| vdd_clk | supply | clock generator supply, 1.08 to 1.32 V, tied to vdd on the chip's side; a pin of its own so that the clock power can be told apart |

After rst_n is released, sampler 0 captures entry 0 between 5.25 and 6.25 ns later, and the samples take
entries 0, 1, 2 and so on in time order whichever quarter of the 1 ns cycle the release falls in. The
calibration search is not built yet. With trim_ext low the trims are held at code 32.

The analog blocks are hand-written SPICE in `spice/`, one block a file, and the logic is SystemVerilog in
`rtl/` (see `rtl/README.md` for the lanes and the co-simulation wrapper). Benches are in `bench/`, the
measurement code in `livarix/`, tests in `tests/`.

## Commands

You need ngspice 45 with its Icarus interface for d_cosim, Icarus Verilog, Yosys, OpenSTA (`sta`), KLayout,
Python 3, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command, a tool this project needs and does
not provide. Every target builds its own Python environment under `build/venv` from `requirements.txt` on
first use.

| Command | What it does |
|---|---|
| `make mixer` | the main job: the whole circuit at the typical corner, conversion gain at LO 7 and LO 59 with the RF phase inverted, the fixed tone on the IF, and power in its three parts. It prints the simulated time every 2 ns as ngspice runs (about 25 minutes on four cores). |
| `make check` | the tests that CI runs: the logic benches in Icarus and the Python tests |

`make s11`, `make trim` and `make clkgen` run other benches at the typical corner, `make layout` draws the
slice array into `build/layout`, `make layout-plot` redraws `doc/slice_array_layout.png`, `make crossings`
runs the block benches at the crossed corners into `doc/crossings.md`, `make timing` times a 10 ns
whole-circuit run, and `make signoff` runs the whole sign-off.

## Sign-off

The project is judged by `signoff run` on each configuration in `signoff/`. `signoff/livarix.toml` runs every
bench at the three corners and holds each figure to `signoff/livarix.limits.toml`, a copy of the locked
limits, and to the project's own rows. `signoff/slice_array.toml` holds the drawn slice array to zero DRC
errors, an LVS match and one row of its own. Only a last line of SIGNOFF PASS is signed off. While rows stand
in `signoff/pending`, the verdict is SIGNOFF OPEN. CI (`.ci/run`) checks the tools, builds the venv, runs
`make check`, draws the layout, prints `signoff/pending` and ends with the sign-off runs.

## Run time

The whole circuit now holds 2607 MOS: 603 in each sampler, 151 in the clock generator, 42 in the comparator
and 2 join switches. The mixer bench simulates 54 ns in four processes per corner (LO 7 and LO 59, each with
the RF phase inverted), with a largest time step of 5 ps and one thread each: 18.8 to 20.4 CPU seconds per
simulated ns over the three corners in the CI run (`doc/notes/mixer-time-step.md`; a 20 ps step lost sampler windows at slow). The S11
bench simulates 41 ns in one process per corner. The CI run took 54 minutes on eight cores, against the
45 minutes aimed at: its 12 mixer and 3 S11 processes hold most of it, and they are not shortened yet.

## Design notes

`doc/design_review.rst` holds the review of the plan with the test that covers each finding, and
`doc/notes/` a short note on each design failure met while building, with its cause and fix.

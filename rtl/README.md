# Livarix logic

The logic (`livarix_logic`) runs one lane per sampler. Lane k is clocked only by lclk[k], which rises with ph[k] at the start of the track of sampler k. At that edge the lane registers the sign and magnitude of its next sample, and en, dm, sign and tx are decoded from that register. The share latches of the sampler close at the end of track at its switch gates, which lags the share pin ph[k+1] by about 250 ps at fast, 380 ps at tt and 590 ps at slow, so they close about 490 ps after lclk[k] at fast, 630 ps at tt and 840 ps at slow. These are closing times, not a settle budget: a bit must arrive earlier than the closing by the latches' setup time, which has not been measured, and the lanes as synthesised arrive too late at every corner (see Timing of the lanes). The next lclk[k] edge comes 160 ps or more after the closing, which is the bits' hold time. A launch at ph[k+3] came 58 to 74 ps before the closing at slow. These figures were read in schematic whole-circuit decks of commit 39bd222 with the extracted slice array (doc/notes/lane-bits-in-latch-aperture.md). Lane k weights samples 4i + k with entry (4i + k) mod 128. The thermometer is decoded after the register rather than in launch flops of its own, which saves 144 flip-flops clocked at 1 GHz.

The lane's index counts its 32 entries in Gray code, and each entry is stored under the code that the index holds when the entry is due. One select bit therefore moves per cycle. Bits 4 to 1 pick one of 16 pairs of entries, and bit 0, which moves every other cycle, picks within the pair at the last level.

Release of rst_n is synchronised once in the lclk0 domain. A start flag then passes from lane 0 to lanes 3, 2 and 1, with 750 ps for each hop, and each lane waits a fixed number of cycles (2, 0, 1 and 2 for lanes 0 to 3) so that the lanes launch their first entries in the order 0, 1, 2, 3. The captured sequence is therefore entry 0, 1, 2 and so on without a gap, whichever quarter of the cycle rst_n is released in. Sampler 0 captures entry 0 between 5.25 and 6.25 ns after the release.

A lane that is not running holds en = 0, dm = 11111, sign = 0 and tx = 0, which is a +0 coefficient with the transfer disabled. rst_n resets every flip-flop asynchronously. Until calibration is added, the outputs below are fixed.

| Output | Value |
|---|---|
| join_closed | 1 |
| cmp_clk, cmp_swap, cal_tone, cal_done, cal_fail | 0 |
| trim | trim_in when trim_ext = 1, otherwise 32 for every sampler |
| trim_out | trim |

The join output is named `join_closed` because `join` is a SystemVerilog keyword.

## Timing of the lanes

The lanes were synthesised with the script of `bench/logic_power.py` and timed unplaced in OpenSTA at the
kit's three Liberty corners, with ideal lane clocks 250 ps apart and 20 fF on every output (a working
script, not kept). The en bits of each lane change over this span after its lane clock:

| Liberty corner | en changes after lclk[k] | Share latches close after lclk[k] |
|---|---|---|
| typical, 1.20 V, 25 °C | 0.46 to 0.94 ns | about 0.63 ns (tt) |
| slow, 1.08 V, 125 °C | 0.73 to 1.48 ns | about 0.84 ns (slow) |
| fast, 1.32 V, -40 °C | 0.31 to 0.62 ns | about 0.49 ns (fast) |

In every lane and at every corner the last en bits arrive after the share latches have closed, so the
synthesised lanes would hand the samplers part of the previous coefficient. This is a failing case, listed
with the flow rows in `signoff/pending`. The whole-circuit benches run the RTL under d_cosim, whose outputs
switch 28 ps after lclk, and do not show it.

## Clock gating

Each lane has two clock gates, both the kit's integrated gate `sg13g2_lgcp_1`, which passes a clock edge only if its enable was high while the clock was low.

| Gate | Clocks | Enable |
|---|---|---|
| start gate (`livarix_logic`) | the start flops, tx and, in lane 0, the release synchroniser | tx = 0 |
| upper gate (`livarix_lane`) | bits 4 to 2 of the index | parity of the index odd and bit 0 clear, one cycle in four |

Once a lane runs, its start flops and tx hold their values until the next reset, so the start gate stops their clock, and reset opens it again. `livarix_clock_gate` instantiates the kit cell when `SYNTHESIS` is defined, as Yosys defines it, and models it with a latch and an AND for Icarus. Do not let synthesis build the gate from a latch and an AND of its own, because their skew would then depend on placement. The index and the start flag cross between the gated and the ungated flops of a lane, so clock-tree synthesis must balance the gated clocks with the lane clock.

## Co-simulation in ngspice

`livarix_cosim` wraps the logic for d_cosim with Icarus. The Icarus interface of d_cosim passes at most 32 bits in one port and fails with more than about 400 port bits in all, so the wrapper has one input vector and seven output vectors of at most 32 bits, and it reads the coefficient table from a LUT file named when you compile it:

```
iverilog -g2012 -s livarix_cosim -Plivarix_cosim.LUT_FILE=\"/path/lut_lo7.hex\" -o lo7.vvp rtl/*.sv
```

```
.model logic d_cosim simulation="ivlng" sim_args=["/path/lo7.vvp"] delay=10p
.model tologic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model fromlogic dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
alogic [din30 ... din0] [en0_30 ... en0_0 en1_30 ... en3_0 code27 ... code0 trim23 ... trim0 status29 ... status0] logic
```

The node lists follow the port order below, and each port is listed from its highest bit down to bit 0. Keep in_low equal to in_high. An input that passes through the unknown state makes two rising edges in Verilog, and the lanes then advance twice in one cycle. The d_cosim and bridge delays default to 1 ns, so set them.

| Port | Bits | Signal |
|---|---|---|
| din | 3:0 | lclk[3:0] |
| din | 4 | rst_n |
| din | 5 | trim_ext |
| din | 29:6 | trim_in[23:0] |
| din | 30 | cmp_q |
| en0, en1, en2, en3 | 30:0 | en of sampler 0, 1, 2, 3 (en[31k+30:31k]) |
| code | 19:0 | dm[19:0], sampler k at 5k+4:5k |
| code | 23:20 | sign[3:0] |
| code | 27:24 | tx[3:0] |
| trim | 23:0 | trim[23:0], sampler k at 6k+5:6k |
| status | 0 | join_closed |
| status | 1 | cmp_clk |
| status | 2 | cmp_swap |
| status | 3 | cal_tone |
| status | 4 | cal_done |
| status | 5 | cal_fail |
| status | 29:6 | trim_out[23:0] |

## Tests and power

`python3 tests/rtl/run_logic.py --build build/logic` runs the lane testbench (four LUTs in `tests/cases`, rst_n released at 12 points spread over the four quarters of the cycle) and the reset testbench, and prints `failures` and `reset_unknowns`. `tests/cases/make_luts.py` writes the LUT files.

`python3 bench/logic_power.py tests/cases/lut_lo7.hex build/logic_power` synthesises the logic to the typical SG13G2 cells, runs the lane testbench on the netlist to record four LUT periods of activity, and prints `logic_power_mw` from OpenSTA at 1.2 V with 20 fF on every output. The estimate has ideal clocks, so the clock tree and wires are not included. The Python tests also check in that netlist that every flip-flop is clocked by a lane clock or by a kit clock gate on one, and that no latch cell is left.

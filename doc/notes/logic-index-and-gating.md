# Logic power of 9.5 mW

`make logic-power` gave 9.46 mW for the logic at the activity of lut_lo7.hex (OpenSTA on the Yosys netlist,
typical Liberty, 1.2 V, 20 fF on every output), while the whole IP drew 42.6 mW at tt against its 30 mW limit.

Cause: every one of the 59 flip-flops was clocked at 1 GHz, which cost 5.23 mW. Fifteen of them (the start
flags, tx and the release synchroniser) hold their value from the start of a lane to the next reset but still
took 64 µW each. The binary index moved about two select bits per cycle, its LSB every cycle, into 32:1 mux
trees of mux4 cells with heavy select pins, which made up most of the 4.23 mW of combinational power.

Fix: the index counts in Gray code, so one select bit moves per cycle. The kit's clock gate (sg13g2_lgcp_1)
stops the start flops and tx of a lane once tx is set, and a second gate clocks index bits 4 to 2 in one cycle
of four, the only cycles in which they can move. The entry is selected by AND-OR terms on a one-hot decode of
index bits 4 to 1, with bit 0 choosing within the pair at the last level. The ports, the lane order and the
capture window are unchanged, and the logic benches pass on the RTL and on the netlist.

| Step, in the order applied | Total, mW |
|---|---|
| before | 9.46 |
| Gray index into the same mux tree | 7.80 |
| start gate | 6.91 |
| gate on index bits 4 to 2 | 6.58 |
| AND-OR select of pairs | 6.11 |

Equivalent RTL forms of the select were mapped by abc to netlists up to 0.4 mW apart, so the single steps are
known only to about that. The totals below come from `make logic-power`.

| Figure | Before | After |
|---|---|---|
| sequential, mW | 5.23 | 3.03 |
| combinational, mW | 4.23 | 2.87 |
| clock gates, mW | 0 | 0.21 |
| total, mW | 9.46 | 6.11 |
| total with lut_plus31.hex, mW | 7.06 | 3.72 |
| flip-flops | 59 | 59 |
| flip-flops clocked every cycle once running | 59 | 32 |
| clock gates | 0 | 8 |
| cells | 906 | 1139 |
| area, µm² | 15800 | 13400 |

Of the 6.11 mW, the 24 flip-flops of the select registers take 2.1 mW, the cells that drive en, dm and sign
take 1.8 mW (1.1 mW of it is the 20 fF loads at the LO 7 transition rate), and the index takes 0.9 mW. A lane
could also take its index from the lane that clocks 750 ps before it (lane 1 for lane 0, lane 3 for lane 2),
which would save 10 flip-flops and about 0.5 mW, but the select path would then have 750 ps instead of a full
cycle.

That path is already too slow at the slow corner. With OpenROAD's repair_design and repair_timing on the
netlist, the slow Liberty (1.08 V, 125 °C), ideal clocks and no wires, the index to select register path has
a worst slack of -0.98 ns before and -0.66 ns after this change. lclk to en stays near 1.1 ns in both when
repair_timing is asked for 600 ps. Both paths must be closed in the flow, which must also balance the gated
clocks with the lane clocks, because the index and the start flag pass between gated and ungated flip-flops of
a lane.

# Logic not found from a folder with capitals

Whole-circuit runs from a clone in /tmp/ptA and /tmp/ptC simulated to the end and then failed with
`/tmp/pta/build/signoff/.../logic.vvp: Unable to open input file` in each ngspice log; the logic had never
run, so the lanes held their reset values for the whole run.

Cause: ngspice lower-cases the netlist lines it reads, and the d_cosim `.model` line carried the absolute
path of the compiled logic. Every run from a folder without capitals passed, which is why it was not seen
before.

Fix: `chip.deck` names the logic relative to the run folder, where `chip.run` starts ngspice, and raises
before any simulation if that relative path still holds a capital. `tests/test_chip.py` covers both.

#!/usr/bin/env python3
"""Logic power from the simulated activity of the synthesised lanes."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "livarix_logic"
CORNER = "sg13g2_stdcell_typ_1p20V_25C.lib"
SIMULATION_ONLY = {"livarix_cosim.sv"}
LANE_CLOCK_RISE_NS = {0: 0.0, 1: 0.25, 2: 0.5, 3: 0.75}


class ToolError(RuntimeError):
    pass


def cell_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ToolError("PDK_ROOT is not set")
    cells = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = cells / "lib" / CORNER
    models = [cells / "verilog" / "sg13g2_stdcell.v", cells / "verilog" / "sg13g2_udp.v"]
    for path in [liberty, *models]:
        if not path.is_file():
            raise ToolError(f"missing {path}")
    return liberty, models


def run(command, log, cwd):
    print("$ " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise ToolError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def synthesis_script(sources, liberty, netlist):
    return "\n".join([
        f"read_liberty -lib {liberty}",
        "read_verilog -sv " + " ".join(str(path) for path in sources),
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "insbuf -buf sg13g2_buf_1 A X",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {netlist}",
    ]) + "\n"


def power_script(liberty, netlist, vcd, load_pf):
    """Return the OpenSTA script, with every lane clock at 1 GHz and its own phase."""
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", f"link_design {TOP}"]
    for lane, rise in LANE_CLOCK_RISE_NS.items():
        lines.append(f"create_clock -name lclk{lane} -period 1.0 -waveform {{{rise} {rise + 0.5}}} "
                     f"[get_ports {{lclk[{lane}]}}]")
    lines += [
        "set_input_transition 0.05 [all_inputs]",
        f"set_load {load_pf} [all_outputs]",
        f"read_vcd -scope lane_tb/dut {vcd}",
        "report_activity_annotation",
        "report_power -digits 5",
    ]
    return "\n".join(lines) + "\n"


def cell_counts(log_text):
    """Return (cells, flops) from the last Yosys statistics."""
    statistics = log_text.split("Printing statistics")[-1]
    total = re.search(r"^\s+(\d+)\s+\S+\s+cells$", statistics, re.MULTILINE)
    if not total:
        raise ToolError("no cell count in the Yosys log")
    flops = re.findall(r"^\s+(\d+)\s+\S+\s+sg13g2_s?df\w+$", statistics, re.MULTILINE)
    return int(total.group(1)), sum(int(count) for count in flops)


def annotation(report):
    """Return (annotated, unannotated) pin counts of report_activity_annotation."""
    annotated = re.search(r"^vcd\s+(\d+)$", report, re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)$", report, re.MULTILINE)
    if not annotated or not missing:
        raise ToolError("no activity annotation summary from OpenSTA")
    return int(annotated.group(1)), int(missing.group(1))


def total_power_mw(report):
    """Return the total of report_power, which OpenSTA prints in watts, in milliwatts."""
    found = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.MULTILINE)
    if not found:
        raise ToolError("no Total line in the power report")
    return float(found.group(4)) * 1e3


def measure(lut, work, periods, load_ff):
    liberty, models = cell_library()
    if not lut.is_file():
        raise ToolError(f"missing LUT file {lut}")
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name not in SIMULATION_ONLY)
    bench = ROOT / "tests" / "rtl" / "lane_tb.sv"
    netlist = work / "logic_netlist.v"
    vcd = work / "activity.vcd"

    # Synthesise the lanes
    print(f"synthesising {len(sources)} RTL files to {liberty.name}", flush=True)
    (work / "synth.ys").write_text(synthesis_script(sources, liberty, netlist))
    run(["yosys", "-q", "-l", work / "synth.log", work / "synth.ys"], work / "yosys.out", work)
    cells, flops = cell_counts((work / "synth.log").read_text())
    print(f"logic_cells = {cells}")
    print(f"logic_flops = {flops}")

    # Simulate the netlist with the lane testbench
    print(f"simulating the netlist with {lut}", flush=True)
    run(["iverilog", "-g2012", "-s", "lane_tb", "-o", work / "netlist.vvp", netlist, *models, bench],
        work / "iverilog.log", work)
    output = run(["vvp", "-n", work / "netlist.vvp", f"+lut={lut.resolve()}", f"+vcd={vcd}",
                  f"+periods={periods}"], work / "vvp.log", work)
    if not re.search(r"^failures = 0$", output, re.MULTILINE):
        raise ToolError(f"lane testbench failed on the netlist, log in {work / 'vvp.log'}")
    print(f"recorded {periods} LUT periods, lane checks passed", flush=True)

    # Estimate the power
    print(f"running OpenSTA with {load_ff:g} fF on every output", flush=True)
    (work / "power.tcl").write_text(power_script(liberty, netlist, vcd, load_ff * 1e-3))
    report = run(["sta", "-no_init", "-no_splash", "-exit", work / "power.tcl"], work / "sta.log", work)
    if re.search(r"^Error", report, re.MULTILINE):
        raise ToolError(f"OpenSTA reported an error, log in {work / 'sta.log'}")
    annotated, missing = annotation(report)
    print(f"pins annotated from the VCD: {annotated}, unannotated: {missing}")
    if annotated == 0 or missing != 0:
        raise ToolError("the VCD does not cover the netlist")
    print(report[report.index("Group"):].rstrip())
    return total_power_mw(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lut", type=pathlib.Path, help="LUT file, 128 hex entries")
    parser.add_argument("work", type=pathlib.Path, nargs="?", help="folder for the run (a temporary one if omitted)")
    parser.add_argument("--periods", type=int, default=4, help="LUT periods recorded (32 ns each)")
    parser.add_argument("--load-ff", type=float, default=20.0, help="load on every output in fF")
    arguments = parser.parse_args(argv)
    try:
        if arguments.work:
            arguments.work.mkdir(parents=True, exist_ok=True)
            power = measure(arguments.lut, arguments.work.resolve(), arguments.periods, arguments.load_ff)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_power_") as folder:
                power = measure(arguments.lut, pathlib.Path(folder), arguments.periods, arguments.load_ff)
    except (ToolError, OSError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_power_mw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

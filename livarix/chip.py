"""The whole Livarix circuit in ngspice, with the logic under d_cosim."""

import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from . import lut
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SAMPLERS = 4
SLICES = 31
GROUPS = 5
TRIM_BITS = 6
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|undefined parameter|could not find", re.I | re.M)
PROGRESS = re.compile(r"^simulated \S+ ns of \S+ ns$")
_SAYING = threading.Lock()


def analog_ports():
    """Ports of the livarix subcircuit that the logic drives, per sampler."""
    names = []
    for k in range(SAMPLERS):
        names += [f"en{k}_{i}" for i in range(SLICES)] + [f"dm{k}_{g}" for g in range(GROUPS)]
        names += [f"sign{k}", f"tx{k}"] + [f"trim{k}_{j}" for j in range(TRIM_BITS)]
    return names


def logic_outputs():
    """Analog nodes of the co-simulated logic's outputs, as d_cosim lists them.

    Ports come in declaration order (en0, en1, en2, en3, code, trim, status), each from its
    highest bit down to bit 0.
    """
    order = []
    for k in range(SAMPLERS):
        order += [f"en{k}_{i}" for i in reversed(range(SLICES))]
    code = [f"dm{k}_{g}" for k in range(SAMPLERS) for g in range(GROUPS)]
    code += [f"sign{k}" for k in range(SAMPLERS)] + [f"tx{k}" for k in range(SAMPLERS)]
    trim = [f"trim{k}_{j}" for k in range(SAMPLERS) for j in range(TRIM_BITS)]
    status = ["join", "cmp_clk", "cmp_swap", "cal_tone", "cal_done", "cal_fail"] + [f"trim_out{b}" for b in range(24)]
    return order + code[::-1] + trim[::-1] + status[::-1]


def build_logic(folder, table, about):
    """Compile the RTL for Icarus under d_cosim with the coefficient table; returns the vvp file.

    The coefficient pins are static, so the co-simulated logic reads them from a LUT file named at
    compile time: ngspice's Icarus interface passes at most 32 bits a port.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table_file, target = folder / "coef.hex", folder / "logic.vvp"
    lut.write_hex(table_file, table, about)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-s", "livarix_cosim", f'-Plivarix_cosim.LUT_FILE="{table_file}"',
                           "-o", str(target), *sources], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return target


def _vector(nodes):
    return "[ " + " ".join(nodes) + " ]"


def transient(step, stop, every):
    """Control lines that run the transient in pieces of `every` seconds and echo the time reached."""
    marks = [every * number for number in range(1, math.ceil(stop / every - 1e-6))]
    if not marks:
        return [f"tran {step:.4g} {stop:.4g}", f"echo simulated {stop * 1e9:g} ns of {stop * 1e9:g} ns"]

    # A 'stop when' stays armed after it fires, so each one is deleted before the run resumes.
    # 'delete all' also drops the save list, which the running analysis has already taken.
    lines = [f"stop when time > {marks[0]:.4g}", f"tran {step:.4g} {stop:.4g}"]
    for mark, following in zip(marks, marks[1:] + [None]):
        lines += [f"echo simulated {mark * 1e9:g} ns of {stop * 1e9:g} ns", "delete all"]
        lines += ([f"stop when time > {following:.4g}"] if following else []) + ["resume"]
    return lines + [f"echo simulated {stop * 1e9:g} ns of {stop * 1e9:g} ns"]


def _beside(path, data):
    """path as the deck must name it: ngspice lower-cases the .model line, so a folder such as /tmp/RunA
    would not be found. run() starts ngspice in the folder of the deck's data file, and the logic is
    built below it, so the path is given relative to that folder."""
    relative = os.path.relpath(path, Path(data).parent)
    if relative != relative.lower():
        raise MeasureError(f"{relative}: ngspice would lower-case this path; keep the logic in a lower-case folder")
    return relative


def deck(title, *, vdd, stimulus, saves, stop, data, vvp, header, netlist,
         trims=(32, 32, 32, 32), trim_ext=1, release=1.5e-9, step=5e-12, every=2e-9):
    """A whole-circuit deck: power-up, 4 GHz clock through 50 ohm, logic, DUT and IF loads.

    step is also the largest time step. At 20 ps the samplers' 4 GHz clock came out with high times of
    104 to 149 ps at slow (141 ps at 5 ps or less) and some windows were lost, see
    doc/notes/mixer-time-step.md.

    stimulus holds the lines that drive node pin (the IP's rf pin); saves are the vectors written to data.
    The run echoes the simulated time every `every` seconds.
    """
    trim_levels = [(trim >> bit) & 1 for trim in trims for bit in range(TRIM_BITS)]
    inputs = [f"lclk{k}" for k in range(SAMPLERS)] + ["rst_n", "vdd" if trim_ext else "0"]
    inputs += ["vdd" if level else "0" for level in trim_levels] + ["cmp_q"]
    digital_in = [f"di{n}" for n in range(len(inputs))]
    outputs = logic_outputs()
    digital_out = [f"do_{node}" for node in outputs]
    driven = set(analog_ports()) | {"join", "cmp_clk", "cmp_swap"}
    bridged = [(digital, node) for digital, node in zip(digital_out, outputs) if node in driven]
    ports = ["vdd", "0", "vdd_clk", "pin", "clk4g", "outp", "outn"] + [f"lclk{k}" for k in range(SAMPLERS)] + analog_ports()
    ports += ["join", "cmp_clk", "cmp_swap", "cmp_q"]

    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'sampler.sp'}", f".include {ROOT / 'spice' / 'livarix.sp'}", ""]
    lines += ["* supplies from power-up, the clock generator on its own pin", f"vsup vdd 0 pwl(0 0 500p {vdd})",
              f"vsupclk vdd_clk 0 pwl(0 0 500p {vdd})", ""]
    lines += ["* 4 GHz clock through 50 ohm, 25 ps edges", f"vclk clksrc 0 pulse(0 {vdd} 0 25p 25p 100p 250p)",
              "rclk clksrc clk4g 50", ""]
    lines += ["* RF source"] + list(stimulus) + [""]
    lines += ["* IF loads", "cloadp outp 0 0.5p", "cloadn outn 0 0.5p", ""]
    lines += ["* reset released after power-up", f"vrst rst_n 0 pwl(0 0 {release:.4g} 0 {release + 30e-12:.4g} {vdd})", ""]

    # One threshold for the input bridges: a gap between in_low and in_high passes each clock
    # edge through the unknown state, and Verilog then sees two rising edges.
    lines += ["* logic under co-simulation",
              f".model tobits adc_bridge (in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1p fall_delay=1p)",
              f".model tovolts dac_bridge (out_low=0 out_high={vdd} t_rise=30p t_fall=30p)",
              f'.model rtl d_cosim (simulation="ivlng" sim_args=["{_beside(vvp, data)}"] delay=10p)',
              f"ain {_vector(inputs)} {_vector(digital_in)} tobits",
              f"alogic {_vector(digital_in[::-1])} {_vector(digital_out)} rtl",
              f"aout {_vector(d for d, _ in bridged)} {_vector(n for _, n in bridged)} tovolts", ""]
    lines += ["* device under test", "xdut " + " ".join(ports) + " livarix", ""]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves)]
    lines += transient(step, stop, every) + [f"wrdata {data} " + " ".join(saves), "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def environment():
    """The sign-off tool sets ngspice's start-up file; a run by hand must be given one."""
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasureError("SPICE_USERINIT_DIR is not set: run this bench through 'signoff sim'")
    return dict(os.environ)


def say(text, stream=None):
    """Print a line, and add it to the file named by LIVARIX_LOG when that is set."""
    with _SAYING:
        print(text, file=stream or sys.stdout, flush=True)
        if log := os.environ.get("LIVARIX_LOG"):
            with open(log, "a") as stream:
                stream.write(text + "\n")


def _relay(name, stream, log):
    """Copy ngspice's output to its log, and pass on the lines that tell the simulated time."""
    with log:
        for line in stream:
            log.write(line)
            if PROGRESS.match(line):
                log.flush()
                say(f"{name}: {line.strip()}")


def run(decks, folder):
    """Run the decks as parallel ngspice processes, one thread each; returns their CPU seconds.

    Any failure raises. ngspice's output goes to NAME.log beside each deck, and its progress lines
    are printed as they come.
    """
    folder = Path(folder).resolve()
    running = []
    for name, text in decks.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        say(f"starting ngspice on {path.name}")

        # Line buffering, so that the progress lines arrive while the run goes on
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, env=environment(), text=True, errors="replace")
        relay = threading.Thread(target=_relay, args=(name, process.stdout, (folder / f"{name}.log").open("w")))
        relay.start()
        running.append((name, process, relay))

    failed, seconds = [], {}
    for name, process, relay in running:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        seconds[name] = usage.ru_utime + usage.ru_stime
        relay.join()
        process.stdout.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if code != 0 or LOG_ERRORS.search(text):
            found = LOG_ERRORS.search(text)
            failed.append(f"{name}: exit {code}" + (f", '{found.group(0).strip()}'" if found else ""))
        say(f"ngspice on {name}.sp ended with exit code {code}")
    if failed:
        raise MeasureError("ngspice failed: " + "; ".join(failed))
    return seconds

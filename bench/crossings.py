#!/usr/bin/env python3
"""Block benches at crossed corners."""

import argparse
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/livarix.toml")
DOCUMENT = Path("doc/crossings.md")
FOLDER = Path("build/crossings")
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = PDK / "models"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
PROCESSES = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    vdd: float
    temp: float
    corner: str | None = None

    @property
    def title(self):
        return f"{self.process}, {self.passives}, {self.vdd:.2f} V, {self.temp:g} °C"


# The first three keep the passives of a sign-off corner and move only supply or temperature,
# so signoff sim runs them. The last two cross the passives against the MOS corner.
CROSSINGS = [
    Crossing("ss_1v08_85c", "ss", "wcs", 1.08, 85, corner="slow"),
    Crossing("ff_1v08_85c", "ff", "bcs", 1.08, 85, corner="fast"),
    Crossing("ff_1v32_m40c", "ff", "bcs", 1.32, -40, corner="fast"),
    Crossing("ss_bcs_1v08_m40c", "ss", "bcs", 1.08, -40),
    Crossing("ff_wcs_1v32_85c", "ff", "wcs", 1.32, 85),
]

# Expected minutes of one run, and the figures in table order
BENCHES = {
    "trim": (7, ["step_pct", "weight_err_lsb", "vsb_zero", "vsb_pos31"]),
    "sampler_timing": (5, ["window_min_ps", "share_join_ps", "sample_lead_ps", "transfer_reset_gap_ps",
                           "edge_spacing_err_ps", "track_join_gap_ps", "reset_track_gap_ps",
                           "share_transfer_gap_ps"]),
    "clkgen": (1, ["track_ps", "nonoverlap_ps", "f_max_ghz", "lclk_skew_ps", "phase_after_clks_min_ps",
                   "phase_after_clks_max_ps", "clks_duty_pct", "clks_swing_pct", "ph0_rise_after_clk_ps",
                   "ph0_fall_after_clk_ps", "idd_ma"]),
    "clkgen_start": (2, ["start_cycles_max"]),
    "clkgen_duty": (3, ["duty_low_pct", "duty_high_pct", "divides", "divides_off_duty", "phase_peak_min_pct"]),
    "comparator": (1, ["offset_mv", "offset_swap_mv", "decide_ok", "decide_ps"]),
}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
SUMMARY_PAIR = re.compile(r"\b([a-z][a-z0-9_]*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)(?=,|$)")


@dataclass
class Result:
    bench: str
    crossing: Crossing
    folder: Path
    figures: dict = field(default_factory=dict)
    failure: str | None = None
    seconds: float = 0.0


def say(text):
    print(text, flush=True)


# Configuration

def read_config(path):
    config = tomllib.loads((ROOT / path).read_text())
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_config(include)
        for key in ("spec", "corner"):
            config[key] = config.get(key, []) + included.get(key, [])
    return config


def bench_entry(config, bench):
    return next(entry for entry in config["bench"] if entry["name"] == bench)


def rows_of(config, bench):
    return [row for row in config.get("spec", []) if row["figure"].split(".", 1)[0] == bench]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"≥ {row['min']:g}{unit}"
    elif "max" in row:
        text = f"≤ {row['max']:g}{unit}"
    else:
        text = "reported"
    if row.get("samples"):
        text = f"{row.get('statistic', 'every sample')} {text} over {row['samples']} samples"
    return text


def judged(row):
    return not row.get("stretch") and not row.get("samples") and ("min" in row or "max" in row)


def meets(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


# Cells that signoff sim wrote for each bench, which the crossed runs include as they are

class Cells:
    def __init__(self, jobs):
        self.condition = threading.Condition()
        self.paths = {}
        self.pending = {}
        for job in jobs:
            if job.crossing.corner:
                self.pending[job.bench] = self.pending.get(job.bench, 0) + 1

    def done(self, bench, path):
        with self.condition:
            self.pending[bench] -= 1
            if path and path.exists() and bench not in self.paths:
                self.paths[bench] = path
            self.condition.notify_all()

    def wait(self, bench, minutes):
        with self.condition:
            self.condition.wait_for(lambda: bench in self.paths or not self.pending.get(bench), 60 * minutes)
            return self.paths.get(bench)


def resolve(include, deck):
    for base in (deck.parent, ROOT):
        candidate = (base / include).resolve()
        if candidate.exists():
            return candidate
    raise FileNotFoundError(f"{deck.name} includes {include}, which is not found")


def write_deck(config, bench, crossing, folder, cells):
    deck = ROOT / bench_entry(config, bench)["deck"]
    library = config["library"]
    schematics = {(ROOT / library["schematic"].format(cell=cell)).resolve(): cell for cell in library["cells"]}
    spice = config.get("spice", {})

    # split the deck into its title, cells, other includes and body
    title, *lines = deck.read_text().splitlines()
    used, body = [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include":
            path = resolve(words[1].strip("'\""), deck)
            if path in schematics:
                used.append(schematics[path])
            else:
                body.append(f".include {path}")
            continue
        body.append(line)

    # take the cells of this bench from signoff sim, so an extracted cell comes in as signoff has it
    text = cells.read_text()
    missing = [cell for cell in used if not re.search(rf"^\.subckt {cell}\s", text, re.MULTILINE | re.IGNORECASE)]
    if missing:
        raise ValueError(f"{cells} holds no {', '.join(missing)}")
    (folder / "cells.spice").write_text(text)

    # write the header in the form signoff sim uses, with the passives crossed
    process, passives = crossing.process, crossing.passives
    header = [f"* run at {process}, {crossing.vdd} V, {crossing.temp:g} C, res {passives}, cap {passives}, "
              f"hbt {passives}",
              f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
              f".lib {MODELS}/cornerMOShv.lib mos_{process}",
              f".lib {MODELS}/cornerRES.lib res_{passives}",
              f".lib {MODELS}/cornerCAP.lib cap_{passives}",
              f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
              f".lib {MODELS}/cornerDIO.lib dio_{process}",
              f".include {MODELS}/sg13g2_bondpad.lib"]
    header += [f".include {ROOT / path}" for path in spice.get("include", [])]
    header += [f".option seed=1 {spice.get('options', '')}".rstrip(),
               f".temp {crossing.temp:g}",
               f".param vdd={crossing.vdd}",
               ".include cells.spice"]

    # set vdd again after the deck's own value, because the last .param wins
    while body and not body[-1].strip():
        body.pop()
    ending = [body.pop()] if body and body[-1].strip().lower() == ".end" else [".end"]
    (folder / "run.sp").write_text("\n".join([title] + header + body + [f".param vdd={crossing.vdd}"] + ending)
                                   + "\n")

    # write the ngspice start-up file apart from the run folder
    init = folder / "init"
    init.mkdir(exist_ok=True)
    osdi = [PDK / "osdi" / f"{name}.osdi" for name in OSDI] + [ROOT / path for path in spice.get("osdi", [])]
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                     + "".join(f"osdi {path}\n" for path in osdi)
                                     + "".join(f"{line}\n" for line in spice.get("init", []))
                                     + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return folder / "run.sp"


# Runs

class Runner:
    def __init__(self, config, cells, schematic):
        self.config = config
        self.cells = cells
        self.schematic = schematic
        self.lock = threading.Lock()
        self.groups = set()
        self.stopping = False

    def call(self, command, *, cwd, log, env, minutes):
        with open(log, "w") as stream:
            with self.lock:
                if self.stopping:
                    raise RuntimeError("stopped")
                process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                           start_new_session=True)
                self.groups.add(process.pid)
            try:
                return process.wait(timeout=60 * minutes)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise TimeoutError(f"no end after {minutes:g} minutes")
            finally:
                with self.lock:
                    self.groups.discard(process.pid)

    def stop(self):
        with self.lock:
            self.stopping = True
            for group in list(self.groups):
                try:
                    os.killpg(group, signal.SIGKILL)
                except ProcessLookupError:
                    pass

    def run_signoff(self, result, minutes, environment):
        crossing = result.crossing
        out = result.folder / "signoff"
        command = [os.environ.get("SIGNOFF", "signoff"), "sim", str(CONFIG), result.bench,
                   "--corner", crossing.corner, "--at", f"temp={crossing.temp:g}", "--at", f"vdd={crossing.vdd}",
                   "--samples", "0", "-j", "1", "--out", str(out)] + (["--schematic"] if self.schematic else [])
        (result.folder / "command.txt").write_text(shlex.join(command) + "\n")
        cells = None
        try:
            code = self.call(command, cwd=ROOT, log=result.folder / "signoff.log", env=environment,
                             minutes=minutes + 5)
            runs = sorted((out / "spec" / result.bench).glob("*/run.sp"))
            if len(runs) != 1:
                return f"signoff sim left {len(runs)} run folders (exit code {code})"
            cells = runs[0].parent / "cells.spice"
            if failure := check_header(runs[0], crossing):
                return failure
            lines, failure = check_log(runs[0].parent / "run.log")
            if failure:
                return failure
        finally:
            self.cells.done(result.bench, cells)
        result.figures = figures_in(lines)

        # take the post script's figures from signoff's summary line, which also holds every meas
        names = BENCHES[result.bench][1]
        for line in (result.folder / "signoff.log").read_text(errors="replace").splitlines():
            if line.startswith(f"{result.bench} ") and ": " in line:
                for name, value in SUMMARY_PAIR.findall(line.split(": ", 1)[1].strip()):
                    if name in names and name not in result.figures:
                        result.figures[name] = [float(value)]
        return None

    def run_own(self, result, minutes, environment):
        cells = self.cells.wait(result.bench, minutes + 10)
        if cells is None:
            return "no signoff sim run of this bench wrote its cells"
        deck = write_deck(self.config, result.bench, result.crossing, result.folder, cells)
        environment = dict(environment, SPICE_USERINIT_DIR=str(result.folder / "init"),
                           SIGNOFF_DIR=str(result.folder), ROOT=str(ROOT))
        (result.folder / "command.txt").write_text(f"cd {result.folder} && ngspice -b {deck.name}\n")
        code = self.call(["ngspice", "-b", deck.name], cwd=result.folder, log=result.folder / "run.log",
                         env=environment, minutes=minutes)
        lines, failure = check_log(result.folder / "run.log")
        if code != 0:
            return f"ngspice ended with exit code {code}" + (f", {failure}" if failure else "")
        if failure:
            return failure
        result.figures = figures_in(lines)

        # run the bench's post script as signoff does
        if post := bench_entry(self.config, result.bench).get("post"):
            words = shlex.split(post)
            if words[0] == "python3":
                words[0] = sys.executable
            code = self.call(words, cwd=ROOT, log=result.folder / "post.log", env=environment, minutes=5)
            lines, failure = check_log(result.folder / "post.log")
            if code != 0:
                return f"{post} ended with exit code {code}" + (f", {lines[-1]}" if lines else "")
            for name, values in figures_in(lines).items():
                result.figures.setdefault(name, []).extend(values)
        return None

    def run(self, result, index, total):
        bench, crossing = result.bench, result.crossing
        minutes = bench_entry(self.config, bench).get("minutes", 30)
        shutil.rmtree(result.folder, ignore_errors=True)
        result.folder.mkdir(parents=True)
        path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
        environment = dict(os.environ, PATH=path)
        how = "signoff sim" if crossing.corner else "own header"
        say(f"[{index}/{total}] start {bench} at {crossing.title} ({how})")
        start = time.monotonic()
        try:
            if crossing.corner:
                result.failure = self.run_signoff(result, minutes, environment)
            else:
                result.failure = self.run_own(result, minutes, environment)
        except Exception as error:
            result.failure = f"{type(error).__name__}: {error}"
        result.seconds = time.monotonic() - start
        if result.failure is None and not result.figures:
            result.failure = "no figure printed"
        if result.failure:
            result.figures = {}
            say(f"[{index}/{total}] {bench} at {crossing.title}: FAILED after {result.seconds / 60:.1f} min, "
                f"{result.failure}. See {result.folder.relative_to(ROOT)}")
        else:
            shown = ", ".join(f"{name} {number(values)}" for name, values in ordered(result).items())
            say(f"[{index}/{total}] {bench} at {crossing.title}: done in {result.seconds / 60:.1f} min, {shown}")
        return result


def figures_in(lines):
    figures = {}
    for line in lines:
        if match := FIGURE_LINE.match(line):
            try:
                figures.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                pass
    return figures


def check_log(log):
    # fail on any ngspice error, a failed meas included, as signoff sim does
    lines = log.read_text(errors="replace").splitlines()
    errors = [line.strip() for line in lines if ERROR_LINE.match(line)]
    if not errors:
        return lines, None
    more = f" and {len(errors) - 1} more error lines" if len(errors) > 1 else ""
    return lines, f"{errors[0]}{more}"


def check_header(run, crossing):
    # confirm the model sections that signoff sim wrote before its figures are used
    text = run.read_text()
    sections = dict(re.findall(r"^\.lib \S*/corner(\w+)\.lib (\w+)", text, re.MULTILINE))
    wanted = {"MOSlv": f"mos_{crossing.process}", "RES": f"res_{crossing.passives}",
              "CAP": f"cap_{crossing.passives}", "HBT": f"hbt_{crossing.passives}"}
    wrong = [f"{part} {sections.get(part)}" for part, section in wanted.items() if sections.get(part) != section]
    temps = re.findall(r"^\.temp (\S+)", text, re.MULTILINE)
    supplies = re.findall(r"^\.param vdd=(\S+)", text, re.MULTILINE)
    if not temps or float(temps[-1]) != crossing.temp:
        wrong.append(f"temp {temps[-1] if temps else 'unset'}")
    if not supplies or float(supplies[-1]) != crossing.vdd:
        wrong.append(f"vdd {supplies[-1] if supplies else 'unset'}")
    return f"{run.name} has {', '.join(wrong)}" if wrong else None


def ordered(result):
    names = BENCHES[result.bench][1]
    return {name: result.figures.get(name) for name in names} | \
        {name: values for name, values in result.figures.items() if name not in names}


def number(values):
    if not values:
        return "not printed"
    return ", ".join(f"{value:.5g}" for value in values)


# Document

def revision():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD").strip() or "an unknown commit"
    changed = [line[3:] for line in git("status", "--porcelain", "--", "spice", "bench", "signoff", "livarix",
                                        "layout").splitlines()]
    return f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")


def write_document(config, results, minutes, command, schematic, source):
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if schematic or not drawn:
        netlists = "every cell is its schematic"
    else:
        netlists = f"{', '.join(drawn)} is the netlist that signoff sim extracts from its layout, as in sign-off"
    lines = [
        "# Crossed corners",
        "",
        f"This file is written by `bench/crossings.py`, and was made by `{command}` (`make crossings`).",
        "",
        "The sign-off corners put the slow MOS corner with low supply and cold, and the fast one with high",
        "supply and hot. The block benches below are also run at crossings of the specification's ranges",
        "(supply 1.08 to 1.32 V, -40 to 85 °C). A column gives the MOS corner, the corner of the passives",
        "(RES, CAP and HBT), the supply and the temperature. The first three columns are run by `signoff sim`",
        "at its slow or fast corner with `--at temp=... --at vdd=...`, and the model sections in each run's",
        "`run.sp` are checked against the column. The last two columns are run in ngspice from a deck that",
        "the script writes in the same form, with the passives' corner crossed against the MOS corner and the",
        f"cells that `signoff sim` wrote for that bench. In every run {netlists}.",
        "Each run is one nominal run without mismatch.",
        "",
        f"The {len(results)} runs, at most {PROCESSES} at a time, took {minutes:.1f} minutes, and started from {source}.",
        "Each figure is judged against every row of `signoff/livarix.toml` and its included limits that",
        "names it, and a missed row is marked in its cell. The comparator's offset row is a sigma over",
        "mismatch samples, so it is not judged here, and `offset_mv` is the offset without mismatch. The runs",
        f"are kept in `{FOLDER}/`.",
        "",
    ]
    titles = [crossing.title for crossing in CROSSINGS]
    misses, failures = [], []
    for bench in BENCHES:
        rows = rows_of(config, bench)
        own = {result.crossing: result for result in results if result.bench == bench}
        names = list(BENCHES[bench][1])
        for result in own.values():
            names += [name for name in result.figures if name not in names]
        lines += [f"## {bench}", "", "| Figure | Limit | " + " | ".join(titles) + " |",
                  "|---|---|" + "---|" * len(titles)]
        for name in names:
            figure_rows = [row for row in rows if row["figure"] == f"{bench}.{name}"]
            cells = []
            for crossing in CROSSINGS:
                result = own.get(crossing)
                if result is None:
                    cells.append("not run")
                    continue
                if result.failure:
                    cells.append("failed")
                    continue
                values = result.figures.get(name)
                text = number(values)
                for row in filter(judged, figure_rows):
                    about = f"{row['name']} ({bench}.{name}, {limit_text(row)})"
                    if not values:
                        misses.append(f"{about}: no figure at {crossing.title}")
                        text = "not printed, missed"
                    elif not all(meets(row, value) for value in values):
                        misses.append(f"{about}: {number(values)} at {crossing.title}")
                        text = f"{number(values)} missed"
                cells.append(text)
            limit = ", ".join(limit_text(row) for row in figure_rows) or "none"
            lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
        lines.append("")
        for crossing in CROSSINGS:
            result = own.get(crossing)
            if result and result.failure:
                failures.append(f"{bench} at {crossing.title}: {result.failure} (`{result.folder.relative_to(ROOT)}`)")

    lines += ["## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["No judged row was missed."]
    lines += ["", "## Failed runs", ""]
    lines += [f"- {failure}" for failure in failures] or ["Every run ended with its figures."]
    (ROOT / DOCUMENT).write_text("\n".join(lines) + "\n")
    return misses, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="benches to run, with commas between them, writing no document")
    parser.add_argument("--schematic", action="store_true", help="simulate every cell's schematic")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    config = read_config(CONFIG)

    # check the benches before any run starts
    known = {entry["name"] for entry in config["bench"]}
    chosen = arguments.only.split(",") if arguments.only else list(BENCHES)
    unknown = [bench for bench in chosen if bench not in BENCHES or bench not in known]
    if unknown:
        sys.exit(f"error: no bench {', '.join(unknown)}")

    # queue the longest benches first, and each bench's signoff sim runs ahead of its own-header runs
    jobs = [Result(bench, crossing, ROOT / FOLDER / crossing.name / bench)
            for bench in sorted(chosen, key=lambda bench: -BENCHES[bench][0]) for crossing in CROSSINGS]
    expected = sum(BENCHES[job.bench][0] for job in jobs) / PROCESSES
    say(f"running {len(jobs)} bench runs, at most {PROCESSES} at a time, about {expected:.0f} minutes, in {FOLDER}")
    runner = Runner(config, Cells(jobs), arguments.schematic)
    source = revision()
    start = time.monotonic()
    pool = ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        futures = [pool.submit(runner.run, job, index + 1, len(jobs)) for index, job in enumerate(jobs)]
        results = [future.result() for future in futures]
    except KeyboardInterrupt:
        runner.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        sys.exit("stopped, no document written")
    pool.shutdown()
    minutes = (time.monotonic() - start) / 60
    failed = [result for result in results if result.failure]

    # write the document only from a whole run
    if arguments.only:
        say(f"all runs ended in {minutes:.1f} minutes, {len(failed)} failed. --only writes no document")
        sys.exit(1 if failed else 0)
    python = Path(sys.executable)
    command = f"{python.relative_to(ROOT) if python.is_relative_to(ROOT) else python} bench/crossings.py" \
        + (" --schematic" if arguments.schematic else "")
    misses, failures = write_document(config, results, minutes, command, arguments.schematic, source)
    say(f"all runs ended in {minutes:.1f} minutes with {len(misses)} misses and {len(failures)} failed runs, "
        f"written to {DOCUMENT}")
    for miss in misses:
        say(f"  missed {miss}")
    for failure in failures:
        say(f"  FAILED {failure}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()

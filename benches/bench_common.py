"""Deck assembly and runs shared by the command benches (lane, serializer, DLL lock)."""

import os
import resource
import subprocess
import threading
import time as clock
from concurrent.futures import Future
from pathlib import Path

import numpy as np

import run_deck

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "dll_line", "dll_pd", "dll_cp", "serializer", "driver", "slicer", "vref_ladder",
          "dqs_receiver", "dqs_delay", "deserializer", "gearbox", "zq_replica"]
GEARBOX = ROOT / "build" / "gearbox" / "gearbox.sp"
# largest transient step: at 5 ps the DLL's phase error moved 0.1 ps from a 1 ps run, for a fifth of the time
MAX_STEP = "5p"


class Setup:
    """Where a bench's decks get their models, parameters and cells, and where they run.

    Under signoff the header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and every
    block is its transistor schematic. A design run builds the same from the corner table for the
    blocks a bench names (all of them by default, the gearbox's cell netlist among them), and may
    swap chosen blocks for their bring-up views in benches/behavioural, or take a block from a file
    of its own (views, block name to path). netlist_files lists the files that netlist includes.
    cpu holds the CPU seconds of every run, by name. At most jobs runs go at once, whatever the
    number of threads that start them, and copies of a setup share that limit.
    """

    def __init__(self, corner=None, folder=None, behavioural=(), overrides=None, klu=None, views=None, jobs=1,
                 blocks=BLOCKS):
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist_files = [Path(os.environ["SIGNOFF_NETLIST"])]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.params = {name: float(os.environ[f"SIGNOFF_{name.upper()}"])
                           for name in ("res_factor", "cap_factor", "wire_factor")}
            self.behavioural = set()
            self.views = {}
            self.signoff = True
        else:
            self.corner = corner or "tt"
            self.folder = Path(folder or ROOT / "run" / "lane")
            entry = run_deck.corner(self.corner)
            self.params = {**entry.get("params", {}), **(overrides or {})}
            self.vdd = float(overrides.get("vdd", entry["vdd"])) if overrides else float(entry["vdd"])
            self.header = run_deck.header(self.corner, overrides)
            self.behavioural = set(behavioural)
            self.views = {block: Path(path).resolve() for block, path in (views or {}).items()}
            unknown = (set(self.views) | set(blocks)) - set(BLOCKS)
            if unknown:
                raise SystemExit(f"no block named {', '.join(sorted(unknown))}")
            if not blocks:
                raise SystemExit("a setup needs one block or more")
            unused = set(self.views) - set(blocks)
            if unused:
                raise SystemExit(f"a view of {', '.join(sorted(unused))}, which the bench does not include")
            self.netlist_files = self._design_files(blocks)
            self.signoff = False
        self.netlist = "".join(f'.include "{path}"\n' for path in self.netlist_files)
        self.klu = not self.behavioural if klu is None else klu
        self.cpu = {}
        self.jobs = jobs
        self.slots = threading.BoundedSemaphore(jobs)
        self.spent = threading.local()
        self.folder.mkdir(parents=True, exist_ok=True)

    def _design_files(self, blocks):
        paths = []
        for block in [block for block in BLOCKS if block in blocks]:
            if block in self.views:
                path = self.views[block]
            elif block in self.behavioural:
                path = ROOT / "benches" / "behavioural" / f"{block}.sp"
            elif block == "gearbox":
                path = GEARBOX
            else:
                path = ROOT / "circuits" / f"{block}.sp"
            if not path.exists():
                raise SystemExit(f"no view of {block}: {path} is missing (run make, or pass it as behavioural)")
            paths.append(path)
        return paths

    def is_behavioural(self, block):
        return block in self.behavioural

    def run(self, name, body, timeout=7200, direct_op=False):
        """Run header, cells and body as one deck in a folder of its own; return the log text.

        direct_op skips gmin and source stepping for the transient operating point (run_deck.OPTRAN_DIRECT).
        """
        models = "".join(f'.include "{ROOT / "channel" / name}"\n' for name in ("channel.sp", "dram.sp"))
        # klu halves the time of the larger decks, but fails to converge with the bring-up views' event-driven parts
        solver = ".options klu" if self.klu else ""
        text = "\n".join([f"* {name} at {self.corner}", self.header, solver, self.netlist, models, body, ".end", ""])
        optran = run_deck.OPTRAN_DIRECT if direct_op else run_deck.OPTRAN
        try:
            with self.slots:
                log, seconds = run_timed(text, self.folder / name, name, timeout, optran)
        except RuntimeError as error:
            # a failed run's CPU still counts against the part that started it
            self.spent.seconds = getattr(self.spent, "seconds", 0.0) + getattr(error, "cpu_s", 0.0)
            raise
        self.cpu[name] = seconds
        self.spent.seconds = getattr(self.spent, "seconds", 0.0) + seconds
        return log


def wire_overrides(factor):
    """Setup overrides for a bench's --wire-factor: none when it is not given."""
    if factor is None:
        return None
    if not np.isfinite(factor) or factor <= 0:
        raise ValueError(f"a wire factor must be a positive number, not {factor}")
    return {"wire_factor": factor}


def process_cpu():
    """CPU seconds of this process and of every child it has waited for, ngspice and the logic
    simulator among them."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def thread_cpu(setup):
    """CPU seconds of the calling thread, its own and those of the setup's runs that it started."""
    spent = getattr(setup, "spent", None)
    return clock.thread_time() + getattr(spent, "seconds", 0.0)


def in_background(setup, function, *args):
    """function(*args) on a thread of its own. The Future returned gains cpu_s, the thread's CPU
    seconds with its runs (thread_cpu), before it is done."""
    future = Future()

    def work():
        begun = thread_cpu(setup)
        try:
            value = function(*args)
        except BaseException as error:
            future.cpu_s = thread_cpu(setup) - begun
            future.set_exception(error)
        else:
            future.cpu_s = thread_cpu(setup) - begun
            future.set_result(value)

    threading.Thread(target=work, daemon=True).start()
    return future


def run_timed(text, folder, name, timeout, optran):
    """run_deck.run, which also returns the CPU seconds of the ngspice process (user and system)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_deck.spiceinit(folder, optran)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    output = folder / f"{name}.log"
    with open(output, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment, stdout=stream,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        # wait4 reaps the child itself, so that its own rusage is read even with other runs going
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    log = output.read_text(errors="replace")
    seconds = usage.ru_utime + usage.ru_stime
    bad = [line for line in log.split("\n") if run_deck.ERRORS.search(line)]
    if process.returncode or bad:
        error = RuntimeError(f"ngspice failed on {path}: {(bad or ['exit code %d' % process.returncode])[0].strip()}")
        error.cpu_s = seconds
        raise error
    return log, seconds


def read_columns(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise RuntimeError(f"{path}: {len(header)} columns, {len(names) + 1} expected")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise RuntimeError(f"{path}: the data do not match the header")
    columns = {"time": data[:, 0]}
    columns.update({name: data[:, index + 1] for index, name in enumerate(names)})
    time = columns["time"]
    keep = np.concatenate([[True], np.diff(time) > 0])
    return {name: value[keep] for name, value in columns.items()}


def wrdata(path, vectors):
    """Control lines that write the vectors to path as columns after the time."""
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=10", f"wrdata {path} " + " ".join(vectors)]


def pwl(points):
    """A PWL value list from (time, value) pairs, times strictly rising."""
    cleaned = []
    for time, value in points:
        if cleaned and time <= cleaned[-1][0]:
            time = cleaned[-1][0] + 1e-15
        cleaned.append((time, value))
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in cleaned) + ")"


def bits_pwl(bits, start, ui, edge, low, high, before=None):
    """PWL points of an NRZ stream whose bit k starts at start + k*ui, with linear edges centred there."""
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0] if before is None else before))]
    previous = points[0][1]
    for index, bit in enumerate(bits):
        value = level(bit)
        if value != previous:
            centre = start + index * ui
            points += [(centre - edge / 2, previous), (centre + edge / 2, value)]
            previous = value
    return points


def code_sources(prefix, nodes, code, vdd, resistance=100):
    """Static code inputs: a source per bit behind a resistor, as a register output would drive them."""
    lines = []
    for index, node in enumerate(nodes):
        level = vdd if code >> index & 1 else 0
        lines.append(f"v{prefix}{index} {node}_src 0 {level}")
        lines.append(f"r{prefix}{index} {node}_src {node} {resistance}")
    return lines


def measured(log, names):
    values = run_deck.measures(log)
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"the run printed no {', '.join(missing)}")
    return {name: values[name] for name in names}

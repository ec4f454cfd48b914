# ---------------------------------------------------------------------------
# spice.py  ngspice run folders, decks and waveforms
# ---------------------------------------------------------------------------
"""Runs plain ngspice decks inside the folder that signoff gives a bench.

A bench script calls `Run(name)`, writes its deck with `deck()`, starts it with
`start()` (or `run()`), and reads figures and waveforms back.  The models and
the leaf cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; assemblies
(vco, divider, tspc_div8, decalock) are included from spice/.
"""
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "ihp-sg13g2"

# Lines in an ngspice log that void a run
FATAL = re.compile(
    r"(^Error|error:|Timestep too small|singular matrix|"
    r"could not find a valid modelname|unknown subckt|unknown model|"
    r"no such vector|Simulation interrupted|run simulation\(s\) aborted|"
    r"Too many iterations without convergence|Fatal)", re.I | re.M)

STARTED = time.time()    # the bench's own start: its wall time is printed with its figures

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b",
                    re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner, supplies and the signoff files; fails outside signoff."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SimulationError(
            "missing %s: run benches through signoff "
            "(signoff sim signoff/decalock.toml BENCH --corner typ)" % ", ".join(missing))
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


RES_LIB = re.compile(r"^\.lib\s+\S*cornerRES\.lib\s+res_(typ|wcs|bcs)\s*$", re.M)


def resistor_corner(header):
    """The kit's resistor corner ('typ', 'wcs' or 'bcs') that a header selects."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise SimulationError("no header %s: %s" % (header, error))
    found = RES_LIB.findall(text)
    if len(found) != 1:
        raise SimulationError("%s selects %d resistor corners, not one" % (header, len(found)))
    return found[0]


def time_source(name, node, points, time_format="%.7e", value_format="%.6f"):
    """A voltage source from `node` to ground through `points` [(t, v)], linear between them.

    Written as a behavioural source of `time` (ngspice's B source with its
    pwl function), not as an independent PWL source: ngspice sets a
    breakpoint at every corner of an independent PWL source and restarts
    its integration there with a tiny first step, and at reference edges'
    corners the pulse generator's HBTs then failed Newton down to a
    2.5e-22 s step ('Timestep too small': the injection bench at a moved
    edge, and whole-deck lock runs at the end of an edge's ramp).  The
    behavioural source sets no breakpoint, so the time steps follow the
    circuit's own truncation error across the corners.
    """
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise SimulationError("source %s: its times must rise, %d points" % (name, len(points)))
    pairs = ", ".join((time_format + ", " + value_format) % (t, v) for t, v in points)
    return "b%s %s 0 v = pwl(time, %s)" % (name, node, pairs)


def assembly(name):
    path = os.path.join(ROOT, "spice", name + ".sp")
    if not os.path.isfile(path):
        raise SimulationError("no assembly %s" % path)
    return path


class Run:
    """One ngspice run in a folder of its own."""

    def __init__(self, name, env=None):
        self.env = env or environment()
        self.name = name
        self.folder = os.path.join(self.env["dir"], name)
        if os.path.isdir(self.folder):
            shutil.rmtree(self.folder)
        os.makedirs(self.folder)
        shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT,
                                 "libs.tech", "ngspice", ".spiceinit"), self.folder)
        self.deck_path = os.path.join(self.folder, "deck.sp")
        self.log_path = os.path.join(self.folder, "ngspice.log")
        self.process = None
        self.started = None
        self.seconds = None
        self.log = ""

    def path(self, file):
        return os.path.join(self.folder, file)

    def deck(self, body, assemblies=(), title=None):
        """Writes the deck: title, models, cells, assemblies, then body."""
        lines = ["* " + (title or self.name),
                 ".include %s" % self.env["header"],
                 ".include %s" % self.env["netlist"]]
        lines += [".include %s" % (name if os.path.isabs(name) else assembly(name))
                  for name in assemblies]
        with open(self.deck_path, "w") as handle:
            handle.write("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
        return self.deck_path

    def start(self):
        env = dict(os.environ, PDK=KIT)
        env.setdefault("PDK_ROOT", "/opt/pdk")
        self.started = time.time()
        self._log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=self.folder,
                                        stdout=self._log, stderr=subprocess.STDOUT,
                                        env=env)
        return self

    def wait(self, timeout):
        try:
            code = self.process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
            self._log.close()
            raise SimulationError("%s: time-out after %d s" % (self.name, timeout))
        self._log.close()
        self.seconds = time.time() - self.started
        with open(self.log_path, errors="replace") as handle:
            self.log = handle.read()
        bad = FATAL.search(self.log)
        if code != 0 or bad:
            tail = "\n".join(self.log.splitlines()[-15:])
            raise SimulationError("%s: ngspice exit %s%s\n%s" % (
                self.name, code, (", '%s'" % bad.group(0)) if bad else "", tail))
        return self

    def run(self, timeout):
        return self.start().wait(timeout)

    def figures(self):
        """Every 'name = value' line that the deck printed."""
        found = {}
        for key, value in FIGURE.findall(self.log):
            found[key.lower()] = float(value)
        return found

    def raw(self, file="out.raw"):
        return read_raw(self.path(file))


def read_raw(path):
    """Reads a binary ngspice raw file, real or complex."""
    if not os.path.isfile(path):
        raise SimulationError("no waveform file %s" % path)
    with open(path, "rb") as handle:
        data = handle.read()
    names, points, complex_values, binary_at = [], None, False, None
    offset = 0
    count = None
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            raise SimulationError("garbled raw file %s" % path)
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            complex_values = "complex" in line.lower()
        elif key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                if end < 0 or len(fields) < 2:
                    raise SimulationError("garbled raw file %s" % path)
                offset = end + 1
                names.append(fields[1].lower())
        elif key == "binary":
            binary_at = offset
            break
        elif key == "values":
            raise SimulationError("%s is ascii: write raw files with filetype=binary" % path)
    if count is None or points is None or not names:
        raise SimulationError("garbled raw file %s" % path)
    width = 2 if complex_values else 1
    if binary_at is None:
        raise SimulationError("garbled raw file %s" % path)
    values = np.frombuffer(data, dtype="<f8", offset=binary_at,
                           count=(len(data) - binary_at) // 8)
    if values.size < points * count * width:
        raise SimulationError("truncated raw file %s" % path)
    values = values[:points * count * width]
    values = values.reshape(points, count * width)
    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, i] for i, name in enumerate(names)}


def wait_all(runs, timeout):
    """Waits for runs started together; the first failure is raised."""
    deadline = time.time() + timeout
    error = None
    for run in runs:
        try:
            run.wait(max(1, deadline - time.time()))
        except SimulationError as failure:
            error = error or failure
    if error:
        raise error
    return runs


def report(figures, out=sys.stdout):
    """Prints figures as 'name = value', the form signoff reads, and the bench's wall time."""
    figures = dict(figures)
    figures.setdefault("wall_minutes", (time.time() - STARTED) / 60)
    for key, value in figures.items():
        out.write("%s = %.6g\n" % (key, value))
    out.flush()

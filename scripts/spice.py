"""ngspice runs for the Hualock benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, figure_map

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|no such vector|"
                     r"could not find|unknown subckt|aborted|cannot open", re.IGNORECASE | re.MULTILINE)
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"},
    "ss": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs"},
    "ff": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs"},
}
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "wcs", "bcs")


class SimulationError(Exception):
    """An ngspice run that failed or left no usable result, with the CPU seconds of that run when it ran."""

    def __init__(self, message, cpu=None):
        super().__init__(message)
        self.cpu = cpu


def say(message):
    """Report progress on standard error, so that standard output holds figures alone."""
    print(message, file=sys.stderr, flush=True)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root, KIT)


class Corner:
    """The corner's model header, cell netlist, supply and run folder."""

    def __init__(self, folder, header, netlist, name, vdd, temp):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.name = name
        self.vdd = vdd
        self.temp = temp
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.write_init()

    @classmethod
    def from_signoff(cls):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        environ = os.environ
        return cls(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                   environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]))

    @classmethod
    def standalone(cls, folder, name, cells, process=None, vdd=None, temp=None, passives=None, mismatch=False):
        """A corner for runs outside signoff: the kit's corner sections and the project's cells.

        name is a sign-off corner, whose process, supply, temperature and passive corner the other arguments
        can each replace (passives sets the rppd and cap corners together), so that the same call gives the
        crossings of process, supply and temperature. mismatch selects the kit's mos_<process>_mismatch
        section, whose draws change on every run unless the deck sets its own seed.
        """
        if name in CORNERS:
            corner = dict(CORNERS[name])
        elif None in (process, vdd, temp, passives):
            raise SimulationError(f"{name} is no sign-off corner, so it needs its process, supply, temperature "
                                  "and passive corner")
        else:
            corner = {}
        for key, value in (("process", process), ("vdd", vdd), ("temp", temp), ("res", passives), ("cap", passives)):
            if value is not None:
                corner[key] = value
        if corner["process"] not in PROCESSES or corner["res"] not in PASSIVES or corner["cap"] not in PASSIVES:
            raise SimulationError(f"{name}: no kit corner section for process {corner['process']}, "
                                  f"rppd {corner['res']} or cap {corner['cap']}")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        models = kit_root() / "libs.tech" / "ngspice" / "models"
        transistors = f"mos_{corner['process']}_mismatch" if mismatch else f"mos_{corner['process']}"
        lines = [f"* {name}",
                 f".lib {models}/cornerMOSlv.lib {transistors}",
                 f".lib {models}/cornerRES.lib res_{corner['res']}",
                 f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
                 f".temp {corner['temp']}",
                 f".param vdd={corner['vdd']}"]
        header = folder / "header.spice"
        header.write_text("\n".join(lines) + "\n")
        netlist = folder / "cells.spice"
        text = "\n".join(ROOT.joinpath("cells", cell + ".spice").read_text() for cell in cells)
        netlist.write_text(text + "\n")
        used = set(re.findall(r"\bsg13g2_[a-z0-9_]+", text, re.IGNORECASE)) - {"sg13g2_stdcell"}
        netlist.write_text(kit_cells(used, netlist) + "\n" + text + "\n")
        return cls(folder, header, netlist, name, corner["vdd"], corner["temp"])

    def write_init(self):
        """Write the .spiceinit that loads the kit's compiled device models."""
        osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, name, body, title=None):
        """Write a run deck: title, corner header, cells, then the bench body."""
        # The corner's supply goes last so that it overrides any value that a bench sets for its own runs.
        text = [title or f"{name} at {self.name}", f".include {self.header}", f".include {self.netlist}", body,
                f".param vdd={self.vdd}", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def run(self, name, body, required=(), title=None):
        """Run a deck in the corner's folder and return its figures and log text."""
        path = self.deck(name, body, title)
        log = self.folder / f"{name}.log"
        say(f"running {name} at {self.name}")
        with open(log, "w") as stream:
            status, cpu = run_measured(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                       stderr=subprocess.STDOUT, env=os.environ | {"PDK": KIT})
        text = log.read_text(errors="replace")
        failure = FAILURE.search(text)
        if failure:
            line = text[failure.start():].splitlines()[0].strip()
            raise SimulationError(f"{name}: {line}; see {log}", cpu)
        if status != 0:
            raise SimulationError(f"{name}: ngspice exited {status}; see {log}", cpu)
        try:
            figures = figure_map(text, required)
        except MeasureError as error:
            raise SimulationError(f"{name}: {error}; see {log}", cpu) from None
        say(f"finished {name} at {self.name} in {cpu:.1f} s of CPU")
        return figures, text, cpu


def run_measured(command, **options):
    """Run a command to its end and return its exit status and the CPU seconds of that process alone.

    The CPU comes from wait4 on the child itself. RUSAGE_CHILDREN would also count every other child that
    this process reaped meanwhile, which is wrong as soon as two runs overlap in threads.
    """
    try:
        process = subprocess.Popen(command, **options)
    except OSError as error:
        raise SimulationError(f"cannot run {command[0]}: {error}") from None
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    # Tell Popen that the child is reaped, so that it never waits for it again.
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def deck_body(text):
    """A deck's text without its title line and .end, ready to follow a corner header."""
    lines = text.splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def fill(template, values):
    """A deck template in benches/ with each {{KEY}} replaced; a placeholder left unfilled fails."""
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    if "{{" in text:
        raise SimulationError(f"{template} has a placeholder left unfilled")
    return text


def bench_body(path):
    """A bench deck file without its title line and .end."""
    text = Path(path).read_text()
    if not text.strip():
        raise SimulationError(f"{path} is empty")
    return deck_body(text)


def with_kit_cells(corner, body):
    """Add the kit cells that a bench uses and the cell netlist lacks, as signoff does for a deck."""
    used = set(re.findall(r"\bsg13g2_[a-z0-9_]+", body, re.IGNORECASE))
    return kit_cells(used, corner.netlist) + "\n" + body


def kit_cells(names, netlist):
    """Subcircuits of the kit's standard cells that a deck uses and the cell netlist does not hold."""
    library = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    present = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))
    present = {name.lower() for name in present}
    wanted = {name.lower() for name in names} - present
    blocks, current = {}, None
    for line in library.read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            current = match.group(1).lower()
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if re.match(r"\s*\.ends", line, re.IGNORECASE):
                current = None
    missing = wanted - set(blocks)
    if missing:
        raise SimulationError("the kit has no cell " + ", ".join(sorted(missing)))
    return "\n".join("\n".join(blocks[name]) for name in sorted(wanted))

# ----------------------------------------------------------------------
# spice.py
# ngspice sessions with the kit's models.
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from droopguard import kit
from droopguard.kit import KIT

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")

# Lines of ngspice output that void a run
TROUBLE = re.compile(r"error|failed|out of interval|timestep too small|singular|not found|no such",
                     re.IGNORECASE)


class SimulationError(Exception):
    pass


def kit_root():
    root = kit.root()
    if not root.is_dir():
        raise SimulationError(f"no {KIT} under {root.parent}; set PDK_ROOT")
    return root


def model_library(process):
    """cornerMOSlv.lib and the section of one process corner."""
    path = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return f".lib {path} mos_{process}"


def header(process, temp, vdd):
    """Model, temperature and supply lines of a deck run outside sign-off."""
    return [model_library(process), f".temp {temp:g}", f".param vdd={vdd:g}"]


def prepare(folder):
    """Run folder with the kit's .spiceinit on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"{init} is missing")
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return folder


def environment():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent))


def signoff_settings(names):
    """Settings that sign-off gives a command bench, SIGNOFF_VDD as a number."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run this bench from signoff")
    values = {name: os.environ[name] for name in names}
    if "SIGNOFF_VDD" in values:
        try:
            values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
        except ValueError as error:
            raise SimulationError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}") from error
    return values


def measures(lines, names, context):
    """Values of the named measures; a failed, garbled or missing one is an error."""
    for line in lines:
        if TROUBLE.search(line) and not line.lstrip().startswith("ngspice"):
            raise SimulationError(f"{context}: {line.strip()}")
    found = {}
    for line in lines:
        match = MEASURE.match(line.strip())
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{context}: no value for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------
# Interactive session
# ----------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, fed one circuit at a time."""

    def __init__(self, folder, log_name="session.log"):
        self.folder  = prepare(folder)
        self.count   = 0
        self.log     = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, env=environment(), text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command([])

    def command(self, lines):
        """Send lines and read the output up to a marker."""
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            for line in lines + [f"echo {marker}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError("ngspice ended early") from error
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended early; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                return output
            output.append(line.rstrip("\n"))

    def load(self, name, netlist):
        """Load the circuit that later runs alter by parameter."""
        path = self.folder / f"{name}.cir"
        path.write_text(netlist)
        measures(self.command([f"source {path.name}"]), [], name)

    def alter(self, parameters):
        return [f"alterparam {name} = {value:.9g}" for name, value in parameters.items()] + ["reset"]

    def rerun(self, parameters, analysis, meas, context):
        """One analysis with new parameter values, and its measures."""
        lines = self.alter(parameters) + [analysis]
        lines += [f"meas {line}" for line in meas]
        lines.append("destroy all")
        names = [line.split()[1].lower() for line in meas]
        return measures(self.command(lines), names, context)

    def operating_point(self, parameters, values, context):
        """Operating point and the printed value of each expression."""
        lines = self.alter(parameters) + ["op"]
        lines += [f"let {label} = {expression}" for label, expression in values.items()]
        lines += [f"print {label}" for label in values]
        lines.append("destroy all")
        return measures(self.command(lines), [label.lower() for label in values], context)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# ----------------------------------------------------------------------
# Batch deck
# ----------------------------------------------------------------------

def run_deck(deck, folder, names):
    """Run a deck in batch and return its named measures."""
    folder = prepare(folder)
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SimulationError(f"{deck} is missing")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment(),
                            text=True, capture_output=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit status {result.returncode}")
    return measures(output.splitlines(), [name.lower() for name in names], deck.name)

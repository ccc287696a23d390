# ==============================================================================
# spice.py  ngspice runs and netlist reading for the model
# ==============================================================================
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Printed figures and tables
# ------------------------------------------------------------------------------
def read_figures(text, names):
    """Values of the "name = number" lines of a log; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SpiceError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SpiceError(f"{name} = {value} is not a number")
        if not np.isfinite(found[name]):
            raise SpiceError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("not printed: " + ", ".join(missing))
    return found


def read_table(path, columns):
    """Columns of a wrdata file: the scale and each vector, as (points, columns)."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path.name}: {error}")
    # wrdata repeats the scale before every vector
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SpiceError(f"{path.name}: {data.shape[1]} columns for {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name}: values that are not finite")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])


def bench_module(name):
    """A script of bench/ loaded as a module."""
    location = ROOT / "bench" / f"{name}.py"
    loaded = importlib.util.spec_from_file_location(f"bench_{name}", location)
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


def read_raw(path):
    """Names, kinds and values of an ngspice raw file, by the stress reader."""
    stress = bench_module("stress")
    try:
        return stress.read_raw(path)
    except (OSError, stress.RawError) as error:
        raise SpiceError(str(error))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
class Runner:
    """Writes decks into one run folder and simulates them on one thread each."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.exists():
                raise SpiceError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", self.folder / ".spiceinit")
        self.environment = dict(os.environ, PDK="ihp-sg13g2")

    def run(self, name, body, control, timeout=1800):
        """Simulates a deck and returns its log; an ngspice error fails."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(
            f"* model block simulation {name}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f"{resolve_includes(body)}\n"
            ".control\n"
            "set num_threads=1\n"
            f"{control}\n"
            ".endc\n"
            ".end\n")
        # Messages on stderr keep their place among the printed lines only with stdout line
        # buffered, and failures() reads which operating point a message belongs to.
        try:
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name],
                                    cwd=self.folder, env=self.environment,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice timed out")
        log = result.stdout
        (self.folder / f"{name}.log").write_text(log)
        bad = failures(log)
        if result.returncode != 0 or bad:
            raise SpiceError(f"{name}: ngspice failed: " + (bad[0] if bad else log[-300:]))
        return log

    def path(self, name):
        return self.folder / name


def resolve_includes(text):
    """Project-relative .include lines made absolute, nested files inlined."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not Path(match.group(1)).is_absolute():
            lines.append(resolve_includes((ROOT / match.group(1)).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Log screening
# ------------------------------------------------------------------------------
FAILURE = re.compile(r"\berror\b|\bfatal\b|osdi\((?:err|fatal)\)|couldn't be loaded|"
                     r"timestep too small|aborted|transient op|singular matrix|stepping failed",
                     re.I)

# Messages of an operating point search, each matched as a whole line, with what each means.
# A search is let pass only where one of its steppings completed, so its singular matrix and
# failed steppings void the run wherever none completed before the search ended.
STEPPING = r"(?:[Dd]ynamic gmin|[Tt]rue gmin|spice3 gmin|[Ss]ource) stepping"
SINGULAR = r"singular matrix:\s+check nodes? \S+(?: and \S+)?|singular matrix detected at .*"
SEARCH = {
    "singular":  (rf"Warning: (?:{SINGULAR})", "a point with a node that has no DC path yet"),
    "started":   (rf"Note: Starting {STEPPING}", "a homotopy begins after the plain solve"),
    "failed":    (rf"Warning: {STEPPING} failed", "one homotopy gave up and the next begins"),
    "completed": (rf"Note: {STEPPING} completed", "the point was found, clearing its messages"),
}

# blank lines and a device model's own messages, which a search may hold without ending
QUIET = re.compile(r"\s*|OSDI\((?:debug|info)\) .*")


def search_message(line):
    """The kind of an operating point search's message, or None."""
    for kind, (pattern, _) in SEARCH.items():
        if re.fullmatch(pattern, line.strip()):
            return kind
    return None


def failures(log):
    """Lines of an ngspice log that void its run.

    A singular matrix or a failed stepping passes only where a stepping of that same
    operating point then completed. An operating point that fell back on a transient
    leaves the shifters' latches undecided, so it fails.
    """
    bad, pending = [], []
    for line in log.splitlines():
        kind = search_message(line)
        if kind == "completed":
            pending = []
        elif kind in ("singular", "failed"):
            pending.append(line)
        elif kind is None:
            if FAILURE.search(line):
                bad.append(line)
            if not QUIET.fullmatch(line):
                bad += pending
                pending = []
    return bad + pending


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def statements(text):
    """Lines of a deck with continuations joined and comments dropped, as token lists."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    tokens = [line.split("$")[0].split() for line in joined]
    return [line for line in tokens if line and not line[0].startswith("*")]


def subcircuit(text, name):
    """Instance lines of one subcircuit, as token lists."""
    body, inside = [], False
    for tokens in statements(text):
        if tokens[0].lower() == ".subckt":
            inside = tokens[1].lower() == name.lower()
            continue
        if tokens[0].lower() == ".ends":
            if inside:
                return body
            continue
        if inside:
            body.append(tokens)
    raise SpiceError(f"no subcircuit {name}")


def devices(body, model, nodes):
    """Instances of a model whose first nodes match, None matching any node."""
    found = []
    for tokens in body:
        if model.lower() not in [token.lower() for token in tokens]:
            continue
        at = [token.lower() for token in tokens].index(model.lower())
        terminals = [token.lower() for token in tokens[1:at]]
        if all(want is None or terminals[k] == want.lower()
               for k, want in enumerate(nodes) if k < len(terminals)):
            found.append(tokens)
    return found


def parameter(tokens, key):
    """A size parameter of an instance, in metres."""
    for token in tokens:
        if token.lower().startswith(key + "="):
            return number(token.split("=", 1)[1])
    raise SpiceError(f"{tokens[0]} has no {key}")


def number(text):
    """A SPICE number with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SpiceError(f"{text} is not a number")
    return float(match.group(1)) * scales.get(match.group(2) or "", 1.0)

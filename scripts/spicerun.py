# Bench runs outside signoff

import dataclasses
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*(?:(?:error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|"
                   r"unable to open|cannot open|^\s*too (?:few|many) parameters for subcircuit|unknown subckt", re.I)


class RunError(Exception):
    pass


def progress(text):
    print(text, flush=True)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: tuple = ()

    def but(self, name, **changes):
        return dataclasses.replace(self, name=name, **changes)

    def describe(self):
        params = ", ".join(f"{key} {value:g} V" for key, value in self.params)
        return (f"mos {self.process}, hbt {self.hbt}, res {self.res}, cap {self.cap}, "
                f"{self.temp:g} C, vdd {self.vdd:g} V" + (f", {params}" if params else ""))


def library_sections(corner):
    """Section of each corner library of the kit for a corner."""
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    return {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
            "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{diode}"}


def header(corner, options, params=(), pdk_root=None):
    """Models, options, temperature and parameters of one run."""
    folder = f"{pdk_root or os.environ['PDK_ROOT']}/{MODELS}"
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in library_sections(corner).items()]
    lines.append(f".include {folder}/sg13g2_bondpad.lib")
    lines.append(f".option seed=1 {options}".rstrip())
    lines.append(f".temp {corner.temp:g}")
    return lines + parameter_lines(corner, params)


def parameter_lines(corner, params=()):
    lines = [f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.params]
    lines += [f".param {key}={value:g}" for key, value in params]
    return lines


EXTRACTED = "build/extracted/{cell}.spice"


class Config:
    """The project's sign-off configuration with its included files."""

    def __init__(self, path=None):
        self.path = Path(path or ROOT / "signoff" / "tia.toml")
        self.root = ROOT if path is None else self.path.resolve().parent.parent
        self.data = {}
        self._read(self.path)
        self.corners = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                              entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                              tuple((key, float(value)) for key, value in entry.get("params", {}).items()))
                        for entry in self.data.get("corner", [])}
        self.benches = {entry["name"]: entry for entry in self.data.get("bench", [])}
        self.rows = self.data.get("spec", [])
        self.options = self.data.get("spice", {}).get("options", "")

    def _read(self, path):
        with open(path, "rb") as file:
            data = tomllib.load(file)
        for name in [data.pop("include")] if isinstance(data.get("include"), str) else data.pop("include", []):
            self._read(self.root / name)
        for key, value in data.items():
            if isinstance(value, list):
                self.data.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                self.data.setdefault(key, {}).update(value)
            else:
                self.data[key] = value

    def cell_files(self, drawn=True, given=()):
        library = self.data.get("library", {})
        pattern = library.get("schematic", "circuits/{cell}.spice")
        files = {cell: self.root / pattern.format(cell=cell) for cell in library.get("cells", [])}

        # Take a drawn cell from its extraction, as the sign-off command does
        for entry in self.data.get("cell", []):
            if drawn and entry.get("layout") and entry.get("name") in files and entry["name"] not in given:
                extracted = self.root / EXTRACTED.format(cell=entry["name"])
                if not extracted.is_file():
                    raise RunError(f"{extracted} is missing: run 'signoff extract {self.path.relative_to(self.root)} {entry['name']}'")
                files[entry["name"]] = extracted
        return files


def spice_init(folder, pdk_root=None):
    """Start-up file with one thread and the kit's compiled models, and the environment that finds it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted(Path(pdk_root or os.environ["PDK_ROOT"], OSDI).glob("*.osdi"))
    if not osdi:
        raise RunError(f"no compiled models in {Path(pdk_root or os.environ['PDK_ROOT'], OSDI)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def expand(text, root):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)


def inline(path, root, replace, seen=()):
    """A project file's lines with $ROOT filled in and its project includes read in place."""
    path = Path(path)
    if path in seen:
        raise RunError(f"{path} includes itself")
    try:
        text = expand(path.read_text(), root)
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        other = Path(match[1]) if match else None
        if other is not None and not other.is_absolute():
            other = path.parent / other
        if other is not None and other.resolve().is_relative_to(Path(root).resolve()):
            other = other.resolve()
            lines += inline(replace.get(other, other), root, replace, seen + (path,))
        else:
            lines.append(line)
    return lines


def deck_body(path, root, replace=None):
    """A bench deck without its title and .end, with project includes read in."""
    lines = inline(path, root, {Path(key).resolve(): value for key, value in (replace or {}).items()})
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    return body


def with_control(body, extra=(), control=None):
    """The body with lines added at the end of its control section, or that section replaced."""
    starts = [k for k, line in enumerate(body) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RunError("the deck needs exactly one .control section")
    if control is not None:
        return body[:starts[0] + 1] + list(control) + body[ends[0]:]
    return body[:ends[0]] + list(extra) + body[ends[0]:]


def write_deck(folder, title, corner, options, cells, body, params=()):
    lines = [f"* {title}"] + header(corner, options, params)
    lines += [f".include {path}" for path in cells]
    lines += body
    lines += parameter_lines(corner, params)
    lines.append(".end")
    deck = Path(folder) / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_figures(text):
    """Every 'name = number' line of a log, the last value of each name kept."""
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            value = float(match[2])
            if math.isfinite(value):
                figures[match[1].lower()] = value
    return figures


def failed_measures(text):
    return [next(name for name in match.groups() if name).lower()
            for match in map(FAILED_MEASURE.match, text.split("\n")) if match]


def find_errors(text, may_fail=()):
    """Lines of a log that void its run, a failed measure outside may_fail among them."""
    allowed = {name.lower() for name in may_fail}
    found = [line.strip()[:160] for line in text.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    found += [f"measure {name} failed" for name in failed_measures(text) if name not in allowed]
    return found


@dataclasses.dataclass
class Result:
    figures: dict
    errors: list
    seconds: float
    folder: Path

    @property
    def failed(self):
        return bool(self.errors)


def simulate(folder, deck, environment, minutes):
    """Run ngspice on a deck in its folder, and return its log."""
    log = Path(folder) / "run.log"
    command = ["ngspice", "-b", str(deck)]
    try:
        with open(log, "w") as output:
            finished = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                      timeout=60 * minutes)
        code = finished.returncode
    except subprocess.TimeoutExpired:
        code = None
    text = log.read_text(errors="replace")
    if code is None:
        return text, [f"ngspice ran past {minutes} minutes"]
    return text, [f"ngspice exited with {code}"] if code else []


def post_process(command, folder, corner, root, environment, minutes):
    """Run a bench's post script in the project root, on the files of one run folder."""
    log = Path(folder) / "post.log"
    environment = dict(environment, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner.name,
                       SIGNOFF_PROCESS=corner.process, SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_TEMP=f"{corner.temp:g}",
                       PYTHONPATH=str(root))
    environment.update({f"SIGNOFF_{key.upper()}": f"{value:g}" for key, value in corner.params})
    try:
        with open(log, "w") as output:
            finished = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=root, env=environment,
                                      stdout=subprocess.PIPE, stderr=output, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        return {}, [f"post script ran past {minutes} minutes"]
    with open(log, "a") as output:
        output.write(finished.stdout)
    if finished.returncode:
        tail = [line for line in log.read_text(errors="replace").split("\n") if line.strip()][-1:]
        return {}, [f"post script exited with {finished.returncode}: {' '.join(tail)[:160]}"]
    return read_figures(finished.stdout), []


def run_deck(folder, title, corner, options, cells, body, params=(), minutes=30, may_fail=(), post=None, root=ROOT):
    """A deck body at one corner in a folder of its own: deck, ngspice, post script, figures."""
    started = time.time()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("run.log", "post.log"):
        (folder / old).unlink(missing_ok=True)
    try:
        missing = [str(path) for path in cells if not Path(path).exists()]
        if missing:
            raise RunError(f"missing cell file {missing[0]}")
        deck = write_deck(folder, title, corner, options, cells, body, params)
        environment = dict(os.environ, ROOT=str(root), **spice_init(folder))
        text, errors = simulate(folder, deck, environment, minutes)
        errors += find_errors(text, may_fail)
        figures = read_figures(text)
        if not errors and post:
            more, errors = post_process(post, folder, corner, root, environment, minutes)
            figures.update(more)
        if not errors and not figures:
            errors = ["the run printed no figure"]
    except RunError as error:
        figures, errors = {}, [str(error)]
    return Result(figures, errors, time.time() - started, folder)


def run_bench(config, bench, corner, folder, params=(), cells=None, replace=None, extra=(), control=None, post=True):
    """One bench of the configuration at one corner, with cells or included files swapped where asked."""
    entry = config.benches[bench]
    try:
        body = deck_body(config.root / entry["deck"], config.root, replace)
        body = with_control(body, extra, control) if extra or control is not None else body
    except RunError as error:
        return Result({}, [str(error)], 0.0, Path(folder).resolve())
    files = dict(config.cell_files(given=tuple(cells or ())), **(cells or {}))
    return run_deck(folder, f"{bench} at {corner.name}", corner, config.options, list(files.values()), body, params,
                    float(entry.get("minutes", 30)), entry.get("may_fail", []), entry.get("post") if post else None,
                    config.root)


def bisect(function, low, high, target, tolerance, steps=20):
    """The x in [low, high] where a monotonic function meets target within tolerance, in at most steps evaluations."""
    if steps < 2:
        raise RunError("a bisection needs at least two steps")
    below, above = function(low) - target, function(high) - target
    if below * above > 0:
        raise RunError(f"no root between {low:g} and {high:g}: the function is {below:+g} and {above:+g} off its target")
    for x, error in ((low, below), (high, above)):
        if abs(error) <= tolerance:
            return x
    for _ in range(steps - 2):
        middle = 0.5 * (low + high)
        error = function(middle) - target
        if abs(error) <= tolerance:
            return middle
        if (error < 0) == (below < 0):
            low, below = middle, error
        else:
            high = middle
    raise RunError(f"no value within {tolerance:g} of {target:g} after {steps} steps, last bracket {low:g} to {high:g}")


def parallel(tasks, jobs):
    """Run callables on at most jobs threads, and return their results in order."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda task: task(), tasks))


def git_describe(root):
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if found.returncode:
        raise RunError(f"git describe failed: {found.stderr.strip()}")
    return found.stdout.strip()


def command_line():
    return " ".join(shlex.quote(word) for word in [Path(sys.argv[0]).as_posix(), *sys.argv[1:]])


def failure_lines(failures):
    """A page's closing section, every failure once, in the order met."""
    return ["", "Failures", "--------", ""] + ([f"- {text}" for text in dict.fromkeys(failures)] or ["No run failed."])


def table(header, rows):
    """A reStructuredText grid table."""
    rows = [[str(text) for text in row] for row in rows]
    widths = [max(len(row[k]) for row in [list(header)] + rows) for k in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(row):
        return "| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |"

    return "\n".join([rule, line(header), rule.replace("-", "=")] + [part for row in rows for part in (line(row), rule)])

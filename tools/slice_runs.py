"""Cost and accuracy of the integration settings on short runs of the transistor benches."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/wurmep.toml"
FRAME = "benches/frame.inc"
WHOLE = "benches/whole.sp"
POWER_STAGE = "benches/power_stage.sp"
WORK = "build/speed"

OLD = "method=gear reltol=1e-3 abstol=1e-11 vntol=1e-6 rshunt=1e12"
REFERENCE = "method=gear reltol=1e-4 abstol=1e-11 vntol=1e-6 rshunt=1e12 trtol=1"
SLICE = 1e-6
CHARGE_LIMIT_PCT = 0.5
VDD_LIMIT_MV = 1.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORD = r"(?:\{[^}]*\}|'[^']*'|\S+)"


class SliceError(Exception):
    pass


@dataclass
class Settings:
    name: str
    options: str
    commands: list


@dataclass
class Run:
    corner: str
    settings: str
    wall: float = 0.0
    accepted: int = 0
    iterations: int = 0
    reached: float = 0.0
    stop: float = 0.0
    stall: str = ""
    error: str = ""
    measures: dict = None

    @property
    def complete(self):
        return not self.error and not self.stall and self.reached >= self.stop * (1 - 1e-6)


# numbers and logs

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SliceError(f"not a number: {text!r}")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def log_value(text, label, kind=float):
    found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise SliceError(f"the log has no '{label}'")
    try:
        return kind(found[-1])
    except ValueError:
        raise SliceError(f"'{label}' reads {found[-1]!r}") from None


def read_rusage(text):
    return {"accepted": log_value(text, "Accepted timepoints", int), "iterations": log_value(text, "Transient iterations", int)}


def read_end(text):
    """The last time point, and the time of a 'timestep too small' stop if there was one."""
    reached = log_value(text, "slice_reached")
    stall = re.search(r"(?mi)^.*timestep too small.*$", text)
    if not stall:
        return reached, ""
    at = re.search(rf"time\s*=\s*({NUMBER})", stall[0])
    where = f"{float(at[1]) * 1e6:.4f} us" if at else "an unknown time"
    return reached, f"timestep too small at {where}: {stall[0].strip()}"


def read_measures(text, names):
    values = {}
    for name in names:
        if re.search(rf"(?mi)^\s*(error: measure\s+{name}\b|\.?meas\w*\s+\w+\s+{name}\b.*failed)", text):
            raise SliceError(f"the measure {name} failed")
        found = re.findall(rf"(?mi)^{name}\s*=\s*(\S+)", text)
        if not found:
            raise SliceError(f"the log has no measure {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SliceError(f"the measure {name} reads {found[-1]!r}") from None
    return values


# comparisons

def speed_ratio(old_wall, new_wall):
    return old_wall / new_wall


def charge_difference_pct(reference, new):
    return (new - reference) / reference * 100


def vdd_difference_mv(reference, new):
    return (new - reference) * 1e3


# settings

def options_of(text):
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(r"(?mi)^\.options?\b(.*)$", text)
    if not found:
        raise SliceError("no .options line")
    return " ".join(" ".join(line.split(";")[0].split()) for line in found)


def effective_trtol(options, commands):
    """trtol as ngspice uses it with XSPICE devices in the circuit."""
    given = re.findall(rf"(?i)\btrtol\s*=\s*({NUMBER})", options)
    trtol = float(given[-1]) if given else 7.0
    if trtol <= 1:
        return trtol
    override = [re.fullmatch(rf"(?i)set\s+xtrtol\s*=\s*({NUMBER})", line.strip()) for line in commands]
    override = [match for match in override if match]
    return float(int(float(override[-1][1]))) if override else 1.0


def read_config(root):
    config, todo = {}, [root / CONFIG]
    while todo:
        part = tomllib.loads(todo.pop(0).read_text())
        includes = part.pop("include", [])
        todo += [root / name for name in ([includes] if isinstance(includes, str) else includes)]
        for key, value in part.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            elif isinstance(value, dict) and isinstance(config.get(key), dict):
                config[key] = config[key] | value
            else:
                config[key] = value
    return config


def project_settings(root, config):
    spice = config.get("spice", {})
    options = " ".join(filter(None, [spice.get("options", ""), options_of((root / FRAME).read_text())]))
    commands = [str(line) for line in spice.get("init", []) if str(line).split()[:1] == ["set"]]
    return Settings("new", options, commands)


# decks

def corner_table(config):
    corners = {}
    for entry in config.get("corner", []):
        corners[entry["name"]] = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
                                  "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"),
                                  "hbt": entry.get("hbt", "typ"), "params": entry.get("params", {})}
    if not corners:
        raise SliceError(f"{CONFIG} and its includes define no corner")
    return corners


def model_lines(corner, kit):
    models = f"{kit}/libs.tech/ngspice/models"
    process = corner["process"]
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{corner['res']}"),
                ("CAP", f"cap_{corner['cap']}"), ("HBT", f"hbt_{corner['hbt']}"),
                ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    return [f".lib {models}/corner{name}.lib {section}" for name, section in sections] + [f".include {models}/sg13g2_bondpad.lib"]


def flatten(path, root, parents=()):
    """The deck with the project's includes read in, less comments and continuation breaks."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text())
    lines = [line.rstrip() for line in text.split("\n")]
    if not parents:
        lines = lines[1:]
    joined = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    found = []
    for line in joined:
        include = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if re.match(r"(?i)\s*\.lib\b", line):
            raise SliceError(f"{path}: a deck loads no models of its own: {line}")
        if not include:
            found.append(line)
            continue
        name = Path(os.path.expandvars(include[1]))
        other = name if name.is_absolute() else (path.parent / name if (path.parent / name).exists() else root / name)
        if not other.exists():
            raise SliceError(f"{path}: no file {include[1]}")
        if other not in parents:
            found += flatten(other, root, (*parents, path))
    return found


def deck_body(lines, stop=None):
    """The deck without its options, control block and .end. With stop, its one .tran ends there.

    Returns the lines and the end of the transient in seconds."""
    kept, control, ends = [], False, []
    for line in lines:
        first = line.split()[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if first in (".options", ".option", ".end"):
            continue
        tran = re.fullmatch(rf"(?i)\s*(\.tran\s+{WORD}\s+)({WORD})(.*)", line)
        if tran:
            if stop is not None:
                line = f"{tran[1]}{stop:g}{tran[3]}"
            ends.append(stop if stop is not None else spice_number(tran[2]))
        kept.append(line)
    if len(ends) != 1:
        raise SliceError(f"the deck needs exactly one .tran, not {len(ends)}")
    return kept, ends[0]


def cells_text(root, config, kit):
    library = config.get("library", {})
    pattern = library.get("schematic", "spice/{cell}.sp")
    parts = ["* project cells and the kit's standard cells"]
    for cell in library.get("cells", []):
        parts.append((root / pattern.format(cell=cell)).read_text())
    parts.append(f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return "\n".join(parts) + "\n"


def spiceinit_text(root, config, kit):
    spice = config.get("spice", {})
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    lines += [f"osdi '{root / path}'" for path in spice.get("osdi", [])]
    lines += [f"setcs sourcepath = ( $sourcepath '{root}' )"]
    # Only the set lines are integration settings; any other start-up line holds for every run.
    lines += [str(line) for line in spice.get("init", []) if str(line).split()[:1] != ["set"]]
    return "\n".join(lines) + "\n"


def run_deck(title, corner, params, body, settings, include=()):
    trtol = effective_trtol(settings.options, settings.commands)
    values = [("vdd", corner["vdd"]), *corner["params"].items(), *params.items()]
    param_lines = [f".param {name}={value}" for name, value in values]
    lines = [f"* {title}", *model_lines(corner, kit_root()), ".option seed=1", f".temp {corner['temp']}", *param_lines]
    lines += [f'.include "{path}"' for path in include]
    lines += [".include cells.spice", *body, *param_lines]
    # ngspice forgets one of the last parameters defined twice; the spares take that loss
    lines.append(".param " + " ".join(f"slice_spare{n}=0" for n in range(100)))
    # The power stage has no XSPICE device, so ngspice would keep trtol at 7 there. It is given
    # as the whole top would use it, so that both benches run with the same settings.
    lines.append(f".options {settings.options} trtol={trtol:g}")
    lines += [".control", *settings.commands, "run", "let slice_reached = time[length(time) - 1]",
              "print slice_reached", "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kit_root():
    if "PDK_ROOT" not in os.environ:
        raise SliceError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


# runs

def simulate(folder, deck_text, cells, init_dir, stop, corner, settings, measures=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck_text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init_dir), "OMP_NUM_THREADS": "1"}
    result = Run(corner, settings, stop=stop)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    result.wall = time.monotonic() - start
    text = (folder / "run.log").read_text(errors="replace")
    try:
        result.reached, result.stall = read_end(text)
        usage = read_rusage(text)
        result.accepted, result.iterations = usage["accepted"], usage["iterations"]
        if done.returncode != 0:
            raise SliceError(f"ngspice exit code {done.returncode}")
        if measures and result.complete:
            result.measures = read_measures(text, measures)
    except SliceError as error:
        result.error = f"{error}; see {folder / 'run.log'}"
    return result


def reach_text(run):
    if run.error:
        return "failed"
    if run.complete:
        return "yes"
    return f"stopped at {run.reached * 1e6:.4f} us"


def print_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    for row in [header, ["-" * width for width in widths], *rows]:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


def print_problems(runs):
    for run in runs:
        if run.error or run.stall or not run.complete:
            print(f"{run.corner} {run.settings}: {run.error or run.stall or 'ended early'}")


def frozen_libraries(lines, folder):
    """The deck with each d_cosim library replaced by a copy taken now.

    Other work rebuilds the controller while a comparison runs, and both runs of a pair must
    simulate the same one."""
    folder.mkdir(parents=True, exist_ok=True)

    def copy(match):
        library = Path(match[2])
        if not library.is_file():
            raise SliceError(f"no d_cosim library {library}; run make rtl")
        # a new file, not one written over, as a running ngspice may have the last copy mapped
        part = folder / f"{library.name}.part"
        shutil.copyfile(library, part)
        os.replace(part, folder / library.name)
        return f"{match[1]}{folder / library.name}{match[3]}"

    return [re.sub(r'(?i)(\bsimulation\s*=\s*")([^"]+\.so)(")', copy, line) for line in lines]


def prepare(root, bench):
    config = read_config(root)
    kit = kit_root()
    work = root / WORK
    (work / "spice").mkdir(parents=True, exist_ok=True)
    (work / "spice" / ".spiceinit").write_text(spiceinit_text(root, config, kit))
    include = [root / path for path in config.get("spice", {}).get("include", [])]
    lines = frozen_libraries(flatten(root / bench, root), work / "cosim")
    return config, work, cells_text(root, config, kit), include, lines


def print_settings(settings_list):
    for settings in settings_list:
        trtol = effective_trtol(settings.options, settings.commands)
        extra = "".join(f", {line}" for line in settings.commands)
        print(f"{settings.name}: .options {settings.options}{extra} (trtol {trtol:g})")
    print()


def run_pairs(corners, table, pair_of_settings, simulate_one):
    """Each corner with both settings, one run after the other."""
    pairs = []
    for name in corners or table:
        pair = []
        for settings in pair_of_settings:
            run = simulate_one(name, table[name], settings)
            pair.append(run)
            print(f"{name} {settings.name}: {run.wall:.1f} s, {reach_text(run)}", file=sys.stderr, flush=True)
        pairs.append(pair)
    return pairs


def speed(root, corners):
    config, work, cells, include, lines = prepare(root, WHOLE)
    body, stop = deck_body(lines, SLICE)
    old, new = Settings("old", OLD, []), project_settings(root, config)
    print_settings([old, new])

    def slice_run(name, corner, settings):
        title = f"{WHOLE} for {SLICE * 1e6:g} us at {name}, {settings.name} settings"
        deck = run_deck(title, corner, {"activity": 1}, body, settings, include)
        return simulate(work / f"whole_{name}_{settings.name}", deck, cells, work / "spice", stop, name, settings.name)

    pairs = run_pairs(corners, corner_table(config), (old, new), slice_run)
    rows = []
    for pair in pairs:
        ratio = f"{speed_ratio(pair[0].wall, pair[1].wall):.2f}" if all(run.complete for run in pair) else "-"
        for run, shown in zip(pair, ("", ratio)):
            rows.append([run.corner, run.settings, f"{run.wall:.1f}", run.accepted, run.iterations, reach_text(run), shown])
    print_table(["corner", "settings", "wall s", "points", "iterations", f"reached {SLICE * 1e6:g} us", "old/new wall"], rows)
    runs = [run for pair in pairs for run in pair]
    print_problems(runs)
    return all(run.complete for run in runs)


def accuracy(root, corners):
    config, work, cells, include, lines = prepare(root, POWER_STAGE)
    body, stop = deck_body(lines)
    reference, new = Settings("reference", REFERENCE, []), project_settings(root, config)
    print_settings([reference, new])

    def power_stage_run(name, corner, settings):
        title = f"{POWER_STAGE} at {name}, {settings.name} settings"
        deck = run_deck(title, corner, {}, body, settings, include)
        return simulate(work / f"power_stage_{name}_{settings.name}", deck, cells, work / "spice", stop, name,
                        settings.name, ("charge_pc", "vdd_mean"))

    pairs = run_pairs(corners, corner_table(config), (reference, new), power_stage_run)
    rows, differences = [], []
    for pair in pairs:
        for run in pair:
            measured = run.measures or {}
            charge = f"{measured['charge_pc']:.5f}" if measured else "-"
            vdd = f"{measured['vdd_mean']:.5f}" if measured else "-"
            rows.append([run.corner, run.settings, f"{run.wall:.1f}", run.accepted, run.iterations, reach_text(run), charge, vdd])
        if all(run.measures for run in pair):
            charge = charge_difference_pct(pair[0].measures["charge_pc"], pair[1].measures["charge_pc"])
            vdd = vdd_difference_mv(pair[0].measures["vdd_mean"], pair[1].measures["vdd_mean"])
            differences.append([pair[0].corner, f"{charge:+.3f}", "yes" if abs(charge) <= CHARGE_LIMIT_PCT else "no",
                                f"{vdd:+.3f}", "yes" if abs(vdd) <= VDD_LIMIT_MV else "no"])
        else:
            differences.append([pair[0].corner, "-", "-", "-", "-"])
    print_table(["corner", "settings", "wall s", "points", "iterations", "complete", "charge/cycle pC", "mean vdd V"], rows)
    print()
    print_table(["corner", "charge new-ref %", f"within {CHARGE_LIMIT_PCT:g} %", "vdd new-ref mV", f"within {VDD_LIMIT_MV:g} mV"],
                differences)
    runs = [run for pair in pairs for run in pair]
    print_problems(runs)
    return all(run.complete and run.measures for run in runs)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["speed", "accuracy"])
    parser.add_argument("corners", nargs="*", help="corners of the limits file; all of them if none")
    options = parser.parse_args(arguments)
    try:
        table = corner_table(read_config(ROOT))
        if unknown := [name for name in options.corners if name not in table]:
            raise SliceError(f"no corner {', '.join(unknown)}; there are {', '.join(table)}")
        done = (speed if options.what == "speed" else accuracy)(ROOT, options.corners)
    except (SliceError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"slice_runs: {error}", file=sys.stderr)
        return 2
    return 0 if done else 1


if __name__ == "__main__":
    sys.exit(main())

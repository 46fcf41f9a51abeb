"""Reruns a signoff run folder with the probe build of PSP103 and lists where Newton diverged."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wurmep import probe  # noqa: E402

PROBE = ROOT / "build" / "probe"


def prepare(source, target, stop, commands, max_step=None):
    deck = source / "run.sp"
    if not deck.is_file():
        raise probe.ProbeError(f"{deck}: no such file")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for item in source.iterdir():
        if item.is_file() and item.suffix in (".sp", ".spice", ".inc"):
            shutil.copy(item, target / item.name)

    text = deck.read_text()
    if stop:
        text, found = re.subn(r"(?m)^\.param tstop = .*$", f".param tstop = {stop}", text)
        if found != 1:
            raise probe.ProbeError(f"{deck}: no single '.param tstop' line to change")

    if max_step:
        match = re.search(r"(?m)^\.tran +(\S+) +(\S+)(?: +(\S+))?(?: +(\S+))? *$", text)
        if not match:
            raise probe.ProbeError(f"{deck}: no .tran line of the form '.tran STEP STOP [START [MAX]]'")
        line = f".tran {match[1]} {match[2]} {match[3] or 0} {max_step}"
        text = text[:match.start()] + line + text[match.end():]

    sections = len(re.findall(r"(?m)^\.control", text))
    if sections > 1:
        raise probe.ProbeError(f"{deck}: more than one .control section")

    # the deck's own output is not needed, only the reached time and the cost
    control = "\n".join([*commands, "run", "let probe_reached = time[length(time) - 1]",
                         "print probe_reached", "rusage all", "quit"])
    if sections == 1:
        text = re.sub(r"(?ms)^\.control\n.*?^\.endc", lambda _: f".control\n{control}\n.endc", text, count=1)
    else:
        text, found = re.subn(r"(?m)^\.end\s*\Z", lambda _: f".control\n{control}\n.endc\n.end\n", text)
        if found != 1:
            raise probe.ProbeError(f"{deck}: no .control section and no .end line to put one before")
    (target / "run.sp").write_text(text)
    shutil.copy(PROBE / "spiceinit", target / ".spiceinit")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a run folder of signoff sim (run.sp and cells.spice)")
    parser.add_argument("--stop", help="new value of the deck's tstop, for example 2u")
    parser.add_argument("--command", action="append", default=[],
                        help="a control line run before 'run', for example 'set xtrtol=7'")
    parser.add_argument("--max-step", help="a maximum time step for the .tran line, for example 0.25n")
    parser.add_argument("--name", help="folder name under build/probe/runs")
    args = parser.parse_args()

    try:
        if not (PROBE / "psp103.osdi").is_file() or not (PROBE / "spiceinit").is_file():
            raise probe.ProbeError("no probe model: run 'make probe-model' first")
        if shutil.which("ngspice") is None:
            raise probe.ProbeError("ngspice is not on PATH")
        target = PROBE / "runs" / (args.name or args.folder.resolve().name)
        prepare(args.folder, target, args.stop, args.command, args.max_step)
        with open(target / "probe.log", "w") as log:
            subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "run.sp"], cwd=target,
                           stdout=log, stderr=subprocess.STDOUT, check=False)
        print(f"log: {target / 'probe.log'}")
        print(probe.summary(probe.read((target / "probe.log").read_text(errors="replace"))))
    except probe.ProbeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Newton iterates beyond the rails, as the probe build of PSP103 reports them in an ngspice log."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
RECORD = re.compile(rf"^OSDI\(debug\) (?P<instance>\S+): probe t=(?P<time>{NUMBER}) (?P<name>V[a-z]+)=(?P<value>{NUMBER})$")
# other compiled models (r3_cmc) print their own range warnings through the same channel
WARNING = re.compile(r"^OSDI\(debug\) (?P<instance>\S+): WARNING: ")
MARKER = "probe model loaded"
REACHED = re.compile(rf"^probe_reached = ({NUMBER})\s*$", re.MULTILINE)
STOP = re.compile(rf"Timestep too small; time = ({NUMBER})")


class ProbeError(Exception):
    pass


@dataclass
class Episode:
    time: float
    first: str
    worst: float
    worst_device: str
    records: int

    @property
    def block(self):
        return block_of(self.first)


@dataclass
class Probe:
    episodes: list
    operating_point_records: int
    warnings: int
    reached: float
    stopped_at: float | None


def device_of(instance):
    """n.xwurmep.xcomp.xmc2n.nsg13_lv_nmos -> xwurmep.xcomp.xmc2n"""
    parts = instance.split(".")
    if parts[0] == "n":
        parts = parts[1:]
    if parts and parts[-1].startswith("nsg13_"):
        parts = parts[:-1]
    if not parts:
        raise ProbeError(f"instance {instance!r} names no device")
    return ".".join(parts)


def block_of(device):
    return ".".join(device.split(".")[:2])


def read(text):
    if MARKER not in text:
        raise ProbeError("the log does not come from the probe model (no 'probe model loaded')")

    episodes = []
    operating_point = 0
    warnings = 0
    last_time = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("OSDI(debug)"):
            continue
        if WARNING.match(line):
            warnings += 1
            continue
        match = RECORD.match(line)
        if not match:
            raise ProbeError(f"line {number}: unreadable probe record: {line[:120]!r}")
        stamp = match["time"]
        device = device_of(match["instance"])
        size = abs(float(match["value"]))
        if float(stamp) == 0.0:
            operating_point += 1
            continue
        if stamp != last_time:
            episodes.append(Episode(float(stamp), device, size, device, 0))
            last_time = stamp
        episode = episodes[-1]
        episode.records += 1
        # nan compares false, so an iterate that is no number at all wins outright
        if not size <= episode.worst:
            episode.worst = size
            episode.worst_device = device

    reached = REACHED.findall(text)
    if len(reached) != 1:
        raise ProbeError("the run did not print its reached time once (log cut short?)")
    stop = STOP.search(text)
    return Probe(episodes, operating_point, warnings, float(reached[0]), float(stop[1]) if stop else None)


def severity(episode):
    return float("inf") if episode.worst != episode.worst else episode.worst


def summary(probe, top=10):
    lines = []
    span = probe.reached
    count = len(probe.episodes)
    rate = count / (span * 1e6) if span > 0 else float("nan")
    lines.append(f"reached {span * 1e6:.4f} us, " + (f"stopped at {probe.stopped_at * 1e6:.4f} us" if probe.stopped_at is not None else "no stop"))
    lines.append(f"{count} episodes with an iterate beyond 3 V ({rate:.1f} a simulated us), "
                 f"{probe.operating_point_records} records in the operating point, {probe.warnings} warnings of other models")

    blocks = {}
    for episode in probe.episodes:
        blocks[episode.block] = blocks.get(episode.block, 0) + 1
    lines.append("episodes by the block of their first device:")
    for block, found in sorted(blocks.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"  {block:28s} {found}")

    lines.append("largest iterates:")
    for episode in sorted(probe.episodes, key=severity, reverse=True)[:top]:
        lines.append(f"  t = {episode.time * 1e6:.5f} us  {episode.worst:10.4g} V at {episode.worst_device}, first {episode.first}")
    if probe.episodes:
        last = probe.episodes[-1]
        lines.append(f"last episode: t = {last.time * 1e6:.5f} us, first {last.first}, {last.records} records, "
                     f"largest {last.worst:.4g} V at {last.worst_device}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m wurmep.probe LOG", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        if not path.is_file():
            raise ProbeError(f"{path}: no such file")
        print(summary(read(path.read_text(errors="replace"))))
    except ProbeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

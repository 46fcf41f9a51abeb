import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import stall_probe  # noqa: E402
from wurmep.probe import ProbeError  # noqa: E402

DECK = """\
* a bench
.include cells.spice
.param tstop = 'vdd < 1.14 ? 29u : 24u'
.tran 1n {tstop}
.control
set wr_singlescale
run
wrdata whole.txt v(vdd)
quit
.endc
.end
"""


@pytest.fixture
def probe_build(tmp_path, monkeypatch):
    build = tmp_path / "probe"
    build.mkdir()
    (build / "spiceinit").write_text("echo probe model loaded\n")
    monkeypatch.setattr(stall_probe, "PROBE", build)
    return build


def folder_with(tmp_path, text):
    source = tmp_path / "run"
    source.mkdir()
    (source / "run.sp").write_text(text)
    (source / "cells.spice").write_text("* cells\n")
    (source / "whole.txt").write_text("not copied\n")
    return source


def test_deck_is_rewritten(tmp_path, probe_build):
    target = tmp_path / "out"
    stall_probe.prepare(folder_with(tmp_path, DECK), target, "2u", ["set xtrtol=7"], "0.25n")
    text = (target / "run.sp").read_text()
    assert ".param tstop = 2u\n" in text
    assert ".tran 1n {tstop} 0 0.25n\n" in text
    control = text[text.index(".control"):text.index(".endc")]
    assert control.index("set xtrtol=7") < control.index("run") < control.index("print probe_reached")
    assert "wrdata" not in text
    assert sorted(path.name for path in target.iterdir()) == [".spiceinit", "cells.spice", "run.sp"]


def test_deck_without_changes_keeps_its_tran_and_stop(tmp_path, probe_build):
    target = tmp_path / "out"
    stall_probe.prepare(folder_with(tmp_path, DECK), target, None, [])
    text = (target / "run.sp").read_text()
    assert ".tran 1n {tstop}\n" in text
    assert ".param tstop = 'vdd < 1.14 ? 29u : 24u'\n" in text


def test_a_max_step_replaces_the_old_one(tmp_path, probe_build):
    target = tmp_path / "out"
    stall_probe.prepare(folder_with(tmp_path, DECK.replace(".tran 1n {tstop}", ".tran 1n {tstop} 0 10n")), target, None, [], "0.5n")
    assert ".tran 1n {tstop} 0 0.5n\n" in (target / "run.sp").read_text()


def test_two_control_sections_are_refused(tmp_path, probe_build):
    twice = DECK.replace(".end\n", ".control\nrun\n.endc\n.end\n")
    with pytest.raises(ProbeError, match="more than one .control"):
        stall_probe.prepare(folder_with(tmp_path, twice), tmp_path / "out", None, [])


def test_deck_without_control_gets_one_before_its_end(tmp_path, probe_build):
    plain = DECK[:DECK.index(".control")] + ".end\n"
    target = tmp_path / "out"
    stall_probe.prepare(folder_with(tmp_path, plain), target, None, ["set xtrtol=7"])
    text = (target / "run.sp").read_text()
    assert text.endswith(".control\nset xtrtol=7\nrun\nlet probe_reached = time[length(time) - 1]\n"
                         "print probe_reached\nrusage all\nquit\n.endc\n.end\n")


def test_deck_without_control_or_end_is_refused(tmp_path, probe_build):
    with pytest.raises(ProbeError, match="no .control section and no .end"):
        stall_probe.prepare(folder_with(tmp_path, DECK[:DECK.index(".control")]), tmp_path / "out", None, [])


def test_stop_without_tstop_is_refused(tmp_path, probe_build):
    with pytest.raises(ProbeError, match="tstop"):
        stall_probe.prepare(folder_with(tmp_path, DECK.replace(".param tstop", ".param tend")), tmp_path / "out", "2u", [])


def test_missing_deck_is_refused(tmp_path, probe_build):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(ProbeError, match="no such file"):
        stall_probe.prepare(empty, tmp_path / "out", None, [])

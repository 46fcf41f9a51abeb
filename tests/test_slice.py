import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import slice_runs  # noqa: E402
from slice_runs import SliceError  # noqa: E402

# log tail of a 100 ns power-stage run, cut down to the lines that are read
COMPLETE = """\
No. of Data Rows : 539
slice_reached = 1.0000000000e-07
Total elapsed time (seconds) = 32.961
Netlist loading time = 0.378087
Total iterations = 2957
Transient iterations = 2770
Circuit Equations = 2845
Transient timepoints = 745
Accepted timepoints = 539
Rejected timepoints = 206
Total analysis time (seconds) = 29.8716
Transient iterations for the last time point = 0
ngspice-45 done
"""

STALLED = """\
doAnalyses: TRAN:  Timestep too small; time = 4.12e-07, timestep = 1.25e-20: cause unrecorded.
run simulation(s) aborted
No. of Data Rows : 3121
slice_reached = 4.1200000000e-07
Total iterations = 20117
Transient iterations = 20102
Accepted timepoints = 3121
Rejected timepoints = 902
ngspice-45 done
"""

MEASURES = """\
  Measurements for Transient Analysis

charge              =  1.296000e-10 from=  1.000000e-06 to=  3.000000e-06
charge_pc           =  4.050000e+00
vdd_mean            =  4.981200e-01 from=  1.000000e-06 to=  3.000000e-06
"""


def test_reads_complete_log():
    assert slice_runs.read_rusage(COMPLETE) == {"accepted": 539, "iterations": 2770}
    assert slice_runs.read_end(COMPLETE) == (pytest.approx(1e-7), "")


def test_stall_is_reported_with_its_time():
    reached, stall = slice_runs.read_end(STALLED)
    assert reached == pytest.approx(4.12e-7)
    assert stall.startswith("timestep too small at 0.4120 us")
    run = slice_runs.Run("typ", "new", reached=reached, stop=1e-6, stall=stall)
    assert not run.complete
    assert slice_runs.reach_text(run) == "stopped at 0.4120 us"


def test_short_run_without_stall_is_incomplete():
    assert not slice_runs.Run("typ", "old", reached=0.5e-6, stop=1e-6).complete
    assert slice_runs.Run("typ", "old", reached=1e-6, stop=1e-6).complete


@pytest.mark.parametrize("text", [
    COMPLETE.split("Accepted timepoints")[0],
    COMPLETE.replace("Accepted timepoints = 539", "Accepted timepoints = 5#39"),
    COMPLETE.replace("Transient iterations = 2770", "Transient iterations = 27.70"),
    COMPLETE.replace("slice_reached = 1.0000000000e-07\n", ""),
    COMPLETE.replace("slice_reached = 1.0000000000e-07", "slice_reached = 1.00000x0e-07"),
    "",
])
def test_truncated_or_garbled_log_fails(text):
    with pytest.raises(SliceError):
        slice_runs.read_rusage(text), slice_runs.read_end(text)


def test_reads_measures():
    found = slice_runs.read_measures(MEASURES, ["charge_pc", "vdd_mean"])
    assert found == {"charge_pc": pytest.approx(4.05), "vdd_mean": pytest.approx(0.49812)}


@pytest.mark.parametrize("text", [
    MEASURES.replace("charge_pc           =  4.050000e+00", "charge_pc           =   failed"),
    MEASURES.replace("vdd_mean            =  4.981200e-01", "vdd_mean            =  4.98x200e-01"),
    MEASURES.split("vdd_mean")[0],
    MEASURES + "meas tran vdd_mean avg v(vdd) from=1u to=3u failed!\n",
])
def test_bad_measures_fail(text):
    with pytest.raises(SliceError):
        slice_runs.read_measures(text, ["charge_pc", "vdd_mean"])


def test_ratio_and_differences():
    assert slice_runs.speed_ratio(368.0, 184.0) == pytest.approx(2.0)
    assert slice_runs.charge_difference_pct(4.0, 4.02) == pytest.approx(0.5)
    assert slice_runs.charge_difference_pct(4.02, 4.0) == pytest.approx(-0.4975, abs=1e-4)
    assert slice_runs.vdd_difference_mv(0.4500, 0.4508) == pytest.approx(0.8)
    assert slice_runs.vdd_difference_mv(0.4508, 0.4500) == pytest.approx(-0.8)


@pytest.mark.parametrize("text, value", [
    ("3u", 3e-6), ("1n", 1e-9), ("150u", 1.5e-4), ("2.5meg", 2.5e6), ("1e-6", 1e-6), ("0.45", 0.45), ("10mV", 1e-2),
])
def test_spice_numbers(text, value):
    assert slice_runs.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u3", "{tstop}", "1..2"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(SliceError):
        slice_runs.spice_number(text)


@pytest.mark.parametrize("options, commands, trtol", [
    ("method=gear reltol=1e-3", [], 1),
    ("method=gear reltol=1e-3", ["set xtrtol=7"], 7),
    ("method=gear reltol=1e-3", ["set xtrtol = 5", "set num_threads=1"], 5),
    ("method=gear trtol=1", ["set xtrtol=7"], 1),
    ("method=gear trtol=0.5", [], 0.5),
    ("method=gear trtol=3", [], 1),
])
def test_effective_trtol(options, commands, trtol):
    assert slice_runs.effective_trtol(options, commands) == trtol


def test_options_of_frame():
    text = "* frame\n.param a = 1\n.options method=gear reltol=1e-3\n+ rshunt=1e12  ; note\n.tran 1n 1u\n"
    assert slice_runs.options_of(text) == "method=gear reltol=1e-3 rshunt=1e12"
    with pytest.raises(SliceError):
        slice_runs.options_of("* frame\n.param a = 1\n")


def test_model_lines_follow_the_corner():
    slow = {"process": "ss", "res": "wcs", "cap": "bcs", "hbt": "wcs"}
    lines = slice_runs.model_lines(slow, "/kit")
    assert lines[0] == ".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss"
    assert [line.split()[-1] for line in lines[:6]] == ["mos_ss", "mos_ss", "res_wcs", "cap_bcs", "hbt_wcs", "dio_ss"]
    typical = {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ"}
    assert [line.split()[-1] for line in slice_runs.model_lines(typical, "/kit")[:6]] == [
        "mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]


def test_deck_is_flattened_and_sliced(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "frame.inc").write_text(
        "* frame\n.model m d_cosim simulation=\"$ROOT/build/a.so\"\n.options method=gear\n+ reltol=1e-3\n")
    (tmp_path / "benches" / "top.sp").write_text(
        "title of top\n.param tstop = 25u\n.include benches/frame.inc\nr1 a\n+ b 1k\n.tran 1n {tstop}\n"
        ".control\nrun\nwrdata x.txt v(a)\n.endc\n.end\n")
    lines = slice_runs.flatten(tmp_path / "benches" / "top.sp", tmp_path)
    body, stop = slice_runs.deck_body(lines, 1e-6)
    assert stop == 1e-6
    assert body == [".param tstop = 25u", f'.model m d_cosim simulation="{tmp_path}/build/a.so"', "r1 a b 1k", ".tran 1n 1e-06"]
    with pytest.raises(SliceError):
        slice_runs.deck_body(lines)
    with pytest.raises(SliceError):
        slice_runs.deck_body([line for line in lines if not line.startswith(".tran")], 1e-6)
    with pytest.raises(SliceError):
        slice_runs.deck_body(lines + [".tran 1n 2u"], 1e-6)


def test_deck_stop_is_read_when_kept(tmp_path):
    (tmp_path / "deck.sp").write_text("title\nr1 a 0 1k\n.tran 1n 3u\n.end\n")
    body, stop = slice_runs.deck_body(slice_runs.flatten(tmp_path / "deck.sp", tmp_path))
    assert stop == pytest.approx(3e-6)
    assert body == ["r1 a 0 1k", ".tran 1n 3u"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include benches/absent.inc\n.tran 1n 3u\n")
    with pytest.raises(SliceError):
        slice_runs.flatten(tmp_path / "deck.sp", tmp_path)


def test_cosim_library_is_copied(tmp_path):
    (tmp_path / "rtl.so").write_bytes(b"first")
    line = f'.model ctrl d_cosim simulation="{tmp_path}/rtl.so"'
    frozen = slice_runs.frozen_libraries([line, "r1 a 0 1k"], tmp_path / "cosim")
    assert frozen == [f'.model ctrl d_cosim simulation="{tmp_path}/cosim/rtl.so"', "r1 a 0 1k"]
    (tmp_path / "rtl.so").write_bytes(b"second")
    assert (tmp_path / "cosim" / "rtl.so").read_bytes() == b"first"
    with pytest.raises(SliceError):
        slice_runs.frozen_libraries([line.replace("rtl.so", "absent.so")], tmp_path / "cosim")

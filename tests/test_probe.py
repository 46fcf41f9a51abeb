from pathlib import Path

import pytest

from wurmep import probe
from wurmep.probe import ProbeError

CASES = Path(__file__).resolve().parent / "cases"
STALLED = (CASES / "probe_stalled.log").read_text()
CLEAN = (CASES / "probe_clean.log").read_text()


def test_episodes_of_a_stalled_run():
    result = probe.read(STALLED)
    assert result.operating_point_records == 1
    assert result.warnings == 1
    assert [episode.time for episode in result.episodes] == [4.21127e-07, 7.2221e-07, 7.21898e-07]
    assert [episode.first for episode in result.episodes] == ["xwurmep.xcomp.xmc2n", "xwurmep.xphase.xb20.xp0", "xwurmep.xarray.x0.xs4"]
    assert [episode.block for episode in result.episodes] == ["xwurmep.xcomp", "xwurmep.xphase", "xwurmep.xarray"]
    assert [episode.records for episode in result.episodes] == [3, 1, 3]
    assert result.reached == pytest.approx(7.2154752696e-07)
    assert result.stopped_at == pytest.approx(7.21548e-07)


def test_largest_iterate_in_either_order():
    result = probe.read(STALLED)
    # the largest comes second in the first episode and third of three in the last, with its sign negative
    assert result.episodes[0].worst == pytest.approx(5.02612)
    assert result.episodes[0].worst_device == "xwurmep.xcomp.xmt1n"
    assert result.episodes[2].worst == pytest.approx(34.7941)
    assert result.episodes[2].worst_device == "xwurmep.xdrv0.xn5"
    swapped = STALLED.replace("Vgd=-34.7941", "Vgd=-3.47941").replace("Vgs=26.4393", "Vgs=264.393")
    last = probe.read(swapped).episodes[2]
    assert last.worst == pytest.approx(264.393)
    assert last.worst_device == "xwurmep.xarray.x0.xs4"


def test_an_iterate_that_is_no_number_is_the_largest():
    result = probe.read(STALLED.replace("Vds=-25.2657", "Vds=nan"))
    assert result.episodes[2].worst != result.episodes[2].worst
    assert result.episodes[2].worst_device == "xwurmep.xdrv0.xp5"
    assert "nan V at xwurmep.xdrv0.xp5" in probe.summary(probe.read(STALLED.replace("Vds=-25.2657", "Vds=nan")))


def test_run_without_episodes():
    result = probe.read(CLEAN)
    assert result.episodes == []
    assert result.operating_point_records == 1
    assert result.stopped_at is None
    assert "0 episodes" in probe.summary(result)


def test_summary_counts_blocks_and_rate():
    text = probe.summary(probe.read(STALLED))
    assert "3 episodes with an iterate beyond 3 V (4.2 a simulated us)" in text
    assert "stopped at 0.7215 us" in text
    assert "xwurmep.xcomp" in text and "xwurmep.xarray" in text


def test_log_of_the_kit_model_is_refused():
    with pytest.raises(ProbeError, match="probe model"):
        probe.read(STALLED.replace("probe model loaded\n", ""))


def test_garbled_record_fails():
    broken = STALLED.replace("OSDI(debug) n.xwurmep.xphase.xb20.xp0.nsg13_lv_pmos: probe t=7.2221e-07 Vgs=4.69461",
                             "OSDI(debug) n.xwurmep.xphase.xb20.xp0.nsg13_lv_pmos: probe t=7.2221e-07 VgNote: Starting")
    with pytest.raises(ProbeError, match="line 8"):
        probe.read(broken)


def test_truncated_log_fails():
    cut = STALLED[: STALLED.index("probe_reached")]
    with pytest.raises(ProbeError, match="reached time"):
        probe.read(cut)


def test_missing_file_fails(tmp_path, capsys):
    assert probe.main(["probe", str(tmp_path / "none.log")]) == 1
    assert "no such file" in capsys.readouterr().err

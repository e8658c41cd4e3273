"""Tests of the sequencer logic bench."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic  # noqa: E402

RTL = (ROOT / "rtl" / "sequencer.sv").read_text()


def variant(tmp_path, old, new):
    """A copy of the RTL with one line changed."""
    assert old in RTL
    path = tmp_path / "sequencer.sv"
    path.write_text(RTL.replace(old, new))
    return path


def test_read_figure():
    assert logic.read_figure("checks = 12\nfailures = 3\n", "failures") == 3
    assert logic.read_figure("failures = 0\n", "failures") == 0


@pytest.mark.parametrize("text", ["", "checks = 4\n", "failures = x\n", "failures = 1\nfailures = 0\n",
                                  "failures = -1\n"])
def test_read_figure_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(logic.LogicError):
        logic.read_figure(text, "failures")


def test_rtl_passes(tmp_path):
    assert logic.bench("bench", [ROOT / "rtl" / "sequencer.sv"], tmp_path) == 0
    assert logic.reset("reset", [ROOT / "rtl" / "sequencer.sv"], tmp_path) == 0


@pytest.mark.parametrize("old, new", [
    ("negedge cmp", "posedge cmp"),
    ("count_next >= ncyc", "count_next >= ncyc - 1"),
    ("count_next >= ncyc", "count_next > ncyc"),
    ("count <= 4'hf;", "count <= 4'd0;"),
    ("arm ? 4'd0", "arm ? 4'd1"),
])
def test_bench_catches_a_miscount(tmp_path, old, new):
    assert logic.bench("bench", [variant(tmp_path, old, new)], tmp_path) > 0


def test_reset_catches_a_flop_left_unknown(tmp_path):
    design = variant(tmp_path, "count <= 4'hf;", ";")
    assert logic.reset("reset", [design], tmp_path) > 0


def test_missing_design_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.bench("bench", [tmp_path / "absent.sv"], tmp_path)


def test_broken_design_fails(tmp_path):
    design = variant(tmp_path, "endmodule", "")
    with pytest.raises(logic.LogicError):
        logic.bench("bench", [design], tmp_path)


def test_missing_netlist_prints_no_figures(tmp_path, capsys):
    status = logic.main(["--gates", str(tmp_path / "absent.v"), "--out", str(tmp_path)])
    assert status != 0
    assert "failures" not in capsys.readouterr().out

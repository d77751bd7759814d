from pathlib import Path

import pytest

from design.results import ResultsError, main, pending_rows, read_log, table

CASES = Path(__file__).parent / "cases" / "results"


def test_rows_and_figures_of_a_log():
    figures, rows = read_log(CASES / "bias.log")
    assert figures.startswith("iq_stage1_ma=5.032")
    assert rows == [("iq_low", "met", "0.03493 % (at least -15, at most 15) at tt"),
                    ("iq_total", "met", "36.13 mA (at most 40) at tt")]


def test_missed_rows_are_named_with_their_pending_state():
    pending = pending_rows(CASES / "pending")
    assert pending == {"function"}
    lines, missed = table([CASES / "function.log", CASES / "bias.log"], pending)
    assert missed == ["function_tt", "function"]
    assert "| function_tt | 1.25 dB (at most 1) at tt | missed, NOT in signoff/pending |" in lines
    assert "| function | 1.25 dB (at most 1) at tt | missed, in signoff/pending |" in lines
    assert "| off_stage_rail | -0.02 mA (at most 0.1) at tt | met |" in lines


def test_a_bench_without_figures_fails():
    with pytest.raises(ResultsError, match="printed no figures"):
        read_log(CASES / "sparam.log")
    assert main([str(CASES / "pending"), str(CASES / "bias.log"), str(CASES / "sparam.log")]) == 1


def test_a_garbled_row_or_missing_log_fails():
    with pytest.raises(ResultsError, match="unreadable row"):
        read_log(CASES / "compression.log")
    with pytest.raises(ResultsError, match="missing"):
        read_log(CASES / "ringdown.log")


def test_the_job_passes_with_missed_rows(capsys):
    assert main([str(CASES / "pending"), str(CASES / "function.log"), str(CASES / "bias.log")]) == 0
    out = capsys.readouterr().out
    assert "2 row(s) missed at tt: function_tt, function." in out

import pytest

from design import datasheet

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def build(tmp_path, aegen_rows, core_rows):
    for name, rows in (("aegen", aegen_rows), ("core", core_rows)):
        folder = tmp_path / "signoff" / name / "spec"
        folder.mkdir(parents=True)
        (folder / "table.md").write_text(HEADER + "".join(rows))
    return tmp_path


def row(worst, where, status="met on the schematic"):
    return f"| about | at most 1 | {worst} | dB | {where} | 0 | {worst} | {status} |\n"


def counts():
    aegen = len(datasheet.spec_rows(datasheet.CONFIGS["aegen"]))
    core = len(datasheet.spec_rows(datasheet.CONFIGS["core"]))
    return aegen, core


def test_rows_take_names_in_order_and_drop_the_netlist_word(tmp_path):
    aegen, core = counts()
    folder = build(tmp_path, [row(i, "tt") for i in range(aegen)], [row(9, "ff_hot")] * core)
    text = "\n".join(datasheet.lines(folder, "abc1234"))
    assert "abc1234" in text
    first = next(line for line in text.splitlines() if line.startswith("function_tt"))
    assert " 0 dB " in first and "met" in first and "schematic" not in first
    assert "model" in next(line for line in text.splitlines() if line.startswith("model_p1db"))
    # the bypass bench has no core in it, only the bypass on its bond wires
    bypass = next(line for line in text.splitlines() if line.startswith("bypass_peak_drv"))
    assert "schematic (bypass alone)" in bypass and "extracted" not in bypass


def test_row_count_mismatch_fails(tmp_path):
    aegen, core = counts()
    folder = build(tmp_path, [row(1, "tt")] * (aegen - 1), [row(1, "tt")] * core)
    with pytest.raises(datasheet.TableError):
        datasheet.lines(folder, "abc1234")


def test_garbled_or_missing_table_fails(tmp_path):
    aegen, core = counts()
    folder = build(tmp_path, ["| broken | row |\n"] * aegen, [row(1, "tt")] * core)
    with pytest.raises(datasheet.TableError):
        datasheet.lines(folder, "abc1234")
    with pytest.raises(datasheet.TableError):
        datasheet.lines(tmp_path / "nowhere", "abc1234")


def test_every_configured_bench_has_a_source_and_an_unknown_one_fails():
    for files in datasheet.CONFIGS.values():
        for spec in datasheet.spec_rows(files):
            assert datasheet.source(spec["figure"].split(".")[0])
    with pytest.raises(datasheet.TableError):
        datasheet.source("nobench")

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_run  # noqa: E402

VALUES = "row,where,value,unit,netlist\ncm_loop_pm,tt,79.8,deg,schematic\ncm_loop_pm,ss_hot,81.2,deg,schematic\ngain,tt,7.7,dB,schematic\n"


def run(spec, bench, where, text, name="command.log"):
    folder = spec / bench / where
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_a_run_is_read_from_either_log(tmp_path):
    run(tmp_path, "cm_loop", "tt", "pm_deg = 79.8\ndc_gain_db = 37.8\n")
    run(tmp_path, "conv", "tt", "Circuit: x\ngain_db = 7.7\n", name="run.log")
    assert signoff_run.printed("cm_loop", "tt", tmp_path) == {"pm_deg": 79.8, "dc_gain_db": 37.8}
    assert signoff_run.printed("conv", "tt", tmp_path) == {"gain_db": 7.7}


@pytest.mark.parametrize("logs, words", [([], "holds 0"), (["run.log", "command.log"], "holds 2"), (["command.log"], "holds no figure")])
def test_a_missing_doubled_or_empty_log_fails(tmp_path, logs, words):
    folder = tmp_path / "noise" / "tt"
    folder.mkdir(parents=True)
    for name in logs:
        (folder / name).write_text("nf_dsb_db = nan?\n")
    with pytest.raises(signoff_run.RunError, match=words):
        signoff_run.printed("noise", "tt", tmp_path)


def test_samples_in_order_and_all_of_them(tmp_path):
    for index, value in enumerate([1.5, -2.0, 0.5], start=1):
        run(tmp_path, "offset", f"tt_sample_{index}", f"vos_mv = {value}\n")
    assert signoff_run.samples("offset", "tt", "vos_mv", 3, tmp_path) == [1.5, -2.0, 0.5]
    with pytest.raises(signoff_run.RunError, match="more than 2"):
        signoff_run.samples("offset", "tt", "vos_mv", 2, tmp_path)
    with pytest.raises(signoff_run.RunError, match="sample_4"):
        signoff_run.samples("offset", "tt", "vos_mv", 4, tmp_path)


def test_a_sample_without_the_figure_fails(tmp_path):
    run(tmp_path, "offset", "tt_sample_1", "vos_abs_mv = 1.5\n")
    with pytest.raises(signoff_run.RunError, match="printed no vos_mv"):
        signoff_run.samples("offset", "tt", "vos_mv", 1, tmp_path)


def test_a_row_by_corner(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    assert signoff_run.row("cm_loop_pm", tmp_path) == {"tt": [79.8], "ss_hot": [81.2]}


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "missing"),
        ("row,where\ncm_loop_pm,tt\n", "no row, where and value"),
        (VALUES.replace("79.8", "x"), "holds 'x'"),
        (VALUES.replace("cm_loop_pm", "pm"), "no row cm_loop_pm"),
    ],
)
def test_a_missing_or_garbled_table_fails(tmp_path, text, words):
    if text is not None:
        (tmp_path / "values.csv").write_text(text)
    with pytest.raises(signoff_run.RunError, match=words):
        signoff_run.row("cm_loop_pm", tmp_path)

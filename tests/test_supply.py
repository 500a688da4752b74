import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drops  # noqa: E402
import rooms  # noqa: E402
import supply  # noqa: E402

SCHEMATIC = ROOT / "views" / "mixer.spice"
EXTRACTED = ROOT / "tests" / "cases" / "extracted_rooms.spice"
ECHOED = {
    "tail_op_v": 0.455, "tail_error_mv": 5.13, "idd_ma": 2.5, "quad_ma": 1.21, "quad_share_pct": 48.4, "if_cm_v": 0.906,
    "tail_v": 0.529, "if_cm_error_mv": 5.74, "trim_bias_loaded": 8, "trim_bleed_loaded": 4,
}
FIGURES = [*ECHOED, "ms_room_v", "quad_room_v", "inj_room_v", *drops.FIGURES]
BIAS = {"xdut.vss__a_5_6t1": 0.0166, "xdut.vdd__a_7_8t2": 1.18, "vdd": 1.2, "vddl": 1.2}


def run_log(devices, values, echoed=ECHOED, bias=BIAS):
    """A run's log as ngspice prints it: the bias point's supply terminals, the rooms' measures,
    then the echoed figures."""
    lines = [f"v({node}) = {value:.9e}" for node, value in bias.items()]
    lines += [f"room_{name}          =  {values.get(name, 0.3):.6e} at=  1.7e-07" for _, name, *_ in devices]
    return "\n".join(lines + [f"{name} = {value:g}" for name, value in echoed.items()]) + "\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The environment that signoff gives the bench, on the extracted sample."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    for name, value in (("PDK", "ihp-sg13g2"), ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", EXTRACTED)):
        monkeypatch.setenv(name, str(value))
    for name in ("SIGNOFF_TRIM_BIAS", "SIGNOFF_TRIM_BLEED"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def faked(monkeypatch, log):
    """The bench with its ngspice run replaced by a log; the decks it would have run."""
    decks = []

    def run(folder, name, text, timeout=3600):
        decks.append(text)
        return log

    monkeypatch.setattr(supply, "run", run)
    return decks


# FIGURES


@pytest.mark.parametrize("first, second", [(0.12, 0.08), (0.08, 0.12)])
def test_every_figure_in_order_with_the_least_room_of_each_kind(bench, monkeypatch, capsys, first, second):
    devices = rooms.rooms_of(EXTRACTED, supply.PINS)
    values = dict(x2=first, x3=second, x5=first, x8=second, x0=second, x14=first)
    faked(monkeypatch, run_log(devices, values))
    assert supply.main() == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in printed] == FIGURES
    found = {name: float(value) for name, value in printed}
    rooms_found = {"ms_room_v": pytest.approx(0.08), "quad_room_v": pytest.approx(0.08), "inj_room_v": pytest.approx(0.08)}
    drops_found = {"vss_drop_mv": pytest.approx(16.6), "vdd_drop_mv": pytest.approx(20.0), "vddl_drop_mv": 0.0, "ms_source_mv": 0.0, "replica_source_mv": pytest.approx(16.6), "ms_over_replica_mv": pytest.approx(-16.6)}
    assert found == {**ECHOED, **rooms_found, **drops_found}


@pytest.mark.parametrize(
    "change, words",
    [
        (("tail_v = 0.529\n", ""), "printed no tail_v"),
        (("idd_ma = 2.5\n", "idd_ma = nan\n"), "printed no idd_ma, but 'nan'"),
        (("room_x7          =  3.000000e-01", "room_x7          =  failed"), "printed no room_x7"),
        (("trim_bias_loaded = 8\n", "trim_bias_loaded = 0\n"), "the register loaded 0 and 4, not 8 and 4"),
    ],
    ids=["missing", "nan", "failed measure", "other code"],
)
def test_a_missing_or_wrong_figure_fails_the_run(bench, monkeypatch, capsys, change, words):
    log = run_log(rooms.rooms_of(EXTRACTED, supply.PINS), {})
    assert change[0] in log
    faked(monkeypatch, log.replace(*change))
    assert supply.main() == 2
    output = capsys.readouterr()
    assert words in output.err and output.out == ""


def test_trim_codes_from_the_environment(bench, monkeypatch, capsys):
    decks = faked(monkeypatch, run_log(rooms.rooms_of(EXTRACTED, supply.PINS), {}, dict(ECHOED, trim_bias_loaded=3)))
    monkeypatch.setenv("SIGNOFF_TRIM_BIAS", "3")
    monkeypatch.setenv("SIGNOFF_TRIM_BLEED", "")
    assert supply.main() == 0
    assert ".param trim_bias=3 trim_bleed=4\n" in decks[0]
    monkeypatch.setenv("SIGNOFF_TRIM_BLEED", "four")
    assert supply.main() == 2
    assert "SIGNOFF_TRIM_BLEED is 'four', not a whole number" in capsys.readouterr().err


# FAILED RUNS


def test_a_netlist_without_a_kind_fails_before_any_run(bench):
    quad = {"x5", "x6", "x7", "x8"}
    lines = EXTRACTED.read_text().replace("\n+", " ").splitlines()
    netlist = bench / "mixer.spice"
    netlist.write_text("\n".join(line for line in lines if line.split()[0].lower() not in quad) + "\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, "benches/supply.py"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "holds no quad device" in done.stderr and done.stdout == ""
    assert not (bench / "supply.sp").exists()


def test_a_failed_ngspice_run_exits_non_zero(bench, monkeypatch, capsys):
    # The header holds no kit models, so ngspice stops on the mixer's first device.
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    assert supply.main() == 2
    output = capsys.readouterr()
    assert "ngspice failed" in output.err and output.out == ""
    assert "unknown subckt" in (bench / "supply.log").read_text()

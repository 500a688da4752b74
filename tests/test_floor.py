import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from kusp import sim

ROOT = Path(__file__).resolve().parent.parent
FLOOR = ROOT / "tests" / "cases" / "gm_floor.spice"
GATE_CAP = 7e-15


def floor_run(tmp_path, real):
    """The gm_twotone deck at tt with MS and MW replaced by a linear VCCS of the same gm and current."""
    limits = tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())
    text = sim.assemble(ROOT, "gm_ds", "gm_twotone", sim.corner_of("mos_tt", limits), {})
    params = dict(line.split("=", 1) for line in (ROOT / "benches" / "sizing_params.spice").read_text().split() if "=" in line)
    amp = float(params["amp_upper"])
    coupling = float(params["c_strong"].rstrip("f")) * 1e-15
    divider = coupling / (coupling + GATE_CAP)
    gm = real["fund_upper"] / (2 * amp * divider)
    instance = "Xdut TP TN GSP GSN GWP GWN 0 gm_ds"
    assert instance in text
    stand_in = (
        FLOOR.read_text()
        + f".param gm_lin={gm:.6g} i_tail={real['tail_ma'] * 1e-3:.6g} v_gate={real['gate_bias_v']:.6g} c_gate={GATE_CAP:g}\n"
    )
    text = text.replace(instance, instance.replace("gm_ds", "gm_floor") + "\n" + stand_in)
    folder = tmp_path / "floor"
    folder.mkdir()
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stderr
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "gm_twotone_post.py")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    return sim.figures_of(post.stdout)


def test_floor_lies_20_db_under_the_smallest_im3(tmp_path):
    real = sim.simulate("gm_ds", "gm_twotone", ["mos_tt"], root=ROOT, tag="floor_reference")["mos_tt"]
    # the fundamental at the upper level back from the IIP3 figures: OIP3 = fund * sqrt(fund / im3)
    ratio = 10 ** (-real["im3_upper_dbc"] / 20)
    real["fund_upper"] = real["oip3_ma"] * 1e-3 / math.sqrt(ratio)
    floor = floor_run(tmp_path, real)
    step = 10.0
    smallest = min(real["im3_upper_dbc"], real["im3_lower_dbc"] - step)  # both relative to the upper tones
    floor_worst = max(floor["im3_upper_dbc"], floor["im3_lower_dbc"] - step)
    assert floor_worst <= smallest - 20, (floor_worst, smallest)

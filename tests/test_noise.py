"""The noise bench (benches/noise.py): its parts on made-up inputs, the trnoise sizing and the
band density against a second simulation, and its noise figure against a hand estimate."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

from kusp import crosscheck  # noqa: E402
from kusp.blocks.mixer import defaults  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
import signoff_run  # noqa: E402

SUBCKT = """.subckt mixer VDD VSS IFP
XMSP TP G VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8
XRLDP VDD IFP VSS rppd w=2u l=7.415u
.ends mixer
"""


# THE NETLIST


DEVICES = {"XMSP": ("RF", "sg13_lv_nmos", "g", "tp", "vss")}
RESISTORS = {"XRLDP": ("IF", "vdd", "ifp")}


def test_elements_and_their_nodes_in_the_bench():
    ports, found = noise.elements(SUBCKT.replace("mixer", "other") + SUBCKT, DEVICES, RESISTORS)
    assert ports == ["VDD", "VSS", "IFP"]
    assert found["XMSP"]["nodes"] == ["TP", "G", "VSS", "VSS"]
    assert found["XRLDP"]["params"] == ["w=2u", "l=7.415u"]
    assert found["XRLDP"]["of"] == "XRLDP" and found["XRLDP"]["kind"] == "IF"
    pins = ["VDD", "0", "IFP"]
    assert noise.top_node("VSS", ports, pins) == "0"
    assert noise.top_node("ifp", ports, pins) == "IFP"
    assert noise.top_node("TP", ports, pins) == "xdut.TP"


def test_the_schematics_noisy_elements_are_its_named_instances():
    ports, found = noise.elements((ROOT / "views" / "mixer.spice").read_text())
    assert sorted(found) == sorted(noise.NOISY)
    assert all(element["of"] == name for name, element in found.items())


EXTRACTED = """.subckt mixer VDD VSS IFP
X0 tp g VSS VSS sg13_lv_nmos w=1.5u l=0.13u
X1 VSS g tp VSS sg13_lv_nmos w=1.5u l=0.13u
X2 VDD net_1 VSS rppd l=4u w=2u b=0
X3 net_1 IFP VSS rppd l=4u w=2u b=0
C0 net_1 VSS 1f
.ends
"""


def test_an_extractions_fingers_and_segments_are_elements_of_their_own():
    """Fingers in both senses, and a resistor as two segments in series through an inner net."""
    ports, found = noise.elements(EXTRACTED, DEVICES, RESISTORS)
    assert {name: element["of"] for name, element in found.items()} == {"X0": "XMSP", "X1": "XMSP", "X2": "XRLDP", "X3": "XRLDP"}


def test_an_extraction_with_resistance_matches_on_the_pieces_of_each_net():
    """Magic names the pieces of a net NET__* where it extracts resistance, and a segment's ends
    then lie on pieces of the inner net joined by a wiring resistor."""
    pieces = EXTRACTED.replace("X0 tp g VSS", "X0 tp__t0 g__t0 VSS__t0").replace("X1 VSS g tp", "X1 VSS__t1 g__t1 tp__t1")
    pieces = pieces.replace("X3 net_1 IFP", "X3 net_1__t2 IFP__t0").replace("C0 net_1 VSS 1f", "C0 net_1 VSS 1f\nR0 net_1 net_1__t2 2")
    ports, found = noise.elements(pieces, DEVICES, RESISTORS)
    assert {name: element["of"] for name, element in found.items()} == {"X0": "XMSP", "X1": "XMSP", "X2": "XRLDP", "X3": "XRLDP"}
    assert found["X0"]["nodes"][:3] == ["tp__t0", "g__t0", "VSS__t0"]


@pytest.mark.parametrize(
    "text, words",
    [
        (SUBCKT.replace("XRLDP VDD IFP", "XRLDP VDD IFQ"), "no XRLDP"),
        (SUBCKT.replace("XMSP TP G VSS VSS", "XMSP TP H VSS VSS"), "no XMSP"),
        (SUBCKT.replace("XMSP TP G VSS VSS", "XMSP TP G VSS"), "3 terminals"),
        (SUBCKT.replace(".subckt mixer VDD VSS IFP\n", ""), "no .subckt mixer"),
        (SUBCKT.replace("mixer", "mixer_fp"), "no .subckt mixer"),
        (SUBCKT.replace("sg13_lv_nmos", "nmos_nokit"), "names none of the models"),
        # a segment's inner net that a device also touches ends the chain
        (EXTRACTED.replace("X1 VSS g tp", "X1 VSS g net_1"), "no XRLDP"),
        # two resistors between the same ends
        (EXTRACTED.replace("C0 net_1 VSS 1f", "X4 VDD IFP VSS rppd l=8u w=2u b=0"), "2 chains"),
    ],
)
def test_a_netlist_without_the_noisy_elements_is_refused(text, words):
    with pytest.raises(noise.BenchError, match=words):
        noise.elements(text, DEVICES, RESISTORS)


# READING


def raw_text(names, rows):
    lines = ["Title: t", "Plotname: p", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_a_raw_file_is_read_by_vector(tmp_path):
    (tmp_path / "a.raw").write_text(raw_text(["time", "v(ifp)"], [(0, 1.5), (1e-9, 2.5)]))
    vectors = noise.read_raw(tmp_path / "a.raw")
    assert list(vectors["v(ifp)"]) == [1.5, 2.5]


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "cannot read"),
        ("garbage\n", "not an ngspice ASCII raw file"),
        (raw_text(["time", "v(a)"], [(0, 1.0), (1e-9, 2.0)]).rsplit("\n", 3)[0] + "\n", "fewer than 2 points"),
        (raw_text(["time", "v(a)"], [(0, 1.0), (1e-9, "x")]), "not a number"),
        (raw_text(["time", "v(a)"], [(0, 1.0), (1e-9, "nan")]), "not finite"),
    ],
)
def test_a_missing_or_garbled_raw_file_voids_the_run(tmp_path, text, words):
    if text is not None:
        (tmp_path / "a.raw").write_text(text)
    with pytest.raises(noise.BenchError, match=words):
        noise.read_raw(tmp_path / "a.raw")


# PASS 1


def test_the_phase_table_of_a_sine_is_the_sine():
    time = np.linspace(0, 300e-9, 300001)
    values = 0.5 + 0.2 * np.sin(2 * math.pi * noise.LO_HZ * time)
    table = noise.phase_table(time, values)
    assert len(table) == noise.PHASES
    for index, value in enumerate(table):
        assert value == pytest.approx(0.5 + 0.2 * math.sin(2 * math.pi * index / noise.PHASES), abs=1e-5)


def test_a_window_of_broken_periods_or_outside_the_run_is_refused():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(noise.BenchError, match="not a whole number"):
        noise.phase_table(time, time, window=(160e-9, 260.1e-9))
    with pytest.raises(noise.BenchError, match="not the window"):
        noise.phase_table(time[:2000], time[:2000])


def test_the_gain_is_the_if_over_the_emf():
    time = np.arange(0, 270e-9, 2e-12)
    emf = 2 * noise.EMF_V * np.sin(2 * math.pi * noise.RF_HZ * time)
    vif = 3 * noise.EMF_V * np.sin(2 * math.pi * noise.IF_HZ * time + 0.3)
    assert noise.conversion_gain(time, vif, emf) == pytest.approx(1.5, rel=1e-3)
    with pytest.raises(noise.BenchError, match="no tone"):
        noise.conversion_gain(time, 0 * vif, emf)


# PASS 2


def test_densities_read_each_element_at_its_kind_frequency():
    found = {"XMSP": {"model": "sg13_lv_nmos", "kind": "RF"}, "XRLDP": {"model": "rppd", "kind": "IF"}}
    vectors = {"frequency": np.array([noise.IF_HZ, noise.RF_HZ])}
    for phase in range(2):
        vectors[f"onoise_n.xi_xmsp_{phase}.nsg13_lv_nmos"] = np.array([3.0, 2.0])
        vectors[f"onoise_n.xi_xrldp_{phase}.nr1"] = np.array([5.0, 7.0])
    assert noise.densities(vectors, found, phases=2) == {"XMSP": [4.0, 4.0], "XRLDP": [25.0, 25.0]}
    del vectors["onoise_n.xi_xrldp_1.nr1"]
    with pytest.raises(noise.BenchError, match="no onoise_n.xi_xrldp_1.nr1"):
        noise.densities(vectors, found, phases=2)
    with pytest.raises(noise.BenchError, match="no two frequencies"):
        noise.densities({"frequency": np.array([noise.IF_HZ])}, found, phases=2)


# PASS 3


def test_the_band_needs_bins():
    time = np.arange(0, 100e-9, noise.NT)
    with pytest.raises(noise.BenchError, match="fewer than 8"):
        noise.density_in_band([(time, np.sin(time))])
    with pytest.raises(noise.BenchError, match="negative"):
        noise.noise_scale(-1.0)


def test_the_noise_figure_of_a_known_density():
    source = 2 * 2.0**2 * 4 * noise.BOLTZMANN * noise.T0 * 100
    assert noise.noise_figure_db(10 * source, 2.0) == pytest.approx(10.0, abs=1e-9)
    assert noise.noise_figure_db(source, 2.0) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(noise.BenchError, match="no noise figure"):
        noise.noise_figure_db(source, 0.0)


CALIBRATION = """noise calibration: white and switched current noise into 1 kohm
{sources}
BA 0 outa I = v(nz_a) * {scale_white:.6e}
RA outa 0 1k
BB 0 outb I = v(nz_b) * pwl(time - {period:.12e} * floor(time / {period:.12e}), {table})
RB outb 0 1k
.control
set filetype=ascii
tran 10p {stop:g} 0 10p
write calibration.raw v(outa) v(outb)
.endc
.end
"""


def test_the_sources_and_the_band_density_against_a_second_simulation(tmp_path):
    """A noise current sized for 1e-22 A^2/Hz into 1 kohm gives 1e-16 V^2/Hz in the band, and
    at 2.41 GHz; switched on for half of each LO period at twice that density, the same on
    average. Within 15 %, which a missed factor of 2 in the sizing or the density does not meet.
    The same seed draws the same sequences."""
    density = 1e-22
    phases = noise.PHASES
    scales = [noise.noise_scale(2 * density if index < phases // 2 else 0.0) for index in range(phases)]
    period = 1 / noise.LO_HZ
    table = ", ".join(f"{period * index / phases:.12e}, {scale:.6e}" for index, scale in enumerate(scales + scales[:1]))
    # The table's amplitude falls linearly over one phase at each of the two edges, where the
    # square of the amplitude averages a third of its top: (7 + 2/3) of 16 phases at twice the
    # density.
    switched_mean = (phases // 2 - 1 + 2 / 3) / phases * 2
    stop = 20000 * noise.NT
    noise.write_sequences(tmp_path / "noise.txt", 2, 20002, 3)
    noise.write_sequences(tmp_path / "again.txt", 2, 20002, 3)
    assert (tmp_path / "noise.txt").read_text() == (tmp_path / "again.txt").read_text()
    deck = CALIBRATION.format(sources="\n".join(noise.sequence_lines(["a", "b"])), scale_white=noise.noise_scale(density), period=period, table=table, stop=stop)
    (tmp_path / "calibration.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "calibration.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    vectors = noise.read_raw(tmp_path / "calibration.raw")
    time = vectors["time"]
    white_if = noise.density_in_band([(time, vectors["v(outa)"])], band=(5e6, 500e6)) / (density * 1e6)
    white_rf = noise.density_in_band([(time, vectors["v(outa)"])], band=(2.2e9, 2.6e9)) / (density * 1e6)
    switched = noise.density_in_band([(time, vectors["v(outb)"])], band=(5e6, 500e6)) / (density * 1e6)
    print(f"noise calibration over expected: white {white_if:.3f} at IF, {white_rf:.3f} at 2.41 GHz; switched {switched:.3f} of {switched_mean:.3f}")
    assert white_if == pytest.approx(1.0, rel=0.15)
    assert white_rf == pytest.approx(np.sinc(2.4e9 * noise.NT) ** 4, rel=0.15)  # a scale sized for low frequencies
    assert switched == pytest.approx(switched_mean, rel=0.15)


def test_a_negative_seed_is_refused(tmp_path):
    with pytest.raises(noise.BenchError, match="negative"):
        noise.write_sequences(tmp_path / "noise.txt", 2, 10, -1)


# THE HAND ESTIMATE


def hand_noise_factor(gain, gm_ms, gm_mw, divider, share, z_if, i_quad, lo_diff_peak, i_inj, vov_inj, i_bleed, vov_bleed, r_load, r_sense, temperature_k=300.15):
    """F = 1 + the transconductor's, the quad's and the load's noise at the IF over the source's.

    - source: 4 k T0 (100 ohm) in two sidebands at the conversion gain, 2 G^2 4 k T0 100.
    - transconductor: each side's tail current noise, 4kT (gm_ms + gm_mw) (gamma 1) and the
      bleed's 4kT (2/3) gm_bleed, the share of it that reaches the quad, chopped by the quad's
      square wave into z_if: 2 share^2 S z_if^2 over both sides.
    - quad: a pair's differential noise current 16 kT gamma I / (pi A) (gamma 1, A the LO's
      differential peak at the gates), each of the two pairs into the two IF nodes, z_if.
    - load: each side's resistor 4kT/R, sense resistor 4kT/R_sense and injection PMOS
      4kT (2/3) gm, with gm = 2 I / Vov, into z_if.
    """
    kt4 = 4 * noise.BOLTZMANN * temperature_k
    source = 2 * gain**2 * 4 * noise.BOLTZMANN * noise.T0 * 100
    tail = kt4 * (gm_ms + gm_mw) + kt4 * 2 / 3 * 2 * i_bleed / vov_bleed
    transconductor = 2 * share**2 * tail * z_if**2
    quad = 2 * 16 * noise.BOLTZMANN * temperature_k * i_quad / (math.pi * lo_diff_peak) * z_if**2
    load = 2 * (kt4 / r_load + kt4 / r_sense + kt4 * 2 / 3 * 2 * i_inj / vov_inj) * z_if**2
    del divider  # the gain is the bench's, which holds the divider
    return 1 + (transconductor + quad + load) / source, {"transconductor": transconductor / source, "quad": quad / source, "load": load / source}


@pytest.mark.after_signoff
def test_the_noise_figure_against_the_hand_estimate(tmp_path):
    """The noise bench's figure at tt from the mixer's signoff run (eight records of 20000
    steps, 40 bins, about 0.8 dB of one sigma), against the hand estimate from the operating
    point of the same run's supply bench, within a factor of 2."""
    supply = signoff_run.printed("supply", "tt")
    steered = crosscheck.estimate(ROOT / "views" / "mixer.spice", tmp_path / "xc")
    found = signoff_run.printed("noise", "tt")
    drop = 1.2 - supply["if_cm_v"]
    r_load = float(defaults()["load"]["ohms"])
    i_quad = supply["quad_share_pct"] / 100 * supply["idd_ma"] * 1e-3 / 2
    factor, terms = hand_noise_factor(
        gain=10 ** (found["gain_emf_db"] / 20), gm_ms=steered.gm_ms, gm_mw=steered.gm_mw, divider=steered.divider_ms,
        share=steered.share, z_if=steered.z_if, i_quad=i_quad, lo_diff_peak=0.46,
        i_inj=i_quad - drop / r_load, vov_inj=0.2, i_bleed=380e-6, vov_bleed=0.2, r_load=r_load, r_sense=50e3,
    )
    hand_db = 10 * math.log10(factor)
    print(f"noise figure: bench {found['nf_dsb_db']:.2f} dB, hand {hand_db:.2f} dB; hand terms over the source " + ", ".join(f"{key} {value:.2f}" for key, value in terms.items()))
    assert abs(found["nf_dsb_db"] - hand_db) < 10 * math.log10(2)


@pytest.mark.parametrize("setting, words", [({"SIGNOFF_SEED": ""}, "SIGNOFF_HEADER"), ({"SIGNOFF_RECORDS": "x"}, "SIGNOFF_RECORDS is 'x'")])
def test_the_environment_as_signoff_sets_it(tmp_path, setting, words):
    """signoff sets SIGNOFF_SEED empty outside a mismatch sample, which the bench takes as unset
    (its noise has a seed of its own), and a garbled setting fails the run."""
    import os

    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(setting, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert words in done.stderr


def test_the_islands_take_the_sparse_solver_after_the_header():
    """ngspice refuses a .noise run under KLU, which the header may set; the islands' deck
    sets the sparse solver after the header's options."""
    found = {"XMSP": {"nodes": ["TP", "G", "VSS", "VSS"], "model": "sg13_lv_nmos", "params": ["w=1u", "l=0.13u"], "kind": "RF"}}
    table = {node: [0.5] * noise.PHASES for node in ("TP", "G", "VSS")}
    lines = noise.island_deck("header.spice", table, found).splitlines()
    assert lines.index(".option sparse") == lines.index(".include header.spice") + 1

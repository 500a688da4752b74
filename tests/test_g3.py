from pathlib import Path

import numpy
import pytest

from kusp.sizing.g3 import (
    Sweep,
    SweepError,
    SweepSpec,
    coefficients,
    g3_peak,
    g3_zero,
    operating_point,
    read,
    run,
)

CASES = Path(__file__).parent / "cases" / "g3"

# Kit points measured earlier on 24 um, L 0.13 um: (section, temp, vds) to (zero VGS or None, density uA/um)
MEASURED = {
    ("mos_tt", 27.0, 0.4): (0.679, 38.6),
    ("mos_tt", 27.0, 0.25): (None, 25.7),
    ("mos_ss", 85.0, 0.4): (0.669, 26.8),
    ("mos_ff", -40.0, 0.4): (0.681, 49.7),
}
ZERO_VGS_TOLERANCE = 0.010
DENSITY_TOLERANCE = 0.10
PEAK_VGS = 0.50
PEAK_VGS_TOLERANCE = 0.010

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19

# Weak-inversion slope of the kit's nmos, from g1/ids at VGS 0.2 V in the tt sweep.
SLOPE = 1.4


def spec_of(section, temp, vds):
    return SweepSpec(section=section, temp=temp, vds=vds)


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    specs = [spec_of(*key) for key in MEASURED]
    results = run(specs, tmp_path_factory.mktemp("sizing"))
    return {key: (sweep, coefficients(sweep.vgs, sweep.ids)) for key, sweep in zip(MEASURED, results)}


def exponential(window):
    vgs = numpy.round(numpy.arange(1201) * 0.001, 9)
    scale = SLOPE * THERMAL_VOLTAGE
    g1, g2, g3 = coefficients(vgs, 1e-12 * numpy.exp(vgs / scale), window)
    inside = numpy.isfinite(g1)
    return scale, g1[inside], g2[inside], g3[inside]


def synthetic(features, vgs=None):
    """A sweep with linear current and a g3 made of Gaussian lobes on a small negative floor."""
    vgs = numpy.round(numpy.arange(1201) * 0.001, 9) if vgs is None else vgs
    g3 = numpy.full(len(vgs), -0.001)
    for centre, height in features:
        g3 += height * numpy.exp(-0.5 * ((vgs - centre) / 0.05) ** 2)
    g3[:25] = numpy.nan
    g3[-25:] = numpy.nan
    return Sweep(spec=SweepSpec(), vgs=vgs, ids=1e-3 * vgs), g3


def falling_edge(centre, height):
    return centre + 0.05 * numpy.sqrt(2 * numpy.log(height / 0.001))


# FIT AGAINST THE MODEL

def test_g1_matches_model_gm(sweeps, tmp_path):
    sweep, (g1, _, _) = sweeps[("mos_tt", 27.0, 0.4)]
    model = operating_point(sweep.spec, 0.7, tmp_path)
    i = int(numpy.argmin(numpy.abs(sweep.vgs - 0.7)))
    assert g1[i] == pytest.approx(model["gm"], rel=0.02)
    assert sweep.ids[i] == pytest.approx(model["ids"], rel=0.02)


def test_exponential_g2_over_g1():
    scale, g1, g2, _ = exponential(0.025)
    assert numpy.allclose(g2 / g1, 1 / (2 * scale), rtol=0.01)


@pytest.mark.xfail(
    strict=True,
    reason="a quartic over +-25 mV absorbs the fifth-order term of exp(V/(n Ut)) into a3, "
    "so g3/g1 reads about 3% high for n = 1.4; the bias falls as the window squared",
)
def test_exponential_g3_over_g1_default_window():
    scale, g1, _, g3 = exponential(0.025)
    assert numpy.allclose(g3 / g1, 1 / (6 * scale**2), rtol=0.01)


def test_exponential_g3_over_g1_narrow_window():
    scale, g1, _, g3 = exponential(0.010)
    assert numpy.allclose(g3 / g1, 1 / (6 * scale**2), rtol=0.01)


# G3 ZERO AND PEAK ON THE KIT

@pytest.mark.parametrize("key", list(MEASURED), ids=lambda key: f"{key[0]}_{key[1]:g}C_vds{key[2]:g}")
def test_g3_zero_near_measured(sweeps, key):
    sweep, (_, _, g3) = sweeps[key]
    vgs, density = g3_zero(sweep, g3)
    measured_vgs, measured_density = MEASURED[key]
    if measured_vgs is not None:
        assert abs(vgs - measured_vgs) <= ZERO_VGS_TOLERANCE
    assert density == pytest.approx(measured_density, rel=DENSITY_TOLERANCE)


def test_g3_peak_below_zero(sweeps):
    sweep, (_, _, g3) = sweeps[("mos_tt", 27.0, 0.4)]
    vgs, value = g3_peak(sweep, g3)
    assert abs(vgs - PEAK_VGS) <= PEAK_VGS_TOLERANCE
    assert value > 0
    assert vgs < g3_zero(sweep, g3)[0]


def test_zero_density_falls_at_low_vds(sweeps):
    high = g3_zero(sweeps[("mos_tt", 27.0, 0.4)][0], sweeps[("mos_tt", 27.0, 0.4)][1][2])
    low = g3_zero(sweeps[("mos_tt", 27.0, 0.25)][0], sweeps[("mos_tt", 27.0, 0.25)][1][2])
    assert low[1] < high[1]


def test_pmos_sweep_runs_positive(tmp_path):
    [sweep] = run([SweepSpec(kind="pmos")], tmp_path)
    assert sweep.vgs[0] == 0 and sweep.vgs[-1] == pytest.approx(1.2)
    assert numpy.all(numpy.diff(sweep.ids[300:]) > 0)
    vgs, density = g3_zero(sweep, coefficients(sweep.vgs, sweep.ids)[2])
    assert 0.4 < vgs < 0.8 and density > 0


# PICKING FEATURES

@pytest.mark.parametrize("features", [[(0.45, 0.03), (0.85, 0.01)], [(0.45, 0.01), (0.85, 0.03)]])
def test_zero_follows_the_higher_peak(features):
    sweep, g3 = synthetic(features)
    centre, height = max(features, key=lambda feature: feature[1])
    vgs, density = g3_zero(sweep, g3)
    assert vgs == pytest.approx(falling_edge(centre, height), abs=0.001)
    assert density == pytest.approx(1e-3 * vgs * 1e6 / sweep.spec.w, rel=1e-6)
    assert g3_peak(sweep, g3) == pytest.approx((centre, height - 0.001), abs=1e-4)


def test_low_vgs_noise_is_skipped():
    sweep, g3 = synthetic([(0.5, 0.02)])
    spike = (sweep.vgs > 0.1) & (sweep.vgs < 0.2)
    g3[spike] = numpy.where(numpy.arange(spike.sum()) % 2, -0.5, 0.5)
    assert g3_zero(sweep, g3)[0] == pytest.approx(falling_edge(0.5, 0.02), abs=0.001)
    assert g3_peak(sweep, g3)[0] == pytest.approx(0.5, abs=0.001)


def test_no_zero_above_the_peak_is_an_error():
    sweep, g3 = synthetic([(0.5, 0.02)])
    g3[numpy.isfinite(g3)] = numpy.abs(g3[numpy.isfinite(g3)])
    with pytest.raises(ValueError, match="does not cross zero"):
        g3_zero(sweep, g3)


# SWEEP FILES

def test_read_good_file():
    sweep = read(CASES / "good.txt", SweepSpec(vgs_stop=0.01))
    assert len(sweep.vgs) == 11 and sweep.ids[-1] == pytest.approx(1.1e-8)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "wrong_step.txt"])
def test_read_bad_file(name):
    with pytest.raises(SweepError, match=name):
        read(CASES / name, SweepSpec(vgs_stop=0.01))


# RUNS

def test_run_keeps_order(tmp_path):
    first = SweepSpec(vds=0.4, vgs_stop=0.8)
    second = SweepSpec(vds=0.25, vgs_stop=0.8)
    forward = run([first, second], tmp_path, workers=2)
    backward = run([second, first], tmp_path, workers=2)
    assert [sweep.spec for sweep in forward] == [first, second]
    assert [sweep.spec for sweep in backward] == [second, first]
    assert numpy.array_equal(forward[0].ids, backward[1].ids)
    assert numpy.array_equal(forward[1].ids, backward[0].ids)
    assert not numpy.array_equal(forward[0].ids, forward[1].ids)


def test_unknown_section_fails_naming_folder(tmp_path):
    spec = SweepSpec(section="mos_nokit")
    with pytest.raises(SweepError) as failure:
        run([spec], tmp_path)
    assert str(tmp_path / spec.name) in str(failure.value)

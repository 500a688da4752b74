from pathlib import Path

from . import kit as kitmod
from .blocks import floorplan, gilbert_ds, gm_ds, quad, rf_core
from .prims import capacitor, common_centroid, device, diff_pair, guard_ring, interdigitated, mirror, resistor

# PRIMITIVE CELLS SIGNED OFF IN signoff/prims.toml
PRIMS = [
    ("prim_n_ab_nf1_wmin", "nmos", dict(w="0.15u", l="0.13u", nf=1, pattern="AB", dummies=0)),
    ("prim_n_abba_nf2", "nmos", dict(w="1u", l="0.13u", nf=2, pattern="ABBA", dummies=1)),
    ("prim_n_abab_nf4", "nmos", dict(w="4u", l="0.13u", nf=4, pattern="ABAB", dummies=1)),
    ("prim_n_abba_nf4_user", "nmos", dict(w="4u", l="0.13u", nf=4, pattern="ABBA", dummies=1)),
    ("prim_n_abba_nf8_w10", "nmos", dict(w="80u", l="0.13u", nf=8, pattern="ABBA", dummies=2)),
    ("prim_n_abab_nf6_l1", "nmos", dict(w="3u", l="1u", nf=6, pattern="ABAB", dummies=2)),
    ("prim_n_abba_nf4_lmax", "nmos", dict(w="2u", l="10u", nf=4, pattern="ABBA", dummies=0)),
    ("prim_p_ab_nf1_wmin", "pmos", dict(w="0.15u", l="0.13u", nf=1, pattern="AB", dummies=1)),
    ("prim_p_abba_nf4", "pmos", dict(w="4u", l="0.13u", nf=4, pattern="ABBA", dummies=1)),
    ("prim_p_abab_nf8_w10", "pmos", dict(w="80u", l="0.13u", nf=8, pattern="ABAB", dummies=2)),
    ("prim_p_abba_nf2_d0", "pmos", dict(w="2u", l="0.5u", nf=2, pattern="ABBA", dummies=0)),
    ("prim_p_abba2_l0p275", "pmos", dict(w="15.04u", l="0.275u", nf=8, pattern="ABBAABBA", dummies=1)),
]
DEVICES = [
    ("prim_n_device_nf3", "nmos", dict(w="3u", l="0.13u", nf=3)),
    ("prim_p_device_nf1", "pmos", dict(w="10u", l="0.13u", nf=1)),
]
MIRRORS = [
    ("prim_n_mirror_1_4", "nmos", dict(w="2u", l="0.5u", nf=2, ratio="1:4", dummies=1)),
    ("prim_n_mirror_1_2_d0", "nmos", dict(w="4u", l="1u", nf=4, ratio="1:2", dummies=0)),
    ("prim_p_mirror_2_4_2", "pmos", dict(w="1u", l="0.13u", nf=1, ratio="2:4:2", dummies=2)),
    ("prim_n_mirror_1_1", "nmos", dict(w="2u", l="0.5u", nf=2, ratio="1:1", dummies=1)),
    ("prim_n_mirror_1_3", "nmos", dict(w="4u", l="0.5u", nf=4, ratio="1:3", dummies=1)),
    ("prim_p_mirror_1_1", "pmos", dict(w="1u", l="0.13u", nf=2, ratio="1:1", dummies=1)),
    ("prim_p_mirror_1_3", "pmos", dict(w="2u", l="0.5u", nf=2, ratio="1:3", dummies=2)),
]
ARRAYS = [
    ("prim_n_cc_abba_baab", common_centroid, "nmos", dict(w="1u", l="0.13u", nf=1, rows=("ABBA", "BAAB"), dummies=1, dummy_rows=1)),
    ("prim_p_cc_abc_cba", common_centroid, "pmos", dict(w="2u", l="0.13u", nf=2, rows=("ABC", "CBA"), dummies=2, dummy_rows=0)),
    ("prim_n_cc_abba_w10", common_centroid, "nmos", dict(w="80u", l="0.13u", nf=8, rows=("ABBA",), dummies=0, dummy_rows=2)),
    ("prim_n_id_ab3", interdigitated, "nmos", dict(w="1u", l="0.13u", nf=1, classes="AB", units=3, dummies=1, dummy_rows=0)),
    ("prim_p_id_abc2", interdigitated, "pmos", dict(w="2u", l="0.5u", nf=2, classes="ABC", units=2, dummies=1, dummy_rows=1)),
    ("prim_p_cc_ab_ba_l0p195", common_centroid, "pmos", dict(w="2.1u", l="0.195u", nf=7, rows=("AB", "BA"), dummies=1, dummy_rows=1)),
    ("prim_n_cc_ab_ba_short", common_centroid, "nmos", dict(w="0.15u", l="0.13u", nf=1, rows=("AB", "BA"), dummies=0, dummy_rows=0)),
]
# Passives at both ends of their ranges: rppd from one minimum segment to sixteen of the
# largest in parallel, and a series chain like the mixer's references; cmim from one smallest
# unit to sixteen of the largest.
RESISTORS = [
    ("prim_rppd_min", dict(w="0.5u", l="0.5u", segments=1, connection="series", dummies=0)),
    ("prim_rppd_s8", dict(w="0.5u", l="18.96u", segments=8, connection="series", dummies=1)),
    ("prim_rppd_max", dict(w="10u", l="100u", segments=16, connection="parallel", dummies=2)),
]
CAPACITORS = [
    ("prim_cmim_min", dict(w="2.5u", l="2.5u", units=1)),
    ("prim_cmim_u4", dict(w="14.14u", l="14.14u", units=4)),
    ("prim_cmim_max", dict(w="75u", l="75u", units=16)),
]
RING = {"nmos": "ptap", "pmos": "ntap"}


def mixer_cells(kit):
    """The mixer's arrays, its RF path (rf_core), and the mixer drawn whole in its symmetric
    floorplan about that RF path, from the same device list as its schematic (gilbert_ds):
    the cell mixer, written as SPICE, GDS, LEF and symbol."""
    transconductor, switches = gm_ds(kit=kit), quad(kit=kit)
    core = rf_core(transconductor, switches, kit=kit)
    return [transconductor, switches, core, floorplan.draw(gilbert_ds(kit=kit), core, kit=kit, name="mixer")]


def prim_cells(kit):
    cells = []
    for name, kind, params in PRIMS:
        pair = diff_pair(kind=kind, name=f"{name}_pair", kit=kit, **params)
        cells.append(guard_ring(pair, kind=RING[kind], name=name, kit=kit))
    for name, kind, params in DEVICES:
        unit = device(kind=kind, name=f"{name}_unit", kit=kit, **params)
        cells.append(guard_ring(unit, kind=RING[kind], name=name, kit=kit))
    for name, kind, params in MIRRORS:
        core = mirror(kind=kind, name=f"{name}_core", kit=kit, **params)
        cells.append(guard_ring(core, kind=RING[kind], name=name, kit=kit))
    for name, factory, kind, params in ARRAYS:
        core = factory(kind=kind, name=f"{name}_core", kit=kit, **params)
        cells.append(guard_ring(core, kind=RING[kind], name=name, kit=kit))
    for name, params in RESISTORS:
        core = resistor(name=f"{name}_core", kit=kit, **params)
        cells.append(guard_ring(core, kind="ptap", name=name, kit=kit))
    for name, params in CAPACITORS:
        cells.append(capacitor(name=name, kit=kit, **params))
    return cells


def prim_names():
    return [entry[0] for entry in PRIMS + DEVICES + MIRRORS + ARRAYS + RESISTORS + CAPACITORS]


CONFIGURATIONS = {"mixer": mixer_cells, "prims": prim_cells}


def build(configuration, folder, command=None):
    """Draw every cell of a configuration into a fresh layout and write its views into folder."""
    if configuration not in CONFIGURATIONS:
        raise ValueError(f"no configuration {configuration!r} (one of {', '.join(CONFIGURATIONS)})")
    kit = kitmod.Kit()
    cells = CONFIGURATIONS[configuration](kit)
    folder = Path(folder)
    written = []
    for cell in cells:
        written.append(cell.write(folder, command or f"kusp build {configuration}"))
    return cells, written

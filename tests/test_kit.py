import pytest

from kusp.kit import KitError


def test_layers_from_kit(kit):
    assert kit.layer("Metal1") == kit.layer("Metal1.drawing")
    assert kit.layer("Metal1.pin")[0] == kit.layer("Metal1")[0]
    with pytest.raises(KitError, match="Metal9"):
        kit.layer("Metal9")


def test_rules_from_kit(kit):
    assert kit.rule("M1_b") > 0
    assert kit.grid == pytest.approx(0.005)
    with pytest.raises(KitError, match="Nope_a"):
        kit.rule("Nope_a")

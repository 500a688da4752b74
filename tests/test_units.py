import pytest

from kusp.kit import SizeError, format_um, parse_um


@pytest.mark.parametrize("text, um", [("4u", 4.0), ("0.13u", 0.13), ("130n", 0.13), ("1.5e-1u", 0.15), ("2m", 2000.0)])
def test_parse(text, um):
    assert parse_um(text) == pytest.approx(um)


@pytest.mark.parametrize("text", ["4q", "4", "", "u", "4 u m", "4um", None, 4.0, True])
def test_parse_rejects(text):
    with pytest.raises(SizeError):
        parse_um(text)


@pytest.mark.parametrize("um, text", [(4.0, "4u"), (0.13, "0.13u"), (2.25, "2.25u"), (0.005, "0.005u")])
def test_format(um, text):
    assert format_um(um) == text

import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

import kusp  # noqa: E402


@pytest.fixture
def kit():
    return kusp.kit.Kit()

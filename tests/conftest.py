import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    assert value, "PDK_ROOT must name the kits' folder"
    return value


@pytest.fixture(scope="session")
def table():
    from swarm_tally import rules
    return rules.load(ROOT / "rules" / "sg13g2.csv")


@pytest.fixture(scope="session")
def drawn(tmp_path_factory, pdk_root):
    """Both cells drawn and abstracted once, in a folder of their own."""
    from swarm_tally import draw, views
    from swarm_tally.cells import NAMES

    out = tmp_path_factory.mktemp("drawn")
    assert draw.main([*NAMES, "--rules", str(ROOT / "rules" / "sg13g2.csv"), "--out", str(out / "gds"),
                      "--pdk-root", pdk_root]) == 0
    for name in NAMES:
        views.write_lef(name, out / "gds" / f"{name}.gds", out / "lef", pdk_root)
    return out


@pytest.fixture(scope="session")
def extracted(pdk_root):
    """Every cell drawn into build/gds and extracted by signoff into build/extracted, as make views does."""
    from swarm_tally import draw, views
    from swarm_tally.cells import NAMES

    assert draw.main([*NAMES, "--rules", str(ROOT / "rules" / "sg13g2.csv"), "--out", str(ROOT / "build" / "gds"),
                      "--pdk-root", pdk_root]) == 0
    return views.extract(NAMES, ROOT)

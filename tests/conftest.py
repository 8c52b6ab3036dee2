import fcntl
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs a whole bench for minutes of CPU time, and runs in CI all the same")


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

    # xdist workers share build/: the first worker of a run draws and extracts under the lock, and the others
    # wait for it and reuse its netlists, because signoff refuses a second extraction into the same folder
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    run = os.environ.get("PYTEST_XDIST_TESTRUNUID")
    stamp = build / "extracted.run"
    with open(build / "extracted.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if run and stamp.is_file() and stamp.read_text() == run:
            return build / "extracted"
        stamp.unlink(missing_ok=True)
        assert draw.main([*NAMES, "--rules", str(ROOT / "rules" / "sg13g2.csv"), "--out", str(build / "gds"),
                          "--pdk-root", pdk_root]) == 0
        folder = views.extract(NAMES, ROOT)
        if run:
            stamp.write_text(run)
        return folder

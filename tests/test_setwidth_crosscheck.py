import pytest

from swarm_tally import setwidth

from test_setwidth import mismatch_header, shared  # noqa: F401

SEEDS = (1001, 1002, 1003, 1004, 1005)


@pytest.mark.parametrize("seed", SEEDS)
def test_sample_search_agrees_with_a_full_bisection(extracted, pdk_root, shared, tmp_path, seed):
    """Second simulation of a mismatch sample: every placement and polarity bisected from 0 to 2000 ps, with no
    bracket taken from the nominal widths and no case run only once."""
    header = mismatch_header(tmp_path, pdk_root, seed)
    netlist = extracted / "sw_trlat_1.spice"
    narrow = setwidth.measure("sw_trlat_1", netlist, "typ", header, tmp_path / "narrow", shared, workers=2)
    full = setwidth.measure("sw_trlat_1", netlist, "typ", header, tmp_path / "full", shared, workers=2, full=True)
    assert narrow.made is None and narrow.runs > 0
    assert len(full.widths) == len(setwidth.CASES)

    label, width = setwidth.least(narrow.widths)
    full_label, full_width = setwidth.least(full.widths)
    assert abs(width.width - full_width.width) <= setwidth.RESOLUTION_PS
    assert label == full_label
    for case, run in narrow.singles.items():
        assert full.widths[case].width >= run.width - setwidth.RESOLUTION_PS, case

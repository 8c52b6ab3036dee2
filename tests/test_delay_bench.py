import pytest

from swarm_tally import FlowError, spice

from conftest import CASES


def bench(root, cell, corner="typ"):
    return spice.header(corner) + cell + (root / "benches" / "delay_sw_dly_1.sp").read_text()


# the RC stand-in delays each edge by R C ln 2
@pytest.mark.parametrize("rise, fall", [(400, 800), (800, 400)])
def test_smaller_edge_is_reported_in_both_orders(root, tmp_path, rise, fall):
    stub = f".param rise_ohm={rise} fall_ohm={fall}\n" + (CASES / "dly_stub_rc.spice").read_text()
    figures = spice.run(bench(root, stub), tmp_path)
    assert figures["rise_ps"] == pytest.approx(rise * 0.693, rel=0.03)
    assert figures["fall_ps"] == pytest.approx(fall * 0.693, rel=0.03)
    assert figures["delay_min_ps"] == pytest.approx(min(rise, fall) * 0.693, rel=0.03)


def test_missing_cell_fails(root, tmp_path):
    with pytest.raises(FlowError, match="ngspice failed"):
        spice.run(bench(root, ""), tmp_path)


def test_output_that_never_switches_gives_no_figure(root, tmp_path):
    stuck = (CASES / "dly_stub_stuck.spice").read_text()
    figures = {}
    try:
        figures = spice.run(bench(root, stuck), tmp_path)
    except FlowError:
        return
    assert "delay_min_ps" not in figures


def test_bench_agrees_with_a_second_deck_on_the_schematic(root, tmp_path):
    schematic = (root / "cells" / "sw_dly_1.spice").read_text()
    figures = spice.run(bench(root, schematic, "fast"), tmp_path / "bench")
    second = spice.header("fast") + schematic + """
vsupply vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 31p 31p 5n 10n)
xdut a y vdd 0 sw_dly_1
cload y 0 1f
.tran 1p 11n
.meas tran up trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran down trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} fall=1
.control
set num_threads=1
run
.endc
.end
"""
    check = spice.run(second, tmp_path / "second")
    assert figures["rise_ps"] == pytest.approx(check["up"] * 1e12, rel=0.02)
    assert figures["fall_ps"] == pytest.approx(check["down"] * 1e12, rel=0.02)


def test_unknown_corner_refused():
    with pytest.raises(FlowError, match="unknown corner nokit"):
        spice.header("nokit")

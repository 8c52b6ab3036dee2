"""One drawing script per cell; each module has draw(rules, layers) returning a CellLayout."""

NAMES = ["sw_celem2_1", "sw_dly_1", "sw_trlat_1", "sw_cnttff_1"]

# swarm-tally

Single-event hardened counter cells for the IHP SG13G2 process, and the pixel read-out column built from them. Every cell is drawn from source by a klayout.db script, extracted and characterised with ngspice, and signed off with the kit's own DRC and LVS.

## Set-up and use

On a fresh machine, from a clone of this repository:

```
make          # installs the package, draws every cell, writes its views and runs signoff
make test     # installs the package and runs the unit tests
```

The project needs these tools on the machine: `signoff`, the IHP SG13G2 kit in the folder that `$PDK_ROOT` names, ngspice 45 with the kit's OSDI models, Magic and Netgen (used by signoff), KLayout's Python module and Python 3.11. `make` installs the Python packages it needs with pip.

`signoff run signoff/swarm_tally.toml` is the project's sign-off. Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, which is the state while cells of the architecture are still being built.

## Targets

| Target | Does |
|---|---|
| `make draw` | `python -m swarm_tally.draw CELL --rules rules/sg13g2.csv` for every cell, into build/gds |
| `make views` | LEF of every cell into build/views/CELL and build/lef |
| `make update-views` | copies the built views to the committed lef/ (the only target that writes it) |
| `make signoff` | `signoff run signoff/swarm_tally.toml` |
| `make test` | the unit tests |

`python -m swarm_tally.kit` compares the rule table with the kit's DRC deck, and `python -m swarm_tally.pins LEF...` checks every signal pin against the access grid.

## Layout

| Path | Contents |
|---|---|
| swarm_tally/ | the package: rule table, drawing primitives, draw, views, LEF writer, checks |
| swarm_tally/cells/ | one drawing script per cell |
| rules/sg13g2.csv | every rule the drawing code uses, with the kit file and key it was read from |
| cells/ | schematics (CELL.spice) and functional Verilog models (CELL.v) |
| lef/ | LEF abstracts, written by `make update-views` |
| benches/ | ngspice benches that signoff runs |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | reference manual and design review |
| tests/ | unit tests; tests/cases/ holds inputs written here, tests/fixtures/ files from elsewhere, tests/faults/ fault patches |
| .ci/run | CI |

# swarm-tally

Single-event hardened counter cells for the IHP SG13G2 process, and the pixel read-out column built from them. Every cell is drawn from source by a klayout.db script, extracted and characterised with ngspice, and signed off with the kit's own DRC and LVS.

## Set-up and use

On a fresh machine, from a clone of this repository:

```
make          # installs the package, draws, extracts and characterises every cell, writes its views and runs signoff
make test     # installs the package and runs the unit tests
```

The project needs these tools on the machine: `signoff`, the IHP SG13G2 kit in the folder that `$PDK_ROOT` names, ngspice 45 with the kit's OSDI models, Magic and Netgen (used by signoff), KLayout's Python module and Python 3.11. `make` installs the Python packages it needs (klayout, matplotlib, pytest, pytest-xdist) with pip.

`signoff run signoff/swarm_tally.toml` is the project's sign-off. Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, which is the state while cells of the architecture are still being built.

## Targets

| Target | Does |
|---|---|
| `make draw` | `python -m swarm_tally.draw CELL --rules rules/sg13g2.csv` for every cell, into build/gds |
| `make views` | `python -m swarm_tally.views CELL... --corners typ,slow,fast`: signoff extract, then LEF, Liberty of each corner, Verilog and datasheet of every cell into build/views/CELL; `python -m swarm_tally.library` merges them into build/lib/swarm_tally_CORNER.lib, build/lef, build/verilog and build/datasheets |
| `make update-views` | copies the built views to the committed lef/, lib/, verilog/ and doc/datasheets/ (the only target that writes them) |
| `make strike-study` | `python -m swarm_tally.strike CELL --node all --corner typ,slow,fast` for every storage cell, with the critical charge of every node written to doc/strike/CELL.rst (the only target that writes them) |
| `make signoff` | `signoff run signoff/swarm_tally.toml` |
| `make hardening-figures` | copies the strike and SET-width rows of every storage cell from signoff's last report into doc/hardening.csv, which the datasheets read (the only target that writes it) |
| `make test` | the unit tests, in `WORKERS` pytest-xdist workers (default: the cores the process may use) |

`python -m swarm_tally.compare OLD NEW [OLD NEW ...]` compares Liberty files of the library entry by entry and prints the largest change of each cell and table kind (delay, slew and constraint within 2 % or 5 ps, energy and capacitance within 5 %). `python -m swarm_tally.kit` compares the rule table with the kit's DRC deck, and `python -m swarm_tally.pins LEF...` checks every signal pin against the access grid. `python -m swarm_tally.setwidth CELL --corner typ` bisects the widest pulse on D after which a latch holds its old value (2 ns after the close at the closing placements), at the placements of the architecture (doc/trlat.rst), on build/extracted/CELL.spice or the netlist that `--netlist` names; signoff's setwidth bench runs it at every corner and on 50 mismatch samples, and each sample's result is kept in build/setwidth/CELL/ for a second run of the same netlist, header and seed. `python -m swarm_tally.strike CELL --screen --corner typ` strikes every node of a storage cell in hold with 25 fC, and every internal node with 250 fC, for both stored values and four collection time constants, and counts a strike as an upset when an output crosses VDD/2 or a storage net is still short of its level after three doublings of the strike's window; signoff's strike bench runs it at typ and slow. The strikes of one stored value and time-constant pair are made one after another in one transient, and `--fixed-step` makes one transient per strike with a fixed step limit. Without `--screen` it bisects the critical charge of each node between 0 and 1000 fC. `python -m swarm_tally.keeper sw_trlat_1 --corner slow` holds the latch with X1 forced opposite to X5, draws 10 nA from nq against its level for 1 µs and prints the largest move of Q in % of VDD; signoff's keeper bench runs it at slow. For the toggle bit sw_cnttff_1 the strike and keeper benches hold CLK low and CLK high in turn, strike or hold each stage on its own, and print the strike counts of each clock level. `python -m swarm_tally.pulse sw_cnttff_1 --corner slow` bisects the least half period of CLK at which the bit toggles on every rising edge of a 16-edge run from either stored value, and checks it with 32-edge runs 5 % above and below; signoff's pulse bench runs it at slow. `python -m swarm_tally.crossload sw_cnttff_1 --corner slow` measures CLK to Q and to Q_N at 23.4 fF with the other output at 1 fF, at 23.4 fF and at its max_capacitance, and prints the largest difference from the Liberty table in allowances of 5 % or 2 ps, whichever is larger; signoff's crossload bench runs it at every corner. `python -m swarm_tally.leastload sw_cnttff_1 --corner slow` simulates every delay and slew of the cell at the least slew and load of the index (18.6 ps, 1 fF), each arc on its own, with step limits of 1 and 0.5 ps, fails if halving the step moved a slew by 0.1 ps or more, and prints the largest difference from the Liberty table in the same allowances; signoff's leastload bench runs it at every corner. `python -m swarm_tally.energy sw_trlat_1 --deck benches/energy_sw_trlat_1.sp` runs the supply-split bench of the latch's schematic, which gives each stage its own VDD source, prints the energy of every stage per rising and falling D edge and compares the total with the Liberty's D to Q energy; `--write` writes the committed deck from the schematic and the stage table in swarm_tally/cells/sw_trlat_1.py.

## Layout

| Path | Contents |
|---|---|
| swarm_tally/ | the package: rule table, drawing primitives, router, draw, views, characteriser, LEF, Liberty and Verilog writers, setwidth, strike, checks |
| swarm_tally/cells/ | one drawing script per cell |
| rules/sg13g2.csv | every rule the drawing code uses, with the kit file and key it was read from |
| cells/ | schematics (CELL.spice) |
| lef/, lib/, verilog/ | LEF abstracts, one Liberty library per corner and Verilog models, written by `make update-views` |
| benches/ | ngspice benches that signoff runs |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | reference manual, the latch's design (trlat.rst), the toggle bit's (cnttff.rst), design review, datasheets (doc/datasheets/, written by `make update-views`) and strike studies (doc/strike/, written by `make strike-study`) |
| tests/ | unit tests; tests/cases/ holds inputs written here, tests/fixtures/ files from elsewhere, tests/faults/ fault patches |
| .ci/run, .ci/stages.sh | CI, and the wall and CPU time of each of its stages |

# Rulix

Rulix is a Python cell synthesiser for IHP SG13G2. It reads a transistor netlist, places the devices in the kit's 3.78 um row template and writes a cell that abuts sg13g2_stdcell. The first library is a set of pixel and counter cells for detector read-out, built on the via-programmable logic cells compared by Chau and Leong: the complementary universal logic gate (CULG), the DCVSPG 3-LUT and the transmission-gate 3-LUT. These cells sit beside charge amplifiers, so the figure we design for is supply noise, the peak and RMS VDD current and the largest dI/dt after extraction, set beside the same function built from sg13g2_stdcell.

## Commands

Both commands do all set-up on a fresh machine, including a virtual environment in `.venv`.

| command | what it does |
|---|---|
| `make signoff` | builds the library (template, rules, netlists, layout, LEF, Verilog) under build/ and runs the whole sign-off |
| `make test` | runs pytest, then the same build and sign-off |

`make views` copies the built netlists, LEF, Verilog and doc/rules.md to cells/, lef/, verilog/ and doc/ for a commit. The sign-off compares those committed copies with the ones just built, so a stale view fails.

## Tools

The project needs the machine's `signoff` command, with Magic, Netgen, KLayout and ngspice on PATH and the IHP kit in `$PDK_ROOT/ihp-sg13g2`. `signoff run signoff/rulix.toml` judges DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty, arcs, the specification rows, rebuilt views, goals and faults. Rulix writes no check that signoff makes. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then the run ends `SIGNOFF OPEN`, and every item that is not met yet stands in `signoff/pending` with its reason. CI prints that list after every run.

signoff/rulix.limits.toml is the specification's part and is a locked copy. signoff/rulix.toml holds what follows the implementation.

## Cells

CELL_TABLE

## Layout

Rules come from c4m-pdk-ihpsg13g2 and the kit's DRC rule values, merged into one table (doc/rules.md). The row template is read from the kit's own cells. Each cell is tried on the PDKMaster path first, with PDKMaster's layouter and c4m-flexcell's active columns, and falls back to our klayout.db row generator when that path stops.

## Repository

| folder | holds |
|---|---|
| rulix/ | template reader, rule table, netlist writer, the two layout paths, LEF and Verilog writers |
| cells/ | one .toml and one generated .spice per cell |
| lef/, verilog/ | committed views |
| benches/ | ngspice decks |
| signoff/ | rulix.toml, rulix.limits.toml (locked copy), pending |
| tests/ | pytest, with cases/ for our own inputs, fixtures/ for files from elsewhere and faults/ for planted bugs |
| doc/ | design_review.rst, rules.md, results.md, sizing.md |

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

| cell | function | status | layout path | what stopped the PDKMaster path |
|---|---|---|---|---|
| ru_culg_nand3_1 | Y = !(A&B&C), Y_N = A&B&C | built, 11 sites | klayout.db | c4m-flexcell sizes a transistor only at the canvas minimum or the row maximum, and the cell has three NMOS widths (0.25, 0.56 and 0.65 um). With every NMOS at one width (tests/cases/pdkmaster_nand3_two_widths.toml) it places the 12 devices in 19 active columns, 8.64 um wide, and our column plan leaves q and q_n unwired. |
| ru_culg_xor3_1 | Y = A^B^C | not built | | |
| ru_culg_lat_1 | two-phase latch | not built | | |
| ru_cnt_bit_1 | counter bit | not built | | |
| ru_tg_lut3_1 | TG 3-LUT | not built | | |
| ru_dcvspg_lut3_1 | DCVSPG 3-LUT | not built | | |
| ru_culg_mux2_1 | Y = S ? A1 : A0 | not built | | |
| ru_culg_dff_1 | two-phase flip-flop | not built | | |
| ru_hit_lat_1 | hit latch, RST dominant | not built | | |
| ru_nolap_clk_1 | non-overlapping clock | not built | | |
| ru_cvsl_buf_2 | dual-rail buffer, drive 2 | not built | | |

`make cells` tries the PDKMaster path first for every cell and writes build/layout_paths.json with the path that built each cell and the message that stopped the other. The klayout.db path chains the devices along shared diffusion, aligns gates of one net across the rows, and routes with a negotiated-congestion router on GatPoly and Metal1, offering Metal2 (declared as OBS in the LEF) only when Metal1 cannot close. ru_culg_nand3_1 routes on GatPoly and Metal1 alone. Its B pin ends exactly one table Metal1 space (M1.b) above the VSS rail, so a lowered table value changes the cell.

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
| doc/ | design_review.rst, rules.md (generated), results.md (generated), sizing.md |

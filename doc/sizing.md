# Sizing of the ratioed CVSL cells

## Design

ru_culg_nand3_1, ru_culg_xor3_1 and ru_culg_lat_1 are CVSL cells in the form of "A Comparison of Via-programmable Gate Array Logic Cell Circuits" (Chau and Leong). Each has a pair of nodes (q and q_n, or f and f_n in the latch) with a minimum-width PMOS load on each, cross-coupled, and an output inverter on each. A node falls through an NMOS tree while the load on it is still fully on, so every pull-down is ratioed against its load. At 1.08 V the stacks run close to threshold and the fight is hardest cold and on mos_sf (weak NMOS, strong PMOS). The switching time does not grow like an RC delay near the width at which a stack stops winning: it runs away, so a stack at 0.5 um that switches in 0.77 ns at 1.08 V takes 2.1 ns at 1.03 V.

The requirement is that every case switches within 1 ns into 5 fF from a 100 ps input edge, at 1.08 V from -40 to 125 C on the mos_ss and mos_sf sections of the kit's cornerMOSlv.lib. The loads stay at the kit's minimum width (0.15 um), as in the paper, and so do the output inverters (below).

## rulix.size

`rulix/size.py` sizes every ratioed pull-down and writes the ratio bench's deck. Each cell's toml describes its ratioed groups in `[[ratio]]` tables, so the sizing and the bench share one definition of the cases.

- `group`, `devices`: the NMOS that share one width. A device is in one group at most, and the group's devices must already share a width.
- `pair`: the cross-coupled nodes. At the start of a case the node that falls is at VDD and the other at 0 V (a `.nodeset`), which sets the state that a latch holds.
- `drivers`: inputs that come from a kit cell in every bench (`C = "sg13g2_buf_1"` in the xor3, whose C and C_N drive the level-b sources).
- `cases`: each has a `start` level for each true input, `edges` (the inputs that toggle at each edge in turn, 0.5 ns apart) and `falls`, the node timed from the last edge. A complement X_N follows X wherever the cell's `legal` expression pairs X with X_N, so dual-rail pairs switch together. Other legal pairs (PHI1 and PHI2) are given apart, so PHI2 can fall before PHI1 rises. The reader refuses a start or end state that is not legal, and a case whose `falls` node does not end low by the cell's function (or, for the latch, by its data while PHI1 is high).
- `set_by`: written by rulix.size, the point and case that set the width.

rulix.netlist reads only the keys it knows, so the `[[ratio]]` tables do not change the netlist.

The cases are these.

| cell | group | devices | cases |
|---|---|---|---|
| ru_culg_nand3_1 | series | na, nb, nc | q falls as A, B and C rise together, or as each rises alone with the other two high |
| ru_culg_nand3_1 | parallel | na_n, nb_n, nc_n | q_n falls as A_N, B_N and C_N rise together, or each alone |
| ru_culg_xor3_1 | tree | both levels, 8 devices | every single-input change (A, B or C) from each of the 8 input states, 24 cases; q or q_n falls through one level-a and one level-b device into C or C_N, which come from sg13g2_buf_1 |
| ru_culg_lat_1 | sample | nd, nd_n, nphi1 | the latch holds the opposite state, PHI2 falls and then PHI1 rises, writing f or f_n low; D switches while PHI1 is high, both ways |

Every path to ground in the xor3 passes one device of each level, so both levels share one width. The latch's hold pair and foot (nh, nh_n, nphi2) only keep the state that the sample path wrote, never fight a load, and stay at the kit's minimum width in no group.

### Points and target

The sizing runs at seven points: 1.08 V on mos_ss and mos_sf at -40, 25 and 125 C, and the guard point at 1.03 V on mos_sf at -40 C (design review B4), which is run first because it is the one most likely to fail. rulix.size chooses, for each group, the narrowest width on a 0.05 um step from the kit's minimum (Act.a in build/rules.json, 0.15 um) whose every case at every point meets the design target `TARGET_NS = 0.4` ns on the schematic. It tries at most `WIDTH_STEPS = 40` widths and stops trying points at a width after the first that misses. A cell of several groups (the nand3) sizes each group with the others at their widths, and again until a round changes no width (at most 3 rounds); the last round judges every case together.

A case that never switches counts as failing, never as fast. The deck watches a level that follows the falling node but is forced through half supply 20 ns after the edge, so a node that never falls still gives a time (the whole window) and no measure fails; a node that has not settled below a tenth of the supply at the end counts as not switching.

### Why 0.4 ns

We first sized to 0.7 ns, 30 % below the bound, and built and extracted the cells. The wiring that extraction adds (about 2 fF on each node of the pair, of which 0.4 to 0.55 fF couples q to q_n or f to f_n) pushed the stacks towards the cliff, and at the 1.03 V guard point it doubled the time.

| cell | width at 0.7 ns | schematic, guard point | extracted, guard point | extracted, mos_sf -40 C 1.08 V |
|---|---|---|---|---|
| ru_culg_nand3_1 | series 0.6, parallel 0.15 | 0.441 | 0.847 | 0.448 |
| ru_culg_lat_1 | 0.4 | 0.692 | 1.315 | 0.576 |
| ru_culg_xor3_1 | 0.15 | 0.392 | 0.492 | 0.425 |

Times are in ns; the extracted figures are signoff's on the layouts that this branch built at those widths. The latch missed its guard row. To see how much room the wiring needs at each width without a layout for each, `benches/sizing/wiring_probe.py` adds the wiring capacitors of the cell's extracted netlist to its schematic at each width. Against the extracted netlists themselves it reads 7 to 10 % slow, so it errs on the safe side. These tables are made by `python benches/sizing/wiring_probe.py cells/ru_culg_nand3_1.toml series 0.55 0.6 0.65 0.7`, `... cells/ru_culg_lat_1.toml sample 0.35 0.4 0.45 0.5` and `... cells/ru_culg_xor3_1.toml tree 0.15 0.2`, on the wiring of the final layouts.

| cell | w (um) | mos_sf, -40 C, 1.03 V | mos_sf, -40 C, 1.08 V |
|---|---|---|---|
| ru_culg_nand3_1 series | 0.55 | 3.115 (series_all) | 0.958 (series_all) |
| | 0.6 | 1.053 (series_all) | 0.517 (series_all) |
| | 0.65 | 0.562 (series_all) | 0.362 (series_all) |
| | 0.7 | 0.465 (parallel_a) | 0.365 (parallel_a) |
| ru_culg_lat_1 sample | 0.35 | 12.194 (sample_f) | 2.169 (sample_f) |
| | 0.4 | 1.604 (sample_f) | 0.689 (sample_f) |
| | 0.45 | 0.586 (sample_f) | 0.378 (sample_f) |
| | 0.5 | 0.367 (sample_f) | 0.277 (sample_f) |
| ru_culg_xor3_1 tree | 0.15 | 0.529 (b_011) | 0.456 (b_011) |
| | 0.2 | 0.638 (b_011) | 0.535 (b_011) |

With the wiring, the narrowest widths that stay near half the bound at the guard point are 0.65 um for the nand3 stack and 0.45 um for the latch, and on the schematic those take 0.327 and 0.363 ns at the guard point against 0.441 and 0.692 ns one step narrower. A target of 0.4 ns on the schematic picks exactly those widths, and leaves the 1 ns bound about twice the extracted figure at 1.03 V. The guard point carries the droop, and the target the wiring. A target on the schematic is a proxy: a cell whose layout adds much more wiring than these three would need the probe again.

### The deck and the launcher

Each case is its own copy of the cell, so that a case that fails to switch cannot upset another. Inputs are ideal 100 ps ramps from rail to rail, except those with a driver, which come from the kit cell on the stimulus supply; the DUT has its own supply. Each copy has 5 fF on both nodes of the pair and on both outputs, besides the output inverters. The time runs from the earliest 50 % crossing of the cell pins that switch at the last edge (for C, the buffer's output at the pin) to the falling node's 50 % crossing.

The transient takes a largest step of 20 ps. Against 5 ps this moved the time of a case 1.05 ns or 4.5 ns long, near the cliff, by under 1 %, and ran four times faster; 50 ps moved it by up to 10 %.

| nand3 series at 0.5 um, mos_sf -40 C | 5 ps | 20 ps | 50 ps |
|---|---|---|---|
| series_all, 1.08 V | 1.050 | 1.044 | 0.990 |
| series_c, 1.08 V | 0.675 | 0.673 | 0.662 |
| series_all, 1.03 V | 4.480 | 4.448 | 3.997 |
| series_c, 1.03 V | 1.529 | 1.527 | 1.503 |

rulix.size runs ngspice 45 through `rulix/spice_run.py` (moved from benches/sizing), one folder a run under build/sizing/, each with a copy of the kit's .spiceinit with one thread, and at most three runs at once (`--jobs`). Before a run it checks that cornerMOSlv.lib has every section it needs, so a missing mos_sf stops it instead of simulating the wrong models. Every command here runs from the repository root with PDK_ROOT set, in the project's environment.

- `python -m rulix.size size cells/ru_culg_nand3_1.toml cells/ru_culg_xor3_1.toml cells/ru_culg_lat_1.toml --write` sizes and writes the `w` lines and `set_by` records, and nothing else, into the tomls.
- `python -m rulix.size check CELL [--group G --widths W ...] [--netlist build/extracted/CELL.spice]` judges the widths in the toml, other widths of one group, or an extracted netlist, at the seven points.
- `make bench-decks` writes build/benches/ratio.sp, and `make views` copies it to benches/ratio/ratio.sp.

## Chosen widths

All devices have one finger and l = 0.13 um. These are the `set_by` records that `python -m rulix.size size ... --write` wrote at commit ad59ff3 (a second run there changed no line of the tomls).

| cell | group | w (um) | was | set by |
|---|---|---|---|---|
| ru_culg_nand3_1 | series (na, nb, nc) | 0.65 | 0.65 | mos_sf, -40 C, 1.03 V, case series_all: 0.327 ns; 0.6 um gave 0.441 ns |
| ru_culg_nand3_1 | parallel (na_n, nb_n, nc_n) | 0.15 | 0.25 | mos_sf, -40 C, 1.03 V, case parallel_a: 0.318 ns, the kit's minimum width |
| ru_culg_xor3_1 | tree (both levels) | 0.15 | 0.5 | mos_sf, -40 C, 1.03 V, case b_000: 0.392 ns, the kit's minimum width |
| ru_culg_lat_1 | sample (nd, nd_n, nphi1) | 0.45 | 0.5 | mos_sf, -40 C, 1.03 V, case data_f: 0.363 ns; 0.4 um gave 0.692 ns |

The guard point binds every group. The narrower parallel tree also speeds the stack: at 0.55 um the series case took 1.045 ns at the guard point with the parallel tree at 0.25 um and 0.750 ns with it at 0.15 um, because falling A_N, B_N and C_N pull the floating q_n below ground through their gate-drain capacitance and so drive the load harder.

The xor3 meets the target at the kit's minimum width, and its tree gets slower when widened (0.529 against 0.638 ns at the guard point with the wiring, at 0.15 and 0.2 um). Its pull-down is not a pure fight: as q_n falls through one level-a and one level-b device into the source that the buffer drives low, the other pair of devices lifts q towards VDD less a threshold from the source that the buffer drives high, and that turns q_n's load off. The hand check below shows that against its load held fully on, the tree stops winning below about 0.8 V.

### Widths tried

The slowest case at each point for each width tried, in ns; a blank is a point not run after a miss at that width. Made by the `size` command above at commit ad59ff3.

Series tree of ru_culg_nand3_1, with the parallel tree at 0.15 um:

| w (um) | mos_sf -40 C 1.03 V | mos_sf -40 C | mos_sf 25 C | mos_sf 125 C | mos_ss -40 C | mos_ss 25 C | mos_ss 125 C |
|---|---|---|---|---|---|---|---|
| 0.15 to 0.3 | no switch | no switch | no switch | | | | |
| 0.35 | no switch | no switch | 12.089 | | | | |
| 0.4 | no switch | no switch | 2.330 | | | | |
| 0.45 | no switch | 2.434 | 0.891 | | | | |
| 0.5 | 2.106 | 0.773 | 0.491 | | | | |
| 0.55 | 0.750 | 0.431 | 0.337 | | | | |
| 0.6 | 0.441 | 0.309 | 0.264 | 0.253 | 0.246 | | |
| 0.65 | 0.327 | 0.249 | 0.222 | 0.217 | 0.216 | 0.198 | 0.198 |

The all-rise case is the slowest series case everywhere. Parallel tree of ru_culg_nand3_1 at 0.15 um, with the stack at 0.65 um: 0.318, 0.265, 0.257, 0.242, 0.221, 0.213 and 0.209 ns in the same order of points, case parallel_a throughout. Tree of ru_culg_xor3_1 at 0.15 um: 0.392, 0.338, 0.334, 0.350, 0.304, 0.304 and 0.320 ns, case b_000 throughout; the xor3 is slower hot than cold.

Sample path of ru_culg_lat_1:

| w (um) | mos_sf -40 C 1.03 V | mos_sf -40 C | mos_sf 25 C | mos_sf 125 C | mos_ss -40 C | mos_ss 25 C | mos_ss 125 C |
|---|---|---|---|---|---|---|---|
| 0.15 | no switch (sample_f) | no switch | 6.774 (data_f) | | | | |
| 0.2 | no switch | no switch | 16.028 (data_f) | | | | |
| 0.25 | no switch | no switch | 4.210 (data_f) | | | | |
| 0.3 | no switch (data_f) | 4.153 (data_f) | 1.207 (data_f) | | | | |
| 0.35 | 2.491 (data_f) | 0.869 (data_f) | 0.531 (data_f) | | | | |
| 0.4 | 0.692 (data_f) | 0.395 (data_f) | 0.310 (data_f) | | | | |
| 0.45 | 0.363 (data_f) | 0.260 (data_f) | 0.225 (sample_f) | 0.219 (sample_f) | 0.215 (sample_f) | 0.199 (sample_f) | 0.198 (sample_f) |

## The ratio bench

benches/ratio/ratio.sp is the signoff bench `ratio`. `python -m rulix.size bench` writes it from the same `[[ratio]]` cases (its first line says so), and signoff's rebuilt check compares the committed copy with build/benches/ratio.sp. It is a plain deck: no models, temperature or cells of its own, each copy of a cell fed from `{vdd}`, inner nodes probed as `v(xculg_nand3_series_all.q)`. It prints, besides each case's pieces, `culg_nand3_ns`, `culg_xor3_ns` and `culg_lat_ns`, which signoff reads as ratio.culg_nand3_ns and so on: the slowest case of the cell in ns. A case whose node has not settled below a tenth of the supply at the end gives 100 ns, and one that never crosses half supply gives at least the 20 ns window, so a case that does not switch fails the row and can never drop out of it.

Signoff provides kit cells in a bench deck: the deck instantiates sg13g2_buf_1 by name with no model or include of its own, and signoff simulates the kit's schematic of it with `--schematic` and the extracted kit cell otherwise ("bench ratio holds only ru_culg_lat_1, ru_culg_nand3_1, sg13g2_buf_1, ru_culg_xor3_1").

The locked rows ratio_culg_nand3, ratio_culg_xor3 and ratio_culg_lat run at each of the four corners at -40 and 125 C. Our configuration adds one guard row a cell (ratio_guard_culg_nand3 and so on, max 1.0 ns, `at = {vdd = 1.03, temp = -40}`, corners sf_cold only, with the reason), which `signoff validate` accepts.

Figures in ns from `signoff sim -j 3 signoff/rulix.toml ratio` on the netlists that `signoff extract signoff/rulix.toml ru_culg_nand3_1 ru_culg_xor3_1 ru_culg_lat_1` wrote from this branch's layouts (made by `make cells` at commit ad59ff3), each pair at -40 / 125 C.

| cell | tt | ss | ss_cold | sf_cold | guard: sf_cold, -40 C, 1.03 V |
|---|---|---|---|---|---|
| ru_culg_nand3_1 | 0.163 / 0.164 | 0.265 / 0.243 | 0.265 / 0.243 | 0.331 / 0.284 | 0.511 |
| ru_culg_xor3_1 | 0.254 / 0.286 | 0.393 / 0.417 | 0.393 / 0.417 | 0.425 / 0.444 | 0.492 |
| ru_culg_lat_1 | 0.163 / 0.159 | 0.273 / 0.239 | 0.273 / 0.239 | 0.347 / 0.270 | 0.539 |

The same with `--schematic`:

| cell | tt | ss | ss_cold | sf_cold | guard: sf_cold, -40 C, 1.03 V |
|---|---|---|---|---|---|
| ru_culg_nand3_1 | 0.142 / 0.145 | 0.221 / 0.209 | 0.221 / 0.209 | 0.265 / 0.242 | 0.327 |
| ru_culg_xor3_1 | 0.200 / 0.223 | 0.304 / 0.320 | 0.304 / 0.320 | 0.338 / 0.350 | 0.392 |
| ru_culg_lat_1 | 0.137 / 0.137 | 0.215 / 0.198 | 0.215 / 0.198 | 0.260 / 0.219 | 0.363 |

The worst locked-row figure is 0.444 ns (xor3, sf_cold at 125 C) and the worst guard 0.539 ns (latch sample_f). `signoff run -j 3 signoff/rulix.toml --only spec` at ad59ff3 left the spec check OPEN (verdict PARTIAL, as for any `--only` run): the three ratio rows and the three guard rows met, and every row that failed on the pending list. The ss corner at -40 C repeats ss_cold, and ss_cold at 125 C repeats ss (design review C9); the rows are locked, so they stay.

The xor3 and latch layouts of this branch are the current layout code's. signoff refuses a pending row under which nothing fails, so the rows of these two cells are out of signoff/pending, with a comment there to put them back if the final layouts miss.

## Hand check

`benches/sizing/hand_check.py` sets a hand estimate beside the bench for one case of each cell. With the case's end inputs applied (through the kit buffer where the case has one), it forces the falling node at six levels from VDD to VDD/2, holds the load's gate (the other node of the pair) fixed, and holds the output that the node drives at 0 V so that its inverter's gate-drain overlap counts once. At each level ngspice gives the net current that the node loses (the pull-down's current less the load's) and the node's capacitance from a 100 MHz AC source. The script adds the bench's 5 fF, integrates C dV / I_net by the trapezoid rule, and adds half the 100 ps ramp, since the stack is taken as off until its gates reach the rail. The bench figure is rulix.size's run of the same case on the same netlist; on the extracted netlists it equals signoff's.

The load's gate is held at 0 V in the nand3 and the latch, where the other node rises only through its minimum load. In the xor3 that would be wrong (against a load held fully on the tree stops winning below about 0.8 V, at mos_sf and -40 C), so there the gate is held at the level to which the level-a and level-b devices lift the other node ("pass", found by a first run with that node free). That turns the load nearly off and makes the estimate a lower bound. The script exits with 1 when hand / bench leaves 0.65 to 1.35, or 0.45 to 1.0 for the xor3's lower bound; a factor of 2 either way in the bench leaves either band.

Schematic netlists, made by `python benches/sizing/hand_check.py` at commit ad59ff3. Currents in uA, C the mean over the swing with the 5 fF, times in ns.

| cell | case | point | load gate | I_net at VDD | I_net at VDD/2 | C | hand | bench | hand / bench |
|---|---|---|---|---|---|---|---|---|---|
| nand3 | series_all | mos_sf, -40 C | 0 V | 55.4 | 16.3 | 8.33 | 0.223 | 0.249 | 0.90 |
| nand3 | series_all | mos_sf, 125 C | 0 V | 54.2 | 18.8 | 8.39 | 0.204 | 0.217 | 0.94 |
| nand3 | series_all | mos_ss, -40 C | 0 V | 49.9 | 23.1 | 8.20 | 0.195 | 0.216 | 0.91 |
| xor3 | b_000 | mos_sf, -40 C | 0.80 V | 27.5 | 25.1 | 7.94 | 0.212 | 0.338 | 0.63 |
| xor3 | b_000 | mos_sf, 125 C | 1.08 V | 25.5 | 23.0 | 7.99 | 0.227 | 0.350 | 0.65 |
| xor3 | b_000 | mos_ss, -40 C | 0.78 V | 23.7 | 21.6 | 7.82 | 0.235 | 0.304 | 0.77 |
| lat | data_f | mos_sf, -40 C | 0 V | 55.3 | 14.9 | 8.55 | 0.236 | 0.260 | 0.91 |
| lat | data_f | mos_sf, 125 C | 0 V | 53.8 | 17.2 | 8.59 | 0.214 | 0.214 | 1.00 |
| lat | data_f | mos_ss, -40 C | 0 V | 49.2 | 21.4 | 8.41 | 0.206 | 0.210 | 0.98 |
| lat | sample_f | mos_sf, -40 C | 0 V | 55.3 | 14.9 | 8.55 | 0.236 | 0.253 | 0.93 |
| lat | sample_f | mos_sf, 125 C | 0 V | 53.8 | 17.2 | 8.59 | 0.214 | 0.219 | 0.98 |
| lat | sample_f | mos_ss, -40 C | 0 V | 49.2 | 21.4 | 8.41 | 0.206 | 0.215 | 0.96 |

Extracted netlists (this branch's layouts), made by `python benches/sizing/hand_check.py --netlists build/extracted` at commit ad59ff3.

| cell | case | point | load gate | I_net at VDD | I_net at VDD/2 | C | hand | bench | hand / bench |
|---|---|---|---|---|---|---|---|---|---|
| nand3 | series_all | mos_sf, -40 C | 0 V | 55.4 | 16.3 | 9.61 | 0.250 | 0.331 | 0.75 |
| nand3 | series_all | mos_sf, 125 C | 0 V | 54.2 | 18.8 | 9.65 | 0.226 | 0.259 | 0.87 |
| nand3 | series_all | mos_ss, -40 C | 0 V | 49.9 | 23.1 | 9.55 | 0.219 | 0.265 | 0.83 |
| xor3 | b_000 | mos_sf, -40 C | 0.80 V | 27.5 | 25.1 | 9.09 | 0.236 | 0.417 | 0.57 |
| xor3 | b_000 | mos_sf, 125 C | 1.08 V | 25.5 | 23.0 | 9.13 | 0.252 | 0.436 | 0.58 |
| xor3 | b_000 | mos_ss, -40 C | 0.78 V | 23.7 | 21.6 | 9.03 | 0.264 | 0.383 | 0.69 |
| lat | data_f | mos_sf, -40 C | 0 V | 55.3 | 14.9 | 9.65 | 0.259 | 0.269 | 0.96 |
| lat | data_f | mos_sf, 125 C | 0 V | 53.8 | 17.2 | 9.67 | 0.235 | 0.225 | 1.04 |
| lat | data_f | mos_ss, -40 C | 0 V | 49.2 | 21.4 | 9.58 | 0.228 | 0.223 | 1.02 |
| lat | sample_f | mos_sf, -40 C | 0 V | 55.3 | 14.9 | 9.65 | 0.259 | 0.347 | 0.75 |
| lat | sample_f | mos_sf, 125 C | 0 V | 53.8 | 17.2 | 9.67 | 0.235 | 0.270 | 0.87 |
| lat | sample_f | mos_ss, -40 C | 0 V | 49.2 | 21.4 | 9.58 | 0.228 | 0.273 | 0.83 |

The bench figure of the extracted nand3 at sf_cold and -40 C, 0.331 ns, is signoff's ratio_culg_nand3 figure, and the hand estimate is 0.250 ns (0.75). All three points of each case lie in their bands. The estimates are low, and we take the load's gate to be the main reason, as in the earlier check of the nand3: in the series case q_n floats low while q falls, and the falling A_N, B_N and C_N and, after extraction, 0.5 fF of wiring from q pull it below 0 V, which drives the load harder than the 0 V held here. The latch's sample_f case has the same end state as data_f, so the same estimate, but its foot node m starts charged to VDD less a threshold and must discharge with f, and f_n has floated since PHI2 fell; after extraction that makes it the latch's slowest case.

At the guard point (`--points mos_sf,-40,1.03`, extracted) the ratios are 0.61 (nand3 series_all, 0.311 against 0.511 ns), 0.54 (xor3), 0.89 (latch data_f) and 0.60 (latch sample_f, 0.323 against 0.539 ns). Near the cliff the time depends on how fast the other node turns its load off, which a fixed load gate leaves out, so the script's default points are those at 1.08 V and the guard point is shown here only. The estimate then errs low by up to 46 %, never high.

## Output inverters

The output inverters were sized before this change and stay as they are (ny 0.56 um, py 1.12 um). The output inverter alone, driven by a 100 ps ramp into 5 fF, gave these 20 to 80 % times in ns at 25 C, made by the retired benches/sizing/delay.py at commit 50257ff.

| ny (um) | py (um) | mos_tt fall | mos_tt rise | mos_ss fall | mos_ss rise | mos_sf fall | mos_sf rise |
|---|---|---|---|---|---|---|---|
| 0.74 | 1.12 | 0.028 | 0.035 | 0.032 | 0.041 | 0.029 | 0.032 |
| 0.65 | 1.12 | 0.030 | 0.035 | 0.035 | 0.041 | 0.032 | 0.032 |
| 0.6 | 1.12 | 0.032 | 0.034 | 0.038 | 0.041 | 0.035 | 0.032 |
| 0.56 | 1.12 | 0.034 | 0.034 | 0.041 | 0.041 | 0.037 | 0.032 |
| 0.74 | 1.4 | 0.028 | 0.031 | 0.032 | 0.035 | 0.030 | 0.029 |

At 1.08 V the kit's 0.74/1.12 ratio rises about 25 % slower than it falls, and equal edges need a PMOS about twice the NMOS. We kept the PMOS at the kit's 1.12 um and narrowed the NMOS to 0.56 um. Widening the PMOS instead would add gate load to q and q_n, which rise only through the minimum loads.

## Limits of these figures

- The extracted figures come from the layouts that this branch's layout code builds. The xor3 and latch layouts are still being worked on, and a layout that adds more wiring than these needs the wiring probe again.
- Signoff's extraction here gives wiring capacitance only, with no contact or wire resistance.
- The corner sections have no local mismatch. The minimum-width loads have the largest mismatch in the cell, and a strong load on one side moves a stack towards its cliff.
- The xor3's cases change one input at a time. Dual-rail pairs switch together, but two inputs changing at once are not among the cases.

# Sizing of the ratioed CVSL cells

## Design

ru_culg_nand3_1, ru_culg_xor3_1 and ru_culg_lat_1 are CVSL cells in the form of "A Comparison of Via-programmable Gate Array Logic Cell Circuits" (Chau and Leong). Each has a pair of nodes (q and q_n, or f and f_n in the latch) with a minimum-width PMOS load on each, cross-coupled, and an output inverter on each. A node falls through an NMOS tree while the load on it is still fully on, so every pull-down is ratioed against its load. Only once the falling node is low does the load of the other node, the partner, turn on and pull the partner up. The pair has switched when both have happened, so we time a case to the later of the two.

At 1.08 V the stacks run close to threshold and the fight is hardest cold and on mos_sf (weak NMOS, strong PMOS). The switching time does not grow like an RC delay near the width at which a stack stops winning. It runs away instead, so the nand3 stack at 0.55 um takes 1.060 ns at 1.08 V and 1.982 ns at 1.03 V (mos_sf, -40 C, from the sizing run below).

The requirement is that every case switches within 1 ns into 5 fF from a 100 ps input edge, at 1.08 V from -40 to 125 C on the mos_ss and mos_sf sections of the kit's cornerMOSlv.lib. The loads stay at the kit's minimum width (0.15 um), as in the paper, and so do the output inverters (below).

## rulix.size

`rulix/size.py` sizes every ratioed pull-down and writes the ratio bench's deck. Each cell's toml describes its ratioed groups in `[[ratio]]` tables, so the sizing and the bench share one definition of the cases.

- `group`, `devices`: the NMOS that share one width. A device is in one group at most, and the group's devices must already share a width.
- `pair`: the cross-coupled nodes. At the start of a case the node that falls is at VDD and its partner at 0 V, held through the operating point by `.ic`, which sets the state that a latch holds.
- `drivers`: inputs that come from a kit cell in every bench (`C = "sg13g2_buf_1"` in the xor3, whose C and C_N drive the level-b sources).
- `cases`: each has a `start` level for each true input, `edges` (the inputs that toggle at each edge in turn, 0.5 ns apart) and `falls`, the node that falls after the last edge while its partner rises. A complement X_N follows X wherever the cell's `legal` expression pairs X with X_N, so dual-rail pairs switch together. Other legal pairs (PHI1 and PHI2) are given apart, so PHI2 can fall before PHI1 rises. The reader refuses a start or end state that is not legal, and a case whose `falls` node does not end low by the cell's function (or, for the latch, by its data while PHI1 is high).
- `set_by`: written by rulix.size, the point and case that set the width.

rulix.netlist reads only the keys it knows, so the `[[ratio]]` tables do not change the netlist.

| cell | group | devices | cases |
|---|---|---|---|
| ru_culg_nand3_1 | series | na, nb, nc | q falls as A, B and C rise together, or as each rises alone with the other two high |
| ru_culg_nand3_1 | parallel | na_n, nb_n, nc_n | q_n falls as A_N, B_N and C_N rise together, or each alone |
| ru_culg_xor3_1 | tree | both levels, 8 devices | every single-input change (A, B or C) from each of the 8 input states, 24 cases, where q or q_n falls through one level-a and one level-b device into C or C_N, which come from sg13g2_buf_1 |
| ru_culg_lat_1 | sample | nd, nd_n, nphi1 | the latch holds the opposite state, PHI2 falls and then PHI1 rises, writing f or f_n low, or D switches while PHI1 is high, both ways |

Every path to ground in the xor3 passes one device of each level, so both levels share one width. The latch's hold pair and foot (nh, nh_n, nphi2) only keep the state that the sample path wrote, never fight a load, and stay at the kit's minimum width in no group.

### Points and target

The sizing runs at seven points. These are 1.08 V on mos_ss and mos_sf at -40, 25 and 125 C, and the guard point at 1.03 V on mos_sf at -40 C (design review B4), which is run first because it is the one most likely to fail. For each group, rulix.size chooses the narrowest width on a 0.05 um step from the kit's minimum (Act.a in build/rules.json, 0.15 um) whose every case at every point meets the design target `TARGET_NS = 0.6` ns on the schematic. It tries at most `WIDTH_STEPS = 40` widths. A cell of several groups (the nand3) sizes each group with the others at their widths, and again until a round changes no width (at most 3 rounds). The last round judges every case together.

A case that never switches counts as failing, never as fast. A case counts as switched only if, at the end of the run, the falling node is below a tenth of the supply and its partner above nine tenths.

### Why 0.6 ns

On the later edge the partner's rise through its 0.15 um load takes most of the time. In the hand check's bench runs below (schematic, 1.08 V), the falling node crosses half supply 0.14 to 0.30 ns after the input edge, but the partner only 0.44 to 0.58 ns after it. Widening a stack shortens the fall, but the rise through the 0.15 um load stays, so the time levels off. `python -m rulix.size check cells/ru_culg_nand3_1.toml --group series --widths 0.8 1.6 3.2 --points mos_ss,125,1.08 mos_sf,-40,1.03` at commit 5f19c80 gave these times for series_all.

| series w (um) | mos_ss, 125 C, 1.08 V | mos_sf, -40 C, 1.03 V |
|---|---|---|
| 0.8 | 0.577 | 0.579 |
| 1.6 | 0.411 | 0.328 |
| 3.2 | 0.354 | 0.265 |

On this measure the 0.4 ns target of the earlier sizing, which timed the falling node alone, would need the nand3 stack at more than twice its width. We raised the target to 0.6 ns instead. That sets every group two to four steps wider than before, and extraction then adds 13 to 20 % (see the ratio bench below), which leaves the worst extracted figure at 0.691 ns against the 1 ns bound.

The cliff is still close below the chosen widths once the wiring is added. `python benches/sizing/wiring_probe.py cells/ru_culg_nand3_1.toml series 0.65 0.7 0.75 0.8` at commit 5f19c80 adds the wiring capacitors of the extracted nand3 to its schematic at each width of the series stack, with the parallel tree at 0.35 um. The slowest case is series_all throughout.

| series w (um) | mos_sf, -40 C, 1.03 V | mos_sf, -40 C, 1.08 V |
|---|---|---|
| 0.65 | 1.263 | 0.892 |
| 0.7 | 1.003 | 0.761 |
| 0.75 | 0.855 | 0.676 |
| 0.8 | 0.758 | 0.615 |

At 0.8 um the probe reads 13 % slower than the extracted netlist itself (0.758 against 0.671 ns at the guard point), so it errs on the safe side. Two steps narrower, at 0.7 um, it puts the wired stack at the 1 ns bound.

### The deck and the launcher

Each case is its own copy of the cell, so that a case that fails to switch cannot upset another. Inputs are ideal 100 ps ramps from rail to rail, except those with a driver, which come from the kit cell on the stimulus supply. The DUT has its own supply. Each copy has 5 fF on both nodes of the pair and on both outputs, besides the output inverters.

The time of a case runs from the earliest 50 % crossing of the cell pins that switch at the last edge (for C, the buffer's output at the pin) to the later of two crossings, the falling node's 50 % fall and its partner's 50 % rise. The deck watches two levels that follow the two nodes but are forced through half supply 20 ns after the edge, so a node that never switches still gives a time (the whole window) and no measure fails. The end-state test above then marks the case as not switching. The transient takes a largest step of 20 ps (`MAX_STEP`, whose comment in rulix/size.py gives the reason).

rulix.size runs ngspice 45 through `rulix/spice_run.py`, one folder a run under build/sizing/, each with a copy of the kit's .spiceinit with one thread, and at most three runs at once by default (`--jobs`). Before a run it checks that cornerMOSlv.lib has every section it needs, so a missing mos_sf stops it instead of simulating the wrong models. Every command here runs from the repository root with PDK_ROOT set, in the project's environment.

- `python -m rulix.size size cells/ru_culg_nand3_1.toml cells/ru_culg_xor3_1.toml cells/ru_culg_lat_1.toml --write` sizes and writes the `w` lines and `set_by` records, and nothing else, into the tomls.
- `python -m rulix.size check CELL [--group G --widths W ...] [--netlist build/extracted/CELL.spice]` judges the widths in the toml, other widths of one group, or an extracted netlist, at the seven points.
- `make bench-decks` writes build/benches/ratio.sp, and `make views` copies it to benches/ratio/ratio.sp.

## Chosen widths

All devices have one finger and l = 0.13 um. These are the `set_by` records that `python -m rulix.size size cells/ru_culg_nand3_1.toml cells/ru_culg_xor3_1.toml cells/ru_culg_lat_1.toml --write --target 0.6 --jobs 7` wrote at commit 99bd10f.

| cell | group | w (um) | was | set by |
|---|---|---|---|---|
| ru_culg_nand3_1 | series (na, nb, nc) | 0.8 | 0.65 | mos_sf, -40 C, 1.03 V, case series_all: 0.579 ns at 0.8 um; 0.75 um gave 0.642 ns (series_all, mos_sf, -40 C, 1.03 V) |
| ru_culg_nand3_1 | parallel (na_n, nb_n, nc_n) | 0.35 | 0.15 | mos_ss, 125 C, 1.08 V, case parallel_c: 0.600 ns at 0.35 um; 0.3 um gave 0.654 ns (parallel_c, mos_ss, 125 C, 1.08 V) |
| ru_culg_xor3_1 | tree (both levels) | 0.3 | 0.15 | mos_sf, -40 C, 1.03 V, case b_000: 0.574 ns at 0.3 um; 0.25 um gave 0.653 ns (b_000, mos_sf, -40 C, 1.03 V) |
| ru_culg_lat_1 | sample (nd, nd_n, nphi1) | 0.55 | 0.45 | mos_sf, -40 C, 1.03 V, case data_f: 0.583 ns at 0.55 um; 0.5 um gave 0.685 ns (data_f, mos_sf, -40 C, 1.03 V) |

The guard point binds every group but the parallel tree, which is set at mos_ss and 125 C. The nand3 took three rounds. The series stack met the target at 0.75 um with the parallel tree at its old 0.15 um, but with the parallel tree at 0.35 um it needed 0.8 um. We take the reason to be the drain capacitance that the wider parallel devices add to q_n, which must now rise within the time.

The xor3's tree is not monotonic in width. At the guard point it takes 0.610 ns at 0.15 um, 0.719 ns at 0.2 um and 0.574 ns at 0.3 um. Its pull-down is not a pure fight. As q_n falls through one level-a and one level-b device into the source that the buffer drives low, the other pair of devices lifts q towards VDD less a threshold from the source that the buffer drives high, and that turns q_n's load off.

### Widths tried

The slowest case at each point for each width tried, in ns, from the log of the `size` command above at commit 99bd10f. With `--jobs 7` all seven points of a width start together, so every point was run. The series stack's table is from the last round, with the parallel tree at 0.35 um, and series_all is its slowest case everywhere.

| series w (um) | mos_sf -40 C 1.03 V | mos_sf -40 C | mos_sf 25 C | mos_sf 125 C | mos_ss -40 C | mos_ss 25 C | mos_ss 125 C |
|---|---|---|---|---|---|---|---|
| 0.15, 0.2 | no switch | no switch | no switch | no switch | no switch | no switch | no switch |
| 0.25 | no switch | no switch | no switch | 17.840 | no switch | no switch | no switch |
| 0.3 | no switch | no switch | no switch | 7.156 | no switch | no switch | 9.682 |
| 0.35 | no switch | no switch | no switch | 3.073 | no switch | no switch | 2.702 |
| 0.4 | no switch | no switch | 5.284 | 1.688 | no switch | 2.471 | 1.574 |
| 0.45 | no switch | 9.497 | 1.822 | 1.157 | 2.357 | 1.380 | 1.170 |
| 0.5 | 9.265 | 1.836 | 1.111 | 0.898 | 1.299 | 1.038 | 0.963 |
| 0.55 | 1.982 | 1.060 | 0.836 | 0.748 | 0.984 | 0.864 | 0.837 |
| 0.6 | 1.163 | 0.797 | 0.691 | 0.651 | 0.825 | 0.758 | 0.751 |
| 0.65 | 0.881 | 0.662 | 0.600 | 0.584 | 0.725 | 0.685 | 0.690 |
| 0.7 | 0.733 | 0.578 | 0.539 | 0.534 | 0.657 | 0.632 | 0.643 |
| 0.75 | 0.642 | 0.521 | 0.494 | 0.496 | 0.608 | 0.591 | 0.606 |
| 0.8 | 0.579 | 0.479 | 0.460 | 0.467 | 0.569 | 0.559 | 0.577 |

The parallel tree of ru_culg_nand3_1, with the series stack at 0.8 um.

| parallel w (um) | mos_sf -40 C 1.03 V | mos_sf -40 C | mos_sf 25 C | mos_sf 125 C | mos_ss -40 C | mos_ss 25 C | mos_ss 125 C |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.833 (parallel_a) | 0.700 (parallel_c) | 0.696 (parallel_c) | 0.681 (parallel_c) | 0.796 (parallel_c) | 0.796 (parallel_c) | 0.806 (parallel_c) |
| 0.2 | 0.921 (parallel_a) | 0.726 (parallel_c) | 0.700 (parallel_c) | 0.688 (parallel_c) | 0.826 (parallel_c) | 0.809 (parallel_c) | 0.820 (parallel_c) |
| 0.25 | 0.723 (parallel_c) | 0.601 (parallel_c) | 0.587 (parallel_c) | 0.592 (parallel_c) | 0.712 (parallel_c) | 0.707 (parallel_c) | 0.729 (parallel_c) |
| 0.3 | 0.594 (parallel_c) | 0.507 (parallel_c) | 0.501 (parallel_c) | 0.516 (parallel_c) | 0.621 (parallel_c) | 0.626 (parallel_c) | 0.654 (parallel_c) |
| 0.35 | 0.512 (parallel_c) | 0.445 (parallel_c) | 0.444 (parallel_c) | 0.462 (parallel_c) | 0.560 (parallel_c) | 0.570 (parallel_c) | 0.600 (parallel_c) |

The tree of ru_culg_xor3_1, where b_000 is the slowest case everywhere.

| tree w (um) | mos_sf -40 C 1.03 V | mos_sf -40 C | mos_sf 25 C | mos_sf 125 C | mos_ss -40 C | mos_ss 25 C | mos_ss 125 C |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.610 | 0.519 | 0.504 | 0.491 | 0.578 | 0.572 | 0.572 |
| 0.2 | 0.719 | 0.599 | 0.566 | 0.547 | 0.644 | 0.627 | 0.625 |
| 0.25 | 0.653 | 0.545 | 0.512 | 0.496 | 0.591 | 0.573 | 0.570 |
| 0.3 | 0.574 | 0.481 | 0.453 | 0.440 | 0.531 | 0.514 | 0.510 |

The sample path of ru_culg_lat_1.

| sample w (um) | mos_sf -40 C 1.03 V | mos_sf -40 C | mos_sf 25 C | mos_sf 125 C | mos_ss -40 C | mos_ss 25 C | mos_ss 125 C |
|---|---|---|---|---|---|---|---|
| 0.15 | no switch (sample_f) | no switch (sample_f) | 7.174 (data_f) | 2.055 (data_f) | no switch (sample_f) | 3.714 (data_f) | 1.957 (data_f) |
| 0.2 | no switch (sample_f) | no switch (sample_f) | 16.425 (data_f) | 2.750 (data_f) | no switch (sample_f) | 10.289 (data_f) | 2.587 (data_f) |
| 0.25 | no switch (sample_f) | no switch (sample_f) | 4.625 (data_f) | 1.708 (data_f) | no switch (data_f) | 2.538 (data_f) | 1.646 (data_f) |
| 0.3 | no switch (data_f) | 4.610 (data_f) | 1.647 (data_f) | 1.124 (data_f) | 2.017 (data_f) | 1.348 (data_f) | 1.159 (data_f) |
| 0.35 | 3.043 (data_f) | 1.350 (data_f) | 0.988 (data_f) | 0.835 (data_f) | 1.147 (data_f) | 0.969 (data_f) | 0.912 (data_f) |
| 0.4 | 1.261 (data_f) | 0.852 (data_f) | 0.730 (data_f) | 0.674 (data_f) | 0.861 (data_f) | 0.784 (data_f) | 0.769 (data_f) |
| 0.45 | 0.862 (data_f) | 0.654 (data_f) | 0.595 (data_f) | 0.575 (data_f) | 0.715 (data_f) | 0.676 (data_f) | 0.677 (data_f) |
| 0.5 | 0.685 (data_f) | 0.547 (data_f) | 0.513 (data_f) | 0.508 (data_f) | 0.626 (data_f) | 0.605 (data_f) | 0.615 (data_f) |
| 0.55 | 0.583 (data_f) | 0.480 (data_f) | 0.459 (data_f) | 0.462 (data_f) | 0.567 (data_f) | 0.556 (data_f) | 0.569 (data_f) |

### The counter bit's parts

The carry part of ru_cnt_bit_1 has output inverters like the flat cells. The sum part has none, and its S and S_N drive the master latch through the composite's joins. The parts' widths come from `python -m rulix.size size` on each part's toml, with the 5 fF bench load on each node of the pair.

| part | group | w (um) | command | set by |
|---|---|---|---|---|
| ru_cnt_bit_carry | tree | 0.55 | `size --target 0.6 --write` | mos_ss, 125 C, 1.08 V, case q_rise: 0.548 ns at 0.55 um |
| ru_cnt_bit_sum | tree and clear device | 0.95 | `size --target 0.5`, which found no width | 0.586 ns at 0.95 um (clr_101, mos_ss, 125 C, 1.08 V), the least 0.585 ns at 1.0 um |

The sum part was first sized to 0.7 ns, which gave 0.7 um. After extraction the composite's joins and the master latch add about 5.3 fF to S and to S_N, and the composite's clear case then took 1.12 ns at ss and -40 C, beyond the 1 ns row. On the schematic the clear case levels off near 0.59 ns from 0.9 um up, because S rises through its 0.15 um load only after S_N is low, and the clear case also carries the CLR inverter. We took 0.95 um, the widest device that the NMOS row holds. On the extracted netlist the composite then gave 0.994 ns at ss and 125 C, its slowest point, in a `signoff sim signoff/rulix.toml ratio` run of the working tree. The sum part's placement was then mirrored, so that S and S_N lie next to the master latch. The same command then gave 0.966 ns there, with about 5.5 fF of extracted wiring on s and 4.0 fF on s_n. Before the mirroring, taking 40 % off the wiring capacitance of s and s_n in the extracted netlist had given 0.844 ns against 0.994 ns, so the wiring is what sets the margin. Widening the two 0.15 um loads on the extracted netlist (0.22 and 0.3 um, with the tree at 0.7 um) made the clear case slower, 1.17 and 1.37 ns at ss and -40 C, since S_N falls against the load on it.

## The ratio bench

benches/ratio/ratio.sp is the signoff bench `ratio`. `python -m rulix.size bench` writes it from the same `[[ratio]]` cases (its first line says so), and signoff's rebuilt check compares the committed copy with build/benches/ratio.sp. It is a plain deck with no models, temperature or cells of its own. Each copy of a cell is fed from `{vdd}`, and inner nodes are probed as `v(xculg_nand3_series_all.q)`. Besides each case's pieces it prints `culg_nand3_ns`, `culg_xor3_ns` and `culg_lat_ns`, which signoff reads as ratio.culg_nand3_ns and so on. Each is the slowest case of the cell in ns, on the later edge. A case that has not settled (the falling node below a tenth of the supply and its partner above nine tenths) gives 100 ns, and one whose nodes never cross half supply gives at least the 20 ns window, so a case that does not switch fails the row and can never drop out of it.

Signoff provides kit cells in a bench deck. The deck instantiates sg13g2_buf_1 by name with no model or include of its own, and signoff simulates the kit's schematic of it with `--schematic` and the extracted kit cell otherwise.

The locked rows ratio_culg_nand3, ratio_culg_xor3 and ratio_culg_lat run at each of the four corners at -40 and 125 C. Our configuration adds one guard row a cell (ratio_guard_culg_nand3 and so on, max 1.0 ns, `at = {vdd = 1.03, temp = -40}`, corners sf_cold only, with the reason).

These are the figures in ns from `signoff sim -j 3 signoff/rulix.toml ratio` at commit 5f19c80, on the extracted netlists of the layouts that `make cells` builds at that commit (signoff extracts them itself, and its netlists equal those of `signoff extract signoff/rulix.toml ru_culg_nand3_1 ru_culg_xor3_1 ru_culg_lat_1`). Each pair is at -40 / 125 C, and the guard column is the guard row. The last column is from `signoff sim -j 3 signoff/rulix.toml ratio --at vdd=1.03 --corner sf_cold` at the same commit.

| cell | tt (1.20 V) | ss | ss_cold | sf_cold | guard: sf_cold, -40 C, 1.03 V | sf_cold, 125 C, 1.03 V |
|---|---|---|---|---|---|---|
| ru_culg_nand3_1 | 0.379 / 0.414 | 0.661 / 0.661 | 0.661 / 0.661 | 0.547 / 0.527 | 0.671 | 0.596 |
| ru_culg_xor3_1 | 0.361 / 0.364 | 0.636 / 0.614 | 0.636 / 0.614 | 0.574 / 0.525 | 0.686 | 0.600 |
| ru_culg_lat_1 | 0.386 / 0.422 | 0.675 / 0.674 | 0.675 / 0.674 | 0.564 / 0.541 | 0.691 | 0.611 |

Every row meets its 1 ns bound. The worst locked-row figure is 0.675 ns (latch, ss at -40 C) and the worst guard 0.691 ns (latch). The slowest cases are series_all in the nand3 and sample_f_n in the latch at every corner, and b_100 in the xor3, or b_111 at sf_cold and -40 C at both supplies. These xor3 and latch cases are ones in which q or f_n falls. On the schematic b_000 and data_f are the slowest, and after extraction these run about 6 % faster than the new slowest at sf_cold and -40 C (0.544 against 0.574 ns in the xor3, 0.530 against 0.564 ns in the latch). Against the schematic figures of the sizing run at the same points, extraction adds 13 to 16 % in the nand3, 17 to 19 % in the latch and 19 to 20 % in the xor3. The ss corner at -40 C repeats ss_cold, and ss_cold at 125 C repeats ss (design review C9). The rows are locked, so they stay.

We did not run `--schematic` or `signoff run` for this note. The four other locked ratio rows are not measured, since their cells are not built, and stand in signoff/pending.

## Hand check

`benches/sizing/hand_check.py` sets a hand estimate beside the bench for one weak case of each cell, and for the latch's sample_f, whose two edges the bench must time from the second. With the case's end inputs applied (through the kit buffer where the case has one), it makes two sweeps of operating points. At each point ngspice gives the current that drives the forced node towards its end level, and the node's capacitance from a 100 MHz AC source.

- The fall forces the falling node from VDD down to VDD/4 in six steps. The load's gate (the partner) is held, and the output that the node drives is held at 0 V so that its inverter's gate-drain overlap counts once.
- The rise forces the partner from 0 V to VDD/2 in five steps, with the falling node held at 0 V and the partner's output held at VDD. Its current is that of its load less its own pull-down's leakage, plus, in the xor3, what the level-a and level-b devices pass from the buffer.

The script adds the bench's 5 fF to each node and integrates C dV / I by the trapezoid rule. In the bench's waveforms of nand3 series_all and latch data_f on the schematic at mos_sf and -40 C, the partner stays at or below 0 V until the falling node is down to about 0.3 V. The estimate therefore starts the rise when the falling node reaches VDD/4. It is half the 100 ps ramp (the stack is taken as off until its gates reach the rail), plus the fall to VDD/4, plus the rise, so it always ends on the rise, as the bench does at every point here. The load's gate during the fall is held at 0 V in the nand3 and the latch. In the xor3 it is held at the level to which the level-a and level-b devices lift the partner ("pass", found by a first run with the partner free), which turns the load nearly off.

The bench figure is rulix.size's run of the same case on the same netlist, and on the extracted netlists it equals signoff's. The script exits with 1 when hand / bench leaves 0.7 to 1.15 (`BAND`), or when the bench case does not switch. The band spans less than a factor of 2, so a bench figure twice or half as long leaves it from anywhere inside. A bench that timed the falling node alone gives 1.23 or more, and sample_f timed from its first edge, 0.5 ns earlier, gives under 0.5.

These are the schematic netlists, from `python benches/sizing/hand_check.py` at commit 5f19c80, at 1.08 V. Times are in ns. The bench fall is the falling node's own 50 % crossing in the bench, for comparison, and the bench figure is the later edge.

| cell | case | point | load gate | fall to VDD/2 | fall to VDD/4 | rise | hand | bench fall | bench | hand / bench |
|---|---|---|---|---|---|---|---|---|---|---|
| nand3 | series_all | mos_sf, -40 C | 0 V | 0.111 | 0.214 | 0.127 | 0.391 | 0.178 | 0.479 | 0.82 |
| nand3 | series_all | mos_sf, 125 C | 0 V | 0.105 | 0.216 | 0.140 | 0.406 | 0.164 | 0.467 | 0.87 |
| nand3 | series_all | mos_ss, -40 C | 0 V | 0.103 | 0.179 | 0.188 | 0.416 | 0.170 | 0.569 | 0.73 |
| nand3 | series_all | mos_ss, 125 C | 0 V | 0.100 | 0.180 | 0.214 | 0.444 | 0.159 | 0.577 | 0.77 |
| xor3 | b_000 | mos_sf, -40 C | 0.81 V | 0.148 | 0.234 | 0.105 | 0.389 | 0.302 | 0.481 | 0.81 |
| xor3 | b_000 | mos_sf, 125 C | 1.08 V | 0.154 | 0.247 | 0.110 | 0.407 | 0.294 | 0.440 | 0.93 |
| xor3 | b_000 | mos_ss, -40 C | 0.79 V | 0.165 | 0.259 | 0.150 | 0.459 | 0.273 | 0.531 | 0.87 |
| xor3 | b_000 | mos_ss, 125 C | 1.02 V | 0.170 | 0.272 | 0.160 | 0.482 | 0.274 | 0.510 | 0.94 |
| lat | data_f | mos_sf, -40 C | 0 V | 0.120 | 0.237 | 0.125 | 0.412 | 0.167 | 0.480 | 0.86 |
| lat | data_f | mos_sf, 125 C | 0 V | 0.113 | 0.236 | 0.138 | 0.424 | 0.150 | 0.462 | 0.92 |
| lat | data_f | mos_ss, -40 C | 0 V | 0.111 | 0.195 | 0.184 | 0.430 | 0.154 | 0.567 | 0.76 |
| lat | data_f | mos_ss, 125 C | 0 V | 0.108 | 0.194 | 0.211 | 0.455 | 0.143 | 0.569 | 0.80 |
| lat | sample_f | mos_sf, -40 C | 0 V | 0.120 | 0.237 | 0.125 | 0.412 | 0.173 | 0.463 | 0.89 |
| lat | sample_f | mos_sf, 125 C | 0 V | 0.113 | 0.236 | 0.138 | 0.424 | 0.160 | 0.454 | 0.93 |
| lat | sample_f | mos_ss, -40 C | 0 V | 0.111 | 0.195 | 0.184 | 0.430 | 0.164 | 0.546 | 0.79 |
| lat | sample_f | mos_ss, 125 C | 0 V | 0.108 | 0.194 | 0.211 | 0.455 | 0.155 | 0.558 | 0.82 |

These are the extracted netlists of the layouts above, from `python benches/sizing/hand_check.py --netlists build/extracted` at commit 5f19c80.

| cell | case | point | load gate | fall to VDD/2 | fall to VDD/4 | rise | hand | bench fall | bench | hand / bench |
|---|---|---|---|---|---|---|---|---|---|---|
| nand3 | series_all | mos_sf, -40 C | 0 V | 0.123 | 0.234 | 0.136 | 0.421 | 0.196 | 0.547 | 0.77 |
| nand3 | series_all | mos_sf, 125 C | 0 V | 0.116 | 0.235 | 0.151 | 0.436 | 0.178 | 0.527 | 0.83 |
| nand3 | series_all | mos_ss, -40 C | 0 V | 0.115 | 0.198 | 0.203 | 0.451 | 0.186 | 0.661 | 0.68 |
| nand3 | series_all | mos_ss, 125 C | 0 V | 0.111 | 0.198 | 0.232 | 0.480 | 0.174 | 0.661 | 0.73 |
| xor3 | b_000 | mos_sf, -40 C | 0.82 V | 0.163 | 0.257 | 0.120 | 0.427 | 0.347 | 0.544 | 0.78 |
| xor3 | b_000 | mos_sf, 125 C | 1.08 V | 0.170 | 0.271 | 0.126 | 0.447 | 0.337 | 0.496 | 0.90 |
| xor3 | b_000 | mos_ss, -40 C | 0.79 V | 0.184 | 0.288 | 0.172 | 0.510 | 0.314 | 0.602 | 0.85 |
| xor3 | b_000 | mos_ss, 125 C | 1.02 V | 0.189 | 0.300 | 0.185 | 0.535 | 0.316 | 0.577 | 0.93 |
| lat | data_f | mos_sf, -40 C | 0 V | 0.133 | 0.261 | 0.136 | 0.447 | 0.179 | 0.530 | 0.84 |
| lat | data_f | mos_sf, 125 C | 0 V | 0.125 | 0.260 | 0.150 | 0.460 | 0.161 | 0.510 | 0.90 |
| lat | data_f | mos_ss, -40 C | 0 V | 0.125 | 0.218 | 0.203 | 0.470 | 0.167 | 0.636 | 0.74 |
| lat | data_f | mos_ss, 125 C | 0 V | 0.121 | 0.216 | 0.232 | 0.497 | 0.155 | 0.638 | 0.78 |
| lat | sample_f | mos_sf, -40 C | 0 V | 0.133 | 0.261 | 0.136 | 0.447 | 0.191 | 0.535 | 0.84 |
| lat | sample_f | mos_sf, 125 C | 0 V | 0.125 | 0.260 | 0.150 | 0.460 | 0.174 | 0.519 | 0.89 |
| lat | sample_f | mos_ss, -40 C | 0 V | 0.125 | 0.218 | 0.203 | 0.470 | 0.181 | 0.640 | 0.73 |
| lat | sample_f | mos_ss, 125 C | 0 V | 0.121 | 0.216 | 0.232 | 0.497 | 0.170 | 0.646 | 0.77 |

Every point but one lies in the band, from 0.73 to 0.94 on the schematic and 0.68 to 0.93 extracted. The extracted nand3 series_all at mos_ss and -40 C gives 0.68, below the band's 0.7, and stands as a listed miss of the hand check. The estimates are low throughout and lowest at mos_ss. We take the main reasons to be that the weaker load at mos_ss starts later than the VDD/4 start assumes, and that in the bench's waveforms the partner first dips to about -0.07 V, where the estimate starts it at 0 V. At the guard point (`--points mos_sf,-40,1.03`, extracted, same commit) the ratios are 0.74 for nand3 series_all (0.496 against 0.671 ns), 0.74 for xor3 b_000, 0.83 for latch data_f and 0.82 for sample_f. The guard point is not among the script's default points.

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

- The extracted figures come from the layouts that this branch's layout code builds. A layout that adds more wiring than these needs the wiring probe again.
- Signoff's extraction here gives wiring capacitance only, with no contact or wire resistance.
- The corner sections have no local mismatch. The minimum-width loads have the largest mismatch in the cell, and a strong load on one side moves a stack towards its cliff.
- The xor3's cases change one input at a time. Dual-rail pairs switch together, but two inputs changing at once are not among the cases.
- The hand check's rise start (VDD/4) and the band's upper edge were set with the runs above in view. The lower edge, 0.7, is that of the first band tried before any run, and it leaves the one miss above. The check catches a bench that is wrong by a factor of 2, times the wrong node or times from the wrong edge, but not an error of 20 %.

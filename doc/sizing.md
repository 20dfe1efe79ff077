# Sizing of ru_culg_nand3_1

## Design

ru_culg_nand3_1 is a CULG NAND3 in the form of "A Comparison of Via-programmable Gate Array Logic Cell Circuits" (Chau and Leong), Section 4.1. Node q falls through three series NMOS (A, B, C) and node q_n through three parallel NMOS (A_N, B_N, C_N). Two minimum-width PMOS loads are cross-coupled, and two output inverters give Y = !q_n and Y_N = !q. We keep the loads at the kit's minimum width, as the paper does after its PMOS width study in Section 5.4.

Each pull-down fights a load that is fully on until the opposite node has risen, so the trees are ratioed against the loads. At 1.08 V the NMOS run close to threshold and the fight is hardest when cold. The requirement is that every case switches within 1 ns into 5 fF at 1.08 V from -40 to 125 C on the mos_ss and mos_sf sections of the kit's cornerMOSlv.lib.

We chose these widths. All devices have one finger and l = 0.13 um.

| devices | role | w (um) |
|---|---|---|
| na, nb, nc | series tree | 0.65 |
| na_n, nb_n, nc_n | parallel tree | 0.25 |
| pq, pq_n | cross-coupled loads | 0.15 |
| ny, ny_n | output inverter NMOS | 0.56 |
| py, py_n | output inverter PMOS | 1.12 |

## Bench

The ratio deck is benches/sizing/culg_nand3_ratio.sp. It holds eight copies of the schematic netlist, one per case, so that a case that fails to switch cannot upset the start state of another. Inputs are driven dual-rail with 100 ps linear edges from rail to rail. Each copy has 5 fF on q, on q_n, on Y and on Y_N, in addition to the output inverters on q and q_n.

| case | inputs A B C | falling node |
|---|---|---|
| series, all | 000 to 111 | q |
| series, a / b / c | one input rises, the other two already high | q |
| parallel, all | 111 to 000 | q_n |
| parallel, a / b / c | one input falls (its complement rises), the other two stay high | q_n |

The switching time runs from the input edge's 50 % to the falling node's 50 % crossing. A case counts as not switching when the node never crosses, or when it has not settled below a tenth of the supply 20 ns after the edge.

benches/sizing/ratio.py writes the netlist through rulix.netlist with the widths under test, sets the corner and temperature in a copy of the deck, and runs ngspice 45 in a folder under build/sizing/. Each folder holds a copy of the kit's .spiceinit (for the PSP OSDI) with one thread added, and at most two runs go at once. The script prints the worst case of each tree, or every case with --detail, and exits with 1 when a case is beyond the limit. Every command below runs from the repository root with PDK_ROOT set, in the project's Python environment.

## Switching time

The chosen widths give the following worst case per tree, in ns. The letter names the worst case, and the all-rise case is the slowest series case everywhere. This table is made on culg_nand3_ratio.sp by `python benches/sizing/ratio.py`.

| tree | corner | -40 C | 25 C | 125 C |
|---|---|---|---|---|
| series | mos_ss | 0.22 (all) | 0.20 (all) | 0.20 (all) |
| series | mos_sf | 0.27 (all) | 0.23 (all) | 0.22 (all) |
| series | mos_tt | 0.20 (all) | 0.18 (all) | 0.18 (all) |
| parallel | mos_ss | 0.18 (a) | 0.18 (a) | 0.17 (a) |
| parallel | mos_sf | 0.20 (a) | 0.19 (a) | 0.19 (a) |
| parallel | mos_tt | 0.15 (a) | 0.14 (a) | 0.14 (a) |

The lone-input parallel cases b and c are within 10 ps of case a, and the all-fall parallel case takes 0.06 to 0.07 ns.

## Hand check

We checked the series figures above against a hand calculation on node q. The deck benches/sizing/culg_nand3_currents.sp holds the cell's devices on q (na, nb, nc, pq, pq_n, ny_n and py_n), forces q at six levels from 1.08 V down to 0.54 V, and reads the following at each level.

- The stack's current, with A, B and C at 1.08 V.
- The load's current, with its gate q_n at 0 V as at the start of the fall.
- The capacitance of q, taken by ngspice from a 100 MHz AC source at the same operating point. It covers the output inverter's gate, the drain junctions and overlaps of na and pq, and the gate of pq_n. Y_N is held at 0 V, so the inverter's gate-drain overlap counts once, without Miller gain.

benches/sizing/hand_check.py adds the bench's 5 fF to this capacitance and integrates C dV / (I_stack - I_load) from VDD to VDD/2 by the trapezoid rule on five steps. Twenty steps give the same time to within 1 ps. The bench starts its clock at the input's 50 % crossing. We take the stack as off until its gates reach the supply and as fully on afterwards, so the estimate adds half the 100 ps ramp, 50 ps. This suits the all-rise case, in which the stack conducts only once all three gates are high. In the bench q is still at 1.09 V when the ramp ends. The script runs culg_nand3_ratio.sp at the same points for the bench figure.

The table is made by `python benches/sizing/hand_check.py`. Currents are in uA, C is the mean over the swing in fF, and times are in ns.

| corner | T (C) | I_stack at VDD | I_load at VDD | I_stack at VDD/2 | I_load at VDD/2 | C | hand | bench | hand / bench |
|---|---|---|---|---|---|---|---|---|---|
| mos_sf | -40 | 55.4 | 0.0 | 51.8 | 35.5 | 8.3 | 0.223 | 0.265 | 0.84 |
| mos_sf | 125 | 54.2 | 0.0 | 49.9 | 31.1 | 8.4 | 0.204 | 0.224 | 0.91 |
| mos_ss | -40 | 49.9 | 0.0 | 46.8 | 23.7 | 8.2 | 0.195 | 0.224 | 0.87 |
| mos_ss | 125 | 48.9 | 0.0 | 45.2 | 20.4 | 8.2 | 0.187 | 0.203 | 0.92 |

The devices add 3.2 to 3.5 fF to the 5 fF. As a check on scale, W L Cox of the inverter gate alone is 3.7 fF with the model's oxide of 2.24 nm (NMOS) and 1.97 nm (PMOS). The measured share is smaller because py_n is off at the top of the swing and neither inverter device is strongly inverted at VDD/2.

The hand estimate falls within 16 % of the bench at every point, inside the 35 % beyond which the script exits with 1. A factor of 2 in the current, the capacitance or the bench figure would therefore show. An error of half the ramp (50 ps) in where the bench starts its clock might not, as it moves the ratio by only 0.13 to 0.30.

The estimate is low everywhere, and we take the load's gate to be the main reason. When A_N, B_N and C_N fall together they couple q_n down to about -60 mV, as a copy of the ratio deck with extra measurements showed at mos_sf and -40 C and at mos_ss and 125 C. This drives pq harder than the 0 V of the hand check. With the gate held at -60 mV instead (`python benches/sizing/hand_check.py --set load_gate=-60m`), I_load at VDD/2 rises to 40.3 uA at mos_sf and -40 C and the ratios become 0.96 to 0.99.

## Widths tried

### Series tree

The stack was swept with the parallel tree and output inverters at their chosen widths. Times are the worst series case in ns. This table is made by `python benches/sizing/ratio.py --series 0.45 0.475 0.5 0.525 0.55 0.6 0.65 0.7 0.8 --corners mos_ss mos_sf --trees series`.

| w (um) | mos_sf -40 C | mos_sf 25 C | mos_sf 125 C | mos_ss -40 C | mos_ss 25 C | mos_ss 125 C |
|---|---|---|---|---|---|---|
| 0.45 | 5.03 | 1.14 | 0.68 | 0.66 | 0.44 | 0.40 |
| 0.475 | 1.90 | 0.78 | 0.55 | 0.49 | 0.37 | 0.35 |
| 0.5 | 1.05 | 0.58 | 0.45 | 0.41 | 0.33 | 0.31 |
| 0.525 | 0.69 | 0.45 | 0.38 | 0.35 | 0.29 | 0.28 |
| 0.55 | 0.51 | 0.37 | 0.33 | 0.31 | 0.27 | 0.26 |
| 0.6 | 0.34 | 0.28 | 0.26 | 0.26 | 0.23 | 0.23 |
| 0.65 | 0.27 | 0.23 | 0.22 | 0.22 | 0.20 | 0.20 |
| 0.7 | 0.22 | 0.20 | 0.20 | 0.20 | 0.18 | 0.18 |
| 0.8 | 0.18 | 0.16 | 0.16 | 0.17 | 0.16 | 0.16 |

mos_sf at -40 C is the worst point for every width. Below about 0.55 um the time does not grow like an RC delay but runs away, because the stack barely wins against the load. A width that gives the 0.7 ns aim into 5 fF (0.525 um) is therefore only a few percent wider than one that misses 1 ns. Extra load and the resistance that extraction adds both push the stack towards that edge, so we judged the candidates with more load on the internal nodes. These runs add `--set load=10f` or `--set load=20f` to `python benches/sizing/ratio.py --series 0.55 0.6 0.65 0.7 --corners mos_sf mos_ss --temperatures -40 --trees series`.

| w (um) | mos_sf 10 fF | mos_sf 20 fF | mos_ss 10 fF | mos_ss 20 fF |
|---|---|---|---|---|
| 0.55 | 0.66 | 0.99 | 0.44 | 0.69 |
| 0.6 | 0.46 | 0.72 | 0.36 | 0.57 |
| 0.65 | 0.37 | 0.58 | 0.32 | 0.49 |
| 0.7 | 0.31 | 0.48 | 0.28 | 0.44 |

We took 0.65 um, the narrowest width on a 0.05 um step that stays within 0.7 ns at -40 C with four times the load. It is about 30 % wider than the width at which the stack misses 1 ns, and it needs only one finger, well inside the row.

### Parallel tree

A single parallel device against the minimum load has ample margin even at the kit's minimum width. We took the narrowest width on a 0.05 um step whose weakest case is no slower than the stack's worst case at the same corner and temperature. This table is made by `python benches/sizing/ratio.py --parallel 0.15 0.2 0.25 0.3 0.4 --corners mos_ss mos_sf`, and gives the worst parallel case and, for comparison, the worst series case in ns.

| w (um) | parallel mos_sf -40 C | parallel mos_sf 125 C | parallel mos_ss -40 C | parallel mos_ss 125 C | series mos_sf -40 C |
|---|---|---|---|---|---|
| 0.15 | 0.27 | 0.24 | 0.22 | 0.21 | 0.25 |
| 0.2 | 0.27 | 0.24 | 0.23 | 0.21 | 0.26 |
| 0.25 | 0.20 | 0.19 | 0.18 | 0.17 | 0.27 |
| 0.3 | 0.16 | 0.15 | 0.15 | 0.15 | 0.27 |
| 0.4 | 0.11 | 0.11 | 0.12 | 0.11 | 0.28 |

A wider parallel tree slows the stack slightly. When A_N, B_N and C_N fall they pull the floating q_n below ground through their gate-drain capacitance, which drives pq harder against the stack. The same coupling lifts the floating inner nodes n1 and n2 as A, B and C rise together, and we take these two effects to be why the all-rise case is the slowest series case.

### Output inverters

The output inverter alone, driven by a 100 ps ramp into 5 fF, was measured in benches/sizing/culg_nand3_delay.sp. Its 20 to 80 % rise and fall times are given in ns at 25 C. Each row is made by `python benches/sizing/delay.py --width ny=N --width ny_n=N --width py=P --width py_n=P --corners mos_tt mos_ss mos_sf --temperatures 25`.

| ny (um) | py (um) | mos_tt fall | mos_tt rise | mos_ss fall | mos_ss rise | mos_sf fall | mos_sf rise |
|---|---|---|---|---|---|---|---|
| 0.74 | 1.12 | 0.028 | 0.035 | 0.032 | 0.041 | 0.029 | 0.032 |
| 0.65 | 1.12 | 0.030 | 0.035 | 0.035 | 0.041 | 0.032 | 0.032 |
| 0.6 | 1.12 | 0.032 | 0.034 | 0.038 | 0.041 | 0.035 | 0.032 |
| 0.56 | 1.12 | 0.034 | 0.034 | 0.041 | 0.041 | 0.037 | 0.032 |
| 0.74 | 1.4 | 0.028 | 0.031 | 0.032 | 0.035 | 0.030 | 0.029 |

At 1.08 V the kit's 0.74/1.12 ratio rises about 25 % slower than it falls, and equal edges need a PMOS about twice the NMOS. We kept the PMOS at the kit's 1.12 um and narrowed the NMOS to 0.56 um. Widening the PMOS instead would add gate load to q and q_n, which rise only through the minimum loads, and it slowed the slowest cell edge by about 10 %.

## Probes

### Stack at mos_sf against mos_ss, cold

The locked tt and ss corners do not judge mos_sf, so we compared the three-high stack at both sections at -40 C and 1.08 V. Times are in ns into 5 fF, made by `python benches/sizing/ratio.py --series 0.4 0.5 0.65 --corners mos_sf mos_ss --temperatures -40 --trees series --detail` on culg_nand3_ratio.sp.

| w (um) | case | mos_sf | mos_ss | sf / ss |
|---|---|---|---|---|
| 0.65 | all rise | 0.27 | 0.22 | 1.2 |
| 0.65 | worst lone input (c) | 0.25 | 0.21 | 1.2 |
| 0.5 | all rise | 1.05 | 0.41 | 2.6 |
| 0.5 | worst lone input (c) | 0.67 | 0.35 | 1.9 |
| 0.4 | all rise | no switch | 10.29 | |
| 0.4 | worst lone input (c) | no switch | 0.94 | |

At the chosen width mos_sf is about 20 % slower than mos_ss. The gap widens quickly as the stack narrows, because the fast PMOS of mos_sf moves the width at which the stack stops winning.

### After extraction, mos_sf against mos_ss

The same deck was run on the netlist that `signoff extract signoff/rulix.toml ru_culg_nand3_1` writes from the drawn cell, with 5 fF still added on each node. Times are worst cases in ns, made by `python benches/sizing/ratio.py --netlist build/extracted/ru_culg_nand3_1.spice --corners mos_sf mos_ss --temperatures -40 125`.

| tree | corner | -40 C | 125 C |
|---|---|---|---|
| series | mos_sf | 0.34 (all) | 0.26 (all) |
| series | mos_ss | 0.27 (all) | 0.23 (all) |
| parallel | mos_sf | 0.23 (a) | 0.21 (a) |
| parallel | mos_ss | 0.21 (a) | 0.20 (a) |

Extraction adds 0.07 ns to the worst case, which stays at mos_sf and -40 C and within a third of the 1 ns bound. The locked ratio rows judge only the tt and ss corners, so the ratio bench will carry a row of our own on mos_sf.

Near the bound the switching time rises steeply as the supply falls, so the same extracted netlist was also run on mos_sf at -40 C with `--set vdd=1.03` and `--set vdd=1.0`.

| supply | series worst | parallel worst |
|---|---|---|
| 1.08 V | 0.34 (all) | 0.23 (a) |
| 1.03 V | 0.53 (all) | 0.30 (a) |
| 1.00 V | 0.87 (all) | 0.36 (a) |

### Delay cold and hot at mos_ss

The propagation delay from A (with A_N) to Y and Y_N was measured in benches/sizing/culg_nand3_delay.sp with B and C held high, 100 ps input edges and 5 fF on each output, at mos_ss and 1.08 V. Times are 50 % to 50 % in ns, made by `python benches/sizing/delay.py`.

| edge | -40 C | 125 C | cold minus hot |
|---|---|---|---|
| A rise to Y fall | 0.415 | 0.408 | 0.007 |
| A rise to Y_N rise | 0.222 | 0.191 | 0.031 |
| A fall to Y rise | 0.267 | 0.213 | 0.054 |
| A fall to Y_N fall | 0.469 | 0.437 | 0.032 |

The cell is slower cold than hot on every edge, by 2 to 25 %. Its slowest edge, A fall to Y_N fall, is 32 ps (7 %) slower at -40 C. The two slow edges are those where q or q_n must rise through a minimum load after the other side has fallen, and they change least with temperature. The edges set by the pull-downs change most.

## Limits of these figures

- Apart from the run after extraction, they come from the schematic netlist. Signoff's extraction here gives wiring capacitance only, with no contact or wire resistance.
- The bench uses the corner sections without local mismatch. The minimum-width loads have the largest mismatch in the cell, and a strong load on one side moves the stack towards the width at which it stops winning.
- Inside the cell the output edges are set more by the slope of q and q_n than by the inverter. In the cold delay run above, Y rises in 0.093 ns and falls in 0.067 ns (20 to 80 %), although the inverter alone is balanced.

# Characterisation

`rulix.char` writes one Liberty file a corner from ngspice runs on the netlists that `signoff extract` writes. `make lib` runs the extraction, the characteriser and the comparison with the kit's own tables, and `make verilog` then writes each cell's specify block from the typical Liberty file.

| corner | models | supply | temperature | Liberty file | grid |
|---|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | build/lib/rulix_tt_1p20V_25C.lib | 5 by 5 |
| ss | mos_ss | 1.08 V | 125 C | build/lib/rulix_ss_1p08V_125C.lib | 5 by 5 |
| ss_cold | mos_ss | 1.08 V | -40 C | build/lib/rulix_ss_1p08V_m40C.lib | 3 by 3 |
| sf_cold | mos_sf | 1.08 V | -40 C | build/lib/rulix_sf_1p08V_m40C.lib | 3 by 3 |

The corners are read from signoff/rulix.limits.toml. The models are the kit's PSP sections in cornerMOSlv.lib.

## Conventions

We follow the kit's Liberty files.

- Delay runs from the input's 50 % point to the output's 50 % point.
- Slew runs from 20 % to 80 % of the swing, with no derating.
- The input is a straight ramp. Its 20 % to 80 % time is the table's slew, so the full edge lasts the slew divided by 0.6.
- The load is a capacitor on each output. A cell with two outputs has the same load on both.
- Time is in ns, capacitance in pF, energy in pJ and leakage in pW.

The slews and loads are five of the seven index points of the kit's sg13g2_inv_1 tables (the first, second, fourth, sixth and last), so that every point of ours lies on a point of the kit's. The cold corners use the first, middle and last of those five, and so do the constraint tables at every corner.

| index | points |
|---|---|
| slew, 5 by 5 (ns) | 0.0186, 0.0966, 0.3294, 1.263, 2.5074 |
| load, 5 by 5 (pF) | 0.001, 0.0234, 0.0648, 0.18, 0.3 |
| slew, 3 by 3 and constraints (ns) | 0.0186, 0.3294, 2.5074 |
| load, 3 by 3 (pF) | 0.001, 0.0648, 0.3 |

## Arcs

A dual-rail pair that the cell's `legal` expression ties, such as A and A_N, switches together, and the arcs start from the pin that the function names. A_N gets a capacitance but no arc. Static timing therefore takes no account of a complement that switches after its true pin, and such a stage is slower than its arc by up to the complement's lag. The clock phases, which `legal` ties as well, are moved apart, as Phase arcs below describes.

For each leading pin we list the side states of the other pins under which some output moves. Each side state gets one deck, and that deck runs one transient a point with the pin rising and then falling. The delay and slew tables hold, at each point, the slowest figure over every side state and both input edges at which the output moves that way. A non-unate arc, such as the XOR3's, takes both input edges.

The latch has a transparent arc from D to each output with PHI1 high, and a rising_edge arc from PHI1. In a PHI1 run the latch closes, PHI2 rises and holds it, D moves, PHI2 falls, and PHI1 opens at the point's slew. Each run covers both output directions.

The register ru_cnt_bit_1 has its own arcs, described under Registers below.

Internal energy is the energy drawn from the supply over the edge, less the load's C V^2 where an output rises and less the cell's mean leakage over the window. It is shared equally among the outputs that move on that edge, so that the internal_power groups of one related pin add up to the edge's energy. An edge that moves no output is measured in the capacitance runs below, and its mean energy goes into the input pin's own internal_power.

The supply charges the output's own capacitance when the output rises, so that energy lands in rise_power. When the output falls on a fast edge, the input's coupling charge can flow back into the supply, and fall_power comes out slightly negative, as it does for sg13g2_inv_1 at the fastest slew. The kit splits the same energy about evenly between the two, and the sums agree (tests/test_char_hand.py compares ours with a hand calculation).

### Phase arcs

The latch's PHI1 and PHI2, and the register's, are a pair under the toml's `legal`, but in use they never overlap, and every run takes them apart.

- Before an arc's phase begins to rise, the other phase has fallen at the fastest slew of the grid (18.6 ps) and is fully low. This is the PHI1 arc of the latch and the PHI2 arc of the register.
- When a constraint run lowers the latch's PHI1 or the register's PHI1, the other phase begins to rise at the same slew as soon as PHI1 is fully low.
- Before a PHI1 pulse of the latch, PHI2 falls at the fastest slew to be fully low as the pulse begins, and it rises again once the pulse has ended.

While both phases are low, the low storage node of the latch floats. The falling edge of the other phase pulls that node a little below ground through the hold foot, and the write that follows takes longer, the more so the faster that edge falls. Between 0.2 and 2 ns of both phases low, the bench below found the delays and slews within 0.7 % of each other at every corner. The fall at the fastest slew therefore bounds the two-phase use, and the tables take it. A kit latch with one enable has no other phase to move.

The benches phases_lat and phases_cnt in signoff/rulix.toml set the committed tables beside ngspice in four uses, at the slowest and fastest slews with the least load and at the middle of the grid, at every corner. `rulix.char.phases` runs them, and its tests compare its PHI1 delay with a deck of their own. The table below gives the largest error of each use over the four corners, from `signoff sim signoff/rulix.toml phases_lat` and `phases_cnt` on 2026-12-21 with the views committed beside this text, and signoff/pending lists the uses that miss 5 % or 2 ps.

| other phase before the arc | ru_culg_lat_1 | ru_cnt_bit_1 |
|---|---|---|
| falls at the fastest slew, 0.2 or 2 ns before (the bound) | +2.6 % | +0.8 % |
| falls at the fastest slew or at the arc's own slew | -6.8 % | -5.1 % |
| falls at the slowest slew | -11.3 % | -8.0 % |
| low through the latch's closed phase | +28.0 % | |

A slower fall of the other phase makes the arcs faster than the tables, by up to 6.8 % where it matches the arc's own slew. In these misses the tables give more delay than the cell has, which static timing gains as margin in a setup check and loses in a hold check. With PHI2 low through the whole closed phase the latch is outside its two-phase use, which ru_nolap_clk_1 keeps by holding PHI2 high while CLK is low. The fast edge of PHI1 that closed the latch then leaves the low node below ground, and the arcs are slower than the tables.

signoff drives the latch's phases apart, since its `legal` there forbids only both phases high. The register's stay a pair, which signoff moves together. With them free, signoff's logic check reads the Liberty's `clocked_on : "!PHI1"` as moving Q when PHI1 falls, where the slave moves it only when PHI2 rises, and its arcs check finds no input sequence for the PHI2 arcs. Its re-simulation of the PHI2 arcs with the phases together is up to 9.1 % faster than the tables, and those items stand in signoff/pending with the bench row phase_arc_cnt_bound in their place.

## Capacitance and leakage

Each leading pin, with its partner, is moved up and back at every side state with a 50 ps slew and a 1 fF load. The charge that each input source gives over the swing is that pin's capacitance at that state. The Liberty figure is the geometric middle of the smallest and largest of them, which lies within the least factor of every state.

Leakage is the power from every source, inputs included, at the DC operating point of each legal state. A transient would leave floating stack nodes far from their DC values, and its last steps gave currents up to a few hundred times the operating point in a probe on ru_culg_nand3_1. A closed latch is bistable, so its stored level is first written in a transient whose final node voltages seed the operating point.

## Constraints

For the latch we find the setup and hold before PHI1 falls, for D rising and falling, and the minimum width of a PHI1 pulse. Each is a bisection of ten steps at every point of a 3 by 3 table, between ends of the search that must fail and work. A run at the upper end gives each output's reference delay.

- A setup or pulse run works when every output reaches its new level no later than 1 % beyond its reference delay.
- A hold run works when every output ends at its old level and strays from it by less than half the swing.

The table holds the working end of the last step, which is at most one step of the search beyond the boundary. The sign-off runs the cell at each figure and 30 % short of it, and needs the first to work and the second to fail.

The Verilog model's specify block takes the middle entry of each table of the typical Liberty file. Setup and hold go into one `$setuphold`, because the hold of the latch is negative. A simulator without negative timing checks takes that hold as zero.

## Registers

ru_cnt_bit_1 is a register built from parts. Its master latch opens while PHI1 is high and takes the next state, and its slave latch opens while PHI2 is high and passes the master's state to the outputs. The toml names the state, the next state and both clocks in a `register` table. PHI1 and PHI2 form a pair under `legal`, and PHI2 leads the pair because the outputs move as it rises. The runs move the two phases apart, as Phase arcs above describes. The Liberty cell describes the register as a flip-flop that takes its next state as PHI1 falls, and both pins are clocks.

```
ff (IQ, IQN) {
  next_state : "(!CLR & (IQ ^ EN))";
  clocked_on : "!PHI1";
}
```

The usual form of a master-slave pair adds `clocked_on_also : "PHI2"`. In a probe of the sign-off's models checks on a flat copy of the schematic, signoff then read no function from the cell, compared the transistors with the Verilog model alone and simulated none of the setup and hold figures. With the form above it read the function and simulated them.

| related pin | pins | Liberty timing | side states |
|---|---|---|---|
| PHI2 | Q, Q_N, CO, CO_N | rising_edge | every level of EN and CLR and stored level at which the clock moves an output |
| EN | CO, CO_N | combinational | the stored level 1, with CLR and PHI2 low |
| PHI1 | EN, CLR | setup_falling, hold_falling | every level of the other pin and stored level at which the pin decides the next state |

Each deck starts from one stored level. The latch that holds the state, the slave while PHI1 is high or the master while PHI2 is high, gets the level on its two storage nodes by `.ic`, and the open latch follows its data, so the operating point is unique. The storage nodes are the inputs of the inverters that drive a latch part's Q and Q_N. `rulix.char` finds them among the part's devices, and reaches them through the part's instance in the schematic or by the instance and the net joined by an underscore in the flat netlist of `signoff extract`.

The combinational arcs from EN take only the stored level as a side state. CLR and the clocks, which no output function names, stay low, so that the master is open and follows EN. In a probe at tt on the schematic, at 0.0966 ns and 23.4 fF, the four levels of CLR and PHI2 moved the delays from EN by 0.6 % at most.

A constraint run starts with PHI1 high, moves EN or CLR, lowers PHI1 and then raises PHI2. It works when Q and Q_N, the outputs that show the state, end at the level that the data should leave and those that stay do so with no glitch beyond half the swing. In a setup run an output that moves must also do so no later than 1 % beyond its reference delay from the clock edge, taken at the upper end of the search. A hold run has no push-out bound, as for the latch. Each table holds the largest figure over the side states and stored levels.

The constraints are searched at one point only, the middle of the constraint grid (0.3294 ns on both pins), and the Liberty holds them as 1 by 1 tables. At tt on the schematic the sixteen searches at that point took 60 core-s in a probe, so a 3 by 3 grid would take about nine core-minutes at every corner. Eight steps of bisection give 14 ps for setup and 18 ps for hold there, close to the latch's resolution. The constraint runs take a truncation tolerance of 1, where the other runs take 0.15. In a probe at tt on the schematic, the eight-step search of EN rising at the middle point gave 0.491 ns at trtol 0.15 and at trtol 1, in 7.7 s and 5.4 s. ngspice's own trtol 7 gave 0.477 ns, at which the register did not store in the deck of tests/test_char_register_hand.py, because the master resolves while both phases are low. tests/test_char_register_hand.py repeats the setup of EN rising in a deck of its own at the fine tolerances, and needs the register to store at the figure and not at 70 % of it.

Leakage is taken at every legal state of each clock phase and stored level. A short transient from the stored level writes every node, whose final voltages seed that state's operating point, and every output must show the stored level there. Capacitance runs start from each clock phase and stored level, one deck each, and PHI2 is moved up and back from low, so that its rise clocks the register.

The Verilog model keeps the master as a latch that follows the next state while PHI1 is high, and the slave as a register on the rising edge of PHI2. A step in which PHI1 falls and PHI2 rises together, as in the sign-off's logic check, therefore stores the next state from before the step. The specify block has the rising_edge paths from PHI2 with the master as their data, the combinational paths from EN, and one `$setuphold` for each of EN and CLR on the falling edge of PHI1.

## Runs and cost

Each deck is one instance of the cell and one transient a point. Sources and loads change between points with `alter`, so the models load once a deck. Each transient starts from its own DC operating point, and every latch run starts with PHI1 high, where that point is unique. A register run starts from the stored level set on its holding latch. A point's window is its full input edge plus a settling time that grows with its load. Every measured output edge must start within 5 % of one rail and end within 5 % of the other, or the run stops with the point named. The decks run in a pool of one worker a core, each worker in its own folder under build/char/runs, and each ngspice run has one thread.

The plan put one instance of the cell a point in a single transient. In a probe on the A arc of ru_culg_nand3_1 at tt, that deck of 25 instances took 13.3 s, and the same 25 points run one after another in one deck took 3.2 s with the same figures. Every instance steps at the pace of the fastest edge in any of them, so the cost grows with the square of the points, and we run the points one after another. The probe script was not committed.

CI prints the core-seconds of every cell and corner. doc/results.md keeps them, scaled to the plan's eleven cells.

## Grids at the cold corners

The cold corners and the constraints use 3 by 3 points, which static timing reads by bilinear interpolation. `rulix.char.reference` also reads each tt table of our cells from its 3 by 3 subset at the sixteen points that the subset drops, and prints the error against the measured entry. doc/results.md keeps those figures. The error is largest at the 23.4 fF load, between the first and middle points.

## Reference

The same runs characterise sg13g2_inv_1, sg13g2_nand3_1 and sg13g2_dlhq_1 at tt and ss from their extracted netlists, and `rulix.char.reference` sets each delay and slew entry beside the kit's entry at the same point. It prints the median and the worst error of each cell and corner. A median beyond 10 % is a listed miss. doc/results.md keeps the figures of the run that made them.

The kit cells get no constraint, capacitance or leakage runs, because only their delay and slew tables are compared.

## Kit cells of the block

The kit ships no Liberty at 1.08 V and -40 C, so the kit cells of the routed pixel_counter are characterised at ss_cold and sf_cold with the runs of our own cells, constraints, capacitance and leakage included, on the 3 by 3 grid. `rulix.sta cells` reads every sg13g2_ master from the routed block's DEF, build/block/6_final.def, with the reader of the use check. Fillers, decoupling capacitors, antenna diodes and tie cells have no logic to time, and the list names each one that it leaves out, with the reason. `signoff extract` writes their netlists and `rulix.char --kit-liberty build/block/lib` writes one file a corner, such as build/block/lib/sg13g2_rulix_ss_1p08V_m40C.lib, apart from build/lib so that the comparison of committed views does not see them. At tt and ss the block is timed with the kit's own Liberty.

In the run of `make block-sta` that set the clock period, on the block routed at the first SDC's 20 ns period, the routed block used ten kit cells, sg13g2_buf_1, buf_2, buf_4, buf_8, inv_1, nor2_1, or3_1, and3_1, mux2_1 and dlhq_1. They took 374.6 core-s of ngspice at the two corners, 306.5 core-s of it in the latch. A one-off comparison of that run's tables with the kit's slow_1p08V_125C tables, by a script that is not in the repository, put their ss_cold delays at the middle point of the grid (0.3294 ns, 64.8 fF) between 11 % below and 7 % above the kit's, and their sf_cold delays 7 % to 29 % below ss_cold. doc/results.md gives the step's time in the CI run that made it.

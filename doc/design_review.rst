Design review
=============

The plan was reviewed before design work for ordinary operation, limits and mode changes, and budgets. A second reading of the plan and the specification added cases S1 to S3, and a review of those three amendments, with short ngspice probes on stand-in netlists, added S4 to S9. A review of the layout and corner changes of the plan added B1 to B4. The change in which PDKMaster draws every device, and the specification's four corners, had a review of its own by one fresh reviewer who was given only the requirements and the plan, which added C1 to C10. The characterisation method, with its one departure from the plan, had a review by one fresh reviewer who was given only the requirements, the plan and doc/characterisation.md, which added D1 to D12. After the characterisation landed, the plan gained the counter bit built from parts and the pixel counter block, and a review of those by one fresh reviewer, who read the committed latch's LEF and ran ``signoff validate`` on a scratch configuration, added E1 to E5. The composite step, which builds the counter bit from parts, had a review by one fresh reviewer who was given only the requirements and the plan, which added F1 to F9. F10 to F12 came from building the cell. Building the first version of the pixel_counter block added G1 to G10. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names the step that will cover it, and that step stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A CVSL loop powers up with both rails of every stage high. Both trees conduct, a static current flows and the loop never leaves that state. The latch powers up with Q and Q_N both low.
     - high
     - Every loop has a way out: a start pair on one ring stage, CLR on the counter bit, and a ``start`` value on the latch, flip-flop and counter bit.
     - Partly built. Logic on ru_culg_lat_1, and on ru_cnt_bit_1 with both its latches, starts from f_n high (``start`` in signoff/rulix.toml) and passes at all four corners in CI. The ring bench, with a ring started without the pulse kept as a case that must not oscillate, is not built yet (pending ``rulix:spec:ring_*``).
   * - R2
     - With ratioed set and reset legs, HIT and RST high together leave Q and Q_N both high in ru_hit_lat_1 with a static current.
     - high
     - The set leg is in series with an NMOS gated by an internal RST_N, so reset dominates without a fight.
     - Not built yet. Logic on HIT = RST = 1 at tt and ss and a release bench. Pending rows for ru_hit_lat_1.
   * - R3
     - A three-high CULG stack sized at the hot slow corner does not switch at the cold one, and is slower still on mos_sf.
     - high
     - Ratioed pull-downs are sized at 1.08 V from -40 to 125 C on mos_ss and mos_sf, to switch within 1 ns into 5 fF.
     - rulix/size.py sizes ru_culg_nand3_1, ru_culg_xor3_1 and ru_culg_lat_1 at seven points (``doc/sizing.md``), and the ratio rows of the three cells pass after extraction at all four corners at -40 and 125 C in CI (``doc/results.md``). ru_cnt_bit_1's parts are sized the same way, and its row passes too, with the sum part widened for its extracted load (F11). The other ratioed cells are not built yet (pending ``rulix:spec:ratio_*``).
   * - R4
     - With one figure for all Table 1 and Table 2 rows, the DCVSPG XOR row fails every build and the swapped TG NAND fault has nothing to break.
     - high
     - One figure and one specification row per configuration. Only the DCVSPG XOR row stands in pending, and the fault aims at ``spec:tg_nand3_config``.
     - Not built yet. The lut_nand_i0_i3 fault comes with the configs bench (pending ``plan:fault:lut_nand_i0_i3``).
   * - R5
     - A lowered Metal1 space is undone by the merge with the kit's stricter value, or never reaches the layout, so the m1_space_low fault is never caught.
     - medium
     - The merged table is the only copy that layout reads, the fault lowers it after the merge, and ru_culg_nand3_1 draws one gap at exactly the table's Metal1 space.
     - Under the m1_space_low fault the rebuilt ru_culg_nand3_1 fails drc item ``ru_culg_nand3_1/M1.b``. signoff counts a new drc item as caught only when the clean drc run has no error item, so the fault stays pending until the other seven cells exist. ``tests/test_layout.py`` shows that a lowered table changes that cell's GDS.
   * - R6
     - A flow that writes committed views in place overwrites them before the rebuilt check, so a stale view never fails.
     - medium
     - Every view is written under build/ and checked there. ``make views`` copies them for a commit, and rebuilt compares the two.
     - The stale_lef fault moves one pin in lef/ru_culg_nand3_1.lef and must fail rebuilt.
   * - R7
     - Characterisation at a fine step on full grids and benches run twice put CI far over its 60 and 120 minute limits.
     - high
     - Benches run once inside signoff, the counter is split into a coarse power deck and short fine windows, characterisation scales each point's step and uses 5 by 5 grids, and the budget is kept in core-minutes.
     - CI prints each step's time, and ``doc/results.md`` keeps the figures of the run that made them. Characterisation is built and prints the core-seconds of each cell and corner, which ``doc/results.md`` scales to eleven cells. The benches other than ratio are not built yet.
   * - S1
     - The ratio rows run at tt and ss only. A weak NMOS stack against a strong PMOS load is worst at sf, so a cell can pass every row at ss and still fail at sf and -40 C after extraction.
     - high
     - The ratio bench will measure each ratioed cell on the mos_sf section at 1.08 V as well, with a row of the project's own at -40 and 125 C. The sizing already covers mos_sf.
     - The ratio rows at sf_cold, at -40 and 125 C, on the extracted ru_culg_nand3_1, ru_culg_xor3_1 and ru_culg_lat_1 in CI (``doc/results.md``), and the sizing at mos_sf in ``doc/sizing.md``.
   * - S2
     - Liberty and the count rows use ss at 125 C, but a ratioed carry chain is slowest cold, so static timing and the count rows can pass while the counter misses a carry at -40 C.
     - high
     - Add an ss, 1.08 V, -40 C Liberty and block timing corner, and run the counter count rows there too.
     - The cold and hot delay probe in ``doc/sizing.md``. The specification now has the ss_cold corner, and logic on ru_culg_nand3_1 passes there in CI. ``build/lib/rulix_ss_1p08V_m40C.lib`` holds the three built cells, and signoff's liberty and arcs checks pass on it in CI. The count rows come with the counter bench (pending ``rulix:spec:counter_*``).
   * - S3
     - The CULG counter's PHI1 and PHI2 come from the unmeasured stimulus supply, while each sg13g2_dfrbp_1 makes its clock phases from the measured supply, so the dI/dt comparison leaves out the CULG side's clock generator.
     - high
     - ru_nolap_clk_1 sits on the measured supply of the CULG counter, and both counters take the same single-phase CLK from the stimulus, for the peak, RMS and dI/dt figures.
     - Not built yet. The counter bench (pending ``plan:bench:counter_clock_on_dut_supply``).
   * - S4
     - After S3 the eight sg13g2_dfrbp_1 still take the ideal test clock, whose edge rate is a free bench setting. A probe on eight toggling flip-flops at tt gave a peak dI/dt of 97, 57 and 37 mA/ns for 30, 100 and 300 ps clock edges, so the stimulus alone moves the locked ratio by about 2.6 times.
     - high
     - Every counter version takes its clock through the same kit clock buffer on the measured supply, loaded as in the block, and only that buffer's input sees the test clock.
     - Not built yet. Counter windows with 30 and 300 ps test-clock edges must agree within 5 % (pending ``plan:bench:counter_clock_buffer``).
   * - S5
     - The cold corner of S2 adds about 30 core-minutes of characterisation and 15 to 25 of cold count runs, which takes the 2-core run to roughly 135 to 145 minutes against the 120-minute limit.
     - high
     - The cold Liberty holds delay, slew and 3 by 3 constraint tables only, the cold count rows run on the 7E and FE window decks of the ratioed versions, and the budget gets a cold row before the work goes in.
     - Partly built. The cold Liberty files hold delay, slew, energy, capacitance, leakage and 3 by 3 constraint tables, and CI prints the core-seconds of each cell and corner (``doc/results.md``). The cold count rows come with the counter bench (pending ``rulix:spec:counter_*``).
   * - S6
     - Near the ratio limit the switching time rises steeply with supply and width. In a stand-in probe at mos_sf and -40 C a stack that switches in 0.82 ns at 1.08 V takes 5.65 ns at 1.03 V, and the complementary node rises after 1 ns.
     - medium
     - The sf row of S1 is judged at 1.08 V and 1.03 V on the later of the falling node and the complementary rise. ru_culg_nand3_1 after extraction takes 0.34, 0.53 and 0.87 ns at 1.08, 1.03 and 1.00 V on mos_sf at -40 C.
     - The ratio bench (``benches/ratio/ratio.sp``) times each case to the later of the falling node's 50 % fall and the partner's 50 % rise, and counts a case only when the falling node ends below 0.1 VDD and the partner above 0.9 VDD. The guard rows ``ratio_guard_culg_*`` in ``signoff/rulix.toml`` judge it at sf_cold, -40 C and 1.03 V. ``doc/sizing.md`` gives the extracted figures at every corner and at the guard point, and a hand check of the same later edge.
   * - S7
     - The kit ships no sg13g2_stdcell Liberty at ss, 1.08 V, -40 C, so a cold block corner lacks timing for the kit cells. A probe found kit inverter and NAND3 stage delays within 3 % between -40 and 125 C at ss.
     - medium
     - The cold block corner uses our cold Liberty for ru_ cells and the kit's slow_1p08V_125C with a 5 % derate for kit cells.
     - Replaced by B3, which characterises the block's kit cells at the cold corners instead of derating. Not built yet (pending ``rulix:routed:run``).
   * - S8
     - With one x1 ru_nolap_clk_1 driving sixteen latch clock inputs, slow edges can leave both phases above the NMOS threshold while the gap between 50 % crossings still reads 30 ps.
     - medium
     - The nolap bench measures the gap between 20 % crossings and reports each phase's edge time beside it, on the extracted counter load.
     - Not built yet (pending ``rulix:spec:nolap_gap_rise`` and ``rulix:spec:nolap_gap_fall``).
   * - S9
     - The counter window decks start from an ``.ic`` state, and once ru_nolap_clk_1 is on the measured supply an unset node of it starts with a transient that can set the first cycle's peak current.
     - low
     - The window decks take the whole starting state, clock generator included, from the power deck, and count peak figures only after the first full clock cycle.
     - Not built yet. The first and third cycles' peak dI/dt must agree within 5 % (pending ``plan:bench:counter_windows_start``).
   * - B1
     - With the count rows at every corner, sixteen counter power decks from 01 to FF to 01 would cost at least 212 core-minutes, and CI would pass 60 minutes.
     - high
     - The power deck runs at tt only. At ss, ss_cold and sf_cold the count rows are judged on carry windows that start just before each carry length and run two cycles.
     - Not built yet. CI's step times and a planted wrong carry at bit 7 that the carry windows must catch at ss_cold (pending ``rulix:spec:counter_*`` and ``plan:fault:counter_carry_bit7``).
   * - B2
     - The placement search runs in CI and again under every fault that rebuilds layout, and a cell that never closes fails ``make cells`` for all the others.
     - high
     - The search becomes a design step that writes the chosen placement into the cell's toml. CI and the faults route that one placement, and a cell that does not close stops alone.
     - Built. ``make place CELL=...`` writes the [placement] table, and ``make cells`` routes it in one try a cell, one process a cell. For the re-sized cells the searches took 4 tries in 23.7 s (ru_culg_nand3_1), 10 in 115.7 s (ru_culg_xor3_1) and 2 in 5.8 s (ru_culg_lat_1), all with Metal2 offered, and ``make cells`` laid out the three in 9.5 s on 8 cores. With mirror images dropped, ru_culg_nand3_1 no longer closes on GatPoly and Metal1 alone: the mirror of its first-ranked placement did, and the kept orientation ends 2 edges short.
   * - B3
     - ORFS's ihp-sg13g2 platform times only at its typical Liberty unless CORNERS is set, and the kit has no stdcell Liberty at 1.08 V and -40 C, so the cold carry chain is never timed in the block.
     - medium
     - The block sets CORNERS with one list a corner, and our characteriser also runs on the block's kit cells at ss_cold and sf_cold.
     - The median error against the kit's tables at tt and ss is printed in CI for sg13g2_inv_1, sg13g2_nand3_1 and sg13g2_dlhq_1 (``doc/results.md``). The block's kit cells at the cold corners and OpenSTA's slack come with the block (pending ``rulix:routed:run``).
   * - B4
     - The ratio rows are judged at 1.08 V only, and a stack that switches in 0.82 ns at 1.08 V took 5.65 ns at 1.03 V in a probe.
     - medium
     - The locked rows stay at the specification's 1.08 V, and our own configuration judges a 1.03 V row at sf_cold and -40 C.
     - The rows ratio_guard_culg_nand3, ratio_guard_culg_xor3 and ratio_guard_culg_lat of signoff/rulix.toml, judged in CI at 1.03 V at sf_cold and -40 C (``doc/results.md``).
   * - C1
     - Any exception inside PDKMaster could let the klayout.db path build the cell, and a PDKMaster assertion carries no message. The cell then passes every check and the change of path is not seen.
     - high
     - The path turns every exception into a stop that names its type, the step of the path and the line that raised it, and build/layout_paths.json records it. The README's cell table is written from that record and is a rebuilt view, so a cell that changes path fails ``rebuilt``. We kept the fallback, which the plan asks for, rather than naming a path in each cell's toml.
     - ``test_bare_assertion_in_pdkmaster_is_named_in_the_reason``, ``test_nand3_is_built_on_the_pdkmaster_path`` and signoff's ``rebuilt:README.md`` in CI.
   * - C2
     - On a 0.15 um device the contact's widened Activ reaches 0.075 um past the gate. With the gate at the band limits, kit DRC reported NW.c and NW.d in the reviewer's probe.
     - high
     - None needed in our frame. Every Activ of a row, widened contact diffusion included, is drawn from the row's rail edge inward and lies between the frame's limits (NMOS from 0.48 to 1.44 um, PMOS from 2.06 to 3.30 um). The path also stops where PDKMaster's pSD or NWell leaves the template's bands.
     - ``test_narrow_and_odd_widths_stay_on_the_grid_and_inside_the_bands`` with 0.15 um devices, and signoff's drc on ru_culg_nand3_1, which has 0.15 and 0.25 um devices.
   * - C3
     - PDKMaster ignores a passed GatPoly end cap and takes no parameter for the NWell enclosure of a PMOS or the contact size, so a table value could differ from what is drawn. All these values are equal in c4m and the kit today, so neither branch of the rule is used.
     - medium
     - For Gat.c, Cnt.a and NW.c the path stops when the table asks more, and lays out with the technology's value when the table asks less. After export, Activ, GatPoly, Cont and Metal1 must equal what the placement and the router planned.
     - The ``drawn_rules`` tests a grid step above and below each value, ``test_table_above_the_technology_falls_back_to_klayout_db``, ``test_table_below_the_technology_draws_the_technology_value``, ``test_plan_that_differs_from_pdkmaster_stops`` and ``test_raised_table_value_reaches_the_pdkmaster_drawing`` for Cnt.c, M1.c1 and pSD.i.
   * - C4
     - A width that is an odd multiple of 5 nm centres a device off the grid, and the reviewer's probe gave Offgrid errors on Activ, Cont and Metal1.
     - medium
     - Devices are placed by their centre, but every edge that is drawn comes from the grid-aligned placement, contact blocks use an even pitch, and any drawn shape that differs from the plan stops the path.
     - ``test_narrow_and_odd_widths_stay_on_the_grid_and_inside_the_bands`` with widths of 0.155, 0.255, 0.465 and 0.995 um.
   * - C5
     - A contact at Cnt.f from the gate of a 0.15 um device leaves its widened Activ 0.04 um from the GatPoly, a Gat.d error.
     - low
     - None needed. The placer already spaces a widened contact by the larger of Cnt.f and Gat.d plus Cnt.c, and the router keeps GatPoly Gat.d from every Activ.
     - Signoff's drc on ru_culg_nand3_1.
   * - C6
     - c4m-pdk-ihpsg13g2 imports c4m-flexcell and asks only for ~=0.4.6, so dropping it from pyproject.toml leaves it unpinned.
     - medium
     - c4m-flexcell stays pinned beside PDKMaster, pdkmaster-io-klayout, c4m-pdk-ihpsg13g2 and klayout, with a note that the kit package imports it.
     - ``tests/test_install.py``.
   * - C7
     - If the PDKMaster path stopped under the m1_space_low fault, the fallback would build the faulted cell and the fault would still count as caught.
     - medium
     - The pytest of R5 builds the lowered table and asserts that the PDKMaster path built it.
     - ``tests/test_layout.py`` (the ``nand3_low_space`` fixture, ``test_lowered_metal1_space_changes_nand3`` and ``test_lowered_metal1_space_is_drawn``).
   * - C8
     - On a stand-in three-high stack the switching time is a cliff at the cold corners (at ss_cold 0.64 um took 4.29 ns and 0.68 um 0.91 ns), and ss_cold, not sf_cold, set the width there.
     - medium
     - The sizing script reports the corner that binds and the margin left for parasitics, and the ratio bench prints its margin.
     - ``rulix/size.py`` writes the point and case that set each width into the cell's ``[[ratio]]`` table (``set_by``), on the later of the fall and the partner's rise. ``doc/sizing.md`` gives the slowest case at each of the seven points for every width tried, the extracted figures beside the 1 ns bound, and the wiring probe at the guard point. The ratio rows at the four corners and our 1.03 V guard rows at sf_cold.
   * - C9
     - The plan judges the ratio rows at -40 and 125 C at each of the four corners, which repeats the cold corners' own temperature and runs tt at 1.20 V hot and cold, with no stated meaning.
     - low
     - The ratio bench will state one list of process, supply and temperature points for its rows.
     - The sizing uses seven points (1.08 V on mos_ss and mos_sf at -40, 25 and 125 C, and 1.03 V on mos_sf at -40 C), listed in ``rulix/size.py`` and doc/sizing.md. The locked rows keep their corners; doc/sizing.md gives their figures at each.
   * - C10
     - The block's kit cells at ss_cold and sf_cold are characterised by our own tool with no reference at those corners, and the tt and ss comparison with the kit's tables decides nothing.
     - low
     - A median delay or slew error against the kit's tables beyond 10 % at tt or ss is a listed miss with its cause.
     - ``rulix.char.reference`` in CI, whose figures ``doc/results.md`` keeps. The kit cells of the block come with the block (pending ``rulix:routed:run``).
   * - D1
     - Each point runs as its own transient after ``alter``. If a transient started from the state the previous point left, or from a bistable operating point of the closed latch, a point could measure the wrong edge or none.
     - high
     - Each ``tran`` computes its own DC operating point, and every latch run starts with PHI1 high, where that point is unique. Every measured output edge must start within 5 % of one rail and end within 5 % of the other, or the run stops with the point named.
     - signoff's arcs check re-simulates the PHI1 arc of ru_culg_lat_1 from its own one-point decks at the four corners and agrees in CI. The unit tests of ``deck.transition``.
   * - D2
     - Phase arcs taken with the phases together ran up to 12 % fast with the other phase low first.
     - medium
     - Every run takes the phases apart, the other phase falling at the fastest slew.
     - Bench rows ``phase_arc_*``. Retention: ``rulix:spec:nolap_gap_*``.
   * - D3
     - A_N gets no arc, so static timing misses a complement switching after its true pin.
     - high
     - None. The block is built, and its timing still ignores a late complement.
     - None. Such stages ran slower than their arcs at tt.
   * - D4
     - Every side state at which an output moves gets a deck. For the LUT cells with ten single-rail inputs that is well over a thousand decks a corner, past the budget, and a `when` would be needed to state which state each table holds.
     - high
     - None needed for the three built cells, which have one to four side states a pin and 14 decks at most a corner. The LUT cells will need `when` groups or a screen of the side states at a few points before the full grid.
     - CI's core-seconds a cell and corner (``doc/results.md``). The LUT cells are not built yet (pending rows of ru_tg_lut3_1 and ru_dcvspg_lut3_1).
   * - D5
     - If the window after an edge is too short for a slow ramp at a cold corner, the next edge starts before the output has settled and its delay and slew come out short.
     - medium
     - The window is the full input edge plus a settling time that grows with the load, each edge must start and end settled, and both ends of every bisection are run and checked before its first step.
     - ``rulix.char`` stops with the point named when a window is short. The first CI-like run stopped on sg13g2_nand3_1 at ss at 0.3 pF, and the settling time per pF was raised from 20 to 30 ns.
   * - D6
     - A setup or pulse run works within 1 % of a reference delay from another run, which may lie near the step noise for short delays, so the bisection could land on noise.
     - medium
     - None. signoff runs the cell at each constraint and 30 % short of it at one grid point, and the three constraint kinds of ru_culg_lat_1 pass at the four corners.
     - signoff's arcs items ``setup``, ``hold`` and ``pulse`` of ru_culg_lat_1 in CI.
   * - D7
     - A hold run works while the outputs stray by less than half the swing, so a run in which both rails move toward mid-rail passes. The latch's hold is negative, and a simulator without negative timing checks reads it as zero.
     - medium
     - Half the swing is the bound that signoff's own hold items state. doc/characterisation.md notes the negative hold in ``$setuphold``.
     - signoff's arcs ``hold`` items of ru_culg_lat_1 in CI, which failed at -283.5 ps while our runs judged only Q and a tenth of the swing. The runs now judge every output at half the swing.
   * - D8
     - C and C_N of the XOR3 drive sources of the pass network, so their charge over swing includes conduction and differs by about three times between side states. The geometric middle is neither a capacitance nor the worst case.
     - medium
     - None in this change. signoff's capacitance items accept the middle within a factor of 1.35 of every state. The plan drives these pins from a buffer, whose timing with the real load comes with the block.
     - signoff's ``capacitance/C`` and ``capacitance/C_N`` items of ru_culg_xor3_1 in CI. The block is pending (``rulix:routed:run``).
   * - D9
     - Energy is shared among the outputs that move, so an edge that moves no output, such as PHI1 while D equals Q, adds no internal power, and the clock power of the latch is missing.
     - medium
     - Each leading input pin now carries the mean supply energy of its rising and falling edges that move no output, from the capacitance runs. The leakage taken off each window is below 0.1 % of the smallest arc energy (150 pW over 10 ns is 1.5 aJ against 3.5 fJ), so the mean of the states serves.
     - signoff's ``energy`` items of the input pins (A, B and C of ru_culg_nand3_1, D and PHI1 of ru_culg_lat_1) in CI. A PHI1 edge with D equal to Q draws almost nothing from VDD, because the clock's gate charge comes from the clock's driver and shows in the pin's capacitance.
   * - D10
     - Only the latch's sequential shape is described. The flip-flop, the hit latch and the counter bit need other capture and output edges, and the block's kit cells need constraints at the cold corners.
     - medium
     - These come with those cells and with the block. The characteriser reads the latch's shape from the cell's ``latch`` table, and a new shape gets its own table.
     - Partly built. The counter bit's shape is read from its ``register`` table, and signoff's liberty and arcs items of ru_cnt_bit_1 pass at the four corners in CI. The flip-flop, the hit latch and the block are not built yet (pending rows of ru_culg_dff_1, ru_hit_lat_1 and ``rulix:routed:run``).
   * - D11
     - The reference judges only the median, so a wrong column could pass, and the kit cells might not share the index points of sg13g2_inv_1.
     - medium
     - The worst error, with its point, is printed beside each median. ``reference.errors`` stops when one of our points is not an index point of the kit cell's own table, so all three kit cells share ours.
     - ``rulix.char.reference`` in CI (``doc/results.md``).
   * - D12
     - The cold corners and constraints use 3 by 3 points, so the small loads and short slews of most nets are read by interpolation between the first two points.
     - medium
     - ``rulix.char.reference`` reads each tt table of our cells from its 3 by 3 subset at the dropped points and prints the error, so that the cost of the coarse grid is known. The grid stays as the plan sets it.
     - ``rulix.char.reference`` in CI (``doc/results.md``).
   * - E1
     - The OVF register had no reset and took OVF or CO7, so the 256th hit wrapped Q to 00, OVF then stayed high through any RST, and in simulation OVF started at X and never cleared.
     - high
     - The OVF register's next state is !RST & (OVF | CO7), from the TG LUT. The 256th hit wraps Q to 00 and sets OVF, which stops the count, so Q = 00 with OVF high reads 256.
     - ``make block-sim`` in CI, with RST and one hit giving 01, and 300 hits, RST and three hits giving 03 with OVF low. The OVF logic is kit gates until ru_tg_lut3_1 is built (pending ``plan:block:ru_tg_lut3_1``).
   * - E2
     - The hit latch was set by the level of HIT and cleared for one clock by the acknowledge, so a HIT held for five clock periods counted three times.
     - high
     - The latch is held clear after its acknowledge until HIT has fallen, so a pulse counts once however long it lasts.
     - ``make block-sim`` in CI, with HIT held for 0.3, 1, 3 and 10 periods, each giving one count. The hold is two kit NOR gates and an OR3 beside the hit latch's stand-in (row G6).
   * - E3
     - In the committed ru_culg_lat_1 a Metal2 strip of another net covered the whole D_N pin, so D_N had no Via1 landing for ORFS, which routes from Metal2 down, nor for a composite's join. ORFS stopped with DRT-0073 on that pin, on ru_culg_xor3_1's A_N and on ru_culg_nand3_1's Y_N. Our own count later found 12 of the 22 signal pins short of two landings.
     - high
     - Every pin bar is long enough for two Via1 one above the other, and the router reserves both Metal2 pads, each with a Metal2 way out of three widths that runs back over the bar, against every Metal2 of the cell, the pin's own net included. A landing counts only with such a way out, because OpenROAD's pin access takes a via only where a Metal2 wire of three widths can leave it. A run of the study on 007df4b, before the ways out, stopped with DRT-0073 on ru_culg_xor3_1's A, whose two landings were boxed in by the cell's own Metal2. A try whose finished wiring leaves a pin fewer than two landings does not close, so the search moves on. Horizontal Metal2 costs three times as much as vertical. All three cells were placed again.
     - ``rulix.landing`` counts the landings of every signal pin of the built LEFs in ``make signoff``, and ``tests/test_landing.py`` holds its cases and the committed LEFs. The ORFS study in ``studies/pin_access`` routes the three cells beside kit cells at 55 and 70 % utilisation (``doc/results.md``).
   * - E4
     - The latch appeared in the block only inside the counter bit and the flip-flop, and signoff's routed check counts a cell as used only where the DEF has it as a component, so the latch's use item could never pass.
     - high
     - Every library cell has an instance of its own in the block. A read-out latch holds OUT.
     - The routed check's use items, which pass for the four cells built, and ``tests/test_block_uses.py``, which lists each locked cell without an instance of its own as a miss with its ``plan:block`` row.
   * - E5
     - A configuration listing only the cells built so far was refused by ``signoff validate``, because the locked limits set the cell list.
     - medium
     - The lock keeps all eleven cells. Routed stays pending until every cell is in the block, and m1_space_low stays a 'tool:' row until every cell is built.
     - ``tests/test_signoff_config.py`` runs ``signoff validate`` on the committed configuration, and on a copy that sets the cell list again, which must be refused. The reasons of the ``rulix:routed`` rows and of ``rulix:faults:m1_space_low`` in ``signoff/pending``.
   * - F1
     - A master-slave register described with ``clocked_on`` and ``clocked_on_also`` leaves signoff without a function for the cell, so its logic check compares the transistors with the Verilog model alone and none of the setup and hold figures is simulated.
     - high
     - The Liberty ff of ru_cnt_bit_1 takes its state on ``!PHI1`` alone, with PHI2 as a second clock pin. Setup and hold of EN and CLR are taken before PHI1 falls, and the outputs' arcs start at PHI2.
     - signoff's logic, liberty and arcs items of ru_cnt_bit_1 at the four corners in CI, and ``tests/test_char_register.py``.
   * - F2
     - A join drawn in a rail band meets the via stacks that a block's power straps drop onto the rails, and shorts to VDD or VSS in the routed block.
     - high
     - The join router has Metal2 and Metal3 obstructions over both rail bands, so no join enters them. The parts' own Metal2 near the rails is as each part's router left it.
     - ``tests/test_composite.py`` (``test_the_join_keeps_clear_of_the_rails``). The parts' Metal2 under the straps is judged in the routed block (pending ``rulix:routed:run``).
   * - F3
     - A join's Metal2 over a part pin that is also a composite port can cover the landings that the block router needs, so the port has none left.
     - high
     - A port's join metal goes into its LEF pin, so the block router lands on the join itself. A port that no join reaches keeps two Via1 landings and a way out as obstructions in the join router.
     - ``rulix.landing`` on the composite's LEF in ``make signoff``, and ``tests/test_composite.py`` (``test_composite_pins_keep_two_landings``).
   * - F4
     - The parts' labels stay in the flattened layout, so LVS sees a part's Y or D as a port of the composite, or one net with two names.
     - high
     - The parts' labels and pin shapes are dropped, and each composite port is labelled on every part pin of its net.
     - signoff's lvs item of ru_cnt_bit_1 in CI, and ``tests/test_composite.py`` (``test_composite_schematic_and_layout_match_under_lvs``).
   * - F5
     - Both latches of the counter bit power up with f and f_n low. A ``start`` on one latch leaves the other undetermined, and logic fails from the first vector.
     - high
     - ``start`` sets f_n high on both latches, by the flat names of the extracted netlist.
     - signoff's logic items of ru_cnt_bit_1 at the four corners in CI.
   * - F6
     - The ratio cases of a composite time its ports only, so a slow sum or carry tree hides behind the latch that follows it.
     - medium
     - The counter bit's cases time the sum part's S and S_N and the carry part's c and c_n, driven from the composite's pins with both latches held in their state through the operating point by ``.ic``.
     - The ratio_cnt_bit row at every corner at -40 and 125 C, and the 1.03 V guard row, in CI.
   * - F7
     - The plan gives the counter bit 10 core-minutes of characterisation. Two latches and two ratioed trees with their setup and hold searches may need two to three times that.
     - medium
     - None in the plan. The characteriser prints the core-seconds of each cell and corner, and ``doc/results.md`` sets them against the plan's figure.
     - The characterisation step in CI (``doc/results.md``).
   * - F8
     - Vertical join Metal2 on the 0.48 um site grid does not lie on the block router's 0.42 um Metal2 tracks, so it can take two tracks.
     - low
     - None. Every cell's Metal2 has the same offsets, which the README's pin access section describes. The joins' Metal2 is in the LEF as pin or OBS.
     - The routed block's drc and lvs in CI. The counter bit's joins routed beside ORFS's wiring with no violation left (``doc/results.md``).
   * - F9
     - While PHI1 and PHI2 are both low, both latches hold dynamically, and nothing judges how long the state survives that gap.
     - medium
     - None in the cell. The gap is set by ru_nolap_clk_1, and the counter bench counts with it.
     - Not built yet (pending ``rulix:spec:nolap_gap_*`` and ``rulix:spec:counter_*``).
   * - F10
     - Joins on Metal2 alone cannot cross the parts' own vertical Metal2, and a join router that laid one trunk a join, on Metal2 and then with Metal3 trunks, left a join without a height in each of the 24 orders of the four parts.
     - high
     - The joins are routed by OpenROAD's detailed router on Metal2 and Metal3 with the parts as fixed macros. A run with violations, an unrouted join or a part pin without access stops the cell with the joins' names.
     - ``make cells`` in CI, and ``tests/test_composite.py`` (``test_a_join_blocked_by_a_part_wire_stops_with_its_name``).
   * - F11
     - The sum part, sized on its schematic to 0.7 ns at 0.7 um, took 1.12 ns in the composite after extraction at ss and -40 C (clear case clr_101), and 1.20 ns at the 1.03 V guard. The joins, the part's own wiring and the master latch add about 5.3 fF to each of S and S_N, and S rises through its 0.15 um load only once S_N is low.
     - high
     - The tree and the clear device are at 0.95 um, the widest that the NMOS row holds and within 1 ps of the schematic's fastest width. The sum part's placement is mirrored, so that S and S_N lie next to the master latch and the joins s and s_n are shorter. Wider loads were tried on the extracted netlist and made the clear case slower, since the falling node fights them. The row passes with little margin, 0.966 ns at ss and 125 C.
     - The ratio_cnt_bit row at every corner at -40 and 125 C and the 1.03 V guard row, on the extracted netlist in CI (``doc/results.md``).
   * - F12
     - Once the counter bit's cases put ``.ic`` lines into the shared ratio deck, ngspice left every ``.nodeset`` out of the transient's operating point, and the latch's sample cases started half way between their states, so no measure of them was found.
     - high
     - Every case now holds its start levels through the operating point with ``.ic``, the pair and the latches' state alike, and the deck has no ``.nodeset``.
     - ``tests/test_size.py`` (``test_counter_bit_cases_probe_the_parts_and_force_the_latches``), and every ratio row in CI.
   * - G1
     - The first routed block failed the kit's DRC in four counter bits (V1.a, V1.b, V2.a and M3.c1). ORFS had dropped vias beside and over the cell's own Via1 and Via2, which our LEF did not show.
     - high
     - Every cell's Via1 and Via2 are OBS in its LEF, so the router keeps its cuts clear of them. The committed LEFs of all four cells changed.
     - The routed block's drc in CI, and ``tests/test_lef.py`` (``test_cuts_are_obstructions_between_their_metals``).
   * - G2
     - The flow removes buffers after synthesis and again before timing-driven placement, which would take out the phase drivers and the parity gates' C drivers that stand in for ru_cvsl_buf_2. Marking every instance do-not-touch instead left those instances off the supply in global connection, and clock tree synthesis stopped with ODB-0370 on the clock generator.
     - high
     - Buffer removal is off (REMOVE_ABC_BUFFERS = 0) and placement is not timing driven (GPL_TIMING_DRIVEN = 0). Nothing is marked do-not-touch.
     - ``tests/test_block_uses.py`` (``test_every_instance_of_the_netlist_survives_the_flow``) on the routed DEF, and the routed lvs.
   * - G3
     - OpenROAD 26Q2 stopped with signal 11 in clock tree synthesis after building the trees, with the trees started from CLK and also with them started from PHI1 and PHI2.
     - medium
     - Trees are built on PHI1 and PHI2 only, with -no_insertion_delay. The two phases' latencies are not balanced by the tree, and OpenSTA times the skew that remains with propagated clocks.
     - ``make block`` and ``make block-sta`` in CI.
   * - G4
     - Clock tree synthesis clones the clock generator's inverters to their loads and removes the originals, so clock_inverter and the four delay inverters appear in the DEF under new names.
     - low
     - None. The clones have the original name with a number added and the same master, and the use check accepts such a clone for its original.
     - ``tests/test_block_uses.py`` (``test_every_instance_of_the_netlist_survives_the_flow``).
   * - G5
     - The hit latch of the plan, set by HIT and cleared by RST or the acknowledge, sets again as soon as a one-period acknowledge ends if HIT is still high, so row E2's fix needs a state that the plan's cells do not hold.
     - medium
     - A kit NOR pair holds the acknowledge from the synchroniser's output until HIT falls, and a kit OR3 clears the hit latch on RST, the acknowledge or that hold.
     - ``make block-sim``, with HIT held for 0.3, 1, 3 and 10 periods each giving one count.
   * - G6
     - The plan gates PAR with a read-out strobe that is no port of the block.
     - low
     - The strobe is !SHUTTER. With SEL high, OUT shows PAR once the counting window has closed and is low while it is open. blocks/pixel_counter/README.md gives this in its port table.
     - ``make block-sim`` (``read-out with SEL high and low``).
   * - G7
     - With the ports timed from CLK rising, SHUTTER had 0.3 of a period to ripple through the count enable to the last counter bit, and it missed setup at all four corners at the 5.0 ns period that the carry ripple sets.
     - medium
     - The block's registers launch and close at CLK falling, so the ports are timed from CLK falling, with a fifth of the period outside the block (doc/timing.md).
     - ``make block-sta`` in CI, and the slack table in ``doc/results.md``.
   * - G8
     - The flow extracts one SPEF, at the platform's typical RC, and the block is timed with it at every corner.
     - low
     - None. doc/timing.md says so.
     - None.
   * - G9
     - Once every cut was an obstruction in the LEF, ``rulix.landing`` found no Via1 landing on ru_cnt_bit_1's EN. Each of its two bars carries a join's Via1, and every other position on the bar lies within V1.b of it. The count before had not seen the cells' cuts at all, so it counted landings that a router via would have placed against V1.b.
     - high
     - The join's cuts on a pin's bar go into that pin in the LEF, with the join's Metal2 and Metal3. The landing count takes a cut of the pin's own as a landing, since the router reaches the bar through it, and keeps every other position at V1.b from all cuts. EN has two landings, the two join cuts.
     - ``make landings`` in CI, ``tests/test_landing.py`` (``test_a_cut_of_the_pin_is_a_landing_and_keeps_others_at_its_space``, ``test_an_obstruction_cut_on_the_bar_leaves_no_landing``) and ``tests/test_lef.py`` (``test_a_joins_own_cut_on_a_pin_belongs_to_the_pin``).
   * - G10
     - ORFS spent 17 of the block's 20 core-minutes in TritonRoute's pin access, run once in global and once in detailed routing. OpenROAD gathers all of a cell's obstructions into one net and rebuilds that net's polygons for each of their corners, and ru_cnt_bit_1's Metal1 obstruction merges into 430 vertices.
     - medium
     - Each metal layer of a cell's OBS carries a DESIGNRULEWIDTH, the width of its widest shape, so that OpenROAD checks each rectangle alone. No shape moves. The width never asks for less space than the drawn metal. Only the parallel run of a wide-metal space is then measured on each rectangle, and the block routes from Metal2 up with Via1 pads shorter than that run.
     - ``make block`` in CI, with its routing time in ``doc/results.md``, and ``tests/test_lef.py`` (the ``widest`` cases).

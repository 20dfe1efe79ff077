Design review
=============

The plan was reviewed before design work for ordinary operation, limits and mode changes, and budgets. A second reading of the plan and the specification added cases S1 to S3, and a review of those three amendments, with short ngspice probes on stand-in netlists, added S4 to S9. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names the step that will cover it, and that step stands in ``signoff/pending``.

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
     - Not built yet. The ring bench (with a ring started without the pulse kept as a case that must not oscillate) and logic on the latch from power-up. Pending rows ``plan:bench:ring`` and ``rulix:*:ru_culg_lat_1``.
   * - R2
     - With ratioed set and reset legs, HIT and RST high together leave Q and Q_N both high in ru_hit_lat_1 with a static current.
     - high
     - The set leg is in series with an NMOS gated by an internal RST_N, so reset dominates without a fight.
     - Not built yet. Logic on HIT = RST = 1 at tt and ss and a release bench. Pending rows for ru_hit_lat_1.
   * - R3
     - A three-high CULG stack sized at the hot slow corner does not switch at the cold one, and is slower still on mos_sf.
     - high
     - Ratioed pull-downs are sized at 1.08 V from -40 to 125 C on mos_ss and mos_sf, to switch within 1 ns into 5 fF.
     - ru_culg_nand3_1 is sized by the schematic runs in ``doc/sizing.md``. The ratio bench rows after extraction come with the ratio bench (pending ``rulix:spec:ratio_*``).
   * - R4
     - With one figure for all Table 1 and Table 2 rows, the DCVSPG XOR row fails every build and the swapped TG NAND fault has nothing to break.
     - high
     - One figure and one specification row per configuration. Only the DCVSPG XOR row stands in pending, and the fault aims at ``spec:tg_nand3_config``.
     - Not built yet. The lut_nand_i0_i3 fault comes with the configs bench (pending ``plan:fault:lut_nand_i0_i3``).
   * - R5
     - A lowered Metal1 space is undone by the merge with the kit's stricter value, or never reaches the layout, so the m1_space_low fault is never caught.
     - medium
     - The merged table is the only copy that layout reads, the fault lowers it after the merge, and ru_culg_nand3_1 draws one gap at exactly the table's Metal1 space.
     - Under the m1_space_low fault the rebuilt ru_culg_nand3_1 fails drc item ``ru_culg_nand3_1/M1.b``. signoff counts a new drc item as caught only when the clean drc run has no error item, so the fault stays pending until the other ten cells exist. ``tests/test_layout.py`` shows that a lowered table changes that cell's GDS.
   * - R6
     - A flow that writes committed views in place overwrites them before the rebuilt check, so a stale view never fails.
     - medium
     - Every view is written under build/ and checked there. ``make views`` copies them for a commit, and rebuilt compares the two.
     - The stale_lef fault moves one pin in lef/ru_culg_nand3_1.lef and must fail rebuilt.
   * - R7
     - Characterisation at a fine step on full grids and benches run twice put CI far over its 60 and 120 minute limits.
     - high
     - Benches run once inside signoff, the counter is split into a coarse power deck and short fine windows, characterisation scales each point's step and uses 5 by 5 grids, and the budget is kept in core-minutes.
     - CI prints each step's time, and ``doc/results.md`` keeps the figures of the run that made them. Characterisation and benches are not built yet.
   * - S1
     - The ratio rows run at tt and ss only. A weak NMOS stack against a strong PMOS load is worst at sf, so a cell can pass every row at ss and still fail at sf and -40 C after extraction.
     - high
     - The ratio bench will measure each ratioed cell on the mos_sf section at 1.08 V as well, with a row of the project's own at -40 and 125 C. The sizing already covers mos_sf.
     - The sf probe in ``doc/sizing.md`` on the schematic. The bench row comes with the ratio bench (pending ``plan:bench:ratio_sf``).
   * - S2
     - Liberty and the count rows use ss at 125 C, but a ratioed carry chain is slowest cold, so static timing and the count rows can pass while the counter misses a carry at -40 C.
     - high
     - Add an ss, 1.08 V, -40 C Liberty and block timing corner, and run the counter count rows there too.
     - The cold and hot delay probe in ``doc/sizing.md``. The corner comes with characterisation and the counter bench (pending ``plan:corner:ss_cold``).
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
     - Not built yet. CI's step times on two cores (pending ``plan:corner:ss_cold``).
   * - S6
     - Near the ratio limit the switching time rises steeply with supply and width. In a stand-in probe at mos_sf and -40 C a stack that switches in 0.82 ns at 1.08 V takes 5.65 ns at 1.03 V, and the complementary node rises after 1 ns.
     - medium
     - The sf row of S1 is judged at 1.08 V and 1.03 V on the later of the falling node and the complementary rise. ru_culg_nand3_1 after extraction takes 0.34, 0.53 and 0.87 ns at 1.08, 1.03 and 1.00 V on mos_sf at -40 C.
     - The extracted runs in ``doc/sizing.md``. The bench row comes with the ratio bench (pending ``plan:bench:ratio_sf``).
   * - S7
     - The kit ships no sg13g2_stdcell Liberty at ss, 1.08 V, -40 C, so a cold block corner lacks timing for the kit cells. A probe found kit inverter and NAND3 stage delays within 3 % between -40 and 125 C at ss.
     - medium
     - The cold block corner uses our cold Liberty for ru_ cells and the kit's slow_1p08V_125C with a 5 % derate for kit cells.
     - Not built yet (pending ``plan:corner:ss_cold``).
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

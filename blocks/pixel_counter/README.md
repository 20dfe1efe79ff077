# pixel_counter

pixel_counter is the eight-bit pixel counter with a hit latch that sits beside one charge amplifier. We place and route it with OpenROAD-flow-scripts in rows mixed with sg13g2_stdcell, to show that our cells abut, route and time in a real block. It grows with the library, and in this first version a kit cell, or a small group of kit cells, stands in for each Rulix cell not built yet.

## Operation

A discriminator pulse on HIT sets the hit latch. The synchroniser takes the latch on the next clock, and its output both clears the latch and, while SHUTTER is high and OVF is low, enables the counter for one count. The latch is held clear after that acknowledge until HIT has fallen, so a HIT pulse counts once however long it lasts. A HIT that rises before the previous one has been taken at CLK falling, or before the synchroniser's output falls again a period later, merges with it. That is at most two clock periods and the synchroniser's delay after the previous HIT rose. The 256th hit takes Q from FF to 00 and sets OVF, which then stops the count, so Q = 00 with OVF high reads as 256. RST clears the hit latch, the counter and OVF. It acts on the clock, so it must be held for at least one full period.

The clock generator turns CLK into two phases. PHI1 follows CLK and PHI2 follows !CLK, and neither rises until the other has fallen. Every master latch is open on PHI1 and every slave on PHI2, so Q, OVF and the synchroniser's output move just after CLK falls, and the carry ripples through the eight counter bits while PHI2 is high.

PAR is the even parity of Q and OVF, the exclusive OR of the nine bits. The read-out latch is open on PHI1, while the count is still, and holds OUT on PHI2, while the count moves. Its input is OVF when SEL is low. When SEL is high it is PAR gated by the read-out strobe, which is !SHUTTER, so OUT shows the parity once the counting window has closed and is low while it is open.

| port | direction | meaning |
|---|---|---|
| CLK | in | single-phase count clock |
| RST | in | clears the hit latch, the counter and OVF, held for one period or more |
| HIT | in | discriminator pulse, asynchronous to CLK |
| SHUTTER | in | counting window |
| SEL | in | read-out select |
| Q[7:0] | out | count |
| OVF | out | overflow, sticky until RST |
| PAR | out | even parity of Q and OVF |
| OUT | out | PAR when SEL is high and SHUTTER low, 0 when SEL is high and SHUTTER high, OVF when SEL is low |

## Cells

| function | cell in the plan | in this version |
|---|---|---|
| hit capture | ru_hit_lat_1 | a cross-coupled sg13g2_nor2_1 pair (hit_set, hit_reset) |
| acknowledge hold | kit gates | a sg13g2_nor2_1 pair (hold_set, hold_reset) and sg13g2_or3_1 |
| two-phase clock | ru_nolap_clk_1 | sg13g2_inv_1, two sg13g2_nor2_1 and two delay inverters a phase |
| phase drivers | ru_cvsl_buf_2 | one sg13g2_buf_4 a phase |
| synchroniser, OVF register | ru_culg_dff_1 | two sg13g2_dlhq_1 each, master on PHI1 and slave on PHI2 |
| count enable | ru_culg_nand3_1 | ru_culg_nand3_1 (enable_gate) |
| counter | ru_cnt_bit_1 | eight ru_cnt_bit_1 (counter_bit_0 to counter_bit_7) |
| sticky overflow | ru_tg_lut3_1 | two sg13g2_nor2_1 (overflow_hold, overflow_reset) |
| parity | ru_culg_xor3_1 | four ru_culg_xor3_1 (three, then one) |
| parity C drivers | ru_cvsl_buf_2 | two sg13g2_buf_1 for each parity gate |
| read-out gating | ru_dcvspg_lut3_1, ru_culg_mux2_1 | sg13g2_and3_1 (readout_gate), sg13g2_mux2_1 (readout_select) |
| read-out hold | ru_culg_lat_1 | ru_culg_lat_1 (readout_latch) |

Each stand-in is a plan:block row of signoff/pending, and tests/test_block_uses.py lists each locked cell that has no instance of its own in the routed block.

## Flow

`make block` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with config.mk, constraint.sdc and pdn.tcl from this folder, in the run folder build/block/work, which it empties first. Our LEF, Liberty and GDS are the ones just built in build/, so the routed check sees the cells as they are drawn now. The results are copied to build/block/6_final.odb, .gds, .def, .v, .spef and .sdc.

After the flow, `python -m rulix.block` reads the block's areas, utilisation, routing time and violations from the flow's logs and metrics into build/block/figures.json. It works out the die area from the DEF and the utilisation from the LEF sizes of the placed cells, and fails if either disagrees with the flow's figure.

The flow differs from the platform's defaults in a few places.

- The netlist is structural, so synthesis only copies it (SYNTH_NETLIST_FILES).
- The resizer may insert kit buffers but none of our cells (DONT_USE_CELLS).
- Buffer removal is off after synthesis and before placement, and placement is not timing driven, because both would take out the stand-in buffers. Marking the cells do-not-touch instead stopped global connection and clock tree synthesis on them.
- The power grid has Metal1 rails and TopMetal1 straps with no core ring, which needs a core of about 100 um.
- Clock trees are built on PHI1 and PHI2 alone, with -no_insertion_delay, because OpenROAD 26Q2 stopped with signal 11 without it.
- NUM_CORES and OR_SEED are fixed.

`make block-sim` runs tb_pixel_counter.v in Icarus Verilog on the structural netlist, with our cells' Verilog models and their specify delays and the kit's sg13g2_stdcell.v.

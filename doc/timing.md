# Block timing

pixel_counter is a two-phase design. A clock generator of kit cells makes PHI1, which follows CLK, and PHI2, which follows !CLK, and neither rises before the other has fallen. Master latches open on PHI1 and slave latches on PHI2, so the count moves as PHI2 rises and is taken as PHI1 falls. The Liberty of ru_cnt_bit_1 describes it as a flip-flop clocked on !PHI1 whose outputs move as PHI2 rises.

## The check

`make block-sta` times the routed netlist, build/block/6_final.v, with its parasitics, build/block/6_final.spef, in OpenSTA. It runs once a corner, with blocks/pixel_counter/constraint.sdc and propagated clocks. The flow extracts one SPEF, and we use it at every corner.

| corner | kit cells | our cells |
|---|---|---|
| tt | the kit's sg13g2_stdcell_typ_1p20V_25C.lib | build/lib/rulix_tt_1p20V_25C.lib |
| ss | the kit's sg13g2_stdcell_slow_1p08V_125C.lib | build/lib/rulix_ss_1p08V_125C.lib |
| ss_cold | build/block/lib/sg13g2_rulix_ss_1p08V_m40C.lib | build/lib/rulix_ss_1p08V_m40C.lib |
| sf_cold | build/block/lib/sg13g2_rulix_sf_1p08V_m40C.lib | build/lib/rulix_sf_1p08V_m40C.lib |

The kit cells' own files at the cold corners come from `rulix.char`, as doc/characterisation.md describes.

rulix/sta.tcl reports the worst setup and hold path of every endpoint, and rulix/sta.py reads every line of the reports. For each corner it prints the least setup and hold slack with the startpoint and endpoint of the path that sets each, keeps the corner's report in build/block/sta, and writes the figures to build/block/slack.json.

OpenSTA gives a path into a latch that borrows time a slack of zero, and hands the borrowed time on to the paths that leave the latch. We take the slack of such a path as the time that the latch may still borrow before it closes, so that the figure shows how near the path is to failing. A path that needs more than the limit has a negative slack in OpenSTA, and that figure stands.

The step fails on a line of OpenSTA's output that it cannot read, a missing section, a master that no Liberty holds, a missing Liberty, netlist or parasitics file, and an OpenSTA worst slack that none of the paths read holds. A negative slack fails unless signoff/pending holds a row of ours for it, keyed `block:slack:CORNER:setup` or `block:slack:CORNER:hold`. Such a row fails in turn once its slack is no longer negative.

OpenSTA does not time a complement's lag behind its true pin, which several of the block's dual-rail inputs have.

## The clock period

The period is set by the eight-bit carry ripple at ss_cold. The ripple leaves as PHI2 rises, at the synchroniser's slave latch or at the first counter bit, and must reach the overflow register's master latch before that latch closes as PHI1 falls, a whole period later. `make block-carry` times both paths on the routed netlist. The slack against the closing edge grows one for one with the period, so the least period is the period less that slack. constraint.sdc gives the figures and the period it takes.

## Ports

The block's own registers move as PHI2 rises and close as PHI1 falls, both at CLK falling, and we take a two-phase neighbour to drive and take the ports the same way. The input and output delays are therefore a fifth of the period from CLK falling. SHUTTER then reaches the count enable with four fifths of a period left to ripple to the last counter bit, and the parity has the same to reach PAR.

In a run of `make block-sta` on the block routed at the first SDC's 20 ns period, with the period at 5.0 ns and the ports timed from CLK rising, SHUTTER had 0.3 of a period to ripple to the last counter bit, and it missed setup at every corner by 0.76 to 2.33 ns.

* ru_culg_nand3_1 pull-down switching against the cross-coupled loads

.lib cornerMOSlv.lib mos_sf
.temp -40
.include ru_culg_nand3_1.spice

.param vdd=1.08 edge=1n ramp=100p load=5f stop=21n
vsupply supply 0 {vdd}

* One input pair holds its start value, then ramps to its end value at the edge
.subckt rail_pair true complement start=0 end=1
vtrue true 0 pwl(0 {start*vdd} {edge} {start*vdd} {edge+ramp} {end*vdd})
vcomplement complement 0 pwl(0 {(1-start)*vdd} {edge} {(1-start)*vdd} {edge+ramp} {(1-end)*vdd})
.ends

* SERIES TREE
* q falls through na, nb and nc, with all three inputs rising or one alone.
* Each lone input starts the inner nodes n1 and n2 from a different charge.
xseries_all_a series_all_a series_all_a_n rail_pair start=0 end=1
xseries_all_b series_all_b series_all_b_n rail_pair start=0 end=1
xseries_all_c series_all_c series_all_c_n rail_pair start=0 end=1
xseries_all series_all_a series_all_a_n series_all_b series_all_b_n series_all_c series_all_c_n series_all_y series_all_y_n supply 0 ru_culg_nand3_1

xseries_a_a series_a_a series_a_a_n rail_pair start=0 end=1
xseries_a_b series_a_b series_a_b_n rail_pair start=1 end=1
xseries_a_c series_a_c series_a_c_n rail_pair start=1 end=1
xseries_a series_a_a series_a_a_n series_a_b series_a_b_n series_a_c series_a_c_n series_a_y series_a_y_n supply 0 ru_culg_nand3_1

xseries_b_a series_b_a series_b_a_n rail_pair start=1 end=1
xseries_b_b series_b_b series_b_b_n rail_pair start=0 end=1
xseries_b_c series_b_c series_b_c_n rail_pair start=1 end=1
xseries_b series_b_a series_b_a_n series_b_b series_b_b_n series_b_c series_b_c_n series_b_y series_b_y_n supply 0 ru_culg_nand3_1

xseries_c_a series_c_a series_c_a_n rail_pair start=1 end=1
xseries_c_b series_c_b series_c_b_n rail_pair start=1 end=1
xseries_c_c series_c_c series_c_c_n rail_pair start=0 end=1
xseries_c series_c_a series_c_a_n series_c_b series_c_b_n series_c_c series_c_c_n series_c_y series_c_y_n supply 0 ru_culg_nand3_1

* PARALLEL TREE
* q_n falls through na_n, nb_n and nc_n together, or through one alone.
xparallel_all_a parallel_all_a parallel_all_a_n rail_pair start=1 end=0
xparallel_all_b parallel_all_b parallel_all_b_n rail_pair start=1 end=0
xparallel_all_c parallel_all_c parallel_all_c_n rail_pair start=1 end=0
xparallel_all parallel_all_a parallel_all_a_n parallel_all_b parallel_all_b_n parallel_all_c parallel_all_c_n parallel_all_y parallel_all_y_n supply 0 ru_culg_nand3_1

xparallel_a_a parallel_a_a parallel_a_a_n rail_pair start=1 end=0
xparallel_a_b parallel_a_b parallel_a_b_n rail_pair start=1 end=1
xparallel_a_c parallel_a_c parallel_a_c_n rail_pair start=1 end=1
xparallel_a parallel_a_a parallel_a_a_n parallel_a_b parallel_a_b_n parallel_a_c parallel_a_c_n parallel_a_y parallel_a_y_n supply 0 ru_culg_nand3_1

xparallel_b_a parallel_b_a parallel_b_a_n rail_pair start=1 end=1
xparallel_b_b parallel_b_b parallel_b_b_n rail_pair start=1 end=0
xparallel_b_c parallel_b_c parallel_b_c_n rail_pair start=1 end=1
xparallel_b parallel_b_a parallel_b_a_n parallel_b_b parallel_b_b_n parallel_b_c parallel_b_c_n parallel_b_y parallel_b_y_n supply 0 ru_culg_nand3_1

xparallel_c_a parallel_c_a parallel_c_a_n rail_pair start=1 end=1
xparallel_c_b parallel_c_b parallel_c_b_n rail_pair start=1 end=1
xparallel_c_c parallel_c_c parallel_c_c_n rail_pair start=1 end=0
xparallel_c parallel_c_a parallel_c_a_n parallel_c_b parallel_c_b_n parallel_c_c parallel_c_c_n parallel_c_y parallel_c_y_n supply 0 ru_culg_nand3_1

* LOADS
* Top-level elements on xNAME.q and xNAME.q_n join the cell's internal nodes
* after flattening, which is how the 5 fF reaches the switching node.
cseries_all_q xseries_all.q 0 {load}
cseries_all_q_n xseries_all.q_n 0 {load}
cseries_all_y series_all_y 0 {load}
cseries_all_y_n series_all_y_n 0 {load}
cseries_a_q xseries_a.q 0 {load}
cseries_a_q_n xseries_a.q_n 0 {load}
cseries_a_y series_a_y 0 {load}
cseries_a_y_n series_a_y_n 0 {load}
cseries_b_q xseries_b.q 0 {load}
cseries_b_q_n xseries_b.q_n 0 {load}
cseries_b_y series_b_y 0 {load}
cseries_b_y_n series_b_y_n 0 {load}
cseries_c_q xseries_c.q 0 {load}
cseries_c_q_n xseries_c.q_n 0 {load}
cseries_c_y series_c_y 0 {load}
cseries_c_y_n series_c_y_n 0 {load}
cparallel_all_q xparallel_all.q 0 {load}
cparallel_all_q_n xparallel_all.q_n 0 {load}
cparallel_all_y parallel_all_y 0 {load}
cparallel_all_y_n parallel_all_y_n 0 {load}
cparallel_a_q xparallel_a.q 0 {load}
cparallel_a_q_n xparallel_a.q_n 0 {load}
cparallel_a_y parallel_a_y 0 {load}
cparallel_a_y_n parallel_a_y_n 0 {load}
cparallel_b_q xparallel_b.q 0 {load}
cparallel_b_q_n xparallel_b.q_n 0 {load}
cparallel_b_y parallel_b_y 0 {load}
cparallel_b_y_n parallel_b_y_n 0 {load}
cparallel_c_q xparallel_c.q 0 {load}
cparallel_c_q_n xparallel_c.q_n 0 {load}
cparallel_c_y parallel_c_y 0 {load}
cparallel_c_y_n parallel_c_y_n 0 {load}

* START STATE
.nodeset v(xseries_all.q)={vdd} v(xseries_all.q_n)=0
.nodeset v(xseries_a.q)={vdd} v(xseries_a.q_n)=0
.nodeset v(xseries_b.q)={vdd} v(xseries_b.q_n)=0
.nodeset v(xseries_c.q)={vdd} v(xseries_c.q_n)=0
.nodeset v(xparallel_all.q)=0 v(xparallel_all.q_n)={vdd}
.nodeset v(xparallel_a.q)=0 v(xparallel_a.q_n)={vdd}
.nodeset v(xparallel_b.q)=0 v(xparallel_b.q_n)={vdd}
.nodeset v(xparallel_c.q)=0 v(xparallel_c.q_n)={vdd}

* A node still above half supply 20 ns after the edge is taken as not switching.
.tran 2p {stop} 0 5p

* SWITCHING TIME
* From the input edge's 50 % to the falling node's 50 %
.meas tran t_series_all trig at={edge+ramp/2} targ v(xseries_all.q) val={vdd/2} fall=1
.meas tran t_series_a trig at={edge+ramp/2} targ v(xseries_a.q) val={vdd/2} fall=1
.meas tran t_series_b trig at={edge+ramp/2} targ v(xseries_b.q) val={vdd/2} fall=1
.meas tran t_series_c trig at={edge+ramp/2} targ v(xseries_c.q) val={vdd/2} fall=1
.meas tran t_parallel_all trig at={edge+ramp/2} targ v(xparallel_all.q_n) val={vdd/2} fall=1
.meas tran t_parallel_a trig at={edge+ramp/2} targ v(xparallel_a.q_n) val={vdd/2} fall=1
.meas tran t_parallel_b trig at={edge+ramp/2} targ v(xparallel_b.q_n) val={vdd/2} fall=1
.meas tran t_parallel_c trig at={edge+ramp/2} targ v(xparallel_c.q_n) val={vdd/2} fall=1

* SETTLED LEVELS
.meas tran supply_level find v(supply) at={stop-ramp}
.meas tran end_series_all find v(xseries_all.q) at={stop-ramp}
.meas tran end_series_a find v(xseries_a.q) at={stop-ramp}
.meas tran end_series_b find v(xseries_b.q) at={stop-ramp}
.meas tran end_series_c find v(xseries_c.q) at={stop-ramp}
.meas tran end_parallel_all find v(xparallel_all.q_n) at={stop-ramp}
.meas tran end_parallel_a find v(xparallel_a.q_n) at={stop-ramp}
.meas tran end_parallel_b find v(xparallel_b.q_n) at={stop-ramp}
.meas tran end_parallel_c find v(xparallel_c.q_n) at={stop-ramp}

.end

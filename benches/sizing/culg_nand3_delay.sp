* ru_culg_nand3_1 propagation delay from A to Y and Y_N

.lib cornerMOSlv.lib mos_ss
.temp -40
.include ru_culg_nand3_1.spice
.include output_inverter.spice

.param vdd=1.08 ramp=100p load=5f rise_edge=1n fall_edge=11n stop=21n
vsupply supply 0 {vdd}

* CELL
* B and C are held high, so Y follows !A and Y_N follows A.
va a 0 pwl(0 0 {rise_edge} 0 {rise_edge+ramp} {vdd} {fall_edge} {vdd} {fall_edge+ramp} 0)
va_n a_n 0 pwl(0 {vdd} {rise_edge} {vdd} {rise_edge+ramp} 0 {fall_edge} 0 {fall_edge+ramp} {vdd})
vb b 0 {vdd}
vb_n b_n 0 0
vc c 0 {vdd}
vc_n c_n 0 0
xcell a a_n b b_n c c_n y y_n supply 0 ru_culg_nand3_1
cy y 0 {load}
cy_n y_n 0 {load}
.nodeset v(xcell.q)={vdd} v(xcell.q_n)=0

* OUTPUT INVERTER ALONE
* The cell's output inverter driven by an ideal ramp, to compare its own rise and fall
vinverter inverter_in 0 pwl(0 0 {rise_edge} 0 {rise_edge+ramp} {vdd} {fall_edge} {vdd} {fall_edge+ramp} 0)
xinverter inverter_in inverter_out supply 0 output_inverter
cinverter inverter_out 0 {load}

.tran 2p {stop} 0 5p

* PROPAGATION DELAY
.meas tran a_rise_to_y trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran a_rise_to_y_n trig v(a) val={vdd/2} rise=1 targ v(y_n) val={vdd/2} rise=1
.meas tran a_fall_to_y trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran a_fall_to_y_n trig v(a) val={vdd/2} fall=1 targ v(y_n) val={vdd/2} fall=1

* OUTPUT TRANSITION
* 20 to 80 % of the supply
.meas tran y_fall trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran y_rise trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.meas tran y_n_rise trig v(y_n) val={0.2*vdd} rise=1 targ v(y_n) val={0.8*vdd} rise=1
.meas tran y_n_fall trig v(y_n) val={0.8*vdd} fall=1 targ v(y_n) val={0.2*vdd} fall=1
.meas tran inverter_fall trig v(inverter_out) val={0.8*vdd} fall=1 targ v(inverter_out) val={0.2*vdd} fall=1
.meas tran inverter_rise trig v(inverter_out) val={0.2*vdd} rise=1 targ v(inverter_out) val={0.8*vdd} rise=1

.end

// Eight-bit pixel counter with a hit latch, in Rulix cells and sg13g2_stdcell.
module pixel_counter (CLK, RST, HIT, SHUTTER, SEL, Q, OVF, PAR, OUT);
  input CLK;
  input RST;
  input HIT;
  input SHUTTER;
  input SEL;
  output [7:0] Q;
  output OVF;
  output PAR;
  output OUT;

  wire clk_n, phi1_raw, phi2_raw, phi1_late_n, phi1_late, phi2_late_n, phi2_late;
  wire PHI1, PHI2;
  wire reset, hit_n, hit_clear, hit_state, hit_state_n, hold, hold_n;
  wire sync_middle, sync, sync_n;
  wire shutter_n;
  wire [8:0] carry, carry_n;
  wire [7:0] q_n;
  wire ovf_hold_n, ovf_next, ovf_middle, ovf_n;
  wire [3:0] parity, parity_n, parity_c, parity_c_n;
  wire parity_gated, out_next, out_next_n, out_hold_n;

  // TWO-PHASE CLOCK
  // Stands in for ru_nolap_clk_1. PHI1 follows CLK and PHI2 follows !CLK,
  // each held low until the other phase, after its driver and two inverters,
  // has fallen. PHI2 is therefore high whenever CLK is low.
  sg13g2_inv_1 clock_inverter (.A(CLK), .Y(clk_n));
  sg13g2_nor2_1 phi1_gate (.A(clk_n), .B(phi2_late), .Y(phi1_raw));
  sg13g2_nor2_1 phi2_gate (.A(CLK), .B(phi1_late), .Y(phi2_raw));
  sg13g2_inv_1 phi1_delay_first (.A(PHI1), .Y(phi1_late_n));
  sg13g2_inv_1 phi1_delay_second (.A(phi1_late_n), .Y(phi1_late));
  sg13g2_inv_1 phi2_delay_first (.A(PHI2), .Y(phi2_late_n));
  sg13g2_inv_1 phi2_delay_second (.A(phi2_late_n), .Y(phi2_late));

  // Stand in for ru_cvsl_buf_2 on each phase's fan-out
  sg13g2_buf_4 phi1_driver (.A(phi1_raw), .X(PHI1));
  sg13g2_buf_4 phi2_driver (.A(phi2_raw), .X(PHI2));

  // HIT CAPTURE
  // A cross-coupled NOR pair stands in for ru_hit_lat_1. HIT sets it and
  // hit_clear resets it, reset dominant.
  sg13g2_nor2_1 hit_set (.A(hit_clear), .B(hit_state_n), .Y(hit_state));
  sg13g2_nor2_1 hit_reset (.A(HIT), .B(hit_state), .Y(hit_state_n));

  // The acknowledge is held from the synchroniser's output until HIT falls,
  // so that a HIT longer than a clock period counts once.
  sg13g2_inv_1 hit_inverter (.A(HIT), .Y(hit_n));
  sg13g2_nor2_1 hold_set (.A(hit_n), .B(hold_n), .Y(hold));
  sg13g2_nor2_1 hold_reset (.A(sync), .B(hold), .Y(hold_n));
  sg13g2_or3_1 hit_clear_gate (.A(reset), .B(sync), .C(hold), .X(hit_clear));

  sg13g2_buf_2 reset_driver (.A(RST), .X(reset));

  // SYNCHRONISER
  // Two kit latches stand in for ru_culg_dff_1, the master open on PHI1 and
  // the slave on PHI2.
  sg13g2_dlhq_1 sync_master (.D(hit_state), .GATE(PHI1), .Q(sync_middle));
  sg13g2_dlhq_1 sync_slave (.D(sync_middle), .GATE(PHI2), .Q(sync));
  sg13g2_inv_1 sync_inverter (.A(sync), .Y(sync_n));

  // COUNT ENABLE
  sg13g2_inv_1 shutter_inverter (.A(SHUTTER), .Y(shutter_n));
  ru_culg_nand3_1 enable_gate (
    .A(sync), .A_N(sync_n), .B(SHUTTER), .B_N(shutter_n), .C(ovf_n), .C_N(OVF),
    .Y(carry_n[0]), .Y_N(carry[0]));

  // COUNTER
  // The carry of each bit is the enable of the next.
  ru_cnt_bit_1 counter_bit_0 (
    .EN(carry[0]), .EN_N(carry_n[0]), .CLR(reset), .PHI1(PHI1), .PHI2(PHI2),
    .Q(Q[0]), .Q_N(q_n[0]), .CO(carry[1]), .CO_N(carry_n[1]));
  ru_cnt_bit_1 counter_bit_1 (
    .EN(carry[1]), .EN_N(carry_n[1]), .CLR(reset), .PHI1(PHI1), .PHI2(PHI2),
    .Q(Q[1]), .Q_N(q_n[1]), .CO(carry[2]), .CO_N(carry_n[2]));
  ru_cnt_bit_1 counter_bit_2 (
    .EN(carry[2]), .EN_N(carry_n[2]), .CLR(reset), .PHI1(PHI1), .PHI2(PHI2),
    .Q(Q[2]), .Q_N(q_n[2]), .CO(carry[3]), .CO_N(carry_n[3]));
  ru_cnt_bit_1 counter_bit_3 (
    .EN(carry[3]), .EN_N(carry_n[3]), .CLR(reset), .PHI1(PHI1), .PHI2(PHI2),
    .Q(Q[3]), .Q_N(q_n[3]), .CO(carry[4]), .CO_N(carry_n[4]));
  ru_cnt_bit_1 counter_bit_4 (
    .EN(carry[4]), .EN_N(carry_n[4]), .CLR(reset), .PHI1(PHI1), .PHI2(PHI2),
    .Q(Q[4]), .Q_N(q_n[4]), .CO(carry[5]), .CO_N(carry_n[5]));
  ru_cnt_bit_1 counter_bit_5 (
    .EN(carry[5]), .EN_N(carry_n[5]), .CLR(reset), .PHI1(PHI1), .PHI2(PHI2),
    .Q(Q[5]), .Q_N(q_n[5]), .CO(carry[6]), .CO_N(carry_n[6]));
  ru_cnt_bit_1 counter_bit_6 (
    .EN(carry[6]), .EN_N(carry_n[6]), .CLR(reset), .PHI1(PHI1), .PHI2(PHI2),
    .Q(Q[6]), .Q_N(q_n[6]), .CO(carry[7]), .CO_N(carry_n[7]));
  ru_cnt_bit_1 counter_bit_7 (
    .EN(carry[7]), .EN_N(carry_n[7]), .CLR(reset), .PHI1(PHI1), .PHI2(PHI2),
    .Q(Q[7]), .Q_N(q_n[7]), .CO(carry[8]), .CO_N(carry_n[8]));

  // STICKY OVERFLOW
  // Two NOR gates stand in for ru_tg_lut3_1, giving !RST & (OVF | CO7)
  sg13g2_nor2_1 overflow_hold (.A(OVF), .B(carry[8]), .Y(ovf_hold_n));
  sg13g2_nor2_1 overflow_reset (.A(reset), .B(ovf_hold_n), .Y(ovf_next));

  // Two kit latches stand in for ru_culg_dff_1
  sg13g2_dlhq_1 overflow_master (.D(ovf_next), .GATE(PHI1), .Q(ovf_middle));
  sg13g2_dlhq_1 overflow_slave (.D(ovf_middle), .GATE(PHI2), .Q(OVF));
  sg13g2_inv_1 overflow_inverter (.A(OVF), .Y(ovf_n));

  // PARITY
  // Each C input is source-driven and loads its driver resistively, so a
  // pair of kit buffers, standing in for ru_cvsl_buf_2, drives it.
  sg13g2_buf_1 parity_low_c (.A(Q[2]), .X(parity_c[0]));
  sg13g2_buf_1 parity_low_c_n (.A(q_n[2]), .X(parity_c_n[0]));
  ru_culg_xor3_1 parity_low (
    .A(Q[0]), .A_N(q_n[0]), .B(Q[1]), .B_N(q_n[1]), .C(parity_c[0]), .C_N(parity_c_n[0]),
    .Y(parity[0]), .Y_N(parity_n[0]));

  sg13g2_buf_1 parity_middle_c (.A(Q[5]), .X(parity_c[1]));
  sg13g2_buf_1 parity_middle_c_n (.A(q_n[5]), .X(parity_c_n[1]));
  ru_culg_xor3_1 parity_middle (
    .A(Q[3]), .A_N(q_n[3]), .B(Q[4]), .B_N(q_n[4]), .C(parity_c[1]), .C_N(parity_c_n[1]),
    .Y(parity[1]), .Y_N(parity_n[1]));

  sg13g2_buf_1 parity_high_c (.A(OVF), .X(parity_c[2]));
  sg13g2_buf_1 parity_high_c_n (.A(ovf_n), .X(parity_c_n[2]));
  ru_culg_xor3_1 parity_high (
    .A(Q[6]), .A_N(q_n[6]), .B(Q[7]), .B_N(q_n[7]), .C(parity_c[2]), .C_N(parity_c_n[2]),
    .Y(parity[2]), .Y_N(parity_n[2]));

  sg13g2_buf_1 parity_top_c (.A(parity[2]), .X(parity_c[3]));
  sg13g2_buf_1 parity_top_c_n (.A(parity_n[2]), .X(parity_c_n[3]));
  ru_culg_xor3_1 parity_top (
    .A(parity[0]), .A_N(parity_n[0]), .B(parity[1]), .B_N(parity_n[1]), .C(parity_c[3]), .C_N(parity_c_n[3]),
    .Y(PAR), .Y_N(parity_n[3]));

  // READ-OUT
  // The read-out strobe is !SHUTTER, so OUT shows the parity only once the
  // count has stopped. A kit AND3 stands in for ru_dcvspg_lut3_1 and a kit
  // mux for ru_culg_mux2_1.
  sg13g2_and3_1 readout_gate (.A(shutter_n), .B(SEL), .C(PAR), .X(parity_gated));
  sg13g2_mux2_1 readout_select (.A0(OVF), .A1(parity_gated), .S(SEL), .X(out_next));
  sg13g2_inv_1 readout_inverter (.A(out_next), .Y(out_next_n));

  // The read-out latch is open on PHI1, while the count is still, and holds
  // OUT on PHI2, while the count moves.
  ru_culg_lat_1 readout_latch (
    .D(out_next), .D_N(out_next_n), .PHI1(PHI1), .PHI2(PHI2), .Q(OUT), .Q_N(out_hold_n));
endmodule

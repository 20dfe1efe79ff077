// Routed netlist with cells of every sort that the kit-cell list must sort out.
module routed (A, Y);
  input A;
  output Y;
  wire a_n, high, \bus[0] ;

  sg13g2_inv_1 first (.A(A), .Y(a_n));
  sg13g2_inv_1 second (.A(a_n), .Y(\bus[0] ));
  sg13g2_buf_4 \driver[0] (.A(\bus[0] ), .X(Y));
  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_fill_2 FILLER_0_0 ();
  sg13g2_decap_4 FILLER_0_2 ();
  sg13g2_antennanp ANTENNA_1 (.A(A));
  ru_culg_nand3_1 ours (.A(A), .A_N(a_n), .B(high), .B_N(a_n), .C(A), .C_N(a_n), .Y(), .Y_N());
endmodule

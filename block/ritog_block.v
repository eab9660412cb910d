// ==============================================================
// ritog_block.v  Routed test block beside kit cells
// ==============================================================

module ritog_block (clk, q2, q4, q8, fast_q, ref_q, rotated_q, fast_rotated_q);
  input  clk;
  output q2, q4, q8, fast_q, ref_q, rotated_q, fast_rotated_q;

  wire clk_buffered;
  wire stage1_q, stage2_q, stage3_q;
  wire stage2_clk, stage3_clk, tspc_q;
  wire rotated_stage_q, fast_rotated_stage_q;
  wire tie_high, kit_feedback, kit_q;

  sg13g2_buf_4 clock_buffer (.A(clk), .X(clk_buffered));

  // ------------------------------------------------------------
  // Ripple chain of static dividers
  // ------------------------------------------------------------

  // A divider's CLK pin (14.5 fF) is over the 10 fF that its Q may drive,
  // so a kit buffer clocks each later stage
  ritog_tff2 stage1 (.CLK(clk_buffered), .Q(stage1_q), .QN());
  sg13g2_buf_4 stage2_buffer (.A(stage1_q), .X(stage2_clk));
  ritog_tff2 stage2 (.CLK(stage2_clk),   .Q(stage2_q), .QN());
  sg13g2_buf_4 stage3_buffer (.A(stage2_q), .X(stage3_clk));
  ritog_tff2 stage3 (.CLK(stage3_clk),   .Q(stage3_q), .QN());

  // ------------------------------------------------------------
  // TSPC divider beside the chain, on the same clock
  // ------------------------------------------------------------

  ritog_tspc2 fast_stage (.CLK(clk_buffered), .Q(tspc_q), .QN());
  sg13g2_buf_1 out_fast (.A(tspc_q), .X(fast_q));

  sg13g2_buf_1 out2 (.A(stage1_q), .X(q2));
  sg13g2_buf_1 out4 (.A(stage2_q), .X(q4));
  sg13g2_buf_1 out8 (.A(stage3_q), .X(q8));

  // ------------------------------------------------------------
  // Rotated dividers, placed as two-row blocks on the same clock
  // ------------------------------------------------------------

  ritog_tff2_rot  rotated_stage      (.CLK(clk_buffered), .Q(rotated_stage_q),      .QN());
  ritog_tspc2_rot fast_rotated_stage (.CLK(clk_buffered), .Q(fast_rotated_stage_q), .QN());
  sg13g2_buf_1 out_rotated      (.A(rotated_stage_q),      .X(rotated_q));
  sg13g2_buf_1 out_fast_rotated (.A(fast_rotated_stage_q), .X(fast_rotated_q));

  // ------------------------------------------------------------
  // Kit reference: the kit's flip-flop fed back on itself
  // ------------------------------------------------------------

  sg13g2_tiehi tie (.L_HI(tie_high));
  sg13g2_dfrbp_1 kit_reference (.CLK(clk_buffered), .D(kit_feedback), .RESET_B(tie_high),
                                .Q(kit_q), .Q_N(kit_feedback));
  sg13g2_buf_1 out_ref (.A(kit_q), .X(ref_q));
endmodule

// ==============================================================================
// costel_tx_unset_tb.sv -- parameter check of the driver model
// ==============================================================================

`timescale 1ps/1fs

module costel_tx_unset_tb;

  logic DINP = 1'b0, DINN = 1'b1, CKP = 1'b0, CKN = 1'b1, RANGE = 1'b1;
  real  OUTP, OUTN;

  // QF_N_LOW is left unset. A zero and a negative charge are legal and must
  // not be reported. SHORT_LATENCY instead sets every parameter and puts
  // LATENCY inside half the ramp, which the negative low-range shift then
  // crosses too. BIG_SHIFT sets a shift of more than a quarter bit.
  costel_tx #(
    .IT_P_HIGH (6.0e-3),    .IT_N_HIGH (6.6e-3),    .IT_P_LOW (3.0e-3),    .IT_N_LOW (3.5e-3),
    .IS_P_HIGH (4.0e-3),    .IS_N_HIGH (4.5e-3),    .IS_P_LOW (2.4e-3),    .IS_N_LOW (2.8e-3),
    .QR_P_HIGH (0.25e-12),  .QR_N_HIGH (0.18e-12),  .QR_P_LOW (0.0),       .QR_N_LOW (0.09e-12),
    .TR_P_HIGH (40e-12),    .TR_N_HIGH (30e-12),    .TR_P_LOW (35e-12),    .TR_N_LOW (25e-12),
    .QE_P_HIGH (0.10e-12),  .QE_N_HIGH (0.0),       .QE_P_LOW (0.05e-12),  .QE_N_LOW (-0.03e-12),
    .QF_P_HIGH (0.15e-12),  .QF_N_HIGH (-0.10e-12), .QF_P_LOW (0.06e-12),
    .TF_P_HIGH (120e-12),   .TF_N_HIGH (90e-12),    .TF_P_LOW (110e-12),   .TF_N_LOW (80e-12),
`ifdef SHORT_LATENCY
    .QF_N_LOW  (-0.04e-12),
    .LATENCY   (20e-12),
`else
    .LATENCY   (620e-12),
`endif
    .EDGE      (30e-12),
`ifdef BIG_SHIFT
    .RUN_SHIFT_HIGH (60e-12),
`else
    .RUN_SHIFT_HIGH (12e-12),
`endif
    .RUN_SHIFT_LOW  (-8e-12),
    .VCM       (0.6),
    .R_TERM    (50.0),
    .C_OUT     (0.4e-12)
  ) dut (
    .DINP  (DINP),
    .DINN  (DINN),
    .CKP   (CKP),
    .CKN   (CKN),
    .RANGE (RANGE),
    .OUTP  (OUTP),
    .OUTN  (OUTN)
  );

  // The model must stop at time 0, so reaching this is the failure
  initial begin
    #10;
    $display("model ran with a bad parameter");
    $finish;
  end

endmodule

// ==============================================================================
// costel_tx.sv -- real-number model of the Costel driver
// ==============================================================================

`timescale 1ps/1fs

module costel_tx (
  input  wire DINP,
  input  wire DINN,
  input  wire CKP,
  input  wire CKN,
  input  wire RANGE,
  output real OUTP,
  output real OUTN
);

  // Icarus folds 0.0 / 0.0 to a quiet NaN, which marks a parameter as unset
  localparam real UNSET = 0.0 / 0.0;
  localparam real PS    = 1e-12;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  // Output stage halves
  parameter real IT_P_HIGH = UNSET,  IT_N_HIGH = UNSET,  IT_P_LOW = UNSET,  IT_N_LOW = UNSET;
  parameter real IS_P_HIGH = UNSET,  IS_N_HIGH = UNSET,  IS_P_LOW = UNSET,  IS_N_LOW = UNSET;
  parameter real QR_P_HIGH = UNSET,  QR_N_HIGH = UNSET,  QR_P_LOW = UNSET,  QR_N_LOW = UNSET;
  parameter real TR_P_HIGH = UNSET,  TR_N_HIGH = UNSET,  TR_P_LOW = UNSET,  TR_N_LOW = UNSET;
  parameter real QE_P_HIGH = UNSET,  QE_N_HIGH = UNSET,  QE_P_LOW = UNSET,  QE_N_LOW = UNSET;
  parameter real QF_P_HIGH = UNSET,  QF_N_HIGH = UNSET,  QF_P_LOW = UNSET,  QF_N_LOW = UNSET;
  parameter real TF_P_HIGH = UNSET,  TF_N_HIGH = UNSET,  TF_P_LOW = UNSET,  TF_N_LOW = UNSET;

  // Timing
  parameter real EDGE    = UNSET;
  parameter real LATENCY = UNSET;
  parameter real STEP    = 1e-12;

  // Later output crossing of a transition that ends a run, each range
  parameter real RUN_SHIFT_HIGH = UNSET,  RUN_SHIFT_LOW = UNSET;

  // Pin load, placed by the network outside and only checked here
  parameter real VCM     = UNSET;
  parameter real R_TERM  = UNSET;
  parameter real C_OUT   = UNSET;

  // A linear ramp spends 0.6 of its length between 20% and 80%
  localparam real RAMP = EDGE / 0.6;

  // Transport delays keep the bits in order only while a shift stays well
  // inside a bit
  localparam real MAX_SHIFT = 50e-12;

  // ----------------------------------------------------------------------------
  // Parameter check
  // ----------------------------------------------------------------------------

  string rejected = "";

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  function automatic bit positive(real value);
    return value > 0.0 && finite(value);
  endfunction

  function automatic bit shift_valid(real value);
    return finite(value) && value < MAX_SHIFT && value > -MAX_SHIFT && LATENCY + value > RAMP / 2.0;
  endfunction

  task automatic require(string name, real value, bit valid);
    if (value != value)
      rejected = {rejected, " ", name, " (unset)"};
    else if (!valid)
      rejected = {rejected, " ", name, " (invalid)"};
  endtask

  task automatic require_half(string half, real it, is, qr, tr, qe, qf, tf);
    require({"IT_", half}, it, positive(it));
    require({"IS_", half}, is, positive(is));
    require({"QR_", half}, qr, finite(qr));
    require({"TR_", half}, tr, positive(tr));
    require({"QE_", half}, qe, finite(qe));
    require({"QF_", half}, qf, finite(qf));
    require({"TF_", half}, tf, positive(tf));
  endtask

  task check_parameters;
    require_half("P_HIGH", IT_P_HIGH, IS_P_HIGH, QR_P_HIGH, TR_P_HIGH, QE_P_HIGH, QF_P_HIGH, TF_P_HIGH);
    require_half("N_HIGH", IT_N_HIGH, IS_N_HIGH, QR_N_HIGH, TR_N_HIGH, QE_N_HIGH, QF_N_HIGH, TF_N_HIGH);
    require_half("P_LOW",  IT_P_LOW,  IS_P_LOW,  QR_P_LOW,  TR_P_LOW,  QE_P_LOW,  QF_P_LOW,  TF_P_LOW);
    require_half("N_LOW",  IT_N_LOW,  IS_N_LOW,  QR_N_LOW,  TR_N_LOW,  QE_N_LOW,  QF_N_LOW,  TF_N_LOW);

    // An unset EDGE leaves the ramp limit on LATENCY undecided, so it passes
    require("EDGE",    EDGE,    positive(EDGE));
    require("LATENCY", LATENCY, positive(LATENCY) && !(LATENCY <= RAMP / 2.0));
    require("STEP",    STEP,    positive(STEP));
    require("RUN_SHIFT_HIGH", RUN_SHIFT_HIGH, shift_valid(RUN_SHIFT_HIGH));
    require("RUN_SHIFT_LOW",  RUN_SHIFT_LOW,  shift_valid(RUN_SHIFT_LOW));
    require("VCM",     VCM,     positive(VCM));
    require("R_TERM",  R_TERM,  positive(R_TERM));
    require("C_OUT",   C_OUT,   positive(C_OUT));
  endtask

  // ----------------------------------------------------------------------------
  // Flip-flops and output delay
  // ----------------------------------------------------------------------------

  logic       dn, dp;
  logic [1:0] ramp_bits, state_bits;

  // Data is x unless both pairs are complementary. CKN is read at the CKP
  // edge, so a CKN that lags CKP by any delay turns every bit to x.
  always @(posedge CKP) begin : sample
    logic data;
    real  shift;

    if (CKP === 1'b1 && CKN === 1'b0 && (DINP ^ DINN) === 1'b1)
      data = DINP;
    else
      data = 1'bx;

    // A transition after two equal bits leaves the limit level
    shift = 0.0;
    if (!$isunknown({data, dn, dp}) && data != dn && dn == dp)
      shift = RANGE === 1'b1 ? RUN_SHIFT_HIGH : RUN_SHIFT_LOW;

    // Blocking, so that the pair sent on below is the one after this edge.
    // Nothing else reads dn or dp.
    dp = dn;
    dn = data;

    // Transport delay keeps every bit in flight
    ramp_bits  <= #((LATENCY + shift - RAMP / 2.0) / PS) {dn, dp};
    state_bits <= #((LATENCY + shift) / PS)              {dn, dp};
  end

  // ----------------------------------------------------------------------------
  // Polarity
  // ----------------------------------------------------------------------------

  real w_from     = UNSET;
  real w_to       = UNSET;
  real ramp_start = 0.0;

  function automatic real polarity(real now);
    real fraction;

    fraction = (now - ramp_start) / (RAMP / PS);
    if (fraction > 1.0)
      fraction = 1.0;
    return w_from + (w_to - w_from) * fraction;
  endfunction

  // Every transition changes ramp_bits, because consecutive pairs share a bit
  always @(ramp_bits) begin : ramp
    real w_now;

    w_now      = polarity($realtime);
    ramp_start = $realtime;

    // An unknown bit holds the polarity and the first known bit sets it
    // without a ramp. The NaN at the pins comes from state_bits.
    if ($isunknown(ramp_bits[1])) begin
      w_from = w_now;
      w_to   = w_now;
    end else if ($isunknown(ramp_bits[0])) begin
      w_from = ramp_bits[1];
      w_to   = ramp_bits[1];
    end else begin
      w_from = w_now;
      w_to   = ramp_bits[1];
    end
  end

  // ----------------------------------------------------------------------------
  // Magnitude
  // ----------------------------------------------------------------------------

  real x_p = 0.0, x_n = 0.0;
  real e_p = 0.0, e_n = 0.0;
  real m_p, m_n, w;

  function automatic real settle(real x, bit repeated, real tr, tf);
    if (repeated)
      return 1.0 - (1.0 - x) * $exp(-STEP / tf);
    return x * $exp(-STEP / tr);
  endfunction

  // A fresh edge decays in its first step as well, as x does, because the
  // bit changed up to one step earlier
  function automatic real edge_left(real e, bit fresh, real tr);
    if (fresh)
      return $exp(-STEP / tr);
    return e * $exp(-STEP / tr);
  endfunction

  function automatic real magnitude(real x, e, bit repeated, real it, is, qr, tr, qe, qf, tf);
    if (repeated)
      return is + qf / tf * (1.0 - x) + qe / tr * e;
    return it + qr / tr * x + qe / tr * e;
  endfunction

  // ----------------------------------------------------------------------------
  // Output update
  // ----------------------------------------------------------------------------

  logic [1:0] shown_bits;
  bit         bit_changed = 1'b0;

  // RANGE swaps the parameter set at the next step. The settling of the
  // limit levels after a range change is not modelled.
  // One half's step with its range's parameters
  task automatic step_half(inout real x, e, output real m, input bit repeated, fresh,
                           input real it, is, qr, tr, qe, qf, tf);
    x = settle(x, repeated, tr, tf);
    e = edge_left(e, fresh, tr);
    m = magnitude(x, e, repeated, it, is, qr, tr, qe, qf, tf);
  endtask

  task update;
    bit repeated, fresh;

    // A change seen while the output is unknown is kept, so that a
    // transition bit whose start was hidden by RANGE still gets its edge
    if (state_bits !== shown_bits)
      bit_changed = 1'b1;
    shown_bits = state_bits;

    // Hold the settle state while the output is unknown
    if ($isunknown(state_bits) || $isunknown(RANGE)) begin
      OUTP = UNSET;
      OUTN = UNSET;
      disable update;
    end

    repeated    = state_bits[1] == state_bits[0];
    fresh       = bit_changed && !repeated;
    bit_changed = 1'b0;
    if (RANGE) begin
      step_half(x_p, e_p, m_p, repeated, fresh,
                IT_P_HIGH, IS_P_HIGH, QR_P_HIGH, TR_P_HIGH, QE_P_HIGH, QF_P_HIGH, TF_P_HIGH);
      step_half(x_n, e_n, m_n, repeated, fresh,
                IT_N_HIGH, IS_N_HIGH, QR_N_HIGH, TR_N_HIGH, QE_N_HIGH, QF_N_HIGH, TF_N_HIGH);
    end else begin
      step_half(x_p, e_p, m_p, repeated, fresh,
                IT_P_LOW,  IS_P_LOW,  QR_P_LOW,  TR_P_LOW,  QE_P_LOW,  QF_P_LOW,  TF_P_LOW);
      step_half(x_n, e_n, m_n, repeated, fresh,
                IT_N_LOW,  IS_N_LOW,  QR_N_LOW,  TR_N_LOW,  QE_N_LOW,  QF_N_LOW,  TF_N_LOW);
    end

    w    = polarity($realtime);
    OUTP = w * m_p - (1.0 - w) * m_n;
    OUTN = (1.0 - w) * m_p - w * m_n;
  endtask

  initial begin
    OUTP = UNSET;
    OUTN = UNSET;
    check_parameters();
    if (rejected != "")
      $fatal(1, "%m: bad parameters:%s", rejected);

    forever begin
      #(STEP / PS);
      update();
    end
  end

endmodule

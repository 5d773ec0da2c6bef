// ==============================================================================
// costel_tx_tb.sv -- self-checking testbench of the driver model
// ==============================================================================

`timescale 1ps/1fs

module costel_tx_tb;

  // ----------------------------------------------------------------------------
  // Parameters under test
  // ----------------------------------------------------------------------------

  localparam real IT_P_HIGH = 6.0e-3,    IT_N_HIGH = 6.6e-3,    IT_P_LOW = 3.0e-3,    IT_N_LOW = 3.5e-3;
  localparam real IS_P_HIGH = 4.0e-3,    IS_N_HIGH = 4.5e-3,    IS_P_LOW = 2.4e-3,    IS_N_LOW = 2.8e-3;
  localparam real QR_P_HIGH = 0.25e-12,  QR_N_HIGH = 0.18e-12,  QR_P_LOW = 0.12e-12,  QR_N_LOW = 0.09e-12;
  localparam real TR_P_HIGH = 40e-12,    TR_N_HIGH = 30e-12,    TR_P_LOW = 35e-12,    TR_N_LOW = 25e-12;
  localparam real QE_P_HIGH = 0.10e-12,  QE_N_HIGH = 0.07e-12,  QE_P_LOW = 0.05e-12,  QE_N_LOW = -0.03e-12;
  localparam real QF_P_HIGH = 0.15e-12,  QF_N_HIGH = 0.10e-12,  QF_P_LOW = 0.06e-12,  QF_N_LOW = -0.04e-12;
  localparam real TF_P_HIGH = 120e-12,   TF_N_HIGH = 90e-12,    TF_P_LOW = 110e-12,   TF_N_LOW = 80e-12;

  localparam real EDGE    = 30e-12;
  localparam real LATENCY = 620e-12;
  localparam real RUN_SHIFT_HIGH = 12e-12;
  localparam real RUN_SHIFT_LOW  = -8e-12;
  localparam real STEP    = 1e-12;
  localparam real VCM     = 0.6;
  localparam real R_TERM  = 50.0;
  localparam real C_OUT   = 0.4e-12;

  // Times in ps
  localparam real PS      = 1e-12;
  localparam real UI      = 200.0;
  localparam real RAMP    = EDGE / 0.6 / PS;
  localparam real DELAY   = LATENCY / PS;

  localparam int  BITS    = 150;
  localparam int  SAMPLES = 31000;

  // ----------------------------------------------------------------------------
  // Model
  // ----------------------------------------------------------------------------

  logic DINP = 1'b0, DINN = 1'b1, CKP = 1'b0, CKN = 1'b1, RANGE = 1'b1;
  real  OUTP, OUTN;

  costel_tx #(
    .IT_P_HIGH (IT_P_HIGH), .IT_N_HIGH (IT_N_HIGH), .IT_P_LOW (IT_P_LOW), .IT_N_LOW (IT_N_LOW),
    .IS_P_HIGH (IS_P_HIGH), .IS_N_HIGH (IS_N_HIGH), .IS_P_LOW (IS_P_LOW), .IS_N_LOW (IS_N_LOW),
    .QR_P_HIGH (QR_P_HIGH), .QR_N_HIGH (QR_N_HIGH), .QR_P_LOW (QR_P_LOW), .QR_N_LOW (QR_N_LOW),
    .TR_P_HIGH (TR_P_HIGH), .TR_N_HIGH (TR_N_HIGH), .TR_P_LOW (TR_P_LOW), .TR_N_LOW (TR_N_LOW),
    .QE_P_HIGH (QE_P_HIGH), .QE_N_HIGH (QE_N_HIGH), .QE_P_LOW (QE_P_LOW), .QE_N_LOW (QE_N_LOW),
    .QF_P_HIGH (QF_P_HIGH), .QF_N_HIGH (QF_N_HIGH), .QF_P_LOW (QF_P_LOW), .QF_N_LOW (QF_N_LOW),
    .TF_P_HIGH (TF_P_HIGH), .TF_N_HIGH (TF_N_HIGH), .TF_P_LOW (TF_P_LOW), .TF_N_LOW (TF_N_LOW),
    .EDGE      (EDGE),      .LATENCY   (LATENCY),   .STEP     (STEP),
    .RUN_SHIFT_HIGH (RUN_SHIFT_HIGH),                .RUN_SHIFT_LOW  (RUN_SHIFT_LOW),
    .VCM       (VCM),       .R_TERM    (R_TERM),    .C_OUT    (C_OUT)
  ) dut (
    .DINP  (DINP),
    .DINN  (DINN),
    .CKP   (CKP),
    .CKN   (CKN),
    .RANGE (RANGE),
    .OUTP  (OUTP),
    .OUTN  (OUTN)
  );

  // ----------------------------------------------------------------------------
  // Pattern
  // ----------------------------------------------------------------------------

  logic     bit_value [BITS];
  logic     bit_range [BITS];
  bit       clock_ok  [BITS];
  int       count = 0;

  int       section_start [4];
  bit [0:3] section_high = 4'b1001;

  task automatic add(logic value, logic range);
    bit_value[count] = value;
    bit_range[count] = range;
    clock_ok[count]  = 1'b1;
    count++;
  endtask

  task automatic add_alternating(int pairs, logic range);
    repeat (pairs) begin
      add(1'b1, range);
      add(1'b0, range);
    end
  endtask

  task automatic add_section(bit high);
    add_alternating(4, high);
    repeat (8) add(1'b1, high);
    repeat (8) add(1'b0, high);
    add_alternating(4, high);
  endtask

  task build_pattern;
    add_alternating(9, 1'b1);

    // Unknown bits in the preamble
    clock_ok[3]   = 1'b0;
    bit_value[6]  = 1'bx;
    bit_range[12] = 1'bz;
    bit_range[13] = 1'bz;

    for (int n = 0; n < 4; n++) begin
      section_start[n] = count;
      add_section(section_high[n]);
    end
    add_alternating(2, 1'b1);
  endtask

  function automatic bit known(int i);
    return i >= 0 && clock_ok[i] && !$isunknown(bit_value[i]);
  endfunction

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  // Data changes at the bit start and CKP rises at mid-bit. RANGE follows
  // the bits to the output, so every output bit is seen in its own range.
  task drive;
    for (int i = 0; i < count; i++) begin
      if ($isunknown(bit_value[i]))
        {DINP, DINN} = 2'b11;
      else
        {DINP, DINN} = {bit_value[i], ~bit_value[i]};
      #(UI / 2.0);

      RANGE <= #(DELAY) bit_range[i];
      CKP = 1'b1;
      if (clock_ok[i])
        CKN = 1'b0;
      #(UI / 2.0);

      CKP = 1'b0;
      CKN = 1'b1;
    end
  endtask

  function automatic real edge_time(int i);
    return i * UI + UI / 2.0;
  endfunction

  function automatic real output_time(int i);
    return edge_time(i) + DELAY;
  endfunction

  // ----------------------------------------------------------------------------
  // Recording
  // ----------------------------------------------------------------------------

  real outp_wave [SAMPLES];
  real outn_wave [SAMPLES];
  bit  recorded = 1'b0;

  // Samples sit halfway between model steps, so sample k holds the value
  // computed at k ps until the next step.
  initial begin : record
    #(0.5);
    for (int k = 0; k < SAMPLES; k++) begin
      outp_wave[k] = OUTP;
      outn_wave[k] = OUTN;
      #(STEP / PS);
    end
    recorded = 1'b1;
  end

  function automatic int sample_at(real t);
    return $rtoi($floor(t));
  endfunction

  function automatic real pin_p(int i);
    return outp_wave[sample_at(output_time(i) + UI / 2.0)];
  endfunction

  function automatic real pin_n(int i);
    return outn_wave[sample_at(output_time(i) + UI / 2.0)];
  endfunction

  function automatic real charge(real a, real b, real offset, real from, real to);
    real sum = 0.0;

    for (int k = $rtoi($ceil(from)); k < $rtoi($ceil(to)); k++)
      sum += a * outp_wave[k] + b * outn_wave[k] - offset;
    return sum * PS;
  endfunction

  // Zero crossing of OUTP - OUTN nearest the nominal time, within three bits
  function automatic real crossing(real nominal);
    real found = 0.0 / 0.0;

    for (int k = sample_at(nominal - 3.0 * UI); k <= sample_at(nominal + 3.0 * UI); k++) begin
      real previous, present, t;

      previous = outp_wave[k - 1] - outn_wave[k - 1];
      present  = outp_wave[k] - outn_wave[k];
      if ((previous > 0.0 && present <= 0.0) || (previous < 0.0 && present >= 0.0)) begin
        t = k - 1 + previous / (previous - present);
        if (!(abs(found - nominal) <= abs(t - nominal)))
          found = t;
      end
    end
    return found;
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int failures = 0;

  function automatic real abs(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  task automatic check(string label, real measured, real expected, real tolerance, string unit);
    bit ok;

    ok = abs(measured - expected) <= tolerance;
    $display("%-36s %9.4f %-3s  expected %9.4f +- %.4f  %s",
             label, measured, unit, expected, tolerance, ok ? "ok" : "FAIL");
    if (!ok)
      failures++;
  endtask

  // Charges are sums of 1 ps samples, which read up to about 2% high or low
  // at these time constants, so they get a wider tolerance than currents.
  task automatic check_current(string label, real measured, real expected);
    check(label, measured * 1e3, expected * 1e3, abs(expected) * 1e3 * 0.005, "mA");
  endtask

  task automatic check_charge(string label, real measured, real expected);
    check(label, measured * 1e12, expected * 1e12, abs(expected) * 1e12 * 0.05 + 1e-4, "pC");
  endtask

  task automatic check_section(int s, bit high);
    string range;
    real it_p, it_n, is_p, is_n, qr_p, qr_n, tr_p, tr_n, qe_p, qe_n, qf_p, qf_n, tf_p, tf_n;
    real x_p, x_n, window_p, window_n, start, emphasis, steady, swing;
    real middle_p, middle_n, between_p, between_n, left_p, left_n;
    real shift, span, run_between_p, run_between_n;

    range = high ? "high" : "low";
    it_p  = high ? IT_P_HIGH : IT_P_LOW;
    it_n  = high ? IT_N_HIGH : IT_N_LOW;
    is_p  = high ? IS_P_HIGH : IS_P_LOW;
    is_n  = high ? IS_N_HIGH : IS_N_LOW;
    qr_p  = high ? QR_P_HIGH : QR_P_LOW;
    qr_n  = high ? QR_N_HIGH : QR_N_LOW;
    tr_p  = (high ? TR_P_HIGH : TR_P_LOW) / PS;
    tr_n  = (high ? TR_N_HIGH : TR_N_LOW) / PS;
    qe_p  = high ? QE_P_HIGH : QE_P_LOW;
    qe_n  = high ? QE_N_HIGH : QE_N_LOW;
    qf_p  = high ? QF_P_HIGH : QF_P_LOW;
    qf_n  = high ? QF_N_HIGH : QF_N_LOW;
    tf_p  = (high ? TF_P_HIGH : TF_P_LOW) / PS;
    tf_n  = (high ? TF_N_HIGH : TF_N_LOW) / PS;
    shift = (high ? RUN_SHIFT_HIGH : RUN_SHIFT_LOW) / PS;

    // Charges released with TR are measured between the ramps and scaled
    // up by the share released there. Some edge charge is left at the end
    // of a bit and runs on into a following run.
    between_p = $exp(-RAMP / 2.0 / tr_p) - $exp(-(UI - RAMP / 2.0) / tr_p);
    between_n = $exp(-RAMP / 2.0 / tr_n) - $exp(-(UI - RAMP / 2.0) / tr_n);
    left_p    = qe_p * $exp(-UI / tr_p);
    left_n    = qe_n * $exp(-UI / tr_n);

    // A run's last bit is shortened or lengthened by the shift of the
    // transition after it, so releases are measured over a shorter span
    span          = UI - RAMP - abs(shift);
    run_between_p = $exp(-RAMP / 2.0 / tr_p) - $exp(-(RAMP / 2.0 + span) / tr_p);
    run_between_n = $exp(-RAMP / 2.0 / tr_n) - $exp(-(RAMP / 2.0 + span) / tr_n);

    // Transition bits carry IT of the half driving each pin, plus the edge
    // charge that has not yet died out at mid-bit
    middle_p = it_p + qe_p / (tr_p * PS) * $exp(-UI / 2.0 / tr_p);
    middle_n = it_n + qe_n / (tr_n * PS) * $exp(-UI / 2.0 / tr_n);
    check_current({range, " 0101 one, OUTP"},    pin_p(s + 6),   middle_p);
    check_current({range, " 0101 one, OUTN"},    pin_n(s + 6),  -middle_n);
    check_current({range, " 0101 zero, OUTP"},   pin_p(s + 7),  -middle_n);
    check_current({range, " 0101 zero, OUTN"},   pin_n(s + 7),   middle_p);
    check_current({range, " tail one, OUTP"},    pin_p(s + 30),  middle_p);
    check_current({range, " tail one, OUTN"},    pin_n(s + 30), -middle_n);
    check_current({range, " tail zero, OUTP"},   pin_p(s + 31), -middle_n);
    check_current({range, " tail zero, OUTN"},   pin_n(s + 31),  middle_p);

    // Edge charge of 0101 bits
    start = output_time(s + 6) + RAMP / 2.0;
    check_charge({range, " edge on a one, P"},
                 charge(1.0, 0.0, it_p, start, start + UI - RAMP) / between_p, qe_p);
    check_charge({range, " edge on a one, N"},
                 charge(0.0, -1.0, it_n, start, start + UI - RAMP) / between_n, qe_n);
    start = output_time(s + 7) + RAMP / 2.0;
    check_charge({range, " edge on a zero, P"},
                 charge(0.0, 1.0, it_p, start, start + UI - RAMP) / between_p, qe_p);
    check_charge({range, " edge on a zero, N"},
                 charge(-1.0, 0.0, it_n, start, start + UI - RAMP) / between_n, qe_n);

    // Last bit of each run carries IS
    check_current({range, " run of ones, OUTP"},  pin_p(s + 15),  is_p);
    check_current({range, " run of ones, OUTN"},  pin_n(s + 15), -is_n);
    check_current({range, " run of zeros, OUTP"}, pin_p(s + 23), -is_n);
    check_current({range, " run of zeros, OUTN"}, pin_n(s + 23),  is_p);

    // De-emphasis at mid-bit
    emphasis = 20.0 * $log10((is_p + is_n) / (middle_p + middle_n));
    steady   = pin_p(s + 15) - pin_n(s + 15);
    swing    = pin_p(s + 6) - pin_n(s + 6);
    check({range, " de-emphasis, ones"}, 20.0 * $log10(abs(steady / swing)), emphasis, 0.05, "dB");
    steady   = pin_p(s + 23) - pin_n(s + 23);
    swing    = pin_p(s + 7) - pin_n(s + 7);
    check({range, " de-emphasis, zeros"}, 20.0 * $log10(abs(steady / swing)), emphasis, 0.05, "dB");

    // Latency of a 0101 transition, and of the first transition after each run
    check({range, " latency in 0101"},
          crossing(output_time(s + 6)) - edge_time(s + 6), DELAY, 2.0, "ps");
    check({range, " latency after ones"},
          crossing(output_time(s + 16)) - edge_time(s + 16), DELAY + shift, 2.0, "ps");
    check({range, " latency after zeros"},
          crossing(output_time(s + 24)) - edge_time(s + 24), DELAY + shift, 2.0, "ps");

    // Tail above IS through the run of ones, which follows steady 0101
    start = output_time(s + 9);
    window_p = 1.0 - $exp(-(7.0 * UI - RAMP / 2.0) / tf_p);
    window_n = 1.0 - $exp(-(7.0 * UI - RAMP / 2.0) / tf_n);
    check_charge({range, " tail in ones, P"},
                 charge(1.0, 0.0, is_p, start, start + 7.0 * UI - RAMP / 2.0), qf_p * window_p + left_p);
    check_charge({range, " tail in ones, N"},
                 charge(0.0, -1.0, is_n, start, start + 7.0 * UI - RAMP / 2.0), qf_n * window_n + left_n);

    // Release on the first zero. The edge charge decays with it and is
    // taken off.
    x_p   = 1.0 - $exp(-7.0 * UI / tf_p);
    x_n   = 1.0 - $exp(-7.0 * UI / tf_n);
    start = output_time(s + 16) + shift + RAMP / 2.0;
    check_charge({range, " release after ones, P"},
                 charge(0.0, 1.0, it_p, start, start + span) / run_between_p - qe_p, qr_p * x_p);
    check_charge({range, " release after ones, N"},
                 charge(-1.0, 0.0, it_n, start, start + span) / run_between_n - qe_n, qr_n * x_n);

    // Tail through the run of zeros, from what the release left behind
    x_p   = x_p * $exp(-UI / tr_p);
    x_n   = x_n * $exp(-UI / tr_n);
    start = output_time(s + 17);
    check_charge({range, " tail in zeros, P"},
                 charge(0.0, 1.0, is_p, start, start + 7.0 * UI - RAMP / 2.0),
                 qf_p * (1.0 - x_p) * (1.0 - $exp(-(7.0 * UI - RAMP / 2.0) / tf_p)) + left_p);
    check_charge({range, " tail in zeros, N"},
                 charge(-1.0, 0.0, is_n, start, start + 7.0 * UI - RAMP / 2.0),
                 qf_n * (1.0 - x_n) * (1.0 - $exp(-(7.0 * UI - RAMP / 2.0) / tf_n)) + left_n);

    // Release on the first one of the tail
    x_p   = 1.0 - (1.0 - x_p) * $exp(-7.0 * UI / tf_p);
    x_n   = 1.0 - (1.0 - x_n) * $exp(-7.0 * UI / tf_n);
    start = output_time(s + 24) + shift + RAMP / 2.0;
    check_charge({range, " release after zeros, P"},
                 charge(1.0, 0.0, it_p, start, start + span) / run_between_p - qe_p, qr_p * x_p);
    check_charge({range, " release after zeros, N"},
                 charge(0.0, -1.0, it_n, start, start + span) / run_between_n - qe_n, qr_n * x_n);
  endtask

  // Samples within two steps of a bit boundary may show either bit
  function automatic bit settled(int k, int i);
    return k - output_time(i) >= 2.0 && output_time(i + 1) - k > 2.0;
  endfunction

  function automatic bit expect_unknown(int i);
    return i < 1 || !known(i) || !known(i - 1) || $isunknown(bit_range[i]);
  endfunction

  // Output bits first..last are NaN and the bit after them is known
  task automatic check_unknown_span(string label, int first, int last);
    int span_nan = 0, next_nan = 0, span_samples = 0, next_samples = 0;

    for (int k = 0; k < SAMPLES; k++) begin
      int i;

      i = $rtoi($floor((k - output_time(0)) / UI));
      if (i >= first && i <= last && settled(k, i)) begin
        span_samples++;
        span_nan += outp_wave[k] != outp_wave[k] && outn_wave[k] != outn_wave[k];
      end
      if (i == last + 1 && settled(k, i)) begin
        next_samples++;
        next_nan += outp_wave[k] != outp_wave[k] || outn_wave[k] != outn_wave[k];
      end
    end

    $display("%-36s %0d of %0d samples NaN, then %0d of %0d  %s", label,
             span_nan, span_samples, next_nan, next_samples,
             span_nan == span_samples && next_nan == 0 && next_samples > 0 ? "ok" : "FAIL");
    if (!(span_nan == span_samples && next_nan == 0 && next_samples > 0))
      failures++;
  endtask

  // Every sample is NaN on both pins exactly when an unknown bit is at the output
  task automatic check_unknowns;
    int checked = 0, wrong = 0;

    for (int k = 0; k < SAMPLES; k++) begin
      int i;
      bit nan_expected, known_pins, nan_pins;

      i = $rtoi($floor((k - output_time(0)) / UI));
      if (i < count && settled(k, i)) begin
        nan_expected = expect_unknown(i);
        nan_pins     = outp_wave[k] != outp_wave[k] && outn_wave[k] != outn_wave[k];
        known_pins   = finite(outp_wave[k]) && finite(outn_wave[k]);
        checked++;
        if (nan_expected ? !nan_pins : !known_pins)
          wrong++;
      end
    end

    $display("%-36s %0d samples, %0d wrong  %s", "unknown outputs", checked, wrong,
             wrong == 0 ? "ok" : "FAIL");
    if (wrong != 0)
      failures++;
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    build_pattern();
    if (output_time(count + 1) >= SAMPLES)
      $fatal(1, "pattern longer than the record");

    drive();
    wait (recorded);

    check_unknown_span("before two known bits",  -1, 0);
    check_unknown_span("CKN high at the edge",   3, 4);
    check_unknown_span("DINP equal to DINN",     6, 7);
    check_unknown_span("RANGE at z",             12, 13);
    check_unknowns();

    for (int n = 0; n < 4; n++)
      check_section(section_start[n], section_high[n]);

    if (failures != 0)
      $fatal(1, "%0d checks failed", failures);
    $display("PASS");
    $finish;
  end

endmodule

`timescale 1s/1fs

// Self-checking testbench of the Doubal model: conversion gain and two-tone IIP3 against their closed forms
module doubal_tb;

  parameter real IN_GAIN       = 0.97;
  parameter real IN_PHASE_DEG  = 3.0;
  parameter real GM_A1         = 5.5e-3;
  parameter real GM_A3         = -3.0e-3;
  parameter real GM_A5         = 0.0;
  parameter real LO_DUTY       = 0.52;
  parameter real LO_EDGE       = 60e-12;
  parameter real LOAD_R        = 900.0;
  parameter real LOAD_POLE     = 400e6;
  parameter real BUF_GAIN      = 0.78;
  parameter real BUF_PHASE_DEG = -4.0;
  parameter real STEP          = 5e-12;
  parameter real GAIN_DBM      = -40.0;
  parameter real TWO_TONE_DBM  = -34.0;
  parameter int  SWEEP         = 0;

  localparam real PI            = 3.14159265358979324;
  localparam real RF_FREQUENCY  = 433.92e6;
  localparam real LO_FREQUENCY  = 423.22e6;
  localparam real IF_FREQUENCY  = 10.7e6;
  localparam real TONE_SPACING  = 200e3;
  localparam real LO_EMF        = 0.503;
  localparam real LO_DBM        = -5.0;
  localparam real LO_R          = 100.0;
  localparam real SOURCE_R      = 200.0;
  localparam int  IF_PERIODS    = 20;
  localparam real TWO_TONE_TIME = 5e-6;

  // The 412 and 857 MHz products do not fit the 5 us window and leak a floor near -140 dBV into every bin, only
  // 45 dB under the IM3 products. Three poles at 40 MHz ahead of the bins take that floor under -185 dBV, and
  // every bin is divided by their exact response.
  localparam real SMOOTH_POLE = 40e6;
  localparam real SMOOTH      = 1.0 - $exp(-2.0 * PI * SMOOTH_POLE * STEP);

  // Settling covers the smoothing poles as well as the load pole. After 50 ns their tail still moved an IM3
  // product 100 dB under the IF tones by 0.2 dB.
  localparam real SETTLE = 100e-9;

  // Limits of the self-checks
  localparam real HARMONIC_LIMIT = 0.001;
  localparam real GAIN_LIMIT     = 0.05;
  localparam real IIP3_LIMIT     = 0.2;
  localparam real TONE_LIMIT     = 0.1;

  // An IM3 product more than 120 dB under the IF tones (IIP3 above +26 dBm at -34 dBm a tone) comes within
  // 40 dB of the numerical floor of the bins, so it gives no IIP3 that we can check.
  localparam real IM3_FLOOR = 1e-6;

  real rf = 0.0;
  real lo = 0.0;
  real if_out;

  doubal #(
    .IN_GAIN(IN_GAIN), .IN_PHASE_DEG(IN_PHASE_DEG),
    .GM_A1(GM_A1), .GM_A3(GM_A3), .GM_A5(GM_A5),
    .LO_DUTY(LO_DUTY), .LO_EDGE(LO_EDGE),
    .LOAD_R(LOAD_R), .LOAD_POLE(LOAD_POLE),
    .BUF_GAIN(BUF_GAIN), .BUF_PHASE_DEG(BUF_PHASE_DEG)
  ) dut (
    .rf(rf), .lo(lo), .if_out(if_out)
  );

  // RF tones
  int  tone_count = 0;
  real tone_emf [2];
  real tone_frequency [2];

  // Fourier bins of the smoothed IF output
  int  bin_count = 0;
  int  bin_samples;
  real bin_frequency [4];
  real bin_cos [4];
  real bin_sin [4];
  real smooth_first  = 0.0;
  real smooth_second = 0.0;
  real smooth_third  = 0.0;

  // First LO harmonic of the quad steering
  int  steer_samples = 0;
  int  steer_limit   = 0;
  real steer_cos;
  real steer_sin;

  // Output health
  int  nonfinite_outputs = 0;
  real largest_output    = 0.0;
  bit  failed            = 1'b0;

  function bit finite(input real x);
    return x == x && x - x == 0.0;
  endfunction

  function real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // Peak EMF of a source that makes level_dbm available into a matched load
  function real emf_of_dbm(input real level_dbm, input real resistance);
    return $sqrt(8.0 * resistance * 1e-3 * $pow(10.0, level_dbm / 10.0));
  endfunction

  // The trapezoid is a square wave of duty LO_DUTY smoothed by a box of LO_EDGE, so its first harmonic is the
  // square wave's (4/pi) sin(pi LO_DUTY) times the box's sinc at the LO
  function real steering_harmonic();
    real x;
    x = PI * LO_FREQUENCY * LO_EDGE;
    return 4.0 / PI * $sin(PI * LO_DUTY) * ((x == 0.0) ? 1.0 : $sin(x) / x);
  endfunction

  // Drain current at the RF to output at one IF. The first harmonic splits evenly into the difference and the
  // sum product, which is the factor of one half.
  function real current_to_output(input real frequency);
    real ratio;
    ratio = frequency / LOAD_POLE;
    return steering_harmonic() / 2.0 * LOAD_R / $sqrt(1.0 + ratio * ratio) * BUF_GAIN;
  endfunction

  // All three smoothing poles, as the sampled recursion has them
  function real smoothing_gain(input real frequency);
    real keep;
    keep = 1.0 - SMOOTH;
    return $pow(SMOOTH / $sqrt(1.0 - 2.0 * keep * $cos(2.0 * PI * frequency * STEP) + keep * keep), 3.0);
  endfunction

  function real bin_amplitude(input int bin);
    return 2.0 * $sqrt(bin_cos[bin] * bin_cos[bin] + bin_sin[bin] * bin_sin[bin]) / bin_samples
           / smoothing_gain(bin_frequency[bin]);
  endfunction

  task report(input string name, input real measured, input real expected, input real limit, input string unit);
    bit pass;
    pass = finite(measured) && finite(expected) && $abs(measured - expected) <= limit;
    $display("check %s: model %.5f %s, closed form %.5f %s, difference %.5f %s, limit %.3f %s, %s",
             name, measured, unit, expected, unit, measured - expected, unit, limit, unit,
             pass ? "pass" : "FAIL");
    if (!pass) failed = 1'b1;
  endtask

  task set_tones(input int count, input real level_dbm, input real first, input real second);
    tone_count = count;
    tone_emf[0] = emf_of_dbm(level_dbm, SOURCE_R);
    tone_emf[1] = tone_emf[0];
    tone_frequency[0] = first;
    tone_frequency[1] = second;
  endtask

  task clear_bins(input int count);
    bin_count = count;
    bin_samples = 0;
    for (int bin = 0; bin < 4; bin++) begin
      bin_cos[bin] = 0.0;
      bin_sin[bin] = 0.0;
    end
  endtask

  // Drive the sources for a number of steps. The output is read half a step after the inputs change, once the
  // model has evaluated, and belongs to the time of that change.
  task run(input int steps, input bit accumulate);
    real now;
    real phase;
    repeat (steps) begin
      now = $realtime;
      rf = 0.0;
      for (int tone = 0; tone < tone_count; tone++)
        rf += tone_emf[tone] * $cos(2.0 * PI * tone_frequency[tone] * now);
      lo = LO_EMF * $sin(2.0 * PI * LO_FREQUENCY * now);

      #(STEP / 2.0);
      if (!finite(if_out)) nonfinite_outputs++;
      else if ($abs(if_out) > largest_output) largest_output = $abs(if_out);
      smooth_first += SMOOTH * (if_out - smooth_first);
      smooth_second += SMOOTH * (smooth_first - smooth_second);
      smooth_third += SMOOTH * (smooth_second - smooth_third);

      if (accumulate) begin
        for (int bin = 0; bin < bin_count; bin++) begin
          phase = 2.0 * PI * bin_frequency[bin] * now;
          bin_cos[bin] += smooth_third * $cos(phase);
          bin_sin[bin] += smooth_third * $sin(phase);
        end
        bin_samples++;
        if (steer_samples < steer_limit) begin
          phase = 2.0 * PI * LO_FREQUENCY * now;
          steer_cos += dut.steering * $cos(phase);
          steer_sin += dut.steering * $sin(phase);
          steer_samples++;
        end
      end
      #(STEP / 2.0);
    end
  endtask

  function int steps_in(input real duration);
    return int'($floor(duration / STEP + 0.5));
  endfunction

  // Settle after a change of tones, with both delay lines refilled
  task settle();
    run(int'($ceil((SETTLE + dut.INPUT_DELAY + dut.BUFFER_DELAY) / STEP)), 1'b0);
  endtask

  // Two tones 200 kHz apart around the RF, binned at both IF tones and both IM3 products
  task two_tone(input real level_dbm, output real fund_dbv, output real im3_dbv, output real tone_gap_db);
    real fund [2];
    real im3 [2];
    set_tones(2, level_dbm, RF_FREQUENCY - TONE_SPACING / 2.0, RF_FREQUENCY + TONE_SPACING / 2.0);
    settle();
    clear_bins(4);
    bin_frequency[0] = IF_FREQUENCY - TONE_SPACING / 2.0;
    bin_frequency[1] = IF_FREQUENCY + TONE_SPACING / 2.0;
    bin_frequency[2] = IF_FREQUENCY - 3.0 * TONE_SPACING / 2.0;
    bin_frequency[3] = IF_FREQUENCY + 3.0 * TONE_SPACING / 2.0;
    run(steps_in(TWO_TONE_TIME), 1'b1);
    for (int side = 0; side < 2; side++) begin
      fund[side] = db(bin_amplitude(side));
      im3[side] = db(bin_amplitude(side + 2));
    end
    fund_dbv = (fund[0] + fund[1]) / 2.0;
    im3_dbv = (im3[0] > im3[1]) ? im3[0] : im3[1];
    tone_gap_db = $abs(fund[0] - fund[1]);
  endtask

  initial begin : measure
    real lo_emf;
    real gain_window;
    real rf_emf;
    real gate;
    real gain_db;
    real harmonic;
    real fund_dbv;
    real im3_dbv;
    real tone_gap_db;
    real iip3_dbm;
    real fund_current;
    real im3_current;
    real closed_fund [2];
    real closed_im3 [2];
    real closed_fund_dbv;
    real closed_im3_dbv;
    real closed_iip3_dbm;
    real sweep_fund;
    real sweep_im3;
    real sweep_gap;

    // Half steps must be whole femtoseconds and the two-tone window whole steps, or the bins lose their periods
    if ($abs(STEP / 2e-15 - $floor(STEP / 2e-15 + 0.5)) > 1e-6 ||
        $abs(TWO_TONE_TIME / STEP - steps_in(TWO_TONE_TIME)) > 1e-6) begin
      $display("check step: STEP = %g s is not an even number of fs dividing %g s, FAIL", STEP, TWO_TONE_TIME);
      $display("model check = FAIL");
      $fatal(1, "doubal model check failed");
    end

    // Source levels, with the LO drive as a known answer
    lo_emf = emf_of_dbm(LO_DBM, LO_R);
    $display("check source: %.5f V peak EMF for %.1f dBm from %.0f ohm, expected %.3f V, %s",
             lo_emf, LO_DBM, LO_R, LO_EMF, ($abs(lo_emf / LO_EMF - 1.0) < 1e-3) ? "pass" : "FAIL");
    if (!($abs(lo_emf / LO_EMF - 1.0) < 1e-3)) failed = 1'b1;

    // One tone for the conversion gain
    rf_emf = emf_of_dbm(GAIN_DBM, SOURCE_R);
    set_tones(1, GAIN_DBM, RF_FREQUENCY, RF_FREQUENCY);
    settle();
    clear_bins(1);
    bin_frequency[0] = IF_FREQUENCY;
    gain_window = IF_PERIODS / IF_FREQUENCY;
    steer_cos = 0.0;
    steer_sin = 0.0;
    steer_limit = steps_in($floor(gain_window * LO_FREQUENCY) / LO_FREQUENCY);
    run(steps_in(gain_window), 1'b1);
    gain_db = db(bin_amplitude(0) / rf_emf);
    harmonic = 2.0 * $sqrt(steer_cos * steer_cos + steer_sin * steer_sin) / steer_samples;
    $display("gain_db = %.4f", gain_db);
    $display("gain_small_signal_db = %.4f", db(IN_GAIN * GM_A1 * current_to_output(IF_FREQUENCY)));

    // The closed form keeps the one-tone compression, about 0.0005 dB at the default point
    gate = IN_GAIN * rf_emf;
    report("steering first harmonic", db(harmonic), db(steering_harmonic()), HARMONIC_LIMIT, "dB");
    report("conversion gain", gain_db,
           db(IN_GAIN * $abs(GM_A1 + 0.75 * GM_A3 * gate ** 2 + 0.625 * GM_A5 * gate ** 4)
              * current_to_output(IF_FREQUENCY)),
           GAIN_LIMIT, "dB");

    // Two tones for IIP3
    two_tone(TWO_TONE_DBM, fund_dbv, im3_dbv, tone_gap_db);
    iip3_dbm = TWO_TONE_DBM + (fund_dbv - im3_dbv) / 2.0;

    gate = IN_GAIN * emf_of_dbm(TWO_TONE_DBM, SOURCE_R);
    fund_current = GM_A1 * gate + 2.25 * GM_A3 * gate ** 3 + 6.25 * GM_A5 * gate ** 5;
    im3_current = 0.75 * GM_A3 * gate ** 3 + 3.125 * GM_A5 * gate ** 5;
    for (int side = 0; side < 2; side++) begin
      closed_fund[side] = db($abs(fund_current) * current_to_output(bin_frequency[side]));
      closed_im3[side] = db($abs(im3_current) * current_to_output(bin_frequency[side + 2]));
    end
    closed_fund_dbv = (closed_fund[0] + closed_fund[1]) / 2.0;
    closed_im3_dbv = (closed_im3[0] > closed_im3[1]) ? closed_im3[0] : closed_im3[1];
    closed_iip3_dbm = TWO_TONE_DBM + (closed_fund_dbv - closed_im3_dbv) / 2.0;

    $display("fund_dbv = %.4f", fund_dbv);
    $display("im3_dbv = %.4f", im3_dbv);
    report("two-tone fundamental", fund_dbv, closed_fund_dbv, GAIN_LIMIT, "dBV");
    $display("two-tone IM3: model %.5f dBV, closed form %.5f dBV, judged through the IIP3", im3_dbv, closed_im3_dbv);

    // A polynomial with no IM3 at this level has no IIP3. We fail rather than print a large number that the
    // specification's lower limit would pass, because a fit with no cubic or fifth-order term is broken.
    if (!($abs(im3_current) > IM3_FLOOR * $abs(fund_current))) begin
      $display("check iip3: closed-form IM3 current %g A is under %g of the %g A fundamental (GM_A3 = %g, GM_A5 = %g)",
               im3_current, IM3_FLOOR, fund_current, GM_A3, GM_A5);
      $display("check iip3: IIP3 is unbounded and no figure is given, FAIL");
      failed = 1'b1;
    end else begin
      $display("iip3_dbm = %.4f", iip3_dbm);
      report("iip3", iip3_dbm, closed_iip3_dbm, IIP3_LIMIT, "dBm");
    end

    $display("check IF tones: %.4f dB apart, limit %.3f dB, %s", tone_gap_db, TONE_LIMIT,
             (tone_gap_db <= TONE_LIMIT) ? "pass" : "FAIL");
    if (!(tone_gap_db <= TONE_LIMIT)) failed = 1'b1;

    // Level sweep for the plot. The fitted polynomial holds only over the range that the stated
    // two-tone level fills, so the sweep stops at that level.
    if (SWEEP == 1) begin
      for (int level = -50; level <= TWO_TONE_DBM; level += 4) begin
        two_tone(level, sweep_fund, sweep_im3, sweep_gap);
        $display("sweep level_dbm = %0d fund_dbv = %.4f im3_dbv = %.4f", level, sweep_fund, sweep_im3);
      end
    end

    // Output health
    $display("check output: %0d non-finite samples, largest %g V, %s", nonfinite_outputs, largest_output,
             (nonfinite_outputs == 0 && largest_output > 0.0) ? "pass" : "FAIL");
    if (nonfinite_outputs != 0 || !(largest_output > 0.0)) failed = 1'b1;
    if (!(finite(gain_db) && finite(fund_dbv) && finite(im3_dbv))) begin
      $display("check figures: gain_db, fund_dbv or im3_dbv is not finite, FAIL");
      failed = 1'b1;
    end

    if (failed) begin
      $display("model check = FAIL");
      $fatal(1, "doubal model check failed");
    end
    $display("model check = PASS");
    $finish;
  end

endmodule

`timescale 1s/1fs

// Real-number model of the Doubal mixer, from the RF and LO source EMFs to the IF across its 1 kohm and 2 pF load.
// The RF passes the input network as a gain and a delay, and the Gm polynomial turns the gate voltage into the
// differential drain current. The quad multiplies that current by a trapezoid locked to the rising zero crossings
// of the LO, the load is RL with its pole, and the buffer is a gain and a delay.
module doubal #(
  parameter real IN_GAIN       = 0.97,
  parameter real IN_PHASE_DEG  = 3.0,
  parameter real GM_A1         = 5.5e-3,
  parameter real GM_A3         = -3.0e-3,
  parameter real GM_A5         = 0.0,
  parameter real LO_DUTY       = 0.52,
  parameter real LO_EDGE       = 60e-12,
  parameter real LOAD_R        = 900.0,
  parameter real LOAD_POLE     = 400e6,
  parameter real BUF_GAIN      = 0.78,
  parameter real BUF_PHASE_DEG = -4.0,
  parameter int  HISTORY       = 65536
) (
  input  real rf,
  input  real lo,
  output real if_out
);

  localparam real PI           = 3.14159265358979324;
  localparam real RF_FREQUENCY = 433.92e6;
  localparam real IF_FREQUENCY = 10.7e6;
  localparam real LOAD_TAU     = 1.0 / (2.0 * PI * LOAD_POLE);

  // Delays for the measured phases, wrapped into one period so that both stay causal
  localparam real INPUT_LAG    = -IN_PHASE_DEG / 360.0;
  localparam real BUFFER_LAG   = -BUF_PHASE_DEG / 360.0;
  localparam real INPUT_DELAY  = (INPUT_LAG - $floor(INPUT_LAG)) / RF_FREQUENCY;
  localparam real BUFFER_DELAY = (BUFFER_LAG - $floor(BUFFER_LAG)) / IF_FREQUENCY;

  doubal_delay_line #(.DELAY(INPUT_DELAY), .HISTORY(HISTORY)) input_line ();
  doubal_delay_line #(.DELAY(BUFFER_DELAY), .HISTORY(HISTORY)) buffer_line ();

  // State at the previous time point
  real base_time    = 0.0;
  real base_lo      = 0.0;
  real base_current = 0.0;
  real base_mix     = 0.0;
  real base_rise    = -1.0;
  real base_period  = -1.0;

  // State at the newest time point
  bit  started     = 1'b0;
  real newest_time = 0.0;
  real lo_now      = 0.0;
  real current_now = 0.0;
  real mix_now     = 0.0;
  real rise_now    = -1.0;
  real period_now  = -1.0;

  real gate;
  real drain_current;
  real steering;

  // Trapezoid between -1 and +1, measured from the last rising LO crossing
  function real trapezoid(input real since, input real period);
    real fall_start;
    real peak;
    fall_start = LO_DUTY * period;
    if (LO_EDGE <= 0.0)
      return (since < fall_start) ? 1.0 : -1.0;
    if (since < fall_start)
      return (since < LO_EDGE) ? -1.0 + 2.0 * since / LO_EDGE : 1.0;
    peak = (fall_start < LO_EDGE) ? -1.0 + 2.0 * fall_start / LO_EDGE : 1.0;
    return (since - fall_start < (peak + 1.0) * LO_EDGE / 2.0)
           ? peak - 2.0 * (since - fall_start) / LO_EDGE : -1.0;
  endfunction

  // Each evaluation works from the state at the previous time point, so a second evaluation at the same time
  // redoes the step with the latest inputs instead of taking another one.
  always @(rf, lo) begin : evaluate
    real now;
    real crossing;
    real decay;

    now = $realtime;

    // Commit the previous point
    if (!started) begin
      started   = 1'b1;
      base_time = now;
      base_lo   = lo;
    end else if (now > newest_time) begin
      base_time    = newest_time;
      base_lo      = lo_now;
      base_current = current_now;
      base_mix     = mix_now;
      base_rise    = rise_now;
      base_period  = period_now;
    end
    newest_time = now;

    // Input network and Gm pair
    input_line.write(now, rf);
    gate = IN_GAIN * input_line.read(now);
    drain_current = gate * (GM_A1 + gate * gate * (GM_A3 + GM_A5 * gate * gate));

    // LO crossing and quad steering
    rise_now = base_rise;
    period_now = base_period;
    if (base_lo < 0.0 && lo >= 0.0) begin
      crossing = base_time + (now - base_time) * base_lo / (base_lo - lo);
      if (base_rise >= 0.0)
        period_now = crossing - base_rise;
      rise_now = crossing;
    end
    lo_now = lo;
    steering = (period_now > 0.0) ? trapezoid(now - rise_now, period_now) : 0.0;
    current_now = steering * drain_current;

    // Load pole, exact for the current held over the step
    decay = $exp(-(now - base_time) / LOAD_TAU);
    mix_now = base_mix * decay - LOAD_R * base_current * (1.0 - decay);

    // IF buffer
    buffer_line.write(now, mix_now);
    if_out = BUF_GAIN * buffer_line.read(now);
  end

endmodule

// Delay line with linear interpolation between its stored points. A write at the time of the newest point
// replaces that point. The read tap only moves forward, because the target time of a fixed delay never goes back,
// and the ring index is an int because Icarus is slow at 64-bit arithmetic.
module doubal_delay_line #(
  parameter real DELAY   = 0.0,
  parameter int  HISTORY = 65536
) ();

  real point_time [HISTORY];
  real sample     [HISTORY];
  int  newest = -1;
  int  tap    = 0;
  int  next   = 0;
  int  lag    = 0;

  function void write(input real now, input real value);
    if (newest < 0 || now > point_time[newest]) begin
      newest = (newest == HISTORY - 1) ? 0 : newest + 1;
      lag = lag + 1;
    end
    point_time[newest] = now;
    sample[newest] = value;
  endfunction

  // Zero until the line holds a point as old as the delay
  function real read(input real now);
    real target;
    target = now - DELAY;
    while (lag > 0 && point_time[next] <= target) begin
      tap = next;
      next = (tap == HISTORY - 1) ? 0 : tap + 1;
      lag = lag - 1;
    end
    if (lag >= HISTORY - 1)
      $fatal(1, "%m: %0d points are too few for a delay of %g s at this step", HISTORY, DELAY);
    if (point_time[tap] > target)
      return 0.0;
    if (lag == 0)
      return sample[tap];
    return sample[tap] + (target - point_time[tap]) / (point_time[next] - point_time[tap])
                         * (sample[next] - sample[tap]);
  endfunction

endmodule

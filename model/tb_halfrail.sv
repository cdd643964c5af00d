// Self-checking testbench of the halfrail skip loop model at typical values.
`timescale 1ns/1fs

// Mean of vout over whole pulse periods inside a window, and its extremes.
// It samples once a step, when now moves on and every state has settled.
module halfrail_probe (
  input  longint now,
  input  real    vout,
  input  logic   gck,
  input  real    start,
  input  real    stop,
  output real    mean,
  output real    least,
  output real    most,
  output int     pulses
);
  real  sum, sum_at_first, sum_at_last;
  int   count, count_at_first, count_at_last;
  logic gck_before = 1'b0;

  initial begin
    sum = 0.0;
    count = 0;
    pulses = 0;
    least = 1e9;
    most = -1e9;
  end

  always @(now) begin
    if (now >= longint'(start * 1e15) && now <= longint'(stop * 1e15)) begin
      if (gck && !gck_before) begin
        if (pulses == 0) begin
          sum_at_first = sum;
          count_at_first = count;
        end
        sum_at_last = sum;
        count_at_last = count;
        pulses++;
      end
      if (vout < least) least = vout;
      if (vout > most) most = vout;
    end
    sum += vout;
    count++;
    gck_before = gck;
    mean = pulses >= 2 ? (sum_at_last - sum_at_first) / (count_at_last - count_at_first) : 0.0;
  end
endmodule

// Counts the steps after reset on which gck or pass is unknown.
module halfrail_unknowns (
  input  longint now,
  input  logic   gck,
  input  logic   pass,
  output int     count
);
  initial count = 0;

  always @(now)
    if (now > 0 && ($isunknown(gck) || $isunknown(pass))) begin
      if (count == 0) $display("X on gck or pass at %g s (gck %b, pass %b)", now * 1e-15, gck, pass);
      count++;
    end
endmodule

module tb_halfrail;
  // TYPICAL VALUES
  localparam real VIN = 3.3, VCORE = 1.2, CFLY = 2.0e-10, COUT = 9.9e-9, ROUT = 36.0;
  localparam real QVIN = 40e-12, QVCORE = 1.5e-12, IQVIN = 2e-6, IQVCORE = 50e-6;
  localparam real VREF = 0.6, HYSTERESIS = 4e-3, DELAY = 2.0e-9, RATIO = 0.5, RDIV = 240e3;
  localparam real LAG = 6.7e-9, SETUP = 1.2e-9;          // preamplifier pole, pass ahead of gck
  localparam real LATENCY = 2.5e-9, LATENCY_FALL = 3.3e-9;   // gck edges to the switches
  localparam real PERIOD = 25e-9, HIGH = 12.4e-9, STEP = 10e-12;

  // the specification's start-up limits
  localparam real BAND_LOW = 1.176, BAND_HIGH = 1.224, PEAK_LIMIT = 1.30, STARTUP_LIMIT = 5e-6;

  int failures = 0;

  task automatic check(input string what, input logic ok, input real value, input real least,
                        input real most);
    $display("%-44s %12.6g  (%g to %g)  %s", what, value, least, most, ok ? "pass" : "FAIL");
    if (!ok) failures++;
  endtask

  task automatic check_within(input string what, input real value, input real least,
                               input real most);
    check(what, value >= least && value <= most, value, least, most);
  endtask

  // EVERY CYCLE PASSED
  // vref above fb keeps pass high, so every cycle passes and the mean output
  // sits at vin/2 - Rout (I + vout/rdiv).
  localparam real PASSED_LOAD = 5e-3;
  localparam real PASSED_VOUT = (VIN / 2 - ROUT * PASSED_LOAD) / (1 + ROUT / RDIV);

  logic   passed_run = 1'b0;
  longint passed_now;
  real    passed_vout, passed_fb, passed_ivin, passed_ivcore, passed_load, passed_r;
  logic   passed_gck, passed_pass;
  real    passed_mean, passed_least, passed_most;
  int     passed_pulses;

  halfrail_loop passed (
    .run(passed_run), .vin(VIN), .vcore(VCORE), .period(PERIOD), .high(HIGH), .cfly(CFLY),
    .cout(COUT), .rout(ROUT), .qvin(QVIN), .qvcore(QVCORE), .iqvin(IQVIN), .iqvcore(IQVCORE),
    .vref(1.0), .offset(0.0), .hysteresis(HYSTERESIS), .delay(DELAY), .lag(LAG), .latency(LATENCY), .latency_fall(LATENCY_FALL), .setup(SETUP), .ratio(RATIO), .rdiv(RDIV),
    .vstart(PASSED_VOUT), .ten(0.0), .step(STEP),
    .now(passed_now), .vout(passed_vout), .fb(passed_fb), .ivin(passed_ivin),
    .ivcore(passed_ivcore), .gck(passed_gck), .pass(passed_pass), .load(passed_load),
    .resistance(passed_r));

  int passed_unknowns;
  halfrail_unknowns passed_x (.now(passed_now), .gck(passed_gck), .pass(passed_pass), .count(passed_unknowns));

  halfrail_probe passed_window (
    .now(passed_now), .vout(passed_vout), .gck(passed_gck), .start(0.5e-6), .stop(2e-6),
    .mean(passed_mean), .least(passed_least), .most(passed_most), .pulses(passed_pulses));

  // LOAD STEP
  // 0.5 to 5 mA at 2 us with the loop closed. After the step the output can
  // fall below the lower trip for the comparator delay and up to two clock
  // periods before a pulse lands.
  localparam real STEP_AT = 2e-6, LIGHT = 0.5e-3, HEAVY = 5e-3;
  localparam real TARGET = VREF / RATIO;
  localparam real PULSE_RISE = 2 * CFLY * (VIN - 2 * TARGET) / (COUT + CFLY);
  localparam real LOWER_TRIP = (VREF - HYSTERESIS / 2) / RATIO;
  localparam real DIP = (HEAVY + TARGET / RDIV) * (DELAY + LAG + SETUP + 2 * PERIOD) / COUT;

  logic   step_run = 1'b0;
  longint step_now;
  real    step_vout, step_fb, step_ivin, step_ivcore, step_load, step_r;
  logic   step_gck, step_pass;
  real    before_mean, before_least, before_most, after_mean, after_least, after_most;
  real    dip_mean, dip_least, dip_most;
  int     before_pulses, after_pulses, dip_pulses;

  halfrail_loop load_step (
    .run(step_run), .vin(VIN), .vcore(VCORE), .period(PERIOD), .high(HIGH), .cfly(CFLY),
    .cout(COUT), .rout(ROUT), .qvin(QVIN), .qvcore(QVCORE), .iqvin(IQVIN), .iqvcore(IQVCORE),
    .vref(VREF), .offset(0.0), .hysteresis(HYSTERESIS), .delay(DELAY), .lag(LAG), .latency(LATENCY), .latency_fall(LATENCY_FALL), .setup(SETUP), .ratio(RATIO), .rdiv(RDIV),
    .vstart(TARGET), .ten(0.0), .step(STEP),
    .now(step_now), .vout(step_vout), .fb(step_fb), .ivin(step_ivin), .ivcore(step_ivcore),
    .gck(step_gck), .pass(step_pass), .load(step_load), .resistance(step_r));

  int step_unknowns;
  halfrail_unknowns step_x (.now(step_now), .gck(step_gck), .pass(step_pass), .count(step_unknowns));

  halfrail_probe before_step (
    .now(step_now), .vout(step_vout), .gck(step_gck), .start(0.5e-6), .stop(STEP_AT),
    .mean(before_mean), .least(before_least), .most(before_most), .pulses(before_pulses));

  halfrail_probe during_step (
    .now(step_now), .vout(step_vout), .gck(step_gck), .start(STEP_AT), .stop(STEP_AT + 1e-6),
    .mean(dip_mean), .least(dip_least), .most(dip_most), .pulses(dip_pulses));

  halfrail_probe after_step (
    .now(step_now), .vout(step_vout), .gck(step_gck), .start(STEP_AT + 1e-6), .stop(4e-6),
    .mean(after_mean), .least(after_least), .most(after_most), .pulses(after_pulses));

  // START-UP
  // from 0 V into 5 mA, en at 100 ns
  localparam real ENABLE_AT = 100e-9, START_LOAD = 5e-3, START_STOP = 5e-6;

  logic   start_run = 1'b0;
  longint start_now;
  real    start_vout, start_fb, start_ivin, start_ivcore, start_load, start_r;
  logic   start_gck, start_pass;
  real    early_mean, early_least, early_most, late_mean, late_least, late_most;
  int     early_pulses, late_pulses;
  real    reached = -1.0;
  real    start_peak = -1e9;

  halfrail_loop start_up (
    .run(start_run), .vin(VIN), .vcore(VCORE), .period(PERIOD), .high(HIGH), .cfly(CFLY),
    .cout(COUT), .rout(ROUT), .qvin(QVIN), .qvcore(QVCORE), .iqvin(IQVIN), .iqvcore(IQVCORE),
    .vref(VREF), .offset(0.0), .hysteresis(HYSTERESIS), .delay(DELAY), .lag(LAG), .latency(LATENCY), .latency_fall(LATENCY_FALL), .setup(SETUP), .ratio(RATIO), .rdiv(RDIV),
    .vstart(0.0), .ten(ENABLE_AT), .step(STEP),
    .now(start_now), .vout(start_vout), .fb(start_fb), .ivin(start_ivin), .ivcore(start_ivcore),
    .gck(start_gck), .pass(start_pass), .load(start_load), .resistance(start_r));

  int start_unknowns;
  halfrail_unknowns start_x (.now(start_now), .gck(start_gck), .pass(start_pass), .count(start_unknowns));

  halfrail_probe before_enable (
    .now(start_now), .vout(start_vout), .gck(start_gck), .start(0.0), .stop(ENABLE_AT - STEP),
    .mean(early_mean), .least(early_least), .most(early_most), .pulses(early_pulses));

  halfrail_probe settled (
    .now(start_now), .vout(start_vout), .gck(start_gck), .start(START_STOP - 1e-6),
    .stop(START_STOP), .mean(late_mean), .least(late_least), .most(late_most),
    .pulses(late_pulses));

  always @(start_now) begin
    if (reached < 0 && start_vout >= BAND_LOW) reached = start_now * 1e-15;
    if (start_vout > start_peak) start_peak = start_vout;
  end

  // RUN AND CHECK
  initial begin
    wait (passed_now > longint'(2e-6 * 1e15));
    passed_run = 1'b0;
  end

  initial begin
    wait (step_now > longint'(4e-6 * 1e15));
    step_run = 1'b0;
  end

  initial begin
    passed.add_load(0.0, PASSED_LOAD);
    load_step.add_load(0.0, LIGHT);
    load_step.add_load(STEP_AT, HEAVY);
    start_up.add_load(0.0, START_LOAD);
    passed_run = 1'b1;
    step_run = 1'b1;
    start_run = 1'b1;

    wait (start_now >= longint'(START_STOP * 1e15));

    $display("every cycle passed, %g A", PASSED_LOAD);
    check_within("  mean vout, V", passed_mean, 0.99 * PASSED_VOUT, 1.01 * PASSED_VOUT);
    check_within("  pulses in 0.5 to 2 us", passed_pulses, 59, 61);
    check_within("  steps with X on gck or pass", passed_unknowns, 0, 0);

    $display("load step %g to %g A at %g s", LIGHT, HEAVY, STEP_AT);
    check_within("  steps with X on gck or pass", step_unknowns, 0, 0);
    check_within("  mean vout before, V", before_mean, BAND_LOW, BAND_HIGH);
    check_within("  ripple before, V", before_most - before_least, 0.0, PULSE_RISE + 2 * HYSTERESIS);
    check_within("  least vout after, V", dip_least, LOWER_TRIP - DIP, TARGET);
    check_within("  undershoot, V", before_mean - dip_least, 0.0, 0.1);
    check_within("  mean vout from 3 us, V", after_mean, BAND_LOW, BAND_HIGH);

    $display("start-up from 0 V into %g A, en at %g s", START_LOAD, ENABLE_AT);
    check_within("  steps with X on gck or pass", start_unknowns, 0, 0);
    check_within("  gck pulses before en", early_pulses, 0, 0);
    check_within("  time from en to the band, s", reached - ENABLE_AT, 0.0, STARTUP_LIMIT);
    check_within("  peak vout, V", start_peak, BAND_LOW, PEAK_LIMIT);
    check_within("  mean vout over the last us, V", late_mean, BAND_LOW, BAND_HIGH);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $finish;
  end
endmodule

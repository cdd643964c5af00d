// Real-number model of the halfrail skip loop, stepped at a fixed time step.
`timescale 1ns/1fs

// Every part updates its state at the tick from the values of the step just
// ended, by nonblocking assignment, and the currents between the parts are
// continuous assignments that settle before the next tick. That makes a
// forward Euler step whatever order the simulator runs the blocks in. Times
// that decide an edge are kept in whole femtoseconds.
module halfrail_loop (
  input  logic   run,
  input  real    vin,
  input  real    vcore,
  input  real    period,
  input  real    high,
  input  real    cfly,
  input  real    cout,
  input  real    rout,
  input  real    qvin,
  input  real    qvcore,
  input  real    iqvin,
  input  real    iqvcore,
  input  real    vref,
  input  real    offset,
  input  real    hysteresis,
  input  real    delay,
  input  real    lag,
  input  real    latency,
  input  real    latency_fall,
  input  real    setup,
  input  real    ratio,
  input  real    rdiv,
  input  real    vstart,
  input  real    ten,
  input  real    step,
  output longint now,           // fs, start of the step that the next tick takes
  output real    vout,
  output real    fb,
  output real    ivin,          // drawn from vin
  output real    ivcore,        // drawn from vcore
  output logic   gck,
  output logic   pass,
  output real    load,
  output real    resistance     // of either phase
);
  event   tick;
  longint step_fs, period_fs, high_fs, delay_fs, latency_fs, latency_fall_fs, setup_fs, enable_fs;
  real    lower, upper;

  // COMPARATOR
  // The preamplifier is one pole (lag) ahead of the trip points, and the
  // decision reaches pass a fixed delay later.
  logic   decision;
  longint due[$];               // times at which pass follows the decision
  logic   pass_next;
  real    sensed, follow;

  assign fb = ratio * vout;

  always @(tick) begin
    sensed <= sensed + (fb - sensed) * follow;
    if (!decision && sensed < lower || decision && sensed > upper) begin
      decision = !decision;
      due.push_back(now + delay_fs);
    end

    // transport delay, so a decision that flips back within the delay still shows
    pass_next = pass;
    while (due.size() > 0 && due[0] <= now + step_fs) begin
      void'(due.pop_front());
      pass_next = !pass_next;
    end
    pass <= pass_next;
  end

  // CLOCK GATE
  // The clock starts low and rises at period - high. Pass and en are sampled
  // the setup time plus one step ahead of the rising edge, and the gated clock
  // rises with the edge.
  logic clk, clk_next, passed;
  logic ahead, ahead_next, sampled;

  function automatic logic clock_high(longint at);
    return at >= 0 && at % period_fs >= period_fs - high_fs;
  endfunction

  always @(tick) begin
    ahead_next = clock_high(now + step_fs + setup_fs);
    if (ahead_next && !ahead)
      sampled <= pass && now + step_fs + setup_fs >= enable_fs;
    ahead <= ahead_next;

    clk_next = clock_high(now + step_fs);
    if (clk_next && !clk)
      passed <= setup_fs > 0 ? sampled : pass && now + step_fs >= enable_fs;
    clk <= clk_next;
  end

  assign gck = clk && passed;

  // STAGE
  // Phase 1 starts a latency after gck rises and phase 2 a latency after it
  // falls (non-overlap, shifters and drivers). Cfly is parked across vout
  // in phase 2 and in every skipped cycle.
  real    vcf, current;
  logic   gck_before, phase1;
  longint rise_fs;              // last rising edge of gck

  always @(tick) begin
    gck_before <= gck;
    if (gck && !gck_before) rise_fs <= now;
  end

  assign phase1 = rise_fs >= 0 && now >= rise_fs + latency_fs && now < rise_fs + high_fs + latency_fall_fs;
  assign current = phase1 ? (vin - vcf - vout) / resistance : (vcf - vout) / resistance;

  always @(tick)
    vcf <= vcf + step * (phase1 ? current : -current) / cfly;

  // OUTPUT NODE
  longint change_at[$];         // fs
  real    change_to[$];         // A

  task add_load(input real at, input real amps);
    change_at.push_back(longint'(at * 1e15));
    change_to.push_back(amps);
  endtask

  task update_load(input longint at);
    while (change_at.size() > 0 && change_at[0] <= at) begin
      void'(change_at.pop_front());
      load = change_to.pop_front();
    end
  endtask

  always @(tick) begin
    vout <= vout + step * (current - load - vout / rdiv) / cout;
    update_load(now + step_fs);
  end

  // RAILS
  // each pulse charge is spread over the whole steps that cover its first ns
  int   high_steps;             // steps since gck rose
  int   spread_steps;
  logic charging;

  always @(tick) high_steps <= gck ? high_steps + 1 : 0;

  assign charging = gck && high_steps < spread_steps;
  assign ivin = iqvin + (phase1 ? current : 0.0) + (charging ? qvin / (spread_steps * step) : 0.0);
  assign ivcore = iqvcore + (charging ? qvcore / (spread_steps * step) : 0.0);

  // PHASE RESISTANCE
  // With phases t1 and t2 of one resistance R, a = exp(-t1 / R Cfly) and
  // b = exp(-t2 / R Cfly), Rout = (1 - a b) / (4 f Cfly (1 - a) (1 - b)).
  // It rises with R, so R is found by bisection on a log scale.
  function automatic real output_resistance(input real r, input real t1, input real t2);
    real a, b;
    a = $exp(-t1 / (r * cfly));
    b = $exp(-t2 / (r * cfly));
    return period * (1 - a * b) / (4 * cfly * (1 - a) * (1 - b));
  endfunction

  function automatic real phase_resistance(input real t1);
    real floor_rout, low, high_r, middle;
    floor_rout = period / (4 * cfly);
    // rounding can put a rout given as exactly T / (4 Cfly) just over the floor
    if (rout <= floor_rout * (1 + 1e-9))
      $fatal(1, "rout %g ohm is at or under T / (4 Cfly) = %g ohm", rout, floor_rout);
    low = 1e-6;
    high_r = 1e6;
    if (output_resistance(high_r, t1, period - t1) < rout)
      $fatal(1, "rout %g ohm needs a phase resistance over %g ohm", rout, high_r);
    repeat (200) begin
      middle = $sqrt(low * high_r);
      if (output_resistance(middle, t1, period - t1) < rout) low = middle;
      else high_r = middle;
    end
    return $sqrt(low * high_r);
  endfunction

  function automatic void check(input string name, input real value, input real least, input real most);
    if (!(value >= least && value <= most))
      $fatal(1, "%s = %g is outside %g to %g", name, value, least, most);
  endfunction

  // STEPPING
  // The ports settle during a wait after run, and the model holds its state
  // once run falls. Simulator time only orders the events, and the model's
  // own time is now.
  initial begin
    now = 0;
    wait (run === 1'b1);
    #1;

    check("vin", vin, 0.1, 10.0);
    check("vcore", vcore, 0.1, 10.0);
    check("step", step, 1e-15, 1e-9);
    check("period", period, 1e-12, 1e-3);
    check("high", high, step, period - 2 * step);
    check("cfly", cfly, 1e-15, 1e-3);
    check("cout", cout, 1e-15, 1.0);
    check("qvin", qvin, 0.0, 1e-6);
    check("qvcore", qvcore, 0.0, 1e-6);
    check("iqvin", iqvin, 0.0, 1.0);
    check("iqvcore", iqvcore, 0.0, 1.0);
    check("vref", vref, 0.0, 10.0);
    check("offset", offset, -1.0, 1.0);
    check("hysteresis", hysteresis, 0.0, 1.0);
    check("delay", delay, 0.0, 1e-6);
    check("lag", lag, 0.0, 1e-6);
    check("latency", latency, 0.0, period - high - step);
    check("latency_fall", latency_fall, 0.0, period - high - step);
    check("phase 1", high + latency_fall - latency, step, period - step);
    check("setup", setup, 0.0, period - high - step);
    check("ratio", ratio, 1e-3, 1.0);
    check("rdiv", rdiv, 1.0, 1e12);
    check("vstart", vstart, 0.0, vin);
    check("ten", ten, 0.0, 1.0);
    resistance = phase_resistance(high + latency_fall - latency);

    // forward Euler needs the step well inside the phase time constant
    if (step > resistance * cfly * cout / (cfly + cout) / 20)
      $fatal(1, "step %g s is over a twentieth of the phase time constant %g s",
             step, resistance * cfly * cout / (cfly + cout));

    // initial state
    step_fs = longint'(step * 1e15);
    period_fs = longint'(period * 1e15);
    high_fs = longint'(high * 1e15);
    delay_fs = longint'(delay * 1e15);
    latency_fs = longint'(latency * 1e15);
    latency_fall_fs = longint'(latency_fall * 1e15);
    setup_fs = longint'(setup * 1e15);
    enable_fs = longint'(ten * 1e15);
    lower = vref + offset - hysteresis / 2;
    upper = vref + offset + hysteresis / 2;
    decision = 1'b0;            // powers up in skip
    pass = 1'b0;
    sensed = ratio * vstart;
    follow = lag > 0 ? 1 - $exp(-step / lag) : 1.0;
    clk = clock_high(0);
    ahead = clock_high(setup_fs);
    passed = 1'b0;
    sampled = 1'b0;
    gck_before = 1'b0;
    rise_fs = -1;
    vcf = vstart;
    vout = vstart;
    load = 0.0;
    update_load(0);
    high_steps = 0;
    spread_steps = $rtoi($ceil(1e-9 / step - 1e-6));
    if (spread_steps < 1) spread_steps = 1;

    while (run === 1'b1) begin
      #(0.5 * step * 1e9);
      -> tick;
      #(0.5 * step * 1e9);
      now = now + step_fs;
    end
  end
endmodule

// PLUSARG TOP LEVEL
module halfrail;
  real vin, vcore, period, high, cfly, cout, rout, qvin, qvcore, iqvin, iqvcore;
  real vref, offset, hysteresis, delay, lag, latency, latency_fall, setup, ratio, rdiv, vstart, ten, tstop, step, dtout;
  string schedule, out;
  logic run = 1'b0;

  logic   gck, pass;
  longint now;
  real    vout, fb, ivin, ivcore, load, resistance;

  halfrail_loop loop (
    .run, .vin, .vcore, .period, .high, .cfly, .cout, .rout, .qvin, .qvcore, .iqvin, .iqvcore,
    .vref, .offset, .hysteresis, .delay, .lag, .latency, .latency_fall, .setup, .ratio, .rdiv, .vstart, .ten, .step,
    .now, .vout, .fb, .ivin, .ivcore, .gck, .pass, .load, .resistance);

  // PLUSARGS
  function automatic real number(input string text, input string what);
    real value;
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "%s: '%s' is not a number", what, text);
    if (value != value || value > 1e300 || value < -1e300)
      $fatal(1, "%s: '%s' is not finite", what, text);
    return value;
  endfunction

  function automatic real required(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing +%s=", name);
    return number(text, {"+", name});
  endfunction

  function automatic real optional(input string name, input real default_value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      return default_value;
    return number(text, {"+", name});
  endfunction

  function automatic string path(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
      $fatal(1, "missing +%s=", name);
    return text;
  endfunction

  // SCHEDULE
  // lines of "time_s load_a", the first at 0, times increasing
  task automatic read_schedule(input string name);
    int    handle, count, fields, line_number, cut;
    string line, body, first, second, extra;
    real   at, amps, last_at;

    handle = $fopen(name, "r");
    if (handle == 0) $fatal(1, "cannot open schedule %s", name);
    count = 0;
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      cut = 0;
      while (cut < line.len() && line[cut] != "#" && line[cut] != "\n" && line[cut] != "\r")
        cut++;
      body = "";
      if (cut > 0) body = line.substr(0, cut - 1);
      fields = $sscanf(body, "%s %s %s", first, second, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "%s:%0d: expected 'time_s load_a', got '%s'", name, line_number, body);
      at = number(first, $sformatf("%s:%0d time", name, line_number));
      amps = number(second, $sformatf("%s:%0d load", name, line_number));
      if (count == 0 && at != 0.0)
        $fatal(1, "%s:%0d: the first load must be at time 0", name, line_number);
      if (count > 0 && at <= last_at)
        $fatal(1, "%s:%0d: time %g does not follow %g", name, line_number, at, last_at);
      if (amps < 0.0)
        $fatal(1, "%s:%0d: load %g A is negative; the load is a sink", name, line_number, amps);
      loop.add_load(at, amps);
      last_at = at;
      count++;
    end
    $fclose(handle);
    if (count == 0) $fatal(1, "schedule %s holds no load", name);
  endtask

  // TABLE
  // ngspice wrdata with wr_singlescale and wr_vecnames

  int     table_file;
  longint next_row, row_step, stop;
  string  names[8] = '{"v(vout)", "v(vin)", "v(vcore)", "v(xdut.gck)",
                       "i(vvin)", "i(vvcore)", "v(fb)", "v(pass)"};

  initial begin
    vin        = required("vin");
    vcore      = required("vcore");
    period     = optional("period", 25e-9);
    high       = optional("high", 12.4e-9);
    cfly       = required("cfly");
    cout       = required("cout");
    rout       = required("rout");
    qvin       = required("qvin");
    qvcore     = required("qvcore");
    iqvin      = required("iqvin");
    iqvcore    = required("iqvcore");
    vref       = optional("vref", 0.6);
    offset     = required("offset");
    hysteresis = required("hysteresis");
    delay      = required("delay");
    lag        = optional("lag", 0.0);
    latency    = optional("latency", 0.0);
    latency_fall = optional("latency_fall", 0.0);
    setup      = optional("setup", 0.0);
    ratio      = required("ratio");
    rdiv       = required("rdiv");
    vstart     = required("vstart");
    ten        = required("ten");
    tstop      = required("tstop");
    step       = optional("step", 10e-12);
    dtout      = optional("dtout", 100e-12);
    schedule   = path("schedule");
    out        = path("out");

    if (!(tstop > 0.0 && tstop <= 1e-3)) $fatal(1, "tstop = %g is outside 0 to 1 ms", tstop);
    if (!(dtout >= step && dtout <= tstop)) $fatal(1, "dtout = %g is outside step to tstop", dtout);
    read_schedule(schedule);

    table_file = $fopen(out, "w");
    if (table_file == 0) $fatal(1, "cannot write %s", out);
    $fwrite(table_file, " %-18s", "time");
    foreach (names[i]) $fwrite(table_file, "%-18s", names[i]);
    $fwrite(table_file, "\n");

    next_row = 0;
    row_step = longint'(dtout * 1e15);
    stop = longint'(tstop * 1e15);
    run = 1'b1;
  end

  // source currents carry ngspice's sign, negative while the rail delivers
  always @(loop.tick) begin
    // an unknown would otherwise be written as 0 V
    if ($isunknown(gck) || $isunknown(pass))
      $fatal(1, "X on gck or pass at %g s", now * 1e-15);
    if (vout != vout || vout > 1e3 || vout < -1e3)
      $fatal(1, "vout = %g V at %g s is not finite", vout, now * 1e-15);
    if (now > stop) begin
      $fclose(table_file);
      $display("halfrail: %0d steps to %g s, phase resistance %.4g ohm",
               now / longint'(step * 1e15), tstop, resistance);
      $finish;
    end
    if (now >= next_row) begin
      $fwrite(table_file, "%17.10e %17.10e %17.10e %17.10e %17.10e %17.10e %17.10e %17.10e %17.10e \n",
              now * 1e-15, vout, vin, vcore, gck ? vcore : 0.0, -ivin, -ivcore, fb, pass ? vcore : 0.0);
      while (next_row <= now) next_row = next_row + row_step;
    end
  end
endmodule

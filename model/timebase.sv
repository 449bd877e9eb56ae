// Solver instants of the modulator model

`timescale 1fs / 1fs

module timebase (
    input  logic clk,
    input  logic ready,
    input  real  clock_hz,
    input  real  dac_delay_s,
    input  int   step_divisor,
    output logic advance_first,
    output logic advance_second,
    output logic advance_summer,
    output logic switch_elements,
    output logic grid,
    output real  switch_fraction,
    output real  step_s
);

  // Grid of one period, in femtoseconds after the rise of clk and in seconds, and where the
  // elements switch: inside the interval ending at switch_index, or on a grid instant
  localparam int MaxInstants = 1024;
  longint instant_fs[MaxInstants + 1];
  real instant_s[MaxInstants + 1];
  longint switch_fs;
  int switch_index;
  bit switch_inside;
  real fraction;

  longint period_fs;
  longint fall_fs;
  longint delay_fs;
  longint last_rise_fs;
  bit seen_rise;
  bit started;
  bit busy;
  bit switch_pending;

  initial begin
    advance_first = 0;
    advance_second = 0;
    advance_summer = 0;
    switch_elements = 0;
    grid = 0;
    switch_fraction = 0.0;
    step_s = 0.0;
    seen_rise = 0;
    started = 0;
    busy = 0;
    switch_pending = 0;
  end

  // Check the options
  initial begin
    wait (ready);
    if (step_divisor < 8 || step_divisor > MaxInstants || step_divisor % 2 != 0)
      $fatal(1, "model: step divisor %0d must be even and from 8 to %0d", step_divisor, MaxInstants);
    if (dac_delay_s <= 0.0) $fatal(1, "model: the DAC delay %g s must be positive", dac_delay_s);
    delay_fs = longint'(dac_delay_s * 1.0e15);
  end

  // Place the grid and the element switching of one period
  // An edge within 8 fs of a grid instant is moved onto it, because the solver stages of an
  // instant run 3, 2 and 1 fs ahead of it.
  task automatic plan_period();
    step_s = real'(period_fs) * 1.0e-15 / step_divisor;
    for (int index = 0; index <= step_divisor; index++) begin
      instant_fs[index] = (period_fs * index) / longint'(step_divisor);
      instant_s[index] = step_s * index;
    end
    switch_fs = fall_fs + delay_fs;
    switch_index = 1;
    while (instant_fs[switch_index] < switch_fs) switch_index++;
    switch_inside = 1;
    if (instant_fs[switch_index] - switch_fs <= 8) begin
      switch_inside = 0;
    end else if (switch_fs - instant_fs[switch_index - 1] <= 8) begin
      switch_inside = 0;
      switch_index--;
    end
    fraction = (real'(fall_fs) * 1.0e-15 + dac_delay_s - instant_s[switch_index - 1]) / step_s;
  endtask

  // Measure clk over its first period, then check every edge against it
  always @(negedge clk) begin
    if (seen_rise && !started) fall_fs = $time - last_rise_fs;
    else if (started && $time - last_rise_fs != fall_fs)
      $fatal(1, "model: clk fell %0d fs after it rose, %0d fs before", $time - last_rise_fs, fall_fs);
  end

  // busy rises through a nonblocking assignment, so this check sees the value from before the edge
  always @(posedge clk) begin
    if (busy) $fatal(1, "model: clk rose %0d fs after the last rise, before the period of %0d fs ended",
                     $time - last_rise_fs, period_fs);
  end

  // Run the solver stages ahead of every instant of the period
  always @(posedge clk) begin
    if (ready && !seen_rise) begin
      seen_rise = 1;
      last_rise_fs = $time;
    end else if (ready) begin
      if (!started) begin
        period_fs = $time - last_rise_fs;
        if (period_fs * clock_hz > 1.001e15 || period_fs * clock_hz < 0.999e15)
          $fatal(1, "model: clk period %0d fs does not match clock_hz %g", period_fs, clock_hz);
        if (fall_fs < 16 || fall_fs + delay_fs + 16 >= period_fs)
          $fatal(1, "model: clk falls %0d fs after it rises, which leaves no room for the DAC delay", fall_fs);
        plan_period();
        started = 1;
      end else begin
        if ($time - last_rise_fs != period_fs)
          $fatal(1, "model: clk period %0d fs, %0d fs before", $time - last_rise_fs, period_fs);
        grid = !grid;
        if (switch_pending) switch_elements = !switch_elements;
      end
      last_rise_fs = $time;
      busy <= 1;
      for (int index = 1; index <= step_divisor; index++) begin

        // Switch the elements inside this interval
        if (switch_inside && index == switch_index) begin
          #(switch_fs - ($time - last_rise_fs));
          switch_elements = !switch_elements;
        end

        // Advance the blocks in signal order, 3 to 1 fs ahead of the instant
        #(instant_fs[index] - 3 - ($time - last_rise_fs));
        switch_fraction = (switch_inside && index == switch_index) ? fraction : 0.0;
        advance_first = !advance_first;
        #1 advance_second = !advance_second;
        #1 advance_summer = !advance_summer;
        switch_pending = !switch_inside && index == switch_index;

        // Strobe the grid, and a switch moved onto it, at the instant; the rise of clk strobes its own.
        if (index < step_divisor) begin
          #1 grid = !grid;
          if (switch_pending) switch_elements = !switch_elements;
        end
      end
      busy = 0;
    end
  end

endmodule

// ----------------------------------------------------------------------------
// hinro_ctrl_tb.sv - self-checking testbench of the gain controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module hinro_ctrl_tb;

  // ---- Timing and counts --------------------------------------------------

  localparam realtime PERIOD      = 100.0;
  localparam realtime HIGH        = 47.0;
  localparam realtime WINDOW      = 2.0;    // pin change this close before an edge may be missed
  localparam realtime SETTLE      = 75.0;   // ordinary pin change, into the period
  localparam realtime LOOK        = 0.05;   // model step after each edge
  localparam realtime DELAY       = 0.04;   // output delay allowed to a netlist with cell delays
  localparam int      RANDOM_RUNS = 4000;
  localparam int      SEED        = 20240611;
  localparam int      REPORTS     = 40;
  localparam int      EDGES       = 40000;

  // ---- Device -------------------------------------------------------------

  logic       ck;
  logic       rst_n;
  logic [1:0] g;
  logic [4:1] f;

  hinro_ctrl dut (.ck(ck), .rst_n(rst_n), .g(g), .f(f));

  // ---- Tallies ------------------------------------------------------------

  int checks     = 0;
  int mismatches = 0;
  int unknowns   = 0;
  int reports    = 0;

  task automatic fail(input string text);
    mismatches++;
    if (reports < REPORTS) begin
      reports++;
      $display("MISMATCH %0.2f %s", $realtime, text);
    end
  endtask

  task automatic check_known(input string where);
    if ($isunknown(f)) begin
      unknowns++;
      if (reports < REPORTS) begin
        reports++;
        $display("UNKNOWN %0.2f %s f=%b", $realtime, where, f);
      end
    end
  endtask

  // ---- Decode of the reference --------------------------------------------

  // Gain index: 0 for gain 1, 1 for gain 2, 2 for gain 4.
  function automatic int gain_of(input logic [1:0] code);
    case (code)
      2'b00:   return 0;
      2'b01:   return 1;
      default: return 2;
    endcase
  endfunction

  function automatic logic [4:1] flips(input int gain);
    case (gain)
      0:       return 4'b1111;
      1:       return 4'b1001;
      default: return 4'b1000;
    endcase
  endfunction

  // ---- Clock --------------------------------------------------------------

  initial begin
    ck = 1'b0;
    #(PERIOD);
    forever begin
      ck = 1'b1;
      #(HIGH);
      ck = 1'b0;
      #(PERIOD - HIGH);
    end
  end

  // ---- Input history ------------------------------------------------------

  // Each input keeps its value before the last change, so an edge that falls
  // within WINDOW after a change may read either value.
  realtime changed_at [3] = '{-1.0e6, -1.0e6, -1.0e6};
  logic    previous   [3] = '{1'b0, 1'b0, 1'b0};
  logic    now_value  [3] = '{1'b0, 1'b0, 1'b0};

  task automatic note(input int index, input logic value);
    previous[index]   = now_value[index];
    now_value[index]  = value;
    changed_at[index] = $realtime;
  endtask

  always @(g[0])  note(0, g[0]);
  always @(g[1])  note(1, g[1]);
  always @(rst_n) note(2, rst_n);

  function automatic logic [1:0] reads_of(input int index, input realtime edge_time);
    logic [1:0] seen;
    seen = 2'b00;
    seen[now_value[index]] = 1'b1;
    if (edge_time - changed_at[index] <= WINDOW)
      seen[previous[index]] = 1'b1;
    return seen;
  endfunction

  // ---- Reference model ----------------------------------------------------

  // Each state is {release count, newer read, older read, gain}, two bits
  // each, and the set holds every state that the reads near a change allow.
  // Reset ends at the second edge that reads rst_n high, the pins are read
  // from the next edge on, and a code read alike on two edges is adopted at
  // the edge after them.
  localparam logic [7:0] RESET_STATE = 8'h00;

  bit [255:0] possible;
  realtime    last_edge  = -1.0e6;
  realtime    last_reset = 0.0;     // rst_n is asserted at time 0
  int         edge_count = 0;
  realtime    edge_time [EDGES];
  logic [4:1] edge_f    [EDGES];

  function automatic logic [7:0] pack(input int release_count, input logic [1:0] newer,
                                      input logic [1:0] older, input int gain);
    return {2'(release_count), newer, older, 2'(gain)};
  endfunction

  task automatic model_reset();
    for (int s = 0; s < 256; s++)
      possible[s] = 1'b0;
    possible[RESET_STATE] = 1'b1;
  endtask

  task automatic model_edge(input realtime edge_at);
    bit [255:0] next;
    logic [1:0] reset_reads, bit0_reads, bit1_reads;
    int         release_count, gain, new_gain;
    logic [1:0] newer, older, code;

    for (int s = 0; s < 256; s++)
      next[s] = 1'b0;
    reset_reads = reads_of(2, edge_at);
    bit0_reads  = reads_of(0, edge_at);
    bit1_reads  = reads_of(1, edge_at);

    for (int s = 0; s < 256; s++) begin
      if (!possible[s])
        continue;
      release_count = s[7:6];
      newer         = s[5:4];
      older         = s[3:2];
      gain          = s[1:0];
      if (release_count == 0) begin
        if (reset_reads[0]) next[pack(0, 2'b00, 2'b00, 0)] = 1'b1;
        if (reset_reads[1]) next[pack(1, 2'b00, 2'b00, 0)] = 1'b1;
      end else if (release_count == 1) begin
        next[pack(2, 2'b00, 2'b00, 0)] = 1'b1;
      end else begin
        new_gain = (newer == older) ? gain_of(older) : gain;
        for (int c = 0; c < 4; c++) begin
          code = 2'(c);
          if (bit0_reads[code[0]] && bit1_reads[code[1]])
            next[pack(2, code, newer, new_gain)] = 1'b1;
        end
      end
    end
    possible = next;
  endtask

  task automatic model_check(input string where);
    bit matched;
    int gain;

    checks++;
    check_known(where);
    matched = 1'b0;
    for (int s = 0; s < 256; s++)
      if (possible[s] && flips(s[1:0]) === f)
        matched = 1'b1;

    if (matched) begin
      for (int s = 0; s < 256; s++)
        if (possible[s] && flips(s[1:0]) !== f)
          possible[s] = 1'b0;
      return;
    end

    fail($sformatf("%s f=%b, not a value the model allows", where, f));

    // Follow the device, so that one fault is counted once.
    for (gain = 0; gain < 3; gain++)
      if (flips(gain) === f)
        for (int s = 0; s < 256; s++)
          if (possible[s]) begin
            possible[s] = 1'b0;
            possible[{s[7:2], 2'(gain)}] = 1'b1;
          end
  endtask

  initial model_reset();

  always @(negedge rst_n) begin
    last_reset = $realtime;
    model_reset();
    #(LOOK);
    model_check("reset asserted");
    if (f !== 4'b1111)
      fail($sformatf("reset asserted, f=%b", f));
    checks++;
  end

  always @(posedge ck) begin
    last_edge = $realtime;
    #(LOOK);
    if (rst_n === 1'b0)
      model_reset();
    else
      model_edge(last_edge);
    model_check("edge");
    if (edge_count < EDGES) begin
      edge_time[edge_count] = last_edge;
      edge_f[edge_count]    = f;
      edge_count++;
    end
  end

  // ---- Output timing ------------------------------------------------------

  // The outputs must move only at a rising ck edge, or at once when rst_n
  // is asserted.
  always @(f) begin
    checks++;
    if ($realtime - last_edge > DELAY && $realtime - last_reset > DELAY)
      fail($sformatf("f changed to %b between ck edges", f));
  end

  always @(negedge ck) begin
    checks++;
    check_known("mid-period");
  end

  // ---- Stimulus -----------------------------------------------------------

  int seed = SEED;

  task automatic wait_until(input realtime t);
    if (t > $realtime)
      #(t - $realtime);
  endtask

  // Next edge at or after t.
  function automatic realtime edge_after(input realtime t);
    return $ceil(t / PERIOD) * PERIOD;
  endfunction

  // Drive the code, bit 0 at t0 and bit 1 at t1.
  task automatic drive(input logic [1:0] code, input realtime t0, input realtime t1);
    if (t0 <= t1) begin
      wait_until(t0);
      g[0] = code[0];
      wait_until(t1);
      g[1] = code[1];
    end else begin
      wait_until(t1);
      g[1] = code[1];
      wait_until(t0);
      g[0] = code[0];
    end
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge ck);
    #(LOOK + 0.05);
  endtask

  // Move to a code 75 ns into a period and let it be adopted.
  task automatic settle(input logic [1:0] code);
    realtime t;
    t = edge_after($realtime) + SETTLE;
    drive(code, t, t);
    wait_edges(5);
  endtask

  // ---- Latency check ------------------------------------------------------

  // The pins settle at t. The new value must be adopted at the third edge
  // at or after t, or at the fourth when an edge lies within WINDOW of t,
  // and f holds the old value before and the new one after.
  task automatic check_latency(input string name, input realtime t,
                               input logic [4:1] old_f, input logic [4:1] new_f);
    int  first, changed, latency;
    bit  near;

    wait_edges(6);
    checks++;

    first = -1;
    for (int i = 0; i < edge_count; i++)
      if (first < 0 && edge_time[i] >= t)
        first = i;
    near = 1'b0;
    for (int i = 0; i < edge_count; i++)
      if (edge_time[i] - t <= WINDOW && t - edge_time[i] <= WINDOW)
        near = 1'b1;
    if (first < 1 || first + 5 >= edge_count) begin
      fail($sformatf("%s: edges not logged", name));
      return;
    end
    if (edge_f[first - 1] !== old_f) begin
      fail($sformatf("%s: f=%b before the change, %b expected", name, edge_f[first - 1], old_f));
      return;
    end

    changed = -1;
    for (int i = first; i < edge_count; i++)
      if (changed < 0 && edge_f[i] !== old_f)
        changed = i;

    if (old_f === new_f) begin
      if (changed >= 0)
        fail($sformatf("%s: f moved to %b, it must hold %b", name, edge_f[changed], old_f));
      return;
    end
    if (changed < 0) begin
      fail($sformatf("%s: f never reached %b", name, new_f));
      return;
    end

    latency = changed - first + 1;
    if (edge_f[changed] !== new_f)
      fail($sformatf("%s: f moved to %b, %b expected", name, edge_f[changed], new_f));
    else if (!(latency == 3 || (near && latency == 4)))
      fail($sformatf("%s: adopted at edge %0d after the change", name, latency));
    for (int i = changed; i < edge_count; i++)
      if (edge_f[i] !== edge_f[changed])
        fail($sformatf("%s: f left %b at edge %0d", name, new_f, i - first + 1));
  endtask

  // A change of one code to another, bit 0 at offset0 and bit 1 at offset1
  // from the edge after the current period.
  task automatic transition(input string name, input logic [1:0] from_code, input logic [1:0] to_code,
                            input realtime offset0, input realtime offset1);
    realtime target, t0, t1;
    settle(from_code);
    target = edge_after($realtime) + PERIOD;
    t0 = target + offset0;
    t1 = target + offset1;
    drive(to_code, t0, t1);
    check_latency($sformatf("%s %b->%b", name, from_code, to_code),
                  (t0 > t1) ? t0 : t1, flips(gain_of(from_code)), flips(gain_of(to_code)));
  endtask

  // A code held from start for width, then back.
  task automatic glitch(input string name, input logic [1:0] base, input logic [1:0] pulse,
                        input realtime start, input realtime width);
    realtime target;
    settle(base);
    target = edge_after($realtime) + PERIOD;
    drive(pulse, target + start, target + start);
    drive(base, target + start + width, target + start + width);
    check_latency($sformatf("%s %b pulse %b at %0.1f for %0.1f ns", name, base, pulse, start, width),
                  target + start + width, flips(gain_of(base)), flips(gain_of(base)));
  endtask

  // ---- Random sequence ----------------------------------------------------

  function automatic int pick(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // A time on the 0.1 ns grid, often close to an edge.
  function automatic realtime random_time(input realtime from);
    realtime base;
    base = from + 0.1 * (1 + pick(4000));
    if (pick(4) == 0)
      base = edge_after(base) + 0.1 * (pick(61) - 30);
    if (base <= from)
      base = from + 0.1;
    return base;
  endfunction

  task automatic random_step();
    realtime t0, t1;
    int      kind;
    kind = pick(100);
    t0 = random_time($realtime);
    t1 = t0;
    if (pick(5) == 0)
      t1 = t0 + 0.1 * (pick(101) - 50);
    if (t1 <= $realtime)
      t1 = t0;

    if (kind < 94) begin
      drive(2'(pick(4)), t0, t1);
    end else if (kind < 97) begin
      wait_until(t0);
      rst_n = 1'b0;
      wait_until(t0 + 0.1 * (1 + pick(3000)));
      rst_n = 1'b1;
    end else begin
      // A quiet stretch, so that the last code is adopted.
      wait_until(t0 + 5 * PERIOD);
    end
  endtask

  // ---- Sequence -----------------------------------------------------------

  realtime offsets [10] = '{-3.0, -2.5, -2.0, -1.0, -0.1, 0.0, 0.1, 1.0, 2.0, 3.0};

  initial begin
    g = 2'b10;

    // Reset at time 0
    // The assignment is nonblocking, so that the flops already wait on rst_n
    // and see its fall at time 0.
    $display("CASE reset_at_zero");
    rst_n <= 1'b0;
    #1.0;
    checks++;
    check_known("1 ns after reset");
    if (f !== 4'b1111)
      fail($sformatf("1 ns after reset f=%b", f));

    // Release mid-period with g=10, then gain 1 until the pins are adopted
    $display("CASE reset_release");
    wait_until(250.0);
    rst_n = 1'b1;
    wait_edges(8);
    checks++;
    if (f !== 4'b1000)
      fail($sformatf("after release with g=10, f=%b", f));

    // Every transition, 75 ns into a period
    $display("CASE transitions");
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        if (a != b)
          transition("settled", 2'(a), 2'(b), SETTLE - PERIOD, SETTLE - PERIOD);

    // Every transition on and near an edge
    $display("CASE near_edge");
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        if (a != b)
          foreach (offsets[k])
            transition($sformatf("at %0.1f ns", offsets[k]), 2'(a), 2'(b), offsets[k], offsets[k]);

    // Skewed bits across an edge
    $display("CASE skew");
    transition("skew 3 ns",   2'b01, 2'b10, -1.5,  1.5);
    transition("skew 3 ns",   2'b01, 2'b10,  1.5, -1.5);
    transition("skew 3 ns",   2'b10, 2'b01, -1.5,  1.5);
    transition("skew 3 ns",   2'b10, 2'b01,  1.5, -1.5);
    transition("skew 7 ns",   2'b01, 2'b10, -4.0,  3.0);
    transition("skew 7 ns",   2'b10, 2'b01,  3.0, -4.0);
    transition("skew 0.5 ns", 2'b01, 2'b10, -0.3,  0.2);
    transition("skew 0.5 ns", 2'b10, 2'b01, -0.3,  0.2);
    transition("skew 5 ns",   2'b00, 2'b11, -2.5,  2.5);
    transition("skew 5 ns",   2'b11, 2'b00,  2.5, -2.5);

    // Glitches seen on one edge at most
    $display("CASE glitch");
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        if (a != b) begin
          glitch("glitch", 2'(a), 2'(b), -10.0, 30.0);
          glitch("glitch", 2'(a), 2'(b), -50.0, 90.0);
          glitch("glitch", 2'(a), 2'(b), -95.0, 97.0);
          glitch("glitch", 2'(a), 2'(b),  -1.0,  1.0);
          glitch("glitch", 2'(a), 2'(b),  -0.5,  1.0);
          glitch("glitch", 2'(a), 2'(b),   3.0, 96.0);
        end

    // Reset asserted mid-period and on an edge
    $display("CASE reset_mid_period");
    settle(2'b10);
    wait_until(edge_after($realtime) + 30.0);
    rst_n = 1'b0;
    #1.0;
    checks++;
    if (f !== 4'b1111)
      fail($sformatf("1 ns after a mid-period reset f=%b", f));
    wait_until(edge_after($realtime) + 260.0);
    rst_n = 1'b1;
    wait_edges(8);
    settle(2'b01);
    wait_until(edge_after($realtime));
    rst_n = 1'b0;
    wait_until(edge_after($realtime) + 140.0);
    rst_n = 1'b1;
    wait_edges(8);
    settle(2'b00);
    settle(2'b11);
    wait_until(edge_after($realtime) + 60.0);
    rst_n = 1'b0;
    #3.0;
    rst_n = 1'b1;
    wait_edges(8);

    // Random pins and resets
    $display("CASE random");
    for (int n = 0; n < RANDOM_RUNS; n++)
      random_step();
    rst_n = 1'b1;
    settle(2'b00);
    wait_edges(4);

    $display("TALLY checks=%0d mismatches=%0d unknown=%0d edges=%0d",
             checks, mismatches, unknowns, edge_count);
    $display("END hinro_ctrl_tb");
    $finish(0);
  end

endmodule

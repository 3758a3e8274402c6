// Self-checking testbench of plf_seq driving the filter model, with a reset test that fails on any unknown output.
`timescale 1ns / 1ps

module plf_top_tb;

  localparam time PERIOD = 1000;
  localparam time SETTLE = 20;     // checks wait this long after an edge, enough for gate delays
  localparam real STEP = 10.0;     // ns, the model's integration step
  localparam real BIAS = 400e-9;   // A, the input bias
  localparam real BAND = 0.02;     // the specification's wake-up band
  localparam real CLOSE = 0.005;   // band around a new setting's level, long after the change

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       rst_n;
  logic       wake;
  logic [7:0] count;
  logic [4:0] code;
  logic       range;               // 1 = high range
  wire        pd, pd_n, pre, pre_n, preset, preset_n, ready;
  real        iin = BIAS;
  real        iout;

  int failures = 0;
  int unknowns = 0;
  bit checking = 1'b0;
  bit ready_expected = 1'b0;       // set by a wake-up that reached ready, cleared when wake or rst_n falls
  bit quiet = 1'b0;                // pd or pre high at the monitor's last sample

  plf_seq dut (
    .clk(clk), .rst_n(rst_n), .wake(wake), .count(count),
    .pd(pd), .pd_n(pd_n), .pre(pre), .pre_n(pre_n), .preset(preset), .preset_n(preset_n),
    .ready(ready)
  );

  // The parameter file is named by +model_parameters=FILE.
  plf_filter_model filter (
    .pd(pd), .pre(pre), .code(code), .range(range), .iin(iin), .iout(iout)
  );

  // SETTINGS
  // The fixed codes and the wake benches' counts are read from the decks, so the bench
  // follows `make sweep`. +root=DIR names the project's root, by default the working folder.
  int code_high;    // code nearest 16 kHz, high range
  int code_low;     // code nearest 4 kHz, low range
  int count_high;   // precharge count of the high range's wake bench
  int count_low;    // precharge count of the low range's wake bench

  task automatic deck_parameter(input string path, input string name, output int value);
    string line, word;
    int    channel, found, number;
    found = 0;
    channel = $fopen(path, "r");
    if (channel == 0) $fatal(1, "plf_top_tb: cannot open %s", path);
    while ($fgets(line, channel) > 0) begin
      if ($sscanf(line, ".param %s = %d", word, number) == 2 && word == name) begin
        value = number;
        found++;
      end
    end
    $fclose(channel);
    if (found != 1) $fatal(1, "plf_top_tb: %s holds %0d values of %s, expected one", path, found, name);
  endtask

  task automatic read_settings();
    string root;
    root = ".";
    void'($value$plusargs("root=%s", root));
    deck_parameter({root, "/benches/settings.sp"}, "code16k", code_high);
    deck_parameter({root, "/benches/settings.sp"}, "code4k", code_low);
    deck_parameter({root, "/benches/wake_high.sp"}, "count", count_high);
    deck_parameter({root, "/benches/wake_low.sp"}, "count", count_low);
    if (code_high < 0 || code_high > 31 || code_low < 0 || code_low > 31 || count_high < 0 ||
        count_high > 255 || count_low < 0 || count_low > 255)
      $fatal(1, "plf_top_tb: codes %0d, %0d or counts %0d, %0d out of range", code_high, code_low,
             count_high, count_low);
  endtask

  // The awake model's DC level, k g I_in, from the parameters that the model read.
  function automatic real settled_level();
    return filter.mirror_gain * filter.gain[range][code] * BIAS;
  endfunction

  // CLOCK
  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // CHECKS
  // A reduction XOR is x when any bit is x or z. Icarus gives a wrong $isunknown on a
  // concatenation, so the outputs are checked this way.
  function automatic bit has_unknown(input logic [6:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("FAIL at %t: %s", $realtime, message);
  endtask

  task automatic expect_state(input string where, input logic power_down, input logic precharge,
                              input logic done);
    if (pd !== power_down || pd_n !== !power_down || pre !== precharge || pre_n !== !precharge ||
        ready !== done)
      fail($sformatf("%s: pd=%b pd_n=%b pre=%b pre_n=%b ready=%b, expected pd=%b pre=%b ready=%b",
                     where, pd, pd_n, pre, pre_n, ready, power_down, precharge, done));
    if (!precharge && preset !== 1'b0) fail($sformatf("%s: preset=%b outside the precharge", where, preset));
  endtask

  // The preset holds while more than half of the count is left.
  task automatic expect_preset(input string where, input int value, input int left);
    if (preset !== (left > value / 2))
      fail($sformatf("%s: preset=%b with %0d of count %0d left", where, preset, left, value));
  endtask

  task automatic expect_sleep(input string where);
    expect_state(where, 1'b1, 1'b0, 1'b0);
  endtask

  task automatic expect_precharge(input string where);
    expect_state(where, 1'b0, 1'b1, 1'b0);
  endtask

  task automatic expect_ready(input string where);
    expect_state(where, 1'b0, 1'b0, 1'b1);
  endtask

  // Invariants are sampled off the clock edges and the stimulus times, where every
  // output has settled.
  initial begin
    #7;
    forever begin
      if (checking) begin
        if (has_unknown({pd, pd_n, pre, pre_n, preset, preset_n, ready})) begin
          unknowns++;
          fail("unknown output");
        end
        if (pd_n !== !pd) fail("pd_n is not the complement of pd");
        if (pre_n !== !pre) fail("pre_n is not the complement of pre");
        if (preset_n !== !preset) fail("preset_n is not the complement of preset");
        if (preset === 1'b1 && pre !== 1'b1) fail("preset outside the precharge");
        if (wake !== 1'b1 || rst_n !== 1'b1) begin
          expect_sleep("wake or rst_n low");
          ready_expected = 1'b0;
        end else if (ready_expected) begin
          expect_ready("ready held while awake");
        end
        if (pre === 1'b1 && pd !== 1'b0) fail("precharge while powered down");
        if (ready === 1'b1 && (pd !== 1'b0 || pre !== 1'b0)) fail("ready during power-down or precharge");
        // MODEL
        // The model acts on its next step, so pd or pre must have held since the last sample.
        if (iout != iout) fail("model output is not a number");
        if (quiet && (pd === 1'b1 || pre === 1'b1) && iout != 0.0)
          fail($sformatf("model output %g A during power-down or precharge", iout));
      end
      quiet = pd === 1'b1 || pre === 1'b1;
      #10;
    end
  end

  // SEQUENCES
  // wake rises 300 ns after an edge. The synchroniser passes it on at the second edge, and
  // pd, pre and the counter move together at the third.
  task automatic wake_up(input logic [7:0] value, input bit change_count, input string name);
    @(posedge clk);
    #300;
    count = value;
    wake  = 1'b1;
    #SETTLE;
    expect_sleep({name, ": wake just risen"});
    expect_release(name);
    expect_preset({name, ": first precharge cycle"}, value, value);
    if (change_count) count = ~value;
    for (int cycle = 1; cycle <= value; cycle++) begin
      @(posedge clk);
      #SETTLE;
      expect_precharge($sformatf("%s: precharge cycle %0d", name, cycle + 1));
      expect_preset($sformatf("%s: precharge cycle %0d", name, cycle + 1), value, value - cycle);
    end
    @(posedge clk);
    #SETTLE;
    expect_ready({name, ": end of precharge"});
    repeat (3) begin
      @(posedge clk);
      #SETTLE;
      expect_ready({name, ": ready held"});
    end
    ready_expected = 1'b1;
  endtask

  task automatic sleep_now(input string name);
    #200;
    wake = 1'b0;
    #SETTLE;
    expect_sleep({name, ": at once after wake fell"});
    repeat (3) begin
      @(posedge clk);
      #SETTLE;
      expect_sleep({name, ": asleep"});
    end
  endtask

  task automatic stay_asleep(input int cycles, input string name);
    repeat (cycles) begin
      @(posedge clk);
      #SETTLE;
      expect_sleep(name);
    end
  endtask

  // A release of wake or rst_n 300 ns after an edge passes the synchroniser at the second
  // edge, and precharge starts at the third.
  task automatic expect_release(input string name);
    repeat (2) begin
      @(posedge clk);
      #SETTLE;
      expect_sleep({name, ": inside the synchroniser"});
    end
    @(posedge clk);
    #SETTLE;
    expect_precharge({name, ": first precharge cycle"});
  endtask

  // rst_n falls 200 ns after the given edge from the rise of wake, in the given state
  // (0 asleep, 1 precharge, 2 ready), and rises again two edges later with wake still high.
  task automatic reset_during(input int edges, input int state, input string name);
    @(posedge clk);
    #300;
    count = 8'd4;
    wake  = 1'b1;
    repeat (edges) @(posedge clk);
    #200;
    case (state)
      0: expect_sleep({name, ": before rst_n falls"});
      1: expect_precharge({name, ": before rst_n falls"});
      default: expect_ready({name, ": before rst_n falls"});
    endcase
    rst_n = 1'b0;
    #SETTLE;
    expect_sleep({name, ": at once after rst_n fell"});
    repeat (2) begin
      @(posedge clk);
      #SETTLE;
      expect_sleep({name, ": rst_n held low"});
    end
    #(300 - SETTLE);
    rst_n = 1'b1;
    expect_release({name, ", release"});
    sleep_now(name);
  endtask

  // WAKE-UP LEVEL
  // From the rise of wake the output must be within the band around the awake model's DC
  // level by the given time and stay in it to the end of the record, as the transistor wake
  // benches read settle_us. Samples fall half a step after the model's edges.
  task automatic wake_level(input real limit, input real length, input string name);
    real level, start, last, error;
    @(posedge wake);
    start = $realtime;
    level = settled_level();
    last = start;
    #(STEP / 2);
    while ($realtime - start < length) begin
      if (iout > (1.0 + BAND) * level || iout < (1.0 - BAND) * level) last = $realtime;
      #(STEP);
    end
    error = (iout - level) / level;
    $display("%s: last outside 2%% of %.2f nA at %.2f us after wake (at most %.0f), %.3f%% off at %.0f us",
             name, level * 1e9, (last - start) / 1e3, limit / 1e3, 100.0 * error, length / 1e3);
    if (error > BAND || error < -BAND)
      fail($sformatf("%s: %.2f%% off the settled level at the end of the record", name, 100.0 * error));
    else if (last - start >= limit)
      fail($sformatf("%s: outside 2%% of the settled level at %.2f us after wake, at most %.0f",
                     name, (last - start) / 1e3, limit / 1e3));
  endtask

  // SETTING CHANGED WHILE AWAKE
  // ready stays, and the output moves to the new setting's level.
  task automatic change_setting(input logic [4:0] new_code, input logic new_range, input real length,
                                input string name);
    real old_level, new_level, error;
    @(posedge clk);
    #300;
    old_level = settled_level();
    code  = new_code;
    range = new_range;
    new_level = settled_level();
    if (old_level > (1.0 - CLOSE) * new_level && old_level < (1.0 + CLOSE) * new_level)
      fail($sformatf("%s: the new setting's level %.2f nA is the old one's", name, new_level * 1e9));
    #(length);
    expect_ready({name, ": ready after the change"});
    error = (iout - new_level) / new_level;
    $display("%s: %.2f nA to %.2f nA, %.3f%% off after %.0f us", name, old_level * 1e9, new_level * 1e9,
             100.0 * error, length / 1e3);
    if (error > CLOSE || error < -CLOSE)
      fail($sformatf("%s: %.3f%% off the new level %.0f us after the change", name, 100.0 * error,
                     length / 1e3));
  endtask

  // STIMULUS
  initial begin
    $timeformat(-9, 0, " ns", 0);
    read_settings();

    // Reset test with wake, count, code and range unknown
    rst_n = 1'b0;
    wake  = 1'bx;
    count = 8'bx;
    code  = 5'bx;
    range = 1'bx;
    repeat (3) @(posedge clk);
    #100;
    if (has_unknown({pd, pd_n, pre, pre_n, preset, preset_n, ready})) begin
      unknowns++;
      fail("unknown output after reset");
    end
    expect_sleep("reset");
    wake  = 1'b0;
    count = 8'd0;
    code  = code_high[4:0];
    range = 1'b1;
    #100;
    rst_n = 1'b1;
    checking = 1'b1;
    stay_asleep(5, "after reset with wake low");

    // rst_n while asleep
    @(posedge clk);
    #200;
    rst_n = 1'b0;
    stay_asleep(3, "rst_n low while asleep");
    #280;
    rst_n = 1'b1;
    stay_asleep(3, "rst_n released while asleep");

    // Plain wake-up and sleep
    wake_up(8'd5, 1'b0, "count 5");
    sleep_now("count 5, from ready");

    // Count zero gives one precharge cycle, 255 gives 256
    wake_up(8'd0, 1'b0, "count 0");
    sleep_now("count 0");
    wake_up(8'd255, 1'b0, "count 255");
    sleep_now("count 255");

    // count is sampled at the release only
    wake_up(8'd3, 1'b1, "count 3 changed after the release");
    sleep_now("count 3");

    // wake falls during the precharge
    @(posedge clk);
    #300;
    count = 8'd20;
    wake  = 1'b1;
    repeat (6) @(posedge clk);
    #SETTLE;
    expect_precharge("count 20, before wake falls");
    sleep_now("wake falls during precharge");

    // Clock stopped in the same instant as wake falls, from ready
    wake_up(8'd2, 1'b0, "count 2 before the clock stops");
    @(posedge clk);
    #200;
    clock_running = 1'b0;
    wake = 1'b0;
    #SETTLE;
    expect_sleep("clock stopped with wake, at once");
    #(20 * PERIOD);
    expect_sleep("clock stopped with wake, 20 us later");
    clock_running = 1'b1;
    stay_asleep(3, "clock running again");

    // Clock stopped with wake, during the precharge and with clk high
    @(posedge clk);
    #300;
    count = 8'd40;
    wake  = 1'b1;
    repeat (5) @(posedge clk);
    #100;
    expect_precharge("count 40, before the clock stops");
    clock_running = 1'b0;
    wake = 1'b0;
    #SETTLE;
    expect_sleep("clock stopped high with wake, at once");
    #(5 * PERIOD);
    expect_sleep("clock stopped high with wake, 5 us later");
    clock_running = 1'b1;
    stay_asleep(3, "clock running again after the stop in precharge");

    // wake pulses shorter than the synchroniser never release power-down
    @(posedge clk);
    #300;
    wake = 1'b1;
    @(posedge clk);
    #300;
    wake = 1'b0;
    stay_asleep(10, "wake pulse across one edge");
    @(posedge clk);
    #300;
    wake = 1'b1;
    repeat (2) @(posedge clk);
    #300;
    wake = 1'b0;
    stay_asleep(10, "wake pulse across two edges");
    @(posedge clk);
    #300;
    wake = 1'b1;
    #200;
    wake = 1'b0;
    stay_asleep(10, "wake pulse between edges");

    // rst_n inside the synchroniser, in its second stage, in precharge and in ready, each
    // released again through the synchroniser
    reset_during(1, 0, "rst_n after the first edge");
    reset_during(2, 0, "rst_n after the second edge");
    reset_during(4, 1, "rst_n in the second precharge cycle");
    reset_during(12, 2, "rst_n in ready");

    // Wake-up level in the high range at the 16 kHz code, with the high wake bench's count
    fork
      wake_up(count_high[7:0], 1'b0, $sformatf("count %0d, high range", count_high));
      wake_level(100e3, 400e3, $sformatf("wake-up, high range, code %0d, count %0d", code_high, count_high));
    join

    // Code, then range, changed while awake
    change_setting(5'd31, 1'b1, 200e3, "high range, code 31 while awake");
    change_setting(code_low[4:0], 1'b0, 500e3, $sformatf("low range, code %0d while awake", code_low));
    sleep_now("after the changes of setting");

    // Wake-up level in the low range at the 4 kHz code, with the low wake bench's count
    fork
      wake_up(count_low[7:0], 1'b0, $sformatf("count %0d, low range", count_low));
      wake_level(400e3, 800e3, $sformatf("wake-up, low range, code %0d, count %0d", code_low, count_low));
    join
    sleep_now("after the low range's wake-up");
    code  = code_high[4:0];
    range = 1'b1;

    // Wake-up works again after all of the above
    wake_up(8'd1, 1'b0, "count 1 at the end");
    sleep_now("count 1");

    $display("failures = %0d", failures);
    if (failures > 0 || unknowns > 0) $fatal(1, "plf_top_tb failed");
    $finish;
  end

  initial begin
    #(10000 * PERIOD);
    fail("time-out");
    $display("failures = %0d", failures);
    $fatal(1, "plf_top_tb timed out");
  end

endmodule

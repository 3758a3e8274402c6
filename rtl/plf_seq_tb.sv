// Self-checking testbench of plf_seq, with a reset test that fails on any unknown output.
`timescale 1ns / 1ps

module plf_seq_tb;

  localparam time PERIOD = 1000;
  localparam time SETTLE = 20;  // checks wait this long after an edge, enough for gate delays

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       rst_n;
  logic       wake;
  logic [7:0] count;
  wire        pd, pd_n, pre, pre_n, ready;

  int failures = 0;
  int unknowns = 0;
  bit checking = 1'b0;

  plf_seq dut (
    .clk(clk), .rst_n(rst_n), .wake(wake), .count(count),
    .pd(pd), .pd_n(pd_n), .pre(pre), .pre_n(pre_n), .ready(ready)
  );

  // CLOCK
  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // CHECKS
  // A reduction XOR is x when any bit is x or z. Icarus gives a wrong $isunknown on a
  // concatenation, so the outputs are checked this way.
  function automatic bit has_unknown(input logic [4:0] value);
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
        if (has_unknown({pd, pd_n, pre, pre_n, ready})) begin
          unknowns++;
          fail("unknown output");
        end
        if (pd_n !== !pd) fail("pd_n is not the complement of pd");
        if (pre_n !== !pre) fail("pre_n is not the complement of pre");
        if (wake !== 1'b1 || rst_n !== 1'b1) expect_sleep("wake or rst_n low");
        if (pre === 1'b1 && pd !== 1'b0) fail("precharge while powered down");
        if (ready === 1'b1 && (pd !== 1'b0 || pre !== 1'b0)) fail("ready during power-down or precharge");
      end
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
    repeat (2) begin
      @(posedge clk);
      #SETTLE;
      expect_sleep({name, ": inside the synchroniser"});
    end
    @(posedge clk);
    #SETTLE;
    expect_precharge({name, ": first precharge cycle"});
    if (change_count) count = ~value;
    for (int cycle = 1; cycle <= value; cycle++) begin
      @(posedge clk);
      #SETTLE;
      expect_precharge($sformatf("%s: precharge cycle %0d", name, cycle + 1));
    end
    @(posedge clk);
    #SETTLE;
    expect_ready({name, ": end of precharge"});
    repeat (3) begin
      @(posedge clk);
      #SETTLE;
      expect_ready({name, ": ready held"});
    end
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

  // STIMULUS
  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset test with wake and count unknown
    rst_n = 1'b0;
    wake  = 1'bx;
    count = 8'bx;
    repeat (3) @(posedge clk);
    #100;
    if (has_unknown({pd, pd_n, pre, pre_n, ready})) begin
      unknowns++;
      fail("unknown output after reset");
    end
    expect_sleep("reset");
    wake  = 1'b0;
    count = 8'd0;
    #100;
    rst_n = 1'b1;
    checking = 1'b1;
    stay_asleep(5, "after reset with wake low");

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

    // rst_n clears at once, and the release after it is synchronised again
    @(posedge clk);
    #300;
    count = 8'd10;
    wake  = 1'b1;
    repeat (6) @(posedge clk);
    #200;
    rst_n = 1'b0;
    #SETTLE;
    expect_sleep("rst_n low during precharge, at once");
    repeat (2) @(posedge clk);
    #300;
    rst_n = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #SETTLE;
      expect_sleep("release after rst_n, inside the synchroniser");
    end
    @(posedge clk);
    #SETTLE;
    expect_precharge("release after rst_n, first precharge cycle");
    sleep_now("after rst_n test");

    // Wake-up works again after all of the above
    wake_up(8'd1, 1'b0, "count 1 at the end");
    sleep_now("count 1");

    $display("failures = %0d", failures);
    if (failures > 0 || unknowns > 0) $fatal(1, "plf_seq testbench failed");
    $finish;
  end

  initial begin
    #(2000 * PERIOD);
    fail("time-out");
    $display("failures = %0d", failures);
    $fatal(1, "plf_seq testbench timed out");
  end

endmodule

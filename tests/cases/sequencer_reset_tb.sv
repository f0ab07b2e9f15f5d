`timescale 1ns / 1ps

module sequencer_reset_tb;

  `include "melwake_params.svh"

  `include "sequencer_derived.svh"


  logic [3:0]  A = 4'd3;
  logic        WE = 1'b0;
  logic [15:0] D = 16'h0000;
  logic        WCLK = 1'b0;
  logic        RST_N = 1'b1;

  // one macro asleep at power-up, one with PD already low
  logic        pd_first = 1'b1;
  logic        pd_second = 1'b0;
  wire  [15:0] q_first, q_second;
  wire         ready_first, ready_second;

  melwake first (
    .A(A), .WE(WE), .D(D), .Q(q_first), .PD(pd_first), .WCLK(WCLK), .RST_N(RST_N),
    .READY(ready_first)
  );

  melwake second (
    .A(A), .WE(WE), .D(D), .Q(q_second), .PD(pd_second), .WCLK(WCLK), .RST_N(RST_N),
    .READY(ready_second)
  );

  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("%0.3f ns FAIL %s", $realtime, what);
  endtask

  // a wait that never ends fails the run rather than hanging it
  localparam real END_NS = 5000.0;

  initial begin
    #(END_NS);
    fail("the testbench did not finish within its simulated time");
    $display("failures %0d", failures);
    $display("unknown_outputs %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #1.0;
    forever begin
      WCLK = 1'b1;
      #(PERIOD_NS / 2);
      WCLK = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  function automatic logic [15:0] word(input int address);
    return {4'(address), 4'(15 - address), 8'h96};
  endfunction

  // every output, at every change and at both edges of WCLK, once reset has been applied
  task automatic count_unknowns(input string name, input logic [3:0] en, input logic clamp,
                                input logic ready, input logic [15:0] q);
    int found;
    found = $isunknown(en) + $isunknown(clamp) + $isunknown(ready) + $isunknown(q);
    if (found > 0) begin
      unknown_outputs += found;
      $display("%0.3f ns UNKNOWN %s: EN=%b CLAMP=%b READY=%b Q=%b", $realtime, name, en, clamp,
               ready, q);
    end
  endtask

  always @(first.EN or first.CLAMP or ready_first or q_first or WCLK)
    if (watching) count_unknowns("first", first.EN, first.CLAMP, ready_first, q_first);

  always @(second.EN or second.CLAMP or ready_second or q_second or WCLK)
    if (watching) count_unknowns("second", second.EN, second.CLAMP, ready_second, q_second);

  task automatic expect_down(input string label);
    if (first.EN !== 4'b0000 || first.CLAMP !== 1'b1 || ready_first !== 1'b0 || q_first !== 16'h0000)
      fail($sformatf("%s: EN=%b CLAMP=%b READY=%b Q=%h, not in power-down", label, first.EN,
                     first.CLAMP, ready_first, q_first));
  endtask

  task automatic expect_awake(input string label, input int address);
    if (first.EN !== 4'b1111 || first.CLAMP !== 1'b0 || ready_first !== 1'b1
        || q_first !== word(address))
      fail($sformatf("%s: EN=%b CLAMP=%b READY=%b Q=%h, expected awake with Q %h", label,
                     first.EN, first.CLAMP, ready_first, q_first, word(address)));
  endtask

  // RST_N low a given time after a rise, then the power-down state a clock-to-output delay later
  task automatic reset_at(input string label, input real offset, input real width);
    @(posedge WCLK);
    #(offset);
    RST_N = 1'b0;
    if (width > T_CLK_SEQ_NS + 0.01) begin
      #(T_CLK_SEQ_NS + 0.01);
      expect_down(label);
      #(width - T_CLK_SEQ_NS - 0.01);
      RST_N = 1'b1;
    end else begin
      // a reset shorter than the outputs' delay: they still go down, after RST_N is back
      #(width);
      RST_N = 1'b1;
      #(T_CLK_SEQ_NS + 0.01 - width);
      expect_down(label);
    end
  endtask

  // rises from PD's fall to READY, with READY's read
  task automatic expect_wake(input string label, input int address);
    int rises;
    rises = 0;
    while (ready_first !== 1'b1 && rises < 12) begin
      @(posedge WCLK);
      rises++;
      #(T_CLK_SEQ_NS + 0.1);
    end
    if (rises != 8) fail($sformatf("%s: READY after %0d rises, expected 8", label, rises));
    #(READY_ACCESS_NS + 0.2);
    expect_awake(label, address);
  endtask

  initial begin
    for (int address = 0; address < 16; address++) begin
      first.mem[address] = word(address);
      second.mem[address] = word(address);
    end

    // reset at power-up, in the low phase, across two rises
    @(posedge WCLK);
    #2.5;
    RST_N = 1'b0;
    #(T_CLK_SEQ_NS);
    watching = 1'b1;
    #0.01;
    expect_down("power-up reset");
    repeat (2) @(posedge WCLK);
    #2.5;
    RST_N = 1'b1;
    repeat (4) @(posedge WCLK);
    #1.0;
    expect_down("power-down after reset");

    // wake, then reset while awake with PD low, short and across rises
    @(posedge WCLK);
    #2.5;
    pd_first = 1'b0;
    expect_wake("wake after reset", 3);

    // the second macro has woken from the release by now
    if (second.EN !== 4'b1111 || second.CLAMP !== 1'b0 || ready_second !== 1'b1
        || q_second !== word(3))
      fail($sformatf("second macro after reset: EN=%b CLAMP=%b READY=%b Q=%h", second.EN,
                     second.CLAMP, ready_second, q_second));
    reset_at("reset while awake", 2.5, 5.0);
    expect_wake("wake after reset while awake", 3);
    reset_at("short reset in the high phase", 0.5, 0.6);
    expect_wake("wake after a short reset", 3);

    // reset in the middle of a wake, PD raised during it
    A = 4'd9;
    pd_first = 1'b1;
    repeat (8) @(posedge WCLK);
    #2.5;
    pd_first = 1'b0;
    repeat (4) @(posedge WCLK);
    #2.5;
    RST_N = 1'b0;
    #(T_CLK_SEQ_NS + 0.01);
    expect_down("reset mid-wake");
    pd_first = 1'b1;
    #4.0;
    RST_N = 1'b1;
    repeat (6) @(posedge WCLK);
    #1.0;
    expect_down("power-down after mid-wake reset");

    // reset in the middle of a sleep
    #1.5;
    pd_first = 1'b0;
    expect_wake("wake ahead of mid-sleep reset", 9);
    @(posedge WCLK);
    #2.5;
    pd_first = 1'b1;
    pd_second = 1'b1;
    repeat (2) @(posedge WCLK);
    reset_at("reset mid-sleep", 2.5, 4.0);
    repeat (6) @(posedge WCLK);
    #1.0;
    expect_down("power-down after mid-sleep reset");
    if (second.EN !== 4'b0000 || second.CLAMP !== 1'b1 || ready_second !== 1'b0)
      fail("second macro not in power-down after its reset");

    $display("failures %0d", failures);
    $display("unknown_outputs %0d", unknown_outputs);
    $finish;
  end

endmodule

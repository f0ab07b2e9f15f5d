`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HALF = 2.0;

  logic       PD = 1'b1;
  logic       WCLK = 1'b0;
  logic       RST_N;
  logic [3:0] EN;
  logic       CLAMP, READY;

  int failures = 0;
  int unknown_outputs = 0;
  int gated_edges = 0;
  bit watching = 1'b0;

  sequencer dut (.PD(PD), .WCLK(WCLK), .RST_N(RST_N), .EN(EN), .CLAMP(CLAMP), .READY(READY));

  always #(HALF) WCLK = !WCLK;

  always @(posedge dut.gated_clock) gated_edges++;

  // outputs never unknown once reset has been applied
  always @(EN or CLAMP or READY or posedge WCLK) begin
    if (watching && ^{EN, CLAMP, READY} === 1'bx) begin
      unknown_outputs++;
      $display("%0.1f ns unknown output EN=%b CLAMP=%b READY=%b", $realtime, EN, CLAMP, READY);
    end
  end

  task automatic expect_state(input string label, input [3:0] en, input clamp, input ready);
    if (EN !== en || CLAMP !== clamp || READY !== ready) begin
      failures++;
      $display("%0.1f ns FAIL %s: EN=%b CLAMP=%b READY=%b, expected EN=%b CLAMP=%b READY=%b",
               $realtime, label, EN, CLAMP, READY, en, clamp, ready);
    end
  endtask

  task automatic expect_true(input string label, input bit condition);
    if (!condition) begin
      failures++;
      $display("%0.1f ns FAIL %s", $realtime, label);
    end
  endtask

  // to just after the next rising edge of WCLK
  task automatic next_edge();
    @(posedge WCLK);
    #0.5;
  endtask

  // stand in the middle of the low phase
  task automatic to_low_phase();
    @(negedge WCLK);
    #1.0;
  endtask

  task automatic expect_quiet(input string label, input int cycles);
    int start;
    start = gated_edges;
    repeat (cycles) next_edge();
    expect_true($sformatf("%s: gated clock quiet (%0d edges)", label, gated_edges - start),
                gated_edges == start);
  endtask

  task automatic expect_asleep(input string label);
    expect_state(label, 4'b0000, 1'b1, 1'b0);
    expect_true({label, ": synchroniser asleep"},
                dut.wake_sync1 === 1'b0 && dut.wake_sync2 === 1'b0);
  endtask

  task automatic expect_awake(input string label);
    expect_state(label, 4'b1111, 1'b0, 1'b1);
    expect_true({label, ": synchroniser awake"},
                dut.wake_sync1 === 1'b1 && dut.wake_sync2 === 1'b1);
  endtask

  task automatic wake_sequence(input string label);
    int start;
    to_low_phase();
    PD = 1'b0;
    start = gated_edges;
    next_edge(); expect_state({label, " edge 1"}, 4'b0000, 1'b1, 1'b0);
    next_edge(); expect_state({label, " edge 2"}, 4'b0000, 1'b1, 1'b0);
    next_edge(); expect_state({label, " edge 3"}, 4'b0001, 1'b1, 1'b0);
    next_edge(); expect_state({label, " edge 4"}, 4'b0011, 1'b1, 1'b0);
    next_edge(); expect_state({label, " edge 5"}, 4'b0111, 1'b1, 1'b0);
    next_edge(); expect_state({label, " edge 6"}, 4'b1111, 1'b1, 1'b0);
    next_edge(); expect_state({label, " edge 7"}, 4'b1111, 1'b0, 1'b0);
    next_edge(); expect_state({label, " edge 8"}, 4'b1111, 1'b0, 1'b1);
    expect_true($sformatf("%s: 8 gated edges, saw %0d", label, gated_edges - start),
                gated_edges - start == 8);
    expect_quiet({label, " settled"}, 10);
    expect_awake({label, " settled"});
  endtask

  task automatic sleep_sequence(input string label);
    int start;
    to_low_phase();
    PD = 1'b1;
    start = gated_edges;
    next_edge(); expect_state({label, " edge 1"}, 4'b1111, 1'b0, 1'b1);
    next_edge(); expect_state({label, " edge 2"}, 4'b1111, 1'b0, 1'b0);
    next_edge(); expect_state({label, " edge 3"}, 4'b1111, 1'b1, 1'b0);
    next_edge(); expect_state({label, " edge 4"}, 4'b0000, 1'b1, 1'b0);
    expect_quiet({label, " from edge 5"}, 10);
    expect_true($sformatf("%s: 4 gated edges, saw %0d", label, gated_edges - start),
                gated_edges - start == 4);
    expect_asleep({label, " settled"});
  endtask

  initial begin
    #0.1;
    RST_N = 1'b0;
    #0.9;
    watching = 1'b1;
    expect_asleep("in reset");
    repeat (3) next_edge();
    expect_asleep("held in reset");

    to_low_phase();
    RST_N = 1'b1;
    expect_quiet("asleep after reset", 10);
    expect_asleep("asleep after reset");

    wake_sequence("wake");
    sleep_sequence("sleep");

    // PD falling in the high phase: edge 1 is the next rising edge
    @(posedge WCLK);
    #1.0;
    PD = 1'b0;
    repeat (7) next_edge();
    expect_state("high-phase wake edge 7", 4'b1111, 1'b0, 1'b0);
    next_edge();
    expect_state("high-phase wake edge 8", 4'b1111, 1'b0, 1'b1);
    expect_quiet("high-phase wake settled", 5);

    // asynchronous reset from the awake state
    to_low_phase();
    #0.3;
    RST_N = 1'b0;
    #0.1;
    expect_asleep("reset while awake");
    next_edge();
    expect_asleep("reset held with PD low");
    to_low_phase();
    RST_N = 1'b1;
    expect_state("wake after reset edge 1", 4'b0000, 1'b1, 1'b0);
    repeat (8) next_edge();
    expect_awake("wake after reset release");
    expect_quiet("awake after reset release", 5);

    // reset in the middle of a wake
    sleep_sequence("sleep ahead of mid-wake reset");
    to_low_phase();
    PD = 1'b0;
    repeat (4) next_edge();
    expect_state("mid-wake edge 4", 4'b0011, 1'b1, 1'b0);
    PD = 1'b1;
    #0.2;
    RST_N = 1'b0;
    #0.1;
    expect_asleep("reset mid-wake");
    to_low_phase();
    RST_N = 1'b1;
    expect_quiet("asleep after mid-wake reset", 5);
    expect_asleep("asleep after mid-wake reset");

    // short PD pulse inside one low phase: the edge ending it samples PD high again
    to_low_phase();
    PD = 1'b0;
    #0.5;
    PD = 1'b1;
    #0.1;
    expect_quiet("after a short low pulse", 10);
    expect_asleep("after a short low pulse");

    // short PD pulse across a rising edge: loaded into the first stage, must drain
    @(posedge WCLK);
    #1.5;
    PD = 1'b0;
    #1.0;
    PD = 1'b1;
    repeat (8) next_edge();
    expect_true("pulse across an edge: CLAMP held", CLAMP === 1'b1 && READY === 1'b0);
    expect_quiet("after a pulse across an edge", 10);
    expect_asleep("after a pulse across an edge");

    // short PD high pulse while awake, across a rising edge
    wake_sequence("wake ahead of high pulse");
    @(posedge WCLK);
    #1.5;
    PD = 1'b1;
    #1.0;
    PD = 1'b0;
    repeat (12) next_edge();
    expect_quiet("after a high pulse", 10);
    expect_awake("after a high pulse");

    // PD back up in the middle of a wake
    sleep_sequence("sleep ahead of aborted wake");
    to_low_phase();
    PD = 1'b0;
    repeat (5) next_edge();
    expect_state("aborted wake edge 5", 4'b0111, 1'b1, 1'b0);
    PD = 1'b1;
    repeat (3) next_edge();
    expect_state("aborted wake, EN dropped", 4'b0000, 1'b1, 1'b0);
    expect_quiet("after aborted wake", 10);
    expect_asleep("after aborted wake");

    $display("failures %0d", failures);
    $display("unknown_outputs %0d", unknown_outputs);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module model_restart_tb;

  `include "melwake_params.svh"

  localparam real WCLK_HALF_NS = 2.0;
  localparam real EXACT_NS = 0.002;
  localparam real IDLE_NS = 20.0;
  localparam real AFTER_WLEN_NS = 0.1;
  localparam real T_SAE_Q_MIN_NS = T_SAE_Q_RISE_NS < T_SAE_Q_FALL_NS ? T_SAE_Q_RISE_NS : T_SAE_Q_FALL_NS;
  localparam int  MAX_WINDOWS = 8;

  logic [3:0]  A = 4'd0;
  logic        WE = 1'b0;
  logic [15:0] D = 16'h0000;
  wire  [15:0] Q;
  logic        PD = 1'b1;
  logic        WCLK = 1'b0;
  logic        RST_N = 1'b0;
  wire         READY;

  melwake dut (.A(A), .WE(WE), .D(D), .Q(Q), .PD(PD), .WCLK(WCLK), .RST_N(RST_N), .READY(READY));

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("%0.3f ns FAIL %s", $realtime, what);
  endtask

  function automatic bit near(input realtime time_ns, input realtime expected);
    return time_ns - expected < EXACT_NS && expected - time_ns < EXACT_NS;
  endfunction

  function automatic real later(input real first, input real second);
    return first > second ? first : second;
  endfunction

  // windows the model opens, and when Q last changed
  realtime windows [0:MAX_WINDOWS - 1];
  int      window_count = 0;
  realtime q_changed = 0.0;

  always @(dut.window_opened) begin
    if (window_count < MAX_WINDOWS) windows[window_count] = dut.window_opened;
    window_count++;
  end

  always @(Q) q_changed = $realtime;

  task automatic expect_windows(input string label, input int count, input realtime first,
                                input realtime last);
    if (window_count != count)
      fail($sformatf("%s: %0d windows, expected %0d", label, window_count, count));
    else if (!near(windows[0], first) || !near(windows[count - 1], last))
      fail($sformatf("%s: windows at %0.3f and %0.3f ns, expected %0.3f and %0.3f ns", label,
                     windows[0], windows[count - 1], first, last));
  endtask

  task automatic expect_read(input string label, input logic [3:0] address, input realtime window);
    if (Q !== dut.mem[address])
      fail($sformatf("%s: Q %h, word %0d holds %h", label, Q, address, dut.mem[address]));
    if (q_changed < window + T_WLEN_SAE_NS + T_SAE_Q_MIN_NS - EXACT_NS)
      fail($sformatf("%s: Q moved at %0.3f ns, before its window's SAE", label, q_changed));
  endtask

  task automatic start_case();
    #(IDLE_NS);
    window_count = 0;
  endtask

  // reads and writes, each cut or left alone; times are those of the model's pins
  task automatic cases();
    realtime first, cut, window;

    // read left alone
    start_case();
    first = $realtime;
    A = 4'd1;
    #(IDLE_NS);
    expect_windows("uncut read", 1, first + T_A_WLEN_NS, first + T_A_WLEN_NS);
    expect_read("uncut read", 4'd1, first + T_A_WLEN_NS);

    // read cut by an address change just after its WLEN
    start_case();
    first = $realtime;
    A = 4'd2;
    #(T_A_WLEN_NS + AFTER_WLEN_NS);
    cut = $realtime;
    A = 4'd3;
    window = cut + later(T_CUT_A_WLEN_NS, T_A_WLEN_NS);
    #(IDLE_NS);
    expect_windows("read cut by the address", 2, first + T_A_WLEN_NS, window);
    expect_read("read cut by the address", 4'd3, window);

    // the same, with a third change while the restart waits for precharge
    start_case();
    first = $realtime;
    A = 4'd4;
    #(T_A_WLEN_NS + AFTER_WLEN_NS);
    cut = $realtime;
    A = 4'd5;
    #(AFTER_WLEN_NS);
    A = 4'd6;
    window = later(cut + T_CUT_A_WLEN_NS, $realtime + T_A_WLEN_NS);
    #(IDLE_NS);
    expect_windows("change during the restart", 2, first + T_A_WLEN_NS, window);
    expect_read("change during the restart", 4'd6, window);

    // a second change during the first pulse, and one after SAE, cost nothing
    start_case();
    A = 4'd7;
    #(T_A_WLEN_NS / 2);
    first = $realtime;
    A = 4'd8;
    #(IDLE_NS);
    expect_windows("change before the window", 1, first + T_A_WLEN_NS, first + T_A_WLEN_NS);
    start_case();
    first = $realtime;
    A = 4'd9;
    #(T_A_WLEN_NS + T_WLEN_SAE_NS + AFTER_WLEN_NS);
    cut = $realtime;
    A = 4'd10;
    #(IDLE_NS);
    expect_windows("change after SAE", 2, first + T_A_WLEN_NS, cut + T_A_WLEN_NS);
    expect_read("change after SAE", 4'd10, cut + T_A_WLEN_NS);

    // read cut by WE just after its WLEN: the write waits for its restart
    start_case();
    first = $realtime;
    A = 4'd11;
    D = 16'h3C5A;
    #(T_A_WLEN_NS + AFTER_WLEN_NS);
    cut = $realtime;
    WE = 1'b1;
    window = cut + later(T_CUT_WE_WLEN_NS, T_WE_WLEN_NS);
    #(window + T_WLEN_WL_NS - $realtime - 0.01);
    if (dut.mem[11] === 16'h3C5A) fail("read cut by WE: the word was written early");
    #0.02;
    if (dut.mem[11] !== 16'h3C5A) fail("read cut by WE: the word was not written");
    #(IDLE_NS);
    WE = 1'b0;
    expect_windows("read cut by WE", 2, first + T_A_WLEN_NS, window);

    // write cut by an address change inside its window, and one left alone
    start_case();
    first = $realtime;
    D = 16'h5AA5;
    WE = 1'b1;
    #(T_WE_WLEN_NS + T_WRITE_WINDOW_NS - AFTER_WLEN_NS);
    cut = $realtime;
    A = 4'd12;
    #(IDLE_NS);
    WE = 1'b0;
    expect_windows("write cut by the address", 2, first + T_WE_WLEN_NS,
                   cut + later(T_CUT_A_WLEN_NS, T_A_WLEN_NS));
    start_case();
    first = $realtime;
    D = 16'hA55A;
    WE = 1'b1;
    #(T_WE_WLEN_NS + T_WRITE_WINDOW_NS + AFTER_WLEN_NS);
    cut = $realtime;
    A = 4'd13;
    #(IDLE_NS);
    WE = 1'b0;
    expect_windows("address after the write window", 2, first + T_WE_WLEN_NS, cut + T_A_WLEN_NS);
    if (dut.mem[12] !== 16'hA55A) fail("uncut write: the word was not written");
  endtask

  initial begin
    fork
      forever begin
        #(WCLK_HALF_NS) WCLK = 1'b1;
        #(WCLK_HALF_NS) WCLK = 1'b0;
      end
    join_none
    for (int address = 0; address < 16; address++)
      dut.mem[address] = 16'h1111 * address ^ 16'h0F0F;

    // wake
    #2.05 RST_N = 1'b1;
    #1.0 PD = 1'b0;
    @(posedge READY);

    cases();
    if (dut.sense_errors != 0) fail($sformatf("%0d sense errors", dut.sense_errors));
    $display("failures %0d", failures);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module access_tb;

  localparam real WCLK_HALF_NS = 2.0;
  localparam real RESET_RELEASE_NS = 2.05;
  localparam real TIMEOUT_NS = 20.0;

  logic [3:0]  A = 4'h0;
  logic        WE = 1'b0;
  logic [15:0] D = 16'h0000;
  logic [15:0] Q;
  logic        PD = 1'b1;
  logic        WCLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        READY;

  melwake dut (.A(A), .WE(WE), .D(D), .Q(Q), .PD(PD), .WCLK(WCLK), .RST_N(RST_N), .READY(READY));

  string       array;
  int          ready_word, from_word, to_word;
  real         pd_ns, wclk_ns, first_ns, address_ns;
  real         ready_at, settled_at;
  logic [15:0] expected;

  task automatic fail(input string reason);
    $display("model bench: %s", reason);
    $fatal(1);
  endtask

  // times are those of the macro deck's pins at half swing
  initial begin
    if (!$value$plusargs("array=%s", array) || !$value$plusargs("ready_word=%d", ready_word)
        || !$value$plusargs("from=%d", from_word) || !$value$plusargs("to=%d", to_word)
        || !$value$plusargs("pd_ns=%f", pd_ns) || !$value$plusargs("wclk_ns=%f", wclk_ns)
        || !$value$plusargs("first_ns=%f", first_ns)
        || !$value$plusargs("address_ns=%f", address_ns))
      fail("needs +array, +ready_word, +from, +to, +pd_ns, +wclk_ns, +first_ns and +address_ns");
    if (pd_ns <= RESET_RELEASE_NS || first_ns <= pd_ns || address_ns <= first_ns)
      fail("reset, the power-down release and the two address changes must come in that order");
    $readmemh(array, dut.mem);
    A = ready_word[3:0];
    expected = dut.mem[to_word];
    if ($isunknown(expected) || $isunknown(dut.mem[from_word]) || $isunknown(dut.mem[ready_word]))
      fail("the array file does not fill the words read");
    // a READY read of the clamped value would pass without reaching Q
    if (dut.mem[ready_word] === 16'h0000)
      fail("READY's word equals the clamped Q");

    fork
      begin
        #(wclk_ns);
        forever begin
          WCLK = 1'b1;
          #(WCLK_HALF_NS);
          WCLK = 1'b0;
          #(WCLK_HALF_NS);
        end
      end
      begin
        #(RESET_RELEASE_NS) RST_N = 1'b1;
      end
      begin
        #(pd_ns) PD = 1'b0;
      end
      begin
        #(first_ns);
        if (Q !== dut.mem[ready_word])
          fail($sformatf("Q is %h before the first change, not READY's word %0d", Q, ready_word));
        A = from_word[3:0];
        #(address_ns - first_ns);
        if (Q !== dut.mem[from_word])
          fail($sformatf("Q is %h before the change, not word %0d", Q, from_word));
        A = to_word[3:0];
      end
    join_none

    // wake
    @(posedge READY);
    ready_at = $realtime;
    if (!dut.rail_good) fail("READY rose while the rail was below 95%");
    if (ready_at >= first_ns) fail("READY rose after the first address change");

    // READY's read, the read of the change's first word, then the change
    #(address_ns - $realtime);
    fork : settle
      begin
        wait (Q === expected);
        settled_at = $realtime;
        disable settle;
      end
      begin
        #(TIMEOUT_NS);
        fail($sformatf("Q is %h %0.1f ns after the change, not word %0d", Q, TIMEOUT_NS, to_word));
      end
    join
    if (dut.sense_errors != 0) fail($sformatf("%0d sense errors", dut.sense_errors));

    $display("model_wake_ns = %0.4f", ready_at - pd_ns);
    $display("model_access_ns = %0.4f", settled_at - address_ns);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module melwake (
  input  logic [3:0]  A,
  input  logic        WE,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        PD,
  input  logic        WCLK,
  input  logic        RST_N,
  output logic        READY
);

  // stage delays and the rail ramp, measured on the blocks at one corner
  `include "melwake_params.svh"

  // SAE comes from the replica path, which runs beside the selected wordline from WLEN
  localparam real T_SAE_Q_MAX_NS = T_SAE_Q_RISE_NS > T_SAE_Q_FALL_NS ? T_SAE_Q_RISE_NS : T_SAE_Q_FALL_NS;
  localparam real T_ACCESS_NS = T_A_WLEN_NS + T_WLEN_SAE_NS + T_SAE_Q_MAX_NS;
  localparam real T_READY_ACCESS_NS = T_READY_WLEN_NS + T_WLEN_SAE_NS + T_SAE_Q_MAX_NS;
  localparam real SENSE_MARGIN_NS = T_WLEN_SAE_NS - T_WLEN_WL_NS - T_WL_SPLIT_NS;

  // 95% of the supply at T_RAMP_NS after EN0, on a single time constant
  localparam real RAIL_TAU_NS = T_RAMP_NS / $ln(20.0);
  localparam real RAIL_STEP_NS = 0.05;
  localparam real RAIL_GOOD = 0.95;

  // sequencer, each output delayed by its own clock to output
  logic [3:0] en_seq;
  logic       clamp_seq, ready_seq;

  sequencer seq (
    .PD   (PD),
    .WCLK (WCLK),
    .RST_N(RST_N),
    .EN   (en_seq),
    .CLAMP(clamp_seq),
    .READY(ready_seq)
  );

  logic [3:0] EN;
  logic       CLAMP;

  assign #(T_CLK_EN_NS) EN = en_seq;
  assign #(T_CLK_CLAMP_NS) CLAMP = clamp_seq;
  assign #(T_CLK_READY_NS) READY = ready_seq;

  // gated rail
  real vvdd = 0.0;
  bit  rail_good;

  assign rail_good = vvdd >= RAIL_GOOD * VDD_V;

  // The decay of the rail in power-down is not modelled: the periphery counts as off once the
  // last segment opens, and every wake starts from a collapsed rail, as in the transistor benches.
  always @(EN) begin
    if (EN === 4'b0000) vvdd = 0.0;
  end

  always begin
    wait (EN !== 4'b0000 && EN !== 4'bxxxx && vvdd < 0.999 * VDD_V);
    #(RAIL_STEP_NS);
    if (EN !== 4'b0000)
      vvdd = VDD_V - (VDD_V - vvdd) * $exp(-RAIL_STEP_NS / RAIL_TAU_NS);
  end

  // array on its own supply, kept through power-down
  logic [15:0] mem [0:15];

  // output latches, cleared while CLAMP is high
  logic [15:0] q_latch;
  int          sense_errors = 0;

  assign Q = (CLAMP === 1'b0) ? q_latch : 16'h0000;

  // A window is open from a read's WLEN to its SAE, and from a write's WLEN for T_WRITE_WINDOW_NS.
  // A start while one is open closes it, and no window opens until that start's restart delay has
  // run, because the timing block waits for the old wordline to fall and for precharge.
  realtime window_opened = -1.0e9;
  realtime window_closes = -1.0e9;
  realtime restart_at = -1.0e9;

  function automatic real wlen_delay(input real ordinary, input real cut);
    if ($realtime >= window_opened && $realtime < window_closes) begin
      window_closes = $realtime;
      restart_at = $realtime + cut;
    end
    return restart_at - $realtime > ordinary ? restart_at - $realtime : ordinary;
  endfunction

  always @(CLAMP) begin
    if (CLAMP !== 1'b0) begin
      q_latch = 16'h0000;
      window_closes = $realtime;
    end
  end

  // every cycle has a number, and a later start cancels what an earlier one still has to do
  int unsigned cycle = 0;

  task automatic run_cycle(input int unsigned number, input real to_wlen, input real to_cut_wlen,
                           input bit write);
    logic [3:0]  address;
    logic [15:0] data;
    logic [15:0] word;
    logic [15:0] rising, falling;

    // CLAMP holds the cycle latch clear, so a start under CLAMP is dropped. The transistors would
    // still run one whose pulse outlasts CLAMP's release.
    if (CLAMP !== 1'b0) return;
    #(wlen_delay(to_wlen, to_cut_wlen));
    if (number != cycle || CLAMP !== 1'b0) return;
    window_opened = $realtime;
    window_closes = $realtime + (write ? T_WRITE_WINDOW_NS : T_WLEN_SAE_NS);

    // input latches close as WLEN rises, and a rail below 95% spoils the cycle
    address = A;
    data = D;
    if (!rail_good || $isunknown(address)) begin
      sense_errors++;
      if (write && !$isunknown(address)) mem[address] = 'x;
      if (!write) begin
        #(T_WLEN_SAE_NS + T_SAE_Q_MAX_NS);
        if (number == cycle && CLAMP === 1'b0) q_latch = 'x;
      end
      return;
    end

    if (write) begin
      #(T_WLEN_WL_NS);
      if (number != cycle || CLAMP !== 1'b0) return;
      mem[address] = data;
      return;
    end

    // the amplifiers decide right only if the split has reached five 3-sigma offsets at SAE
    #(T_WLEN_SAE_NS);
    if (number != cycle || CLAMP !== 1'b0) return;
    if (rail_good && SENSE_MARGIN_NS >= 0.0) begin
      word = mem[address];
    end else begin
      sense_errors++;
      word = 'x;
    end

    // Once SAE has fired the output latches take the decision even if a new cycle has started.
    // The whole word moves at the delay of the slower direction among the bits that change.
    rising = word & ~q_latch;
    falling = ~word & q_latch;
    if (rising != 0 && falling != 0) #(T_SAE_Q_MAX_NS);
    else if (rising != 0 || $isunknown(word)) #(T_SAE_Q_RISE_NS);
    else #(T_SAE_Q_FALL_NS);
    if (CLAMP !== 1'b0) return;
    q_latch = word;
  endtask

  // Address transitions and the rises of WE and READY start a cycle. Only a WE cycle writes, and
  // only while READY is high. A cut READY cycle restarts as a read, with the address's delay.
  always @(A) begin
    cycle++;
    fork run_cycle(cycle, T_A_WLEN_NS, T_CUT_A_WLEN_NS, 1'b0); join_none
  end

  always @(posedge WE) begin
    cycle++;
    fork run_cycle(cycle, T_WE_WLEN_NS, T_CUT_WE_WLEN_NS, READY === 1'b1); join_none
  end

  always @(posedge READY) begin
    cycle++;
    fork run_cycle(cycle, T_READY_WLEN_NS, T_CUT_A_WLEN_NS, 1'b0); join_none
  end

endmodule

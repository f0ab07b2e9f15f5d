module sequencer (
  input  logic       PD,
  input  logic       WCLK,
  input  logic       RST_N,
  output logic [3:0] EN,
  output logic       CLAMP,
  output logic       READY
);

  // wake request synchroniser, 1 = awake
  logic wake_sync1, wake_sync2;
  logic released;
  logic gated_clock;

  // settled when every state bit agrees with READY and PD agrees too
  logic idle, pd_settled;
  assign idle = (wake_sync1 == READY) && (wake_sync2 == READY)
             && (EN == {4{READY}}) && (released == READY);
  assign pd_settled = PD ^ READY;

  // The gate is an OR with the clock, so it can only close or open while WCLK is high and the
  // last pulse is never cut short. The a21o is placed by hand because its B1 device pair has the
  // NMOS on VSS and the PMOS on the output node, so a closed gate draws nothing from VDD as WCLK
  // toggles. PD reaches the gate on its own input, and while idle is low no PD glitch gets through.
  sg13g2_a21o_1 clock_gate (
    .X (gated_clock),
    .A1(pd_settled),
    .A2(idle),
    .B1(WCLK)
  );

  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) begin
      wake_sync1 <= 1'b0;
      wake_sync2 <= 1'b0;
      EN         <= 4'b0000;
      released   <= 1'b0;
      READY      <= 1'b0;
    end else begin
      wake_sync1 <= !PD;
      wake_sync2 <= wake_sync1;

      // wake: one step an edge; sleep: READY, then CLAMP, then every EN
      EN[0]    <= wake_sync2 || (EN[0] && released);
      EN[1]    <= (wake_sync2 && EN[0]) || (EN[1] && released);
      EN[2]    <= (wake_sync2 && EN[1]) || (EN[2] && released);
      EN[3]    <= (wake_sync2 && EN[2]) || (EN[3] && released);
      released <= EN[3] && ((wake_sync1 && wake_sync2) || READY);
      READY    <= released && wake_sync1 && wake_sync2;
    end
  end

  assign CLAMP = !released;

endmodule

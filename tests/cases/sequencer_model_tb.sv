`timescale 1ns / 1ps

module sequencer_model_tb;

  `include "melwake_params.svh"

  `include "sequencer_derived.svh"

  localparam real FIRST_RISE_NS = 1.0;
  localparam real ACCESS_NS = T_A_WLEN_NS + T_WLEN_SAE_NS + T_SAE_Q_NS;
  localparam real SETTLED_NS = T_CLK_SEQ_NS + 0.5;
  localparam real EXACT_NS = 0.002;
  localparam real LOW_PHASE_NS = 3.0;
  localparam real END_NS = 40000.0;

  // activity before READY during a wake
  localparam int QUIET = 0;
  localparam int CLAMPED = 1;
  localparam int RELEASED = 2;
  localparam int WE_HELD = 3;

  logic [3:0]  A = 4'd0;
  logic        WE = 1'b0;
  logic [15:0] D = 16'h0000;
  logic        PD = 1'b1;
  logic        WCLK = 1'b0;
  logic        RST_N = 1'b1;
  wire  [15:0] Q;
  wire         READY;

  melwake dut (
    .A    (A),
    .WE   (WE),
    .D    (D),
    .Q    (Q),
    .PD   (PD),
    .WCLK (WCLK),
    .RST_N(RST_N),
    .READY(READY)
  );

  int failures = 0;
  int early_q_words = 0;
  int first_reads = 0;
  bit checking = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("%0.3f ns FAIL %s", $realtime, what);
  endtask

  initial begin
    #(FIRST_RISE_NS);
    forever begin
      WCLK = 1'b1;
      #(PERIOD_NS / 2);
      WCLK = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  initial begin
    #(END_NS);
    $display("bench ran past %0.0f ns", END_NS);
    $fatal(1);
  end

  // reference sequence, stepped on every WCLK rise
  bit         ref_sync1 = 1'b0, ref_sync2 = 1'b0, ref_released = 1'b0, ref_ready = 1'b0;
  logic [3:0] ref_en = 4'b0000;

  function automatic bit at_rest();
    return ref_sync1 == ref_ready && ref_sync2 == ref_ready && ref_en == {4{ref_ready}}
        && ref_released == ref_ready && PD === !ref_ready;
  endfunction

  task automatic ref_clear();
    ref_sync1 = 1'b0;
    ref_sync2 = 1'b0;
    ref_en = 4'b0000;
    ref_released = 1'b0;
    ref_ready = 1'b0;
  endtask

  task automatic ref_step();
    bit first, second, was_ready;
    first = ref_sync1;
    second = ref_sync2;
    was_ready = ref_ready;
    ref_sync1 = !PD;
    ref_sync2 = first;
    if (!ref_released) begin
      // one segment an edge while the synchronised request stands; every segment off once it goes
      if (!second) ref_en = 4'b0000;
      else if (ref_en != 4'b1111) ref_en = {ref_en[2:0], 1'b1};
      else if (first) ref_released = 1'b1;
    end else begin
      // READY follows the request, CLAMP comes one edge after READY falls, the segments one more
      ref_ready = first && second;
      ref_released = (first && second) || was_ready;
    end
  endtask

  // time bookkeeping
  realtime last_rise = -1.0e6;
  realtime last_reset = -1.0e6;
  realtime last_pd = -1.0e6;
  bit      rest_at_rise = 1'b1;
  int      gated_edges = 0;

  function automatic bit near(input realtime when);
    return $realtime - when < EXACT_NS && when - $realtime < EXACT_NS;
  endfunction

  function automatic bit near_rise(input real margin);
    real since;
    since = $realtime - FIRST_RISE_NS;
    since = since - PERIOD_NS * $floor(since / PERIOD_NS + 0.5);
    return since < margin && since > -margin;
  endfunction

  task automatic expect_outputs(input string label, input logic [5:0] state);
    if ({dut.EN, dut.CLAMP, READY} !== state)
      fail($sformatf("%s: EN=%b CLAMP=%b READY=%b, expected EN=%b CLAMP=%b READY=%b", label,
                     dut.EN, dut.CLAMP, READY, state[5:2], state[1], state[0]));
  endtask

  task automatic compare(input string label);
    expect_outputs(label, {ref_en, !ref_released, ref_ready});
    if (dut.seq.wake_sync1 !== ref_sync1 || dut.seq.wake_sync2 !== ref_sync2)
      fail($sformatf("%s: synchroniser %b%b, expected %b%b", label, dut.seq.wake_sync1,
                     dut.seq.wake_sync2, ref_sync1, ref_sync2));
  endtask

  always @(posedge WCLK) begin
    rest_at_rise = at_rest();
    last_rise = $realtime;
    if (RST_N !== 1'b1) ref_clear();
    else ref_step();
    #(SETTLED_NS);
    if (checking) compare("after a WCLK rise");
  end

  always @(negedge RST_N) begin
    last_reset = $realtime;
    ref_clear();
  end

  always @(PD) begin
    last_pd = $realtime;
    if (checking && near_rise(0.05)) fail("stimulus: PD moved within 50 ps of a WCLK rise");
  end

  // sequencer outputs move only their clock-to-output delay after a WCLK rise or a reset
  task automatic check_edge(input string name, input real delay);
    if (checking && !near(last_rise + delay) && !near(last_reset + delay))
      fail($sformatf("%s moved off its edge: EN=%b CLAMP=%b READY=%b, %0.3f ns after a rise", name,
                     dut.EN, dut.CLAMP, READY, $realtime - last_rise));
  endtask

  always @(dut.EN) check_edge("EN", T_CLK_EN_NS);
  always @(dut.CLAMP) check_edge("CLAMP", T_CLK_CLAMP_NS);
  always @(READY) check_edge("READY", T_CLK_READY_NS);

  // A gated edge on a WCLK rise is wrong at rest. A runt edge is only expected where PD returns to
  // the settled level in the low phase, and the output check above catches it if it moves anything.
  always @(posedge dut.seq.gated_clock) begin
    gated_edges++;
    if (checking && RST_N === 1'b1) begin
      if (near_rise(EXACT_NS)) begin
        if (near(last_rise) ? rest_at_rise : at_rest()) fail("flip-flops clocked at rest");
      end else if (!near(last_pd)) begin
        fail("gated clock rose away from WCLK's rise and PD's move");
      end
    end
  end

  // array contents as the bench knows them, and every word ever stored
  logic [15:0] stored [0:15];
  bit          ever_stored [0:65535];
  logic [3:0]  last_read_address = 4'd0;
  int          activity = 0;
  realtime     last_activity = -1.0e6;
  bit          ready_seen = 1'b0;
  int          garbage_count = 0;

  // Words k and k + 8 always hold a pattern and its inverse, so that a move of A3 in power-down
  // reaches the opposite of the last word read.
  task automatic store(input logic [3:0] address, input logic [15:0] value);
    stored[address] = value;
    stored[address ^ 4'd8] = ~value;
    ever_stored[value] = 1'b1;
    ever_stored[~value] = 1'b1;
  endtask

  function automatic logic [15:0] garbage();
    logic [15:0] value;
    do begin
      garbage_count++;
      value = 16'h6C93 ^ (garbage_count * 16'h1F35);
    end while (ever_stored[value] || value == 16'h0000);
    return value;
  endfunction

  task automatic check_array(input string label);
    for (int address = 0; address < 16; address++)
      if (dut.mem[address] !== stored[address])
        fail($sformatf("%s: word %0d holds %h, stored %h", label, address, dut.mem[address],
                       stored[address]));
  endtask

  always @(A or posedge WE) begin
    activity++;
    last_activity = $realtime;
  end

  // A read that the bench fires less than an access time before CLAMP's release, or after it, can
  // show its word before READY. Such words are counted apart from the failures.
  realtime last_release = -1.0e6;

  always @(posedge READY) ready_seen = 1'b1;
  always @(posedge dut.CLAMP) ready_seen = 1'b0;
  always @(negedge dut.CLAMP) last_release = $realtime;

  always @(posedge dut.CLAMP) begin
    #(EXACT_NS);
    if (checking && Q !== 16'h0000) fail($sformatf("Q %h with CLAMP high", Q));
  end

  always @(Q) begin
    if (checking) begin
      if ($isunknown(Q)) fail($sformatf("Q unknown: %b", Q));
      else if (Q !== 16'h0000 && !ever_stored[Q]) fail($sformatf("Q shows %h, never stored", Q));
      if (Q !== 16'h0000 && !ready_seen) begin
        if (dut.CLAMP !== 1'b0) begin
          fail($sformatf("Q %h while clamped", Q));
        end else if (last_activity < last_release - ACCESS_NS) begin
          fail($sformatf("Q %h after CLAMP's release with no access before READY", Q));
        end else begin
          early_q_words++;
          $display("%0.3f ns EARLY Q %h after CLAMP's release and before READY", $realtime, Q);
        end
      end
    end
  end

  // READY's read, wherever a wake reaches READY and the bench leaves the pins alone
  task automatic ready_read(input logic [3:0] address, input int mark);
    #(READY_ACCESS_NS + 0.3);
    if (activity != mark || READY !== 1'b1) return;
    first_reads++;
    last_read_address = address;
    if (Q !== stored[address])
      fail($sformatf("READY's read of word %0d: Q %h, stored %h", address, Q, stored[address]));
  endtask

  always @(posedge READY) begin
    if (checking) fork ready_read(A, activity); join_none
  end

  // stimulus
  task automatic after_rise(input real offset);
    @(posedge WCLK);
    #(offset);
  endtask

  // to the next point at a given time after a rise
  task automatic to_phase(input real offset);
    real since;
    since = $realtime - FIRST_RISE_NS;
    since = since - PERIOD_NS * $floor(since / PERIOD_NS);
    #(since <= offset ? offset - since : PERIOD_NS - since + offset);
  endtask

  task automatic quiet(input string label, input int count);
    int start;
    start = gated_edges;
    repeat (count) @(posedge WCLK);
    #(SETTLED_NS);
    if (gated_edges != start) fail($sformatf("%s: %0d gated edges at rest", label, gated_edges - start));
  endtask

  // another address and a WE pulse with a word never stored, held as for a write, A put back
  task automatic stir();
    D = garbage();
    A = A ^ 4'b0101;
    #0.4;
    WE = 1'b1;
    #1.0;
    WE = 1'b0;
    #1.0;
    A = A ^ 4'b0101;
    #0.2;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] value);
    A = address;
    D = value;
    #1.0;
    WE = 1'b1;
    #3.0;
    WE = 1'b0;
    #2.0;
  endtask

  task automatic read_word(input string label, input logic [3:0] address);
    if (A === address) begin
      A = address ^ 4'b0001;
      #(ACCESS_NS + 0.3);
    end
    A = address;
    #(ACCESS_NS + 0.3);
    last_read_address = address;
    if (Q !== stored[address])
      fail($sformatf("%s: read of word %0d gave %h, stored %h", label, address, Q, stored[address]));
  endtask

  // writes of a new pattern to two word pairs, then every word read back
  task automatic accesses(input string label, input int round);
    for (int pair = 0; pair < 2; pair++) begin
      logic [3:0]  address;
      logic [15:0] value;
      address = 4'((round * 3 + pair * 5) % 8);
      value = {4'(round), 4'(address), 8'h5A} ^ 16'h0F00;
      write_word(address, value);
      write_word(address ^ 4'd8, ~value);
      store(address, value);
    end
    for (int address = 0; address < 16; address++) read_word(label, 4'(address));
    check_array(label);
  endtask

  // in power-down, A moves to the word opposite the last one read
  task automatic move_opposite();
    A = last_read_address ^ 4'd8;
  endtask

  function automatic logic [5:0] wake_state(input int rise);
    case (rise)
      1, 2:    return {4'b0000, 1'b1, 1'b0};
      3:       return {4'b0001, 1'b1, 1'b0};
      4:       return {4'b0011, 1'b1, 1'b0};
      5:       return {4'b0111, 1'b1, 1'b0};
      6:       return {4'b1111, 1'b1, 1'b0};
      7:       return {4'b1111, 1'b0, 1'b0};
      default: return {4'b1111, 1'b0, 1'b1};
    endcase
  endfunction

  function automatic logic [5:0] sleep_state(input int rise);
    case (rise)
      1:       return {4'b1111, 1'b0, 1'b1};
      2:       return {4'b1111, 1'b0, 1'b0};
      3:       return {4'b1111, 1'b1, 1'b0};
      default: return {4'b0000, 1'b1, 1'b0};
    endcase
  endfunction

  // rises 1 to 8 of a wake whose PD already fell, with pin activity before READY
  task automatic wake_rises(input string label, input int kind);
    int start;
    start = gated_edges;
    for (int rise = 1; rise <= 8; rise++) begin
      @(posedge WCLK);
      #(SETTLED_NS);
      expect_outputs($sformatf("%s, rise %0d", label, rise), wake_state(rise));
      if (kind == CLAMPED && rise <= 5) stir();
      if (kind == RELEASED && rise == 6) stir();
      if (kind == RELEASED && rise == 7) begin
        D = garbage();
        WE = 1'b1;
        #1.0;
        WE = 1'b0;
      end
      if (kind == WE_HELD && rise == 6) begin
        D = garbage();
        WE = 1'b1;
      end
    end
    #(READY_ACCESS_NS - SETTLED_NS + T_CLK_READY_NS + 0.3);
    WE = 1'b0;
    last_read_address = A;
    if (Q !== stored[A]) fail($sformatf("%s: first read of word %0d gave %h, stored %h", label, A, Q,
                                        stored[A]));
    quiet({label, ", awake"}, 8);
    if (gated_edges - start != 8)
      fail($sformatf("%s: %0d gated edges, expected 8", label, gated_edges - start));
    check_array(label);
  endtask

  task automatic wake(input string label, input real phase, input int kind);
    if (kind != QUIET) begin
      after_rise(0.5);
      stir();
    end
    after_rise(phase);
    PD = 1'b0;
    wake_rises(label, kind);
  endtask

  task automatic sleep(input string label, input real phase);
    int start;
    after_rise(phase);
    PD = 1'b1;
    start = gated_edges;
    for (int rise = 1; rise <= 4; rise++) begin
      @(posedge WCLK);
      #(SETTLED_NS);
      expect_outputs($sformatf("%s, rise %0d", label, rise), sleep_state(rise));
    end
    if (Q !== 16'h0000) fail($sformatf("%s: Q %h in power-down", label, Q));
    quiet({label, ", asleep"}, 8);
    if (gated_edges - start != 4)
      fail($sformatf("%s: %0d gated edges, expected 4", label, gated_edges - start));
    move_opposite();
  endtask

  // RST_N pulled in the low phase, held for two rises and released in the low phase
  task automatic reset_pulse(input string label);
    to_phase(LOW_PHASE_NS);
    RST_N = 1'b0;
    #(T_CLK_SEQ_NS + 0.1);
    expect_outputs({label, ", in reset"}, {4'b0000, 1'b1, 1'b0});
    if (Q !== 16'h0000) fail($sformatf("%s: Q %h in reset", label, Q));
    move_opposite();
    repeat (2) @(posedge WCLK);
    to_phase(LOW_PHASE_NS);
    RST_N = 1'b1;
  endtask

  // reset after a number of wake rises, 0 being power-down and 8 awake; PD stays low through it
  task automatic reset_in_wake(input int rises);
    string label;
    label = $sformatf("reset after wake rise %0d", rises);
    after_rise(1.0);
    PD = 1'b0;
    repeat (rises) @(posedge WCLK);
    #(SETTLED_NS);
    if (rises > 0) expect_outputs({label, ", before reset"}, wake_state(rises));
    reset_pulse(label);
    wake_rises({label, ", wake after release"}, QUIET);
  endtask

  // reset after a number of sleep rises; PD stays high, so the macro stays in power-down
  task automatic reset_in_sleep(input int rises);
    string label;
    label = $sformatf("reset after sleep rise %0d", rises);
    after_rise(1.0);
    PD = 1'b1;
    repeat (rises) @(posedge WCLK);
    #(SETTLED_NS);
    expect_outputs({label, ", before reset"}, sleep_state(rises));
    reset_pulse(label);
    quiet({label, ", after release"}, 8);
    expect_outputs({label, ", after release"}, {4'b0000, 1'b1, 1'b0});
    check_array(label);
  endtask

  task automatic settle(input string label);
    int calm, waited;
    calm = 0;
    waited = 0;
    while (calm < 3) begin
      @(posedge WCLK);
      #(SETTLED_NS);
      calm = at_rest() ? calm + 1 : 0;
      waited++;
      if (waited > 40) begin
        fail({label, ": never came to rest"});
        return;
      end
    end
  endtask

  // a PD pulse from the settled state; its end moves off a rise where it would meet one
  task automatic pd_pulse(input bit level, input real phase, input real width);
    string label;
    real finish;
    finish = phase + width;
    finish = finish - PERIOD_NS * $floor(finish / PERIOD_NS);
    if (finish < 0.15 || finish > PERIOD_NS - 0.15) width = width + 0.3;
    label = $sformatf("PD %s pulse of %0.1f ns, %0.1f ns after a rise", level ? "high" : "low",
                      width, phase);
    after_rise(phase);
    PD = level;
    #(width);
    if (dut.EN === 4'b0000) move_opposite();
    PD = !level;
    settle(label);
    if (!level) move_opposite();
    check_array(label);
  endtask

  initial begin
    for (int address = 0; address < 8; address++)
      store(4'(address), {4'(address), 4'(15 - address), 8'hA5});
    for (int address = 0; address < 16; address++) dut.mem[address] = stored[address];

    #0.3;
    RST_N = 1'b0;
    #(T_CLK_SEQ_NS + 0.05);
    checking = 1'b1;
    expect_outputs("in reset at power-up", {4'b0000, 1'b1, 1'b0});
    repeat (2) @(posedge WCLK);
    #(LOW_PHASE_NS);
    RST_N = 1'b1;
    quiet("power-down after reset", 8);
    expect_outputs("power-down after reset", {4'b0000, 1'b1, 1'b0});

    // wake and sleep with PD moving in either phase of WCLK
    wake("wake, PD falling in the low phase", LOW_PHASE_NS, QUIET);
    accesses("accesses after the first wake", 1);
    sleep("sleep, PD rising in the low phase", LOW_PHASE_NS);
    wake("wake, PD falling in the high phase", 0.6, QUIET);
    sleep("sleep, PD rising in the high phase", 1.4);

    // pin activity before READY: no write lands and Q stays low
    wake("wake with A and WE moving while clamped", 2.5, CLAMPED);
    accesses("accesses after a wake with activity", 2);
    sleep("sleep after a wake with activity", LOW_PHASE_NS);
    wake("wake with WE held high through READY", 2.5, WE_HELD);
    sleep("sleep after WE held high", LOW_PHASE_NS);
    wake("wake with A and WE moving between CLAMP's release and READY", 2.5, RELEASED);
    accesses("accesses after activity before READY", 3);
    sleep("sleep after activity before READY", LOW_PHASE_NS);

    // RST_N in every state
    for (int rises = 0; rises <= 8; rises++) begin
      reset_in_wake(rises);
      sleep($sformatf("sleep after reset in wake rise %0d", rises), LOW_PHASE_NS);
    end
    for (int rises = 1; rises <= 4; rises++) begin
      wake($sformatf("wake ahead of reset in sleep rise %0d", rises), LOW_PHASE_NS, QUIET);
      reset_in_sleep(rises);
    end

    // PD pulses from under a cycle to a whole sequence, at four phases against WCLK; pulses shorter
    // than a cycle across a rise are where the gate could once stop with unequal stages
    for (int phase_index = 0; phase_index < 4; phase_index++) begin
      real phase;
      phase = 0.3 + 1.03 * phase_index;
      for (int width_index = 0; width_index < 16; width_index++) begin
        real width;
        width = width_index < 6 ? 0.4 + 0.9 * width_index : 4.0 * (width_index - 6) + 6.5;
        pd_pulse(1'b0, phase, width);
      end
      wake($sformatf("wake ahead of high pulses at %0.2f ns", phase), LOW_PHASE_NS, QUIET);
      for (int width_index = 0; width_index < 16; width_index++) begin
        real width;
        width = width_index < 6 ? 0.4 + 0.9 * width_index : 4.0 * (width_index - 6) + 6.5;
        pd_pulse(1'b1, phase, width);
      end
      sleep($sformatf("sleep after high pulses at %0.2f ns", phase), LOW_PHASE_NS);
    end

    check_array("end");
    if (dut.sense_errors != 0) fail($sformatf("the model counted %0d sense errors", dut.sense_errors));
    if (first_reads == 0) fail("no READY read was checked");
    $display("first_reads %0d", first_reads);
    $display("early_q_words %0d", early_q_words);
    $display("failures %0d", failures);
    $finish;
  end

endmodule

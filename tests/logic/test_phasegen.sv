// Self-checking testbench of the phase generator
`timescale 1ns / 1ps

module test_phasegen;

  localparam real HALF_PERIOD = 62.5;
  localparam int RELEASE_EDGE = 18;  // two synchroniser edges and 16 precharge clocks

  logic       CLK = 1'b0;
  logic       EN = 1'b1;
  logic       TEST = 1'b0;
  logic       TBUF = 1'b0;
  logic [1:0] TSEL = 2'd0;
  logic [3:0] ROT;
  logic       PA, PB, PRE, TBEN;
  logic [3:0] SEL;

  logic clock_on = 1'b0;
  logic watch_unknown = 1'b0;
  int failures = 0;
  int unknown_outputs = 0;
  string first_failure = "";
  logic [3:0] upset_value;  // static, because Icarus forces no automatic variable

  phasegen dut (.*);

  always #(HALF_PERIOD) CLK = clock_on ? ~CLK : 1'b0;

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      if (first_failure == "") first_failure = $sformatf("%s at %0.1f ns", message, $realtime);
      $display("error: %s at %0.1f ns", message, $realtime);
    end
  endtask

  task automatic check_cleared(input string when);
    check({PRE, PB, PA} === 3'b110, {"PRE, PB, PA not cleared ", when});
    check(ROT === 4'b0001, {"ROT not 0001 ", when});
    check(TBEN === 1'b0, {"TBEN not low ", when});
    check(SEL === 4'b0000, {"SEL not zero ", when});
  endtask

  // Every output known once EN has first fallen. The reduction XOR stands in for $isunknown,
  // which Icarus 13 gets wrong inside a logical AND.
  always @(ROT, PA, PB, PRE, TBEN, SEL, watch_unknown) begin
    if (watch_unknown && ^{ROT, PA, PB, PRE, TBEN, SEL} === 1'bx) begin
      unknown_outputs++;
      check(1'b0, $sformatf("unknown output (ROT %b PA %b PB %b PRE %b TBEN %b SEL %b)", ROT, PA, PB, PRE, TBEN, SEL));
    end
  end

  // Wake-up: count edges from EN to the release of PRE, then follow 24 phases
  task automatic wake_and_follow(input real enable_offset);
    int edge_count = 0;
    @(posedge CLK);
    #(enable_offset) EN = 1'b1;
    while (edge_count < RELEASE_EDGE) begin
      @(posedge CLK);
      edge_count++;
      @(negedge CLK);
      if (edge_count < RELEASE_EDGE) begin
        check(PRE === 1'b1, $sformatf("PRE fell after edge %0d", edge_count));
        check({PA, PB, ROT} === 6'b01_0001, "PA, PB or ROT moved during PRE");
      end else begin
        check(PRE === 1'b0, "PRE still high at the release edge");
      end
    end
    for (int phase = 0; phase < 24; phase++) begin
      if (phase > 0) @(negedge CLK);
      check(PRE === 1'b0, "PRE came back while running");
      check(PA === (phase % 2 == 0) && PB === (phase % 2 == 1), $sformatf("PA, PB wrong in phase %0d", phase));
      check(ROT === 4'b0001 << ((phase / 2) % 4), $sformatf("ROT %b in phase %0d", ROT, phase));
    end
  endtask

  function automatic logic one_hot(input logic [3:0] value);
    return value === 4'b0001 || value === 4'b0010 || value === 4'b0100 || value === 4'b1000;
  endfunction

  // Upset of the rotation state: the value is forced on ROT across a PA-to-PB edge, where the
  // ring holds, so the registers take it whether they are RTL variables or the netlist's flops.
  // It must be one-hot after four updates and step in order from the first one-hot update on.
  task automatic upset_rotation(input logic [3:0] value);
    logic [3:0] previous;
    upset_value = value;
    while (PA !== 1'b1) @(negedge CLK);
    force dut.ROT = upset_value;
    @(posedge CLK);
    #1 release dut.ROT;
    check(ROT === value, $sformatf("upset %b did not take", value));
    for (int update = 1; update <= 8; update++) begin
      previous = ROT;
      repeat (2) @(negedge CLK);
      check(PA === 1'b1 && PB === 1'b0, $sformatf("PA, PB wrong %0d updates after upset %b", update, value));
      if (one_hot(previous))
        check(ROT === {previous[2:0], previous[3]}, $sformatf("ROT %b after %b, %0d updates after upset %b", ROT, previous, update, value));
      if (update == 4) check(one_hot(ROT), $sformatf("ROT %b four updates after upset %b", ROT, value));
    end
  endtask

  // Upset of the phases: PA and PB both forced high across one edge
  task automatic upset_phases();
    while (PA !== 1'b1) @(negedge CLK);
    force dut.PA = 1'b1;
    force dut.PB = 1'b1;
    @(posedge CLK);
    #1 release dut.PA;
    release dut.PB;
    @(negedge CLK);
    for (int phase = 0; phase < 8; phase++) begin
      logic previous;
      previous = PA;
      @(negedge CLK);
      check(PA === ~PB && ^{PA, PB} !== 1'bx, $sformatf("PA %b PB %b, %0d clocks after the phase upset", PA, PB, phase + 2));
      check(PA === ~previous, $sformatf("PA stopped %0d clocks after the phase upset", phase + 2));
    end
    for (int update = 0; update < 8; update++) begin
      logic [3:0] previous;
      while (PA !== 1'b1) @(negedge CLK);
      previous = ROT;
      repeat (2) @(negedge CLK);
      check(one_hot(ROT) && ROT === {previous[2:0], previous[3]}, $sformatf("ROT %b after %b following the phase upset", ROT, previous));
    end
  endtask

  initial begin
    // Reset with the clock stopped
    #20 EN = 1'b0;
    #0.1 watch_unknown = 1'b1;
    check_cleared("after EN fell with no clock");
    #100 clock_on = 1'b1;
    repeat (4) @(negedge CLK);
    check_cleared("with EN low and the clock running");

    wake_and_follow(30.0);

    // Test mode holds state 0 at the next update boundary
    TEST = 1'b1;
    repeat (6) @(negedge CLK);
    for (int phase = 0; phase < 16; phase++) begin
      @(negedge CLK);
      check(ROT === 4'b0001, "ROT moved in test mode");
      check(PA !== PB && ^{PA, PB} !== 1'bx, "PA, PB stopped in test mode");
    end
    while (PB !== 1'b1) @(negedge CLK);
    TEST = 1'b0;
    for (int wait_clocks = 0; wait_clocks < 8 && ROT === 4'b0001; wait_clocks++) @(negedge CLK);
    check(ROT === 4'b0010 && PA === 1'b1, "rotation did not resume at state 1");
    for (int step = 0; step < 6; step++) begin
      logic [3:0] expected;
      expected = {ROT[2:0], ROT[3]};
      repeat (2) @(negedge CLK);
      check(ROT === expected, $sformatf("rotation order broken after test mode, ROT %b", ROT));
    end

    // Upsets of the rotation state, every value, and of the phases
    for (int value = 0; value < 16; value++) upset_rotation(value[3:0]);
    upset_phases();

    // Buffer enable and select
    TBUF = 1'b1;
    for (int select = 0; select < 4; select++) begin
      TSEL = select[1:0];
      #5 check(TBEN === 1'b1 && SEL === 4'b0001 << select, $sformatf("SEL %b for TSEL %0d", SEL, select));
    end
    TBUF = 1'b0;
    #5 check(TBEN === 1'b0 && SEL === 4'b0000, "TBEN or SEL on with TBUF low");
    TBUF = 1'b1;

    // Power-down with the clock stopped in the middle of a PA
    while (!(PA === 1'b1 && ROT !== 4'b0001)) @(negedge CLK);
    clock_on = 1'b0;
    #200 check(PA === 1'b1 && TBEN === 1'b1, "state lost before EN fell");
    EN = 1'b0;
    #0.1 check_cleared("within 0.1 ns of EN falling, no clock");
    #1000 check_cleared("1 us after EN fell, no clock");
    TBUF = 1'b0;

    // Second wake-up with the enable right after a clock edge
    clock_on = 1'b1;
    repeat (3) @(negedge CLK);
    check_cleared("after the clock restarted with EN low");
    TSEL = 2'd3;
    TBUF = 1'b1;
    wake_and_follow(1.0);
    check(SEL === 4'b1000, "SEL3 off while enabled");
    EN = 1'b0;
    #0.1 check_cleared("within 0.1 ns of EN falling, clock running");
    repeat (4) @(negedge CLK);
    check_cleared("four clocks after EN fell");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures == 0) $display("PASS");
    else $display("FAIL: %s", first_failure);
    $finish(0);
  end

  initial begin
    #200000;
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (first_failure == "") $display("FAIL: timeout");
    else $display("FAIL: timeout after %s", first_failure);
    $finish(0);
  end

endmodule

// Reset test of the phase generator: unknown outputs after EN has been low, for each power-up order
`timescale 1ns / 1ps

module power_up #(
    parameter int ORDER = 0,
    parameter int VARIANT = 0
) (
    output int   unknown,
    output int   failures,
    output logic done
);

  localparam real HALF_PERIOD = 62.5;
  localparam int OUTPUTS = 14;

  // EN starts low by its declaration in order 0 alone, so that no event marks its first value
  logic       EN = ORDER == 0 ? 1'b0 : 1'bx;
  logic       CLK = 1'b0;
  logic       TEST, NARROW, TBUF;
  logic [1:0] TSEL;
  logic [3:0] ROT;
  logic       PA, PB, PRE, NAR, TBEN;
  logic [3:0] SEL;

  logic clock_on = 1'b0;
  logic reset_seen = 1'b0;
  logic released = 1'b0;
  logic [OUTPUTS-1:0] seen = '0;
  wire  [OUTPUTS-1:0] outputs = {ROT, PA, PB, PRE, NAR, TBEN, SEL};

  phasegen dut (.*);

  // Clock from its idle level, first edge half a period after it starts
  always begin
    wait (clock_on);
    #(HALF_PERIOD) if (clock_on) CLK = ~CLK;
  end

  // Inputs other than EN: held low, held high, or switched at every change of EN
  initial begin
    unknown = 0;
    failures = 0;
    done = 1'b0;
    TEST = VARIANT == 1;
    NARROW = VARIANT == 1;
    TBUF = VARIANT == 1;
    TSEL = 2'((ORDER + VARIANT) % 4);
  end

  always @(EN)
    if (VARIANT == 2) begin
      TEST = EN === 1'b1;
      NARROW = EN !== 1'b1;
      TBUF = EN !== 1'b1;
      TSEL = TSEL + 2'd1;
    end

  // Unknown bits from 0.1 ns after EN is first seen low, on every change and every 5 ns
  initial begin
    wait (EN === 1'b0);
    #0.1 reset_seen = 1'b1;
  end

  function automatic logic [OUTPUTS-1:0] unknown_bits(input logic [OUTPUTS-1:0] value);
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      unknown_bits[bit_index] = value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1;
  endfunction

  task automatic look();
    logic [OUTPUTS-1:0] fresh;
    if (!reset_seen) return;
    fresh = unknown_bits(outputs) & ~seen;
    if (fresh != '0) begin
      $display("error: order %0d variant %0d: unknown output at %0.1f ns (ROT %b PA %b PB %b PRE %b NAR %b TBEN %b SEL %b)",
               ORDER, VARIANT, $realtime, ROT, PA, PB, PRE, NAR, TBEN, SEL);
      seen |= fresh;
    end
  endtask

  always @(outputs, reset_seen) look();
  always #5 look();

  always @(negedge PRE) if (EN === 1'b1) released = 1'b1;

  task automatic start_clock(input logic idle);
    CLK = idle;
    clock_on = 1'b1;
  endtask

  task automatic run_and_finish();
    released = 1'b0;
    repeat (40) @(posedge CLK);
    if (!released) begin
      failures++;
      $display("error: order %0d variant %0d: PRE never fell after EN rose", ORDER, VARIANT);
    end
    #1 look();
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) unknown += seen[bit_index];
    done = 1'b1;
  endtask

  initial begin
    case (ORDER)
      // EN low before the clock starts
      0, 1: begin
        if (ORDER == 1) #10 EN = 1'b0;
        #190 start_clock(1'b0);
        #330 EN = 1'b1;
      end
      // Clock running from power-up with EN low
      2: begin
        EN = 1'b0;
        start_clock(1'b0);
        #530 EN = 1'b1;
      end
      // Clock running from power-up with EN high, EN falls between edges
      3: begin
        EN = 1'b1;
        start_clock(1'b0);
        #340 EN = 1'b0;
        #440 EN = 1'b1;
      end
      // EN falls with no clock at all, clock stopped low and stopped high
      4, 5: begin
        EN = 1'b1;
        CLK = ORDER == 5;
        #100 EN = 1'b0;
        #300 start_clock(ORDER == 5);
        #380 EN = 1'b1;
      end
      // EN falls and rises in the same instant as a rising edge
      6: begin
        EN = 1'b1;
        start_clock(1'b0);
        repeat (3) @(posedge CLK);
        EN = 1'b0;
        repeat (4) @(posedge CLK);
        EN = 1'b1;
      end
      // EN low for 2 ns between two edges, the only reset
      7: begin
        EN = 1'b1;
        start_clock(1'b0);
        repeat (3) @(posedge CLK);
        #20 EN = 1'b0;
        #2 EN = 1'b1;
      end
      // EN toggled three times within one period, ending high
      8: begin
        EN = 1'b1;
        start_clock(1'b0);
        repeat (3) @(posedge CLK);
        repeat (3) begin
          #10 EN = 1'b0;
          #10 EN = 1'b1;
        end
      end
      // EN floating at power-up, then driven low with the clock running
      9: begin
        EN = 1'bz;
        start_clock(1'b0);
        #300 EN = 1'b0;
        #480 EN = 1'b1;
      end
      // EN rises before the clock has ever run
      10: begin
        EN = 1'b0;
        #200 EN = 1'b1;
        #300 start_clock(1'b0);
      end
      // EN falls and the clock stops in the same instant, EN rises with no clock, then it restarts
      11: begin
        EN = 1'b0;
        start_clock(1'b0);
        #300 EN = 1'b1;
        repeat (24) @(posedge CLK);
        #10;
        EN = 1'b0;
        clock_on = 1'b0;
        #400 EN = 1'b1;
        #300 start_clock(CLK);
      end
      // EN rises 0.1 ns before a rising edge, and at a falling edge
      12, 13: begin
        EN = 1'b0;
        start_clock(1'b0);
        repeat (3) @(posedge CLK);
        if (ORDER == 12) #(2 * HALF_PERIOD - 0.1) EN = 1'b1;
        else begin
          @(negedge CLK);
          EN = 1'b1;
        end
      end
      default: $fatal(1, "no power-up order %0d", ORDER);
    endcase
    if (!clock_on) start_clock(CLK);
    run_and_finish();
  end

endmodule

module reset_phasegen;

  localparam int ORDERS = 14;
  localparam int VARIANTS = 3;

  int   unknown[ORDERS * VARIANTS];
  int   failures[ORDERS * VARIANTS];
  logic done[ORDERS * VARIANTS];

  for (genvar order = 0; order < ORDERS; order++) begin : orders
    for (genvar variant = 0; variant < VARIANTS; variant++) begin : variants
      power_up #(.ORDER(order), .VARIANT(variant)) case_under_test (
          .unknown(unknown[order * VARIANTS + variant]),
          .failures(failures[order * VARIANTS + variant]),
          .done(done[order * VARIANTS + variant])
      );
    end
  end

  function automatic logic all_done();
    for (int index = 0; index < ORDERS * VARIANTS; index++)
      if (done[index] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  task automatic finish(input int extra_failures);
    int unknown_total = 0, failure_total = extra_failures;
    for (int index = 0; index < ORDERS * VARIANTS; index++) begin
      unknown_total += unknown[index];
      failure_total += failures[index];
    end
    $display("orders = %0d", ORDERS * VARIANTS);
    $display("unknown_outputs = %0d", unknown_total);
    $display("failures = %0d", failure_total);
    $display("end of reset_phasegen");
    $finish(0);
  endtask

  initial begin
    #1;
    while (!all_done()) #100;
    finish(0);
  end

  initial begin
    #50000;
    for (int index = 0; index < ORDERS * VARIANTS; index++)
      if (done[index] !== 1'b1) $display("error: power-up order %0d variant %0d did not finish", index / VARIANTS, index % VARIANTS);
    finish(1);
  end

endmodule

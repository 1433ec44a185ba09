// Phase generator of the charge-rotation filter. EN low clears every register at once, so the
// switches drop to the precharge state without a clock. After EN rises and passes a two-flop
// synchroniser, PRE is held for 16 more clocks, then each update runs PA and PB for one clock
// period each and the one-hot rotation state steps at the end of PB (held at state 0 in test mode).
// NARROW is synchronised like TEST and reaches NAR only at an update boundary, while C_R sits at VCM.
// The rotation ring and the phase pair correct themselves, so a lost or extra bit is gone within
// one rotation. ROT, PA, PB and PRE are flop outputs because they feed the break-before-make
// driver directly.

module phasegen (
    input  logic       CLK,
    input  logic       EN,
    input  logic       TEST,
    input  logic       NARROW,
    input  logic       TBUF,
    input  logic [1:0] TSEL,
    output logic [3:0] ROT,
    output logic       PA,
    output logic       PB,
    output logic       PRE,
    output logic       NAR,
    output logic       TBEN,
    output logic [3:0] SEL
);

  localparam int unsigned PRECHARGE_CLOCKS = 16;

  logic [1:0] enable_sync;
  logic [1:0] test_sync;
  logic [1:0] narrow_sync;
  logic [3:0] precharge_count;
  logic       enabled;
  logic       test_mode;
  logic       running;
  logic       rotate;
  logic [3:0] ring_next;

  assign enabled   = enable_sync[1];
  assign test_mode = test_sync[1];

  // Enable synchroniser
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};
  end

  // TEST is sampled twice so that a change near the update edge cannot split the one-hot state.
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) test_sync <= 2'b00;
    else     test_sync <= {test_sync[0], TEST};
  end

  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) narrow_sync <= 2'b00;
    else     narrow_sync <= {narrow_sync[0], NARROW};
  end

  // Bandwidth mode: free to follow during precharge, otherwise changed with the rotation state, so a
  // unit leaves or joins C_R between a reset and the next connect
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN)                 NAR <= 1'b0;
    else if (PRE || rotate)  NAR <= narrow_sync[1];
  end

  // Precharge hold
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      precharge_count <= '0;
      PRE             <= 1'b1;
    end else if (enabled && PRE) begin
      precharge_count <= precharge_count + 4'd1;
      if (precharge_count == 4'(PRECHARGE_CLOCKS - 1)) PRE <= 1'b0;
    end
  end

  // Phases and rotation
  assign running   = enabled && (!PRE || precharge_count == 4'(PRECHARGE_CLOCKS - 1));
  assign rotate    = running && PB && !PRE;
  assign ring_next = {ROT[2:0], ~|ROT[2:0]};

  // PB follows PA rather than swapping with it, so PA and PB are complements one clock after any
  // upset. The ring feeds back a 1 only when ROT[2:0] are all low: extra bits shift out and a lost
  // bit is replaced, and any value is one-hot again within three updates.
  always_ff @(posedge CLK or negedge EN) begin
    if (!EN) begin
      PA  <= 1'b0;
      PB  <= 1'b1;
      ROT <= 4'b0001;
    end else begin
      if (running) begin
        PA <= ~PA;
        PB <= PA;
      end else begin
        PA <= 1'b0;
        PB <= 1'b1;
      end
      if (rotate) ROT <= test_mode ? 4'b0001 : ring_next;
    end
  end

  // Test buffer enable and select
  assign TBEN = TBUF & EN;
  assign SEL  = TBEN ? (4'b0001 << TSEL) : 4'b0000;

endmodule

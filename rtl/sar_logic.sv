// Frame timing, redundant-search code register and output register of the SAR ADC.

module sar_logic
  import sar_sets_pkg::*;
(
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [1:0] TRIM,
  input  logic       DEC,
  input  logic       RDY,
  output logic [9:0] CODE,
  output logic       CMP_EN,
  output logic       TRACK,
  output logic       TOP,
  output logic       DRV_EN,
  output logic [9:0] DOUT,
  output logic       DONE,
  output logic       SAMPLE,
  output logic       DEC_OUT
);

  localparam logic [5:0] LAST_CYCLE = 6'd39;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       run_n;  // asserted low at once, released on a CLK rising edge

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // FRAME COUNTER
  logic [5:0] cycle;
  logic [5:0] next_cycle;
  logic [1:0] trim_frame;
  logic [5:0] steps;

  assign next_cycle = (cycle == LAST_CYCLE) ? 6'd0 : cycle + 6'd1;
  assign steps      = {2'b00, step_count(trim_frame)};

  // The counter rests at the last cycle in reset, so the first edge after
  // release starts a frame at cycle 0.
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) cycle <= LAST_CYCLE;
    else        cycle <= next_cycle;

  // PHASES ON RISING EDGES
  logic track_rise;
  logic load;
  logic primed;
  logic phase_edge;
  logic phase_clock;

  // These registers change only at the edges into cycles 0, 1, 37-M and
  // 38-M, so they are clocked only there.
  assign phase_edge = !run_n || next_cycle <= 6'd1
                    || next_cycle == 6'd37 - steps || next_cycle == 6'd38 - steps;

  sar_clock_gate phase_gate (
    .clk    (CLK),
    .enable (phase_edge),
    .gated  (phase_clock)
  );

  always_ff @(posedge phase_clock or negedge run_n)
    if (!run_n) begin
      TOP        <= 1'b1;
      track_rise <= 1'b0;
      DRV_EN     <= 1'b1;
      SAMPLE     <= 1'b0;
      DONE       <= 1'b0;
      load       <= 1'b1;
      primed     <= 1'b0;
    end else begin
      TOP        <= next_cycle <= 6'd36 - steps;
      track_rise <= next_cycle <= 6'd37 - steps;
      DRV_EN     <= next_cycle >= 6'd38 - steps;
      SAMPLE     <= next_cycle == 6'd37 - steps;
      DONE       <= next_cycle == 6'd0 && primed;
      load       <= next_cycle <= 6'd37 - steps;
      if (next_cycle == 6'd0) primed <= 1'b1;
    end

  // PHASES ON FALLING EDGES
  logic track_fall;

  // CMP_EN changes only here, so CLK AND CMP_EN has no glitch and carries
  // exactly the rising edges of cycles 40-M to 39.
  always_ff @(negedge CLK or negedge run_n)
    if (!run_n) begin
      CMP_EN     <= 1'b0;
      track_fall <= 1'b0;
    end else begin
      CMP_EN     <= cycle >= 6'd39 - steps && cycle != LAST_CYCLE;
      track_fall <= cycle <= 6'd36 - steps || cycle == LAST_CYCLE;
    end

  // TRACK rises with the frame's first rising edge and falls at the falling
  // edge of the sampling cycle. The two terms never change together.
  assign TRACK = track_rise & track_fall;

  // CODE REGISTER ON RDY
  logic [3:0] step;  // k of the decision whose RDY comes next
  logic       decision;
  logic [9:0] step_next;
  logic [9:0] code_up;
  logic [9:0] code_down;

  assign step_next = step_size(trim_frame, step + 4'd1);
  assign code_up   = CODE + step_next;
  assign code_down = CODE - step_next;

  // load comes from a CLK flop and acts as an asynchronous load. The crossing
  // is safe because CMP_EN is low whenever load is high, so RDY never pulses
  // then, and load falls at cycle 38-M, two cycles before the first RDY.
  always_ff @(posedge RDY or posedge load)
    if (load) begin
      CODE     <= 10'd512;
      step     <= 4'd1;
      decision <= 1'b0;
    end else begin
      CODE     <= DEC ? code_up : code_down;
      step     <= step + 4'd1;
      decision <= DEC;
    end

  // DECISION PIN
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) DEC_OUT <= 1'b0;
    else        DEC_OUT <= decision;

  // FRAME REGISTERS ON A GATED CLOCK
  logic frame_clock;

  sar_clock_gate frame_gate (
    .clk    (CLK),
    .enable (run_n && next_cycle == 6'd0),
    .gated  (frame_clock)
  );

  // Loaded once a frame at the edge into cycle 0, before load returns CODE
  // to 512. TRIM is read at the same edge.
  always_ff @(posedge frame_clock or negedge run_n)
    if (!run_n) begin
      DOUT       <= 10'd0;
      trim_frame <= 2'b00;
    end else begin
      if (primed) DOUT <= decision ? CODE : CODE - 10'd1;
      trim_frame <= TRIM;
    end

endmodule

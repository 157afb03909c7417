// ----------------------------------------------------------------------------
// damsac_ctrl.sv   conversion sequencer and successive-approximation register
// ----------------------------------------------------------------------------

module damsac_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp,
  input  logic [3:0]  bits,
  output logic        pre,
  output logic        phi_s,
  output logic        az,
  output logic        ug,
  output logic        attach,
  output logic        conv,
  output logic        phi_1,
  output logic        phi_2,
  output logic        phi_2a,
  output logic        phi_2s,
  output logic        strobe,
  output logic [11:0] code,
  output logic        valid
);

  // Phase vector positions
  localparam int PRE    = 10;
  localparam int PHI_S  = 9;
  localparam int AZ     = 8;
  localparam int UG     = 7;
  localparam int ATTACH = 6;
  localparam int CONV   = 5;
  localparam int PHI_1  = 4;
  localparam int PHI_2  = 3;
  localparam int PHI_2A = 2;
  localparam int PHI_2S = 1;
  localparam int STROBE = 0;

  localparam logic [10:0] RESET_PHASES = (11'd1 << PRE) | (11'd1 << PHI_S)
                                       | (11'd1 << AZ)  | (11'd1 << PHI_1)
                                       | (11'd1 << ATTACH);

  // The counter rests at 31 in reset, a value that no frame reaches. The
  // first rising edge after reset then opens cycle 0, so the preset half
  // cycle is kept, and that edge is known to the pin comparison below.
  localparam logic [4:0] REST = 5'd31;

  // ==========================================================================
  // Frame settings
  // ==========================================================================

  // Static pins
  // Every static pin group sits in this word, registered at the edge that
  // opens cycle 0 and compared with the pins at every rising edge.
  localparam int PINS = 4;

  logic [PINS-1:0] pins;
  logic [PINS-1:0] frame_pins;
  logic [3:0]      frame_bits;

  assign pins       = bits;
  assign frame_bits = frame_pins[3:0];

  // Resolution clamp
  logic [3:0] steps;

  always_comb begin
    if (frame_bits < 4'd6)
      steps = 4'd6;
    else if (frame_bits > 4'd12)
      steps = 4'd12;
    else
      steps = frame_bits;
  end

  // ==========================================================================
  // Cycle counter
  // ==========================================================================
  logic [4:0] cycle;
  logic [4:0] cycle_next;
  logic [4:0] last_step;
  logic [4:0] stop_cycle;
  logic [4:0] last_cycle;
  logic       frame_start;

  assign last_step   = {1'b0, steps} + 5'd3;
  assign stop_cycle  = {1'b0, steps} + 5'd4;
  assign last_cycle  = (stop_cycle > 5'd15) ? stop_cycle : 5'd15;
  assign cycle_next  = (cycle >= last_cycle) ? 5'd0 : cycle + 5'd1;
  assign frame_start = (cycle_next == 5'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cycle <= REST;
    else
      cycle <= cycle_next;
  end

  // ==========================================================================
  // Phases
  // ==========================================================================

  // Phases for the half cycle that an edge opens
  logic [10:0] high_next;
  logic [10:0] low_next;
  logic        step_high;
  logic        step_low;

  assign step_high = (cycle_next >= 5'd5) && (cycle_next <= last_step);
  assign step_low  = (cycle >= 5'd4) && (cycle <= last_step);

  always_comb begin
    high_next         = '0;
    high_next[PRE]    = (cycle_next == 5'd0);
    high_next[PHI_S]  = (cycle_next <= 5'd2);
    high_next[AZ]     = (cycle_next <= 5'd2);
    high_next[UG]     = (cycle_next == 5'd1) || (cycle_next == 5'd2);
    high_next[ATTACH] = (cycle_next <= 5'd4);
    high_next[CONV]   = (cycle_next >= 5'd3);
    high_next[PHI_1]  = (cycle_next <= 5'd2);
    high_next[PHI_2]  = step_high;
    high_next[PHI_2A] = step_high && !comp;
    high_next[PHI_2S] = step_high && comp;
  end

  always_comb begin
    low_next         = '0;
    low_next[PHI_S]  = (cycle <= 5'd2);
    low_next[AZ]     = (cycle <= 5'd2);
    low_next[UG]     = (cycle <= 5'd2);
    low_next[ATTACH] = (cycle <= 5'd4);
    low_next[CONV]   = (cycle >= 5'd3);
    low_next[PHI_1]  = (cycle <= 5'd2) || step_low;
    low_next[STROBE] = step_low;
  end

  // Dual-edge phase registers
  // Each phase is the XOR of a rising-edge and a falling-edge flip-flop, and
  // exactly one of the pair changes at any clock edge. The output therefore
  // switches once per edge without a glitch, and the library needs no
  // dual-edge cell.
  logic [10:0] rise_q;
  logic [10:0] fall_q;
  logic [10:0] phase;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rise_q <= RESET_PHASES;
    else
      rise_q <= high_next ^ fall_q;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      fall_q <= '0;
    else
      fall_q <= low_next ^ rise_q;
  end

  assign phase  = rise_q ^ fall_q;
  assign pre    = phase[PRE];
  assign phi_s  = phase[PHI_S];
  assign az     = phase[AZ];
  assign ug     = phase[UG];
  assign attach = phase[ATTACH];
  assign conv   = phase[CONV];
  assign phi_1  = phase[PHI_1];
  assign phi_2  = phase[PHI_2];
  assign phi_2a = phase[PHI_2A];
  assign phi_2s = phase[PHI_2S];
  assign strobe = phase[STROBE];

  // ==========================================================================
  // Decisions, code and valid
  // ==========================================================================

  // Decision register
  // Decision k is taken at the rising edge of cycle k + 4 into bit 12 - k.
  logic [11:0] decisions;
  logic [11:0] decisions_next;
  logic        deciding;

  assign deciding = (cycle_next >= 5'd5) && (cycle_next <= stop_cycle);

  always_comb begin
    decisions_next = decisions;
    if (frame_start)
      decisions_next = '0;
    else if (deciding)
      decisions_next[4'(5'd16 - cycle_next)] = comp;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      decisions <= '0;
    else
      decisions <= decisions_next;
  end

  // Pin changes
  // A frame is marked changed when the pins differ from frame_pins at any of
  // its rising edges, the one that opens cycle 0 included. The first edge
  // after reset is not compared, since frame_pins then holds no pin value.
  // changed leaves reset set, so the first frame after reset counts as the
  // frame after a change.
  logic differs;
  logic changed;
  logic changed_next;
  logic settling;

  assign differs      = (pins != frame_pins) && (cycle != REST);
  assign changed_next = frame_start ? differs : (changed || differs);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_pins <= '0;
      changed    <= 1'b1;
      settling   <= 1'b0;
    end else begin
      changed <= changed_next;
      if (frame_start) begin
        frame_pins <= pins;
        settling   <= changed;
      end
    end
  end

  // Output code and valid
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else if (cycle_next == stop_cycle) begin
      code  <= decisions_next;
      valid <= !settling && !changed_next;
    end else begin
      valid <= 1'b0;
    end
  end

endmodule

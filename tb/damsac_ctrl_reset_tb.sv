// ----------------------------------------------------------------------------
// damsac_ctrl_reset_tb.sv   controller reset test with unknown inputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module damsac_ctrl_reset_tb;

  localparam real HALF   = 1250.0;
  localparam real PERIOD = 2.0 * HALF;
  localparam real SAMPLE = 50.0;

  logic        clk;
  logic        rst_n;
  logic        comp;
  logic [3:0]  bits;
  logic        pre, phi_s, az, ug, attach, conv, phi_1, phi_2, phi_2a, phi_2s, strobe;
  logic [11:0] code;
  logic        valid;
  logic [23:0] outputs;

  damsac_ctrl dut (.*);

  assign outputs = {pre, phi_s, az, ug, attach, conv, phi_1, phi_2, phi_2a, phi_2s, strobe,
                    code, valid};

  initial begin
    clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  function automatic string output_name(int index);
    case (index)
      23:      return "pre";
      22:      return "phi_s";
      21:      return "az";
      20:      return "ug";
      19:      return "attach";
      18:      return "conv";
      17:      return "phi_1";
      16:      return "phi_2";
      15:      return "phi_2a";
      14:      return "phi_2s";
      13:      return "strobe";
      0:       return "valid";
      default: return $sformatf("code[%0d]", index - 1);
    endcase
  endfunction

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================
  // Judged every 50 ns from 1 ns after rst_n first falls to the end. Each
  // output that is ever X or Z counts once.
  logic [23:0] unknown;
  logic        judging;
  int          samples;
  int          valid_pulses;

  always @(posedge valid)
    valid_pulses++;

  initial begin
    unknown = '0;
    judging = 1'b0;
    samples = 0;
    valid_pulses = 0;
    forever begin
      #(SAMPLE);
      if (judging) begin
        samples++;
        for (int i = 23; i >= 0; i--)
          if ($isunknown(outputs[i]) && !unknown[i]) begin
            unknown[i] = 1'b1;
            $display("UNKNOWN %s is %b at %.3f us, rst_n %b", output_name(i), outputs[i],
                     $realtime / 1000.0, rst_n);
          end
      end
    end
  end

  // ==========================================================================
  // Comparator
  // ==========================================================================
  // The latch has no reset, so comp stays X from power-up and through every
  // reset until the first strobe after release. From then on each strobe
  // gives a known decision from a small LFSR.
  logic [7:0] lfsr;
  logic       comp_known;

  always @(posedge strobe)
    if (rst_n === 1'b1 && comp_known) begin
      lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
      comp = lfsr[0];
    end

  // ==========================================================================
  // Reset sequence
  // ==========================================================================
  // rst_n is X while the supply ramps, then low. bits is X in reset and is
  // driven at release, as a static pin would be by then. Each release falls
  // 300 ns into a low half, away from both clock edges.
  task automatic hold_reset(int cycles, logic [3:0] width);
    rst_n      = 1'b0;
    comp       = 1'bx;
    bits       = 4'bx;
    comp_known = 1'b0;
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    #300;
    rst_n      = 1'b1;
    bits       = width;
    comp_known = 1'b1;
  endtask

  initial begin
    rst_n = 1'bx;
    comp  = 1'bx;
    bits  = 4'bx;
    lfsr  = 8'h5a;

    // Power-up
    #100;
    rst_n = 1'b0;
    #1;
    judging = 1'b1;
    hold_reset(6, 4'd12);

    // Two frames of 17 cycles, then a reset in the seventh cycle of the third
    repeat (2 * 17 + 7) @(posedge clk);
    #(HALF / 2.0);
    hold_reset(3, 4'd10);

    // Two more frames and the valid of the second
    repeat (2 * 16 + 2) @(posedge clk);
    #(PERIOD);

    $display("samples = %0d", samples);
    $display("valid_pulses = %0d", valid_pulses);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

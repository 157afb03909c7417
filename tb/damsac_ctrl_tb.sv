// ----------------------------------------------------------------------------
// damsac_ctrl_tb.sv   self-checking controller bench around the converter model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module damsac_ctrl_tb;

  localparam real HALF    = 1250.0;
  localparam real QUARTER = HALF / 2.0;
  localparam real VREF    = 0.8;
  localparam real SPAN    = 1.6;
  localparam real LSB     = SPAN / 1024.0;
  localparam real LSB12   = SPAN / 4096.0;
  localparam int  PRINTED = 1000;

  // Phase vector positions, as in the controller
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

  localparam logic [10:0] RESET_PHASES = (11'd1 << PRE) | (11'd1 << PHI_S) | (11'd1 << AZ)
                                       | (11'd1 << PHI_1) | (11'd1 << ATTACH);

  // Device under test
  logic        clk;
  logic        rst_n;
  logic        comp;
  logic [3:0]  bits;
  logic        pre, phi_s, az, ug, attach, conv, phi_1, phi_2, phi_2a, phi_2s, strobe;
  logic [11:0] code;
  logic        valid;
  logic [10:0] phases;

  damsac_ctrl dut (.*);

  assign phases = {pre, phi_s, az, ug, attach, conv, phi_1, phi_2, phi_2a, phi_2s, strobe};

  initial begin
    clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  // One entry a frame. width is the bits value on the pins at the edge that
  // opens the frame. Half cycles are counted from the start of the frame
  // (2 x cycle, plus 1 for the low half). reset_at is the half cycle after
  // which rst_n falls, or -1, and reset_halves the number of half-cycle
  // samples that rst_n stays low. Up to two pin events set bits to a value a
  // quarter cycle into a half cycle, away from both clock edges.
  real        stimulus_vin[$];
  int         stimulus_gain[$];
  logic [3:0] stimulus_bits[$];
  int         stimulus_reset_at[$];
  int         stimulus_reset_halves[$];
  int         stimulus_event_half[$];
  logic [3:0] stimulus_event_bits[$];
  int         planned_resets;
  int         planned_changes;

  function automatic void add_frame(real vin, int gain, logic [3:0] width,
                                    int reset_at = -1, int reset_halves = 0);
    stimulus_vin.push_back(vin);
    stimulus_gain.push_back(gain);
    stimulus_bits.push_back(width);
    stimulus_reset_at.push_back(reset_at);
    stimulus_reset_halves.push_back(reset_halves);
    for (int slot = 0; slot < 2; slot++) begin
      stimulus_event_half.push_back(-1);
      stimulus_event_bits.push_back(4'd0);
    end
    if (reset_at >= 0)
      planned_resets++;
  endfunction

  // A pin event on the frame added last
  function automatic void add_event(int slot, int half, logic [3:0] value);
    int index = stimulus_event_half.size() - 2 + slot;

    stimulus_event_half[index] = half;
    stimulus_event_bits[index] = value;
    planned_changes++;
  endfunction

  // Two frames at a new width, so that the frame after them starts clean
  function automatic void settle(logic [3:0] width, int level);
    if (stimulus_bits.size() > 0 && stimulus_bits[$] == width)
      return;
    add_frame(centre12(level), 1, width);
    add_frame(centre12((level + 2048) % 4096), 1, width);
  endfunction

  function automatic real centre(int level);
    return (real'(level) - 511.5) * LSB;
  endfunction

  function automatic real centre12(int level);
    return (real'(level) - 2047.5) * LSB12;
  endfunction

  function automatic void build_stimulus();
    logic [3:0] widths [5] = '{4'd10, 4'd9, 4'd8, 4'd7, 4'd6};
    logic [3:0] clamped[4] = '{4'd0, 4'd5, 4'd13, 4'd15};

    // Pin changes, each from one width of the ring to the next
    logic [3:0] ring[12] = '{4'd10, 4'd12, 4'd6, 4'd11, 4'd12, 4'd13, 4'd7, 4'd8, 4'd9,
                             4'd5, 4'd15, 4'd0};
    int         level;

    // Every 10-bit code centre at 6 to 10 bits, and the ends of the range
    foreach (widths[w]) begin
      add_frame(-0.85, 1, widths[w]);
      add_frame(-0.8 + LSB / 16.0, 1, widths[w]);
      for (int c = 0; c < 1024; c++)
        add_frame(centre(c), 1, widths[w]);
      add_frame(0.8 - LSB / 16.0, 1, widths[w]);
      add_frame(0.85, 1, widths[w]);
    end

    // Every 12-bit code centre at 11 and 12 bits
    for (int width = 12; width >= 11; width--) begin
      add_frame(-0.85, 1, 4'(width));
      add_frame(-0.8 + LSB12 / 16.0, 1, 4'(width));
      for (int c = 0; c < 4096; c++)
        add_frame(centre12(c), 1, 4'(width));
      add_frame(0.8 - LSB12 / 16.0, 1, 4'(width));
      add_frame(0.85, 1, 4'(width));
    end

    // Just inside both edges of a code
    for (int c = 1; c < 4095; c += 37) begin
      add_frame((real'(c) - 2048.0 + 0.125) * LSB12, 1, 4'd12);
      add_frame((real'(c) - 2047.0 - 0.125) * LSB12, 1, 4'd12);
    end
    for (int c = 1; c < 1023; c += 37) begin
      add_frame((real'(c) - 512.0 + 0.125) * LSB, 1, 4'd10);
      add_frame((real'(c) - 511.0 - 0.125) * LSB, 1, 4'd10);
    end

    // Highest gain
    for (int c = 0; c < 1024; c += 31)
      add_frame(centre(c) / 8.0, 8, 4'd10);
    for (int c = 0; c < 4096; c += 123)
      add_frame(centre12(c) / 8.0, 8, 4'd12);

    // Widths outside 6 to 12
    foreach (clamped[w]) begin
      add_frame(-0.85, 1, clamped[w]);
      for (int c = 0; c < 4096; c += 64)
        add_frame(centre12(c), 1, clamped[w]);
      add_frame(0.85, 1, clamped[w]);
    end

    // A change in every half cycle of a frame. The first frame runs on the
    // old width, the second on the new one, and the third shows valid back.
    level = 0;
    for (int half = 0; half < 34; half++) begin
      foreach (ring[r]) begin
        logic [3:0] old_width;
        logic [3:0] new_width;

        old_width = ring[r];
        new_width = ring[(r + 1) % 12];
        if (half >= 2 * last_cycle(resolution(old_width)) + 2)
          continue;
        level = (level + 397) % 4096;
        settle(old_width, level);
        add_frame(centre12(level), 1, old_width);
        add_event(0, half, new_width);
        add_frame(centre12((level + 1500) % 4096), 1, new_width);
        add_frame(centre12((level + 2900) % 4096), 1, new_width);
      end
    end

    // Short pin pulses. The first lies between two rising edges and is not
    // seen. The second covers the rising edge of cycle 9, and the third the
    // edge that opens a frame, which then runs on the pulse value.
    settle(4'd12, 1234);
    add_frame(centre12(2345), 1, 4'd12);
    add_event(0, 2 * 9, 4'd6);
    add_event(1, 2 * 9 + 1, 4'd12);
    add_frame(centre12(3456), 1, 4'd12);
    add_frame(centre12(456), 1, 4'd12);
    add_event(0, 2 * 8 + 1, 4'd7);
    add_event(1, 2 * 9, 4'd12);
    add_frame(centre12(567), 1, 4'd12);
    add_frame(centre12(678), 1, 4'd12);
    add_event(0, 2 * 16 + 1, 4'd8);
    add_frame(centre(789), 1, 4'd8);
    add_event(0, 0, 4'd12);
    add_frame(centre12(890), 1, 4'd12);
    add_frame(centre12(901), 1, 4'd12);
    add_frame(centre12(1012), 1, 4'd12);

    // Resets in mid-frame, each followed by frames that must convert
    add_frame(centre(700), 1, 4'd10, 2 * 7, 5);
    for (int c = 3; c < 1024; c += 255) add_frame(centre(c), 1, 4'd10);
    add_frame(centre(100), 1, 4'd10, 2 * 14 + 1, 4);
    for (int c = 5; c < 1024; c += 255) add_frame(centre(c), 1, 4'd10);
    settle(4'd8, 900);
    add_frame(centre(900), 1, 4'd8, 2 * 12, 4);
    for (int c = 7; c < 1024; c += 255) add_frame(centre(c), 1, 4'd8);
    add_frame(centre(300), 1, 4'd10, 2 * 4 + 1, 3);
    for (int c = 9; c < 1024; c += 255) add_frame(centre(c), 1, 4'd10);
    add_frame(centre(512), 1, 4'd6, 0, 7);
    for (int c = 11; c < 1024; c += 255) add_frame(centre(c), 1, 4'd6);
    add_frame(centre(600), 1, 4'd10, 2 * 9 + 1, 1);
    for (int c = 13; c < 1024; c += 255) add_frame(centre(c), 1, 4'd10);
    settle(4'd12, 3000);
    add_frame(centre12(3000), 1, 4'd12, 2 * 16, 3);
    for (int c = 17; c < 4096; c += 1021) add_frame(centre12(c), 1, 4'd12);
    add_frame(centre12(1000), 1, 4'd12, 2 * 11, 2);
    add_event(0, 2 * 6 + 1, 4'd10);
    for (int c = 19; c < 1024; c += 255) add_frame(centre(c), 1, 4'd10);
  endfunction

  // ==========================================================================
  // Expected values
  // ==========================================================================
  function automatic int resolution(logic [3:0] width);
    if (width < 4'd6)
      return 6;
    if (width > 4'd12)
      return 12;
    return int'(width);
  endfunction

  function automatic int last_cycle(int n);
    return (n == 12) ? 16 : 15;
  endfunction

  function automatic logic [11:0] ideal_code(real vin, int gain, int n);
    real scaled;
    int  value;

    scaled = real'(gain) * vin / (SPAN / real'(1 << n)) + real'(1 << (n - 1));
    value  = int'($floor(scaled));
    if (value < 0)
      value = 0;
    if (value > (1 << n) - 1)
      value = (1 << n) - 1;
    return 12'(value << (12 - n));
  endfunction

  // Phases of the timing table for one half cycle
  function automatic logic [10:0] table_phases(int cycle, logic high, int n, logic decision);
    logic [10:0] expect_phases;
    logic        sampling;
    logic        stepping;

    sampling = (cycle <= 2);
    stepping = (cycle >= 5) && (cycle <= n + 3);

    // Released with clk high, the hold state until the frame opens
    expect_phases = '0;
    if (cycle < 0) begin
      expect_phases[CONV] = 1'b1;
      return expect_phases;
    end

    expect_phases[PRE]    = sampling && (cycle == 0) && high;
    expect_phases[PHI_S]  = sampling;
    expect_phases[AZ]     = sampling;
    expect_phases[UG]     = sampling && !((cycle == 0) && high);
    expect_phases[ATTACH] = (cycle <= 4);
    expect_phases[CONV]   = (cycle >= 3);
    expect_phases[PHI_1]  = sampling || (!high && (cycle >= 4) && (cycle <= n + 3));
    expect_phases[PHI_2]  = high && stepping;
    expect_phases[PHI_2A] = high && stepping && !decision;
    expect_phases[PHI_2S] = high && stepping && decision;
    expect_phases[STROBE] = !high && (cycle >= 4) && (cycle <= n + 3);
    return expect_phases;
  endfunction

  function automatic string phase_name(int index);
    case (index)
      PRE:     return "pre";
      PHI_S:   return "phi_s";
      AZ:      return "az";
      UG:      return "ug";
      ATTACH:  return "attach";
      CONV:    return "conv";
      PHI_1:   return "phi_1";
      PHI_2:   return "phi_2";
      PHI_2A:  return "phi_2a";
      PHI_2S:  return "phi_2s";
      default: return "strobe";
    endcase
  endfunction

  // ==========================================================================
  // Checks
  // ==========================================================================
  int          failures;
  int          checks;
  int          conversions;
  int          resets;
  int          changes;
  int          invalid_frames;

  // Frame position as the timing table counts it, -1 in reset
  int          cycle;
  int          frames;
  logic        in_reset;
  logic [11:0] last_code;

  // Current frame
  real         frame_vin;
  int          frame_gain;
  logic [3:0]  frame_bits;
  int          frame_n;
  int          reset_at;
  int          reset_halves;
  int          event_half[2];
  logic [3:0]  event_bits[2];

  // Pin changes seen at a rising edge, in this frame and in the one before
  logic        frame_changed;
  logic        previous_changed;
  logic        expect_valid;

  // Converter model
  real         held;
  real         residue;
  real         step;

  function automatic string place(logic high);
    return $sformatf("%.4f us, frame %0d cycle %0d %s, %0d bits:", $realtime / 1000.0, frames,
                     cycle, high ? "H" : "L", frame_n);
  endfunction

  // Only the first failures are printed, so that a broken frame sequence
  // does not flood the sign-off log.
  function automatic void check(logic ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINTED)
        $display("FAIL %s", what);
      if (failures == PRINTED)
        $display("further failures are counted but not printed");
    end
  endfunction

  function automatic void check_reset_values(string where);
    for (int i = 10; i >= 0; i--)
      check(phases[i] == RESET_PHASES[i],
            $sformatf("%s %s is %b in reset, not %b", where, phase_name(i), phases[i],
                      RESET_PHASES[i]));
    check(code == '0, $sformatf("%s code is %03h in reset, not 000", where, code));
    check(!valid, $sformatf("%s valid is high in reset", where));
  endfunction

  function automatic void check_half(logic high);
    logic [10:0] expect_phases;
    logic [11:0] expect_code;
    logic        valid_cycle;
    string       where;

    where = place(high);

    if (in_reset) begin
      check_reset_values(where);
      last_code = code;
      return;
    end

    // Phase order
    check(!(phi_1 && phi_2), $sformatf("%s phi_1 and phi_2 are high together", where));
    check(!(phi_2a && phi_2s), $sformatf("%s phi_2a and phi_2s are high together", where));
    check(phi_2 || !(phi_2a || phi_2s),
          $sformatf("%s a polarity phase is high outside phi_2", where));
    check(!(ug && pre), $sformatf("%s ug and pre are high together", where));

    // Timing table of the width registered for this frame, with the polarity
    // of the decision just registered
    expect_phases = table_phases(cycle, high, frame_n, comp);
    for (int i = 10; i >= 0; i--)
      check(phases[i] == expect_phases[i],
            $sformatf("%s %s is %b, the timing table has %b", where, phase_name(i), phases[i],
                      expect_phases[i]));

    // Valid, never in the first frame after reset nor near a pin change
    valid_cycle = (cycle == frame_n + 4);
    check(valid == (valid_cycle && expect_valid),
          $sformatf("%s valid is %b, expected %b", where, valid, valid_cycle && expect_valid));

    // Code, updated only at the rising edge of cycle N + 4
    if (valid_cycle && high) begin
      expect_code = ideal_code(frame_vin, frame_gain, frame_n);
      check(code == expect_code,
            $sformatf("%s code %03h for vin %.7f V at gain %0d, ideal %03h", where, code,
                      frame_vin, frame_gain, expect_code));
      conversions++;
      if (!expect_valid)
        invalid_frames++;
    end else begin
      check(code == last_code,
            $sformatf("%s code moved from %03h to %03h outside its update edge", where,
                      last_code, code));
    end
    last_code = code;
  endfunction

  // Integrator, halving reference and comparator, one half cycle at a time
  function automatic void model_half();
    if (phi_s && !conv)
      held = frame_vin;
    if (phi_s) begin
      residue = 0.0;
      step    = VREF;
    end
    if (conv && attach && !phi_s && !phi_1)
      residue = real'(frame_gain) * held;
    if (phi_2) begin
      step = step / 2.0;
      if (phi_2s && !phi_2a)
        residue = residue - step;
      else if (phi_2a && !phi_2s)
        residue = residue + step;
    end
    if (strobe)
      comp = (residue >= 0.0);
  endfunction

  // Rising edge: frame start, registered width and pin changes
  function automatic void rising_edge();
    logic first_edge;

    first_edge = (cycle < 0);
    if (first_edge || cycle == last_cycle(frame_n)) begin
      cycle = 0;
      frames++;
      previous_changed = frame_changed || (frames == 1);
      frame_changed    = !first_edge && (bits != frame_bits);
      frame_bits       = bits;
      frame_n          = resolution(frame_bits);
    end else begin
      cycle++;
      frame_changed = frame_changed || (bits != frame_bits);
    end
    if (cycle == frame_n + 4)
      expect_valid = !previous_changed && !frame_changed;
  endfunction

  function automatic void start_frame();
    logic [3:0] width;

    frame_vin    = stimulus_vin.pop_front();
    frame_gain   = stimulus_gain.pop_front();
    reset_at     = stimulus_reset_at.pop_front();
    reset_halves = stimulus_reset_halves.pop_front();
    width        = stimulus_bits.pop_front();
    for (int slot = 0; slot < 2; slot++) begin
      event_half[slot] = stimulus_event_half.pop_front();
      event_bits[slot] = stimulus_event_bits.pop_front();
    end
    check(frame_bits == width,
          $sformatf("%s bits is %0d at the frame's first edge, the stimulus has %0d",
                    place(1'b1), frame_bits, width));
  endfunction

  // Pins for the half cycle after the edge just taken. A frame's own events
  // come first, and then the width of the next frame is set in the last low
  // half, so that it is taken at the edge that opens the next frame.
  function automatic void drive_pins(int half);
    for (int e = 0; e < 2; e++)
      if (event_half[e] == half) begin
        bits = event_bits[e];
        changes++;
      end
    if (half == 2 * last_cycle(frame_n) + 1 && stimulus_bits.size() > 0)
      bits = stimulus_bits[0];
  endfunction

  // ==========================================================================
  // Run
  // ==========================================================================
  initial begin
    logic high;
    int   half;

    rst_n            = 1'b1;
    comp             = 1'b0;
    failures         = 0;
    checks           = 0;
    conversions      = 0;
    resets           = 0;
    changes          = 0;
    invalid_frames   = 0;
    planned_resets   = 0;
    planned_changes  = 0;
    cycle            = -1;
    frames           = 0;
    in_reset         = 1'b1;
    last_code        = '0;
    frame_vin        = 0.0;
    frame_gain       = 1;
    frame_bits       = 4'd10;
    frame_n          = 10;
    reset_at         = -1;
    event_half       = '{-1, -1};
    event_bits       = '{4'd0, 4'd0};
    frame_changed    = 1'b0;
    previous_changed = 1'b0;
    expect_valid     = 1'b0;
    held             = 0.0;
    residue          = 0.0;
    step             = VREF;
    build_stimulus();
    bits             = stimulus_bits[0];

    // rst_n falls before the first clock edge, so every flip-flop sees it
    #100;
    rst_n        = 1'b0;
    reset_halves = 6;

    forever begin
      @(clk);
      high = clk;

      if (rst_n) begin
        in_reset = 1'b0;
        if (high) begin
          rising_edge();
          if (cycle == 0) begin
            if (stimulus_vin.size() == 0)
              break;
            start_frame();
          end
        end
      end

      #(QUARTER);
      check_half(high);
      model_half();
      half = 2 * cycle + (high ? 0 : 1);
      if (rst_n && cycle >= 0)
        drive_pins(half);

      // Reset in mid-frame. The pins take the width of the next frame while
      // rst_n is low, which is not a change.
      if (rst_n && !in_reset && reset_at >= 0 && half == reset_at) begin
        #300;
        rst_n    = 1'b0;
        in_reset = 1'b1;
        cycle    = -1;
        frames   = 0;
        reset_at = -1;
        resets++;
        #1;
        check_reset_values($sformatf("%.4f us, 1 ns after rst_n fell:", $realtime / 1000.0));
        if (stimulus_bits.size() > 0)
          bits = stimulus_bits[0];
      end else if (!rst_n) begin
        reset_halves--;
        if (reset_halves <= 0) begin
          #300;
          rst_n = 1'b1;
        end
      end
    end

    check(resets == planned_resets,
          $sformatf("%0d of %0d resets were applied", resets, planned_resets));
    check(changes == planned_changes,
          $sformatf("%0d of %0d pin events were applied", changes, planned_changes));

    $display("checks = %0d", checks);
    $display("conversions = %0d", conversions);
    $display("invalid_frames = %0d", invalid_frames);
    $display("pin_events = %0d", changes);
    $display("resets = %0d", resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

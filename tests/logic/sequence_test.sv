// Mode sequence, CAL_DONE, DOUT and reset cases of the logic
`timescale 1ns / 1ps

module sequence_test;

  parameter int WAIT_CLOCKS = 32;
  parameter int CAL_PAIRS   = 16;
  parameter int SEED        = 1;

  localparam real HALF = 181.818;
  localparam int CAL_CLOCKS = 32 * CAL_PAIRS;
  localparam int DIRECTED = 26;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic       b = 1'b0;
  logic       samp, cal, amp, last, frc, fp, cal_done;
  logic [9:0] dout;

  // COSIM_WRAPPER reaches the logic through the two vectors of llacyra_cosim
`ifdef COSIM_WRAPPER
  logic [31:0] vector_out;

  llacyra_cosim dut (
      .din ({b, dn, up, en, rst_n, clk}),
      .dout(vector_out)
  );

  assign {cal_done, dout, fp, frc, last, amp, cal, samp} = vector_out[16:0];
  `define CORE dut.logic_core
`else
  llacyra_logic #(
      .WAIT_CLOCKS(WAIT_CLOCKS),
      .CAL_PAIRS  (CAL_PAIRS)
  ) dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .up      (up),
      .dn      (dn),
      .b       (b),
      .samp    (samp),
      .cal     (cal),
      .amp     (amp),
      .last    (last),
      .frc     (frc),
      .fp      (fp),
      .dout    (dout),
      .cal_done(cal_done)
  );
  `define CORE dut
`endif

  int failures = 0;
  int checks = 0;

  // The bench model counts CLK falls with both pins high and derives from
  // that count the clock in progress, its levels and the expected code.
  int  running_falls = 0;
  int  expected_code = 512;
  bit  expected_done = 1'b0;
  int  code_due;
  int  done_falls;
  bit  done_seen;

  int  frame_decisions [1:10];
  int  frame_strobe;
  real weight_scale = 1.0;

  // Calibration pairs with e2 to e(j-1) = 1, ej = 2, the rest 0 and equal
  // strobes give S0 = 2^16 exactly, so epsilon is zero and the weights stay
  // radix-2.
  int     pair_a [2:15];
  int     pair_e [2:15];
  int     pair_strobe;
  int     cal_strobe;
  longint expected_sum1;
  int     pairs_read;
  int     register_check;

  // directed patterns: decisions d1 to d10, b, and the code worked out by hand
  int directed_decisions [0:DIRECTED-1][1:10];
  int directed_strobe [0:DIRECTED-1];
  int directed_code [0:DIRECTED-1];

  initial begin
    for (int n = 0; n < DIRECTED; n++)
      for (int k = 1; k <= 10; k++) directed_decisions[n][k] = 0;

    // mid-scale and both ends
    directed_strobe[0] = 1; directed_code[0] = 512;
    directed_strobe[1] = 0; directed_code[1] = 511;
    for (int k = 1; k <= 10; k++) directed_decisions[2][k] = 1;
    directed_strobe[2] = 1; directed_code[2] = 1023;
    for (int k = 1; k <= 10; k++) directed_decisions[3][k] = -1;
    directed_strobe[3] = 0; directed_code[3] = 0;

    // one weight up with b = 1, then one weight down with b = 0
    for (int k = 1; k <= 10; k++) begin
      directed_decisions[3 + k][k] = 1;
      directed_strobe[3 + k] = 1;
      directed_decisions[13 + k][k] = -1;
      directed_strobe[13 + k] = 0;
    end
    directed_code[4] = 768;  directed_code[5] = 640;  directed_code[6] = 576;
    directed_code[7] = 544;  directed_code[8] = 528;  directed_code[9] = 520;
    directed_code[10] = 516; directed_code[11] = 514; directed_code[12] = 513;
    directed_code[13] = 512;
    directed_code[14] = 255; directed_code[15] = 383; directed_code[16] = 447;
    directed_code[17] = 479; directed_code[18] = 495; directed_code[19] = 503;
    directed_code[20] = 507; directed_code[21] = 509; directed_code[22] = 510;
    directed_code[23] = 511;

    // W10 is half an LSB and shows only next to a rounding edge
    directed_decisions[24][9] = 1; directed_decisions[24][10] = 1;
    directed_strobe[24] = 0; directed_code[24] = 513;
    directed_decisions[25][9] = 1; directed_decisions[25][10] = -1;
    directed_strobe[25] = 1; directed_code[25] = 512;
  end

  // reporting
  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  function automatic int reference_code();
    real q, level;
    q = 2.0 * frame_strobe - 1.0 + 2048.0 * frame_decisions[1];
    for (int k = 2; k <= 10; k++) q += frame_decisions[k] * weight_scale * (2.0 ** (12 - k));
    level = $floor((q + 4096.0) / 8.0);
    if (level > 1023.0) level = 1023.0;
    if (level < 0.0) level = 0.0;
    return int'(level);
  endfunction

  // clock in progress after the given number of falls with both pins high
  function automatic int position(input int falls);
    return falls - 2 - WAIT_CLOCKS;
  endfunction

  function automatic logic [5:0] expected_levels(input int p);
    int c;
    logic [5:0] levels;  // fp frc last amp cal samp
    levels = 6'b001000;
    if (p >= 0 && p < CAL_CLOCKS) begin
      c = p % 16;
      levels = {(c == 1) && ((p / 16) % 2 == 1), c == 1, c == 15, c >= 1 && c <= 14,
                c == 0, c == 0};
    end else if (p >= CAL_CLOCKS) begin
      c = (p - CAL_CLOCKS) % 11;
      levels = {1'b0, 1'b0, c == 10, c >= 1 && c <= 9, 1'b0, c == 0};
    end
    return levels;
  endfunction

  // comparator levels for one decision, with both ways of giving zero
  task automatic drive_decision(input int d);
    case (d)
      1:  begin up = 1'b1; dn = 1'b0; end
      -1: begin up = 1'b0; dn = 1'b1; end
      default: begin
        up = $urandom % 2;
        dn = up;
      end
    endcase
  endtask

  function automatic int random_decision();
    return int'($urandom % 3) - 1;
  endfunction

  function automatic bit nominal_weights();
    for (int k = 2; k <= 10; k++)
      if (`CORE.weights[k] !== 20'(1 << (20 - k))) return 1'b0;
    return 1'b1;
  endfunction

  task automatic check_reset_levels(input string where);
    checks++;
    if ({fp, frc, last, amp, cal, samp} !== 6'b001000 || cal_done !== 1'b0 || dout !== 10'd512)
      fail($sformatf("%s: levels %b, CAL_DONE %b, DOUT %0d right after reset", where,
                     {fp, frc, last, amp, cal, samp}, cal_done, dout));
    checks++;
    if (!nominal_weights()) fail($sformatf("%s: weights are not radix-2 in reset", where));
  endtask

  // a new zero-epsilon pattern at the start of frame A
  task automatic new_pair();
    int j;
    j = 2 + $urandom % 14;
    for (int k = 2; k <= 15; k++) begin
      pair_e[k] = k < j ? 1 : (k == j ? 2 : 0);
      case (pair_e[k])
        2: pair_a[k] = 1;
        1: pair_a[k] = $urandom % 2;
        default: pair_a[k] = random_decision();
      endcase
    end
    pair_strobe = $urandom % 2;
  endtask

  // sums the logic must hold once b of frame B is read
  task automatic count_pair();
    pairs_read++;
    for (int k = 2; k <= 15; k++) expected_sum1 += pair_e[k] * (k - 1) * (longint'(1) << (17 - k));
  endtask

  // Checks at the CLK rise, then drives this clock's decisions a little
  // later so that a read at the wrong edge sees the previous clock's values.
  task automatic rise_checks();
    int p;
    logic [5:0] want;
    p = position(running_falls);
    want = expected_levels(p);

    checks++;
    if ({fp, frc, last, amp, cal, samp} !== want)
      fail($sformatf("clock %0d: levels %b, expected %b", p, {fp, frc, last, amp, cal, samp},
                     want));
    if (samp + amp + last != 1) fail($sformatf("clock %0d: samp, amp, last not one-hot", p));
    if (cal_done !== expected_done)
      fail($sformatf("clock %0d: CAL_DONE %b, expected %b", p, cal_done, expected_done));
    if (dout !== expected_code)
      fail($sformatf("clock %0d: DOUT %0d, expected %0d", p, dout, expected_code));
    if (!expected_done && dout !== 10'd512) fail("DOUT is not 512 before CAL_DONE");
  endtask

  task automatic drive_clock();
    int p, c, frame;
    bit second;
    p = position(running_falls);
    if (p < 0) begin
      up = $urandom % 2;
      dn = $urandom % 2;
      b  = $urandom % 2;
    end else if (p < CAL_CLOCKS) begin
      c = p % 16;
      second = (p / 16) % 2 == 1;
      if (c == 0) begin
        if (p == 0) begin
          expected_sum1 = 0;
          pairs_read = 0;
        end
        b = p > 0 ? cal_strobe : $urandom % 2;
        register_check = p == 0 ? 0 : (second ? 1 : 2);
        if (register_check == 2) count_pair();
        if (!second) new_pair();
        drive_decision(random_decision());
      end else if (c == 1) begin
        // comparator levels that the forced d1 must override
        up = $urandom % 2;
        dn = $urandom % 2;
      end else begin
        drive_decision(second ? pair_a[c] - pair_e[c] : pair_a[c]);
      end
      cal_strobe = pair_strobe;
    end else begin
      frame = (p - CAL_CLOCKS) / 11;
      c = (p - CAL_CLOCKS) % 11;
      register_check = 0;
      if (c == 0) begin
        if (frame == 0) begin
          b = cal_strobe;
          register_check = 2;
          count_pair();
        end else begin
          b = frame_strobe;
          code_due = reference_code();
        end
        start_frame(frame);
        drive_decision(random_decision());
      end else begin
        if (c == 1) force_weights(frame);
        drive_decision(frame_decisions[c]);
      end
    end
  endtask

  // Two frames run with weights forced 25 % high, so the sum passes both
  // ends of the range and only the clamp keeps the code from wrapping. A
  // third shows that the code uses the weight registers. The force changes
  // in clock 1, after the previous frame's code is formed.
  localparam int CLAMP_FRAME = DIRECTED + 4;

  logic [10:2][19:0] forced_weights;

  task automatic force_weights(input int frame);
    if (frame == CLAMP_FRAME) begin
      for (int k = 2; k <= 10; k++) forced_weights[k] = 20'((5 << (20 - k)) / 4);
      force `CORE.weights = forced_weights;
      weight_scale = 1.25;
    end else if (frame == CLAMP_FRAME + 3) begin
      release `CORE.weights;
      weight_scale = 1.0;
    end
  endtask

  task automatic start_frame(input int frame);
    if (frame < DIRECTED) begin
      for (int k = 1; k <= 10; k++) frame_decisions[k] = directed_decisions[frame][k];
      frame_strobe = directed_strobe[frame];
      if (reference_code() != directed_code[frame])
        fail($sformatf("bench reference gives %0d for directed pattern %0d, worked out %0d",
                       reference_code(), frame, directed_code[frame]));
    end else if (frame == CLAMP_FRAME) begin
      for (int k = 1; k <= 10; k++) frame_decisions[k] = 1;
      frame_strobe = 1;
    end else if (frame == CLAMP_FRAME + 1) begin
      for (int k = 1; k <= 10; k++) frame_decisions[k] = -1;
      frame_strobe = 0;
    end else if (frame == CLAMP_FRAME + 2) begin
      for (int k = 1; k <= 10; k++) frame_decisions[k] = 0;
      frame_decisions[2] = 1;
      frame_strobe = 1;
    end else begin
      for (int k = 1; k <= 10; k++) frame_decisions[k] = random_decision();
      frame_strobe = $urandom % 2;
    end
  endtask

  // bench model at the CLK fall
  task automatic fall_update();
    int p, c;
    p = position(running_falls);
    if (p >= CAL_CLOCKS && (p - CAL_CLOCKS) % 11 == 0 && p > CAL_CLOCKS) expected_code = code_due;
    if (p == CAL_CLOCKS + 10) expected_done = 1'b1;
    if (rst_n && en) running_falls++;
    else running_falls = 0;
  endtask

  // Frame A's store after the fall that reads its b, and the pair sums
  // after the fall that reads b of frame B.
  task automatic check_calibration_registers();
    if (register_check == 1) begin
      checks++;
      for (int k = 2; k <= 15; k++)
        if (`CORE.calibration.frame_decisions[k] !== 2'(pair_a[k]))
          fail($sformatf("frame A register d%0d = %0d, expected %0d", k,
                         $signed(`CORE.calibration.frame_decisions[k]), pair_a[k]));
      if (`CORE.calibration.frame_strobe !== 1'(pair_strobe))
        fail("frame A register b differs");
    end else if (register_check == 2) begin
      checks++;
      if (`CORE.calibration.sum0 !== 22'(pairs_read << 16) ||
          `CORE.calibration.sum1 !== 23'(expected_sum1))
        fail($sformatf("after %0d pairs the sums are %0d and %0d, expected %0d and %0d",
                       pairs_read, $signed(`CORE.calibration.sum0),
                       $signed(`CORE.calibration.sum1), pairs_read << 16, expected_sum1));
    end
    register_check = 0;
  endtask

  // Checks start after the first CLK fall, because Icarus sees no reset
  // edge from pins that are low at time zero.
  bit clocked = 1'b0;

  // clock and checks
  initial begin
    forever begin
      clk = 1'b1;
      #1;
      if (clocked) rise_checks();
      drive_clock();
      #(HALF - 1);
      clk = 1'b0;
      clocked = 1'b1;
      fall_update();
      #1;
      check_calibration_registers();
      if (cal_done === 1'b1 && !done_seen) begin
        done_seen  = 1'b1;
        done_falls = running_falls;
      end
      #(HALF - 1);
    end
  end

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Pin changes are placed away from both CLK edges. A drop must reset the
  // outputs at once, which is checked 1 ns later.
  task automatic set_pins(input logic new_rst_n, input logic new_en, input string where);
    logic dropped;
    dropped = (rst_n && !new_rst_n) || (en && !new_en);
    rst_n = new_rst_n;
    en = new_en;
    if (!(rst_n && en)) begin
      running_falls = 0;
      expected_code = 512;
      expected_done = 1'b0;
      done_seen = 1'b0;
      register_check = 0;
    end
    if (dropped) begin
      #1;
      check_reset_levels(where);
    end
  endtask

  localparam int TO_DONE = 3 + WAIT_CLOCKS + CAL_CLOCKS + 10;

  // CAL_DONE must rise at the fall in clock 10 of the first conversion frame,
  // with the radix-2 weights that zero epsilon gives.
  task automatic check_done_time(input string where);
    checks++;
    if (!done_seen) fail($sformatf("%s: CAL_DONE never rose", where));
    else if (done_falls != TO_DONE)
      fail($sformatf("%s: CAL_DONE rose %0d falls after release, expected %0d", where,
                     done_falls, TO_DONE));
    else $display("%s: CAL_DONE after %0d falls", where, done_falls);
    checks++;
    if (!nominal_weights()) fail($sformatf("%s: calibrated weights are not radix-2", where));
  endtask

  // the pulses meant for the divider run must land in it
  task automatic check_dividing(input string where);
    checks++;
    if (`CORE.calibration.step < 2 || `CORE.calibration.step > 9)
      fail($sformatf("%s: divider step %0d, not in its run", where, `CORE.calibration.step));
  endtask

  int seed = SEED;

  initial begin
    void'($urandom(seed));

    // EN before RST_N, then the directed and random frames
    wait_clocks(3);
    #(HALF / 2) set_pins(1'b0, 1'b1, "EN first");
    wait_clocks(2);
    #(HALF / 2) set_pins(1'b1, 1'b1, "EN first");
    wait_clocks(TO_DONE + 2);
    check_done_time("EN before RST_N");
    wait_clocks(11 * (CLAMP_FRAME + 12));

    // EN pulse in a conversion
    wait_clocks(5);
    #(HALF / 2) set_pins(1'b1, 1'b0, "EN pulse in a conversion");
    wait_clocks(3);
    #(HALF * 1.5) set_pins(1'b1, 1'b1, "EN pulse in a conversion");
    wait_clocks(TO_DONE + 2);
    check_done_time("EN pulse in a conversion");
    wait_clocks(11 * 6);

    // 20 ns RST_N pulse in the first calibration frame, between CLK edges
    #(HALF / 2) set_pins(1'b0, 1'b0, "both low");
    wait_clocks(2);
    #(HALF / 2) set_pins(1'b1, 1'b1, "release");
    wait_clocks(2 + WAIT_CLOCKS + 9);
    #(HALF / 2) set_pins(1'b0, 1'b1, "RST_N pulse in calibration");
    #20 set_pins(1'b1, 1'b1, "RST_N pulse in calibration");
    wait_clocks(TO_DONE + 2);
    check_done_time("RST_N pulse in calibration");

    // EN pulse across one CLK fall in the second calibration frame
    wait_clocks(11 * 2);
    #(HALF / 2) set_pins(1'b1, 1'b0, "EN low");
    wait_clocks(1);
    #(HALF / 2) set_pins(1'b1, 1'b1, "release");
    wait_clocks(2 + WAIT_CLOCKS + 20);
    #(HALF / 2) set_pins(1'b1, 1'b0, "EN pulse in calibration");
    #(HALF) set_pins(1'b1, 1'b1, "EN pulse in calibration");
    wait_clocks(TO_DONE + 2);
    check_done_time("EN pulse in calibration");

    // RST_N pulse and EN pulse while the divider runs
    wait_clocks(11 * 2);
    #(HALF / 2) set_pins(1'b0, 1'b1, "RST_N low");
    wait_clocks(1);
    #(HALF / 2) set_pins(1'b1, 1'b1, "release");
    wait_clocks(2 + WAIT_CLOCKS + CAL_CLOCKS + 4);
    #(HALF / 2) check_dividing("RST_N pulse in the divider run");
    set_pins(1'b0, 1'b1, "RST_N pulse in the divider run");
    #20 set_pins(1'b1, 1'b1, "RST_N pulse in the divider run");
    wait_clocks(2 + WAIT_CLOCKS + CAL_CLOCKS + 7);
    #(HALF / 2) check_dividing("EN pulse in the divider run");
    set_pins(1'b1, 1'b0, "EN pulse in the divider run");
    #(HALF) set_pins(1'b1, 1'b1, "EN pulse in the divider run");
    wait_clocks(TO_DONE + 2);
    check_done_time("EN pulse in the divider run");

    // RST_N before EN
    wait_clocks(11 * 2);
    #(HALF / 2) set_pins(1'b0, 1'b0, "both low");
    wait_clocks(2);
    #(HALF / 2) set_pins(1'b1, 1'b0, "RST_N first");
    wait_clocks(4);
    #(HALF / 2) set_pins(1'b1, 1'b1, "RST_N first");
    wait_clocks(TO_DONE + 2);
    check_done_time("RST_N before EN");
    wait_clocks(11 * 8);

    $display("checks %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

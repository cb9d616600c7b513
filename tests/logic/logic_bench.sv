// Logic bench: weights, CAL_DONE and codes against the model's case files
`timescale 1ns / 1ps

module logic_bench;

  parameter int WAIT_CLOCKS = 4;
  parameter int CAL_PAIRS   = 16;
  parameter int SEED        = 5;

  localparam real HALF = 181.818;
  localparam int CAL_CLOCKS = 32 * CAL_PAIRS;
  localparam int PAIR_FIELDS = 30;
  localparam int FRAME_FIELDS = 12;

  // CAL_DONE and the weights are written at the fall in clock 10 of the
  // first conversion frame, counted from clock 0 of the first calibration frame.
  localparam int WRITE_CLOCK = CAL_CLOCKS + 10;

  // Both pins start high, so the first case's drop is an edge that Icarus sees.
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b1;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic       b = 1'b0;
  logic       samp, cal, amp, last, frc, fp, cal_done;
  logic [9:0] dout;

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

  initial forever begin
    #(HALF) clk = 1'b1;
    #(HALF) clk = 1'b0;
  end

  // case file contents, in file order
  string case_names [$];
  int    case_frames [$];
  int    pair_values [$];
  int    weight_values [$];
  int    frame_values [$];

  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // reading

  string tokens [$];
  int    fields [$];
  string why;

  function automatic bit is_blank(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  task automatic split(input string line);
    int start;
    tokens.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_blank(line[i])) begin
        if (start >= 0) tokens.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  // a decimal integer with an optional minus sign and nothing else
  task automatic to_integer(input string token, output bit ok, output int value);
    int i;
    bit negative;
    ok = 1'b0;
    value = 0;
    negative = token.len() > 1 && token[0] == "-";
    i = negative ? 1 : 0;
    if (token.len() == i || token.len() - i > 9) return;
    for (; i < token.len(); i++) begin
      if (token[i] < "0" || token[i] > "9") return;
      value = 10 * value + (token[i] - "0");
    end
    if (negative) value = -value;
    ok = 1'b1;
  endtask

  task automatic read_fields(input int count);
    bit ok;
    int value;
    fields.delete();
    if (tokens.size() != count + 1) begin
      why = $sformatf("%s has %0d fields, expected %0d", tokens[0], tokens.size() - 1, count);
      return;
    end
    for (int i = 1; i <= count; i++) begin
      to_integer(tokens[i], ok, value);
      if (!ok) begin
        why = $sformatf("field %0d of %s is not an integer: '%s'", i, tokens[0], tokens[i]);
        return;
      end
      fields.push_back(value);
    end
  endtask

  // fields first to last, counted from 1, within low..high
  task automatic check_range(input int first, input int last, input int low, input int high);
    for (int i = first; i <= last && why == ""; i++)
      if (fields[i - 1] < low || fields[i - 1] > high)
        why = $sformatf("field %0d of %s is out of range: %0d", i, tokens[0], fields[i - 1]);
  endtask

  typedef enum {OUTSIDE, PAIRS, WEIGHTS, FRAMES} place_t;

  // Leaves why empty when the whole file was read.
  task automatic read_cases(input string path);
    int     file, number, pairs, frame_count;
    string  line, keyword;
    place_t place;

    why = "";
    file = $fopen(path, "r");
    if (file == 0) begin
      why = $sformatf("%s cannot be opened", path);
      return;
    end

    place = OUTSIDE;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split(line);
      if (tokens.size() == 0) continue;
      keyword = tokens[0];
      if (keyword[0] == "#") continue;

      if (keyword == "case") begin
        if (place != OUTSIDE) why = "case inside a case";
        else if (tokens.size() != 2) why = "case takes one name";
        else begin
          case_names.push_back(tokens[1]);
          place = PAIRS;
          pairs = 0;
          frame_count = 0;
        end
      end else if (keyword == "pair") begin
        if (place != PAIRS) why = $sformatf("pair outside the %0d pairs of a case", CAL_PAIRS);
        else begin
          read_fields(PAIR_FIELDS);
          if (why == "") check_range(1, 30, -1, 1);
          if (why == "") check_range(15, 15, 0, 1);
          if (why == "") check_range(30, 30, 0, 1);
          if (why == "") begin
            foreach (fields[i]) pair_values.push_back(fields[i]);
            pairs++;
            if (pairs == CAL_PAIRS) place = WEIGHTS;
          end
        end
      end else if (keyword == "weights") begin
        if (place != WEIGHTS) why = "weights not right after the pairs";
        else begin
          read_fields(9);
          if (why == "") check_range(1, 9, 1, (1 << 20) - 1);
          if (why == "") begin
            foreach (fields[i]) weight_values.push_back(fields[i]);
            place = FRAMES;
          end
        end
      end else if (keyword == "frame") begin
        if (place != FRAMES) why = "frame before the weights";
        else begin
          read_fields(FRAME_FIELDS);
          if (why == "") check_range(1, 10, -1, 1);
          if (why == "") check_range(11, 11, 0, 1);
          if (why == "") check_range(12, 12, 0, 1023);
          if (why == "") begin
            foreach (fields[i]) frame_values.push_back(fields[i]);
            frame_count++;
          end
        end
      end else if (keyword == "end") begin
        if (place != FRAMES || frame_count == 0) why = "end before a frame";
        else if (tokens.size() != 1) why = "end takes nothing";
        else begin
          case_frames.push_back(frame_count);
          place = OUTSIDE;
        end
      end else begin
        why = $sformatf("unknown record '%s'", keyword);
      end

      if (why != "") begin
        why = $sformatf("%s line %0d: %s", path, number, why);
        $fclose(file);
        return;
      end
    end
    $fclose(file);

    if (place != OUTSIDE) why = $sformatf("%s ends inside case %s", path, case_names[$]);
    else if (case_frames.size() == 0) why = $sformatf("%s holds no case", path);
  endtask

  // driving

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

  task automatic drive_anything();
    up = $urandom % 2;
    dn = $urandom % 2;
    b  = $urandom % 2;
  endtask

  // Levels change 1 ns after the CLK rise, so a read at the wrong edge sees
  // the previous clock's values.
  task automatic next_clock();
    @(posedge clk);
    #1;
  endtask

  // CAL_DONE, DOUT and the weights after each fall of a case
  int  clock_number;
  bit  done_seen;
  string case_name;
  int  case_weights [2:10];

  task automatic after_fall();
    @(negedge clk);
    #1;
    if (cal_done === 1'b1 && !done_seen) begin
      done_seen = 1'b1;
      checks++;
      if (clock_number != WRITE_CLOCK)
        fail($sformatf("%s: CAL_DONE rose at the fall in clock %0d, expected %0d", case_name,
                       clock_number, WRITE_CLOCK));
      for (int k = 2; k <= 10; k++) begin
        checks++;
        if (dut.weights[k] !== 20'(case_weights[k]))
          fail($sformatf("%s: W%0d = %0d, expected %0d", case_name, k, dut.weights[k],
                         case_weights[k]));
      end
    end else if (cal_done !== 1'b1 && clock_number >= WRITE_CLOCK) begin
      checks++;
      fail($sformatf("%s: CAL_DONE %b at the fall in clock %0d", case_name, cal_done,
                     clock_number));
    end
    if (cal_done !== 1'b1 && dout !== 10'd512) begin
      checks++;
      fail($sformatf("%s: DOUT %0d before CAL_DONE", case_name, dout));
    end
    clock_number++;
  endtask

  task automatic run_case(input int number, inout int pair_at, inout int frame_at);
    int strobe, frame_count, base, want;

    case_name = case_names[number];
    for (int k = 2; k <= 10; k++) case_weights[k] = weight_values[9 * number + k - 2];
    frame_count = case_frames[number];

    // reset by RST_N and by EN in turn, released between CLK edges
    @(posedge clk);
    #(HALF / 2);
    if (number % 2) en = 1'b0;
    else rst_n = 1'b0;
    #1;
    checks++;
    if (cal_done !== 1'b0 || dout !== 10'd512)
      fail($sformatf("%s: CAL_DONE %b, DOUT %0d in reset", case_name, cal_done, dout));
    for (int k = 2; k <= 10; k++) begin
      checks++;
      if (dut.weights[k] !== 20'(1 << (20 - k)))
        fail($sformatf("%s: W%0d = %0d in reset", case_name, k, dut.weights[k]));
    end
    repeat (2) @(posedge clk);
    #(HALF / 2);
    rst_n = 1'b1;
    en = 1'b1;

    // synchroniser and start-up wait
    clock_number = -(2 + WAIT_CLOCKS);
    done_seen = 1'b0;
    @(negedge clk);
    clock_number++;
    repeat (1 + WAIT_CLOCKS) begin
      next_clock();
      drive_anything();
      after_fall();
    end

    // calibration pairs: frame A, then frame B, each 16 clocks
    strobe = $urandom % 2;
    for (int pair = 0; pair < CAL_PAIRS; pair++) begin
      base = PAIR_FIELDS * (pair_at + pair);
      for (int frame = 0; frame < 2; frame++) begin
        for (int c = 0; c < 16; c++) begin
          next_clock();
          drive_anything();
          if (c == 0) b = strobe;
          else if (c >= 2) drive_decision(pair_values[base + 15 * frame + c - 2]);
          after_fall();
        end
        strobe = pair_values[base + 15 * frame + 14];
      end
    end
    pair_at += CAL_PAIRS;

    // conversion frames, and clock 0 of one more to read the last b
    for (int frame = 0; frame <= frame_count; frame++) begin
      base = FRAME_FIELDS * (frame_at + frame);
      for (int c = 0; c < 11; c++) begin
        next_clock();
        drive_anything();
        if (c == 0) b = strobe;
        else if (frame < frame_count) drive_decision(frame_values[base + c - 1]);
        after_fall();
        if (c == 0 && frame > 0) begin
          want = frame_values[base - FRAME_FIELDS + 11];
          checks++;
          if (dout !== 10'(want))
            fail($sformatf("%s: frame %0d gives DOUT %0d, expected %0d", case_name, frame - 1,
                           dout, want));
          if (frame == frame_count) break;
        end
      end
      if (frame < frame_count) strobe = frame_values[base + 10];
    end
    frame_at += frame_count;

    checks++;
    if (!done_seen) fail($sformatf("%s: CAL_DONE never rose", case_name));
  endtask

  string path;
  int    seed = SEED;
  int    pair_at = 0;
  int    frame_at = 0;

  initial begin
    void'($urandom(seed));
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE given");
    read_cases(path);
    if (why != "") $fatal(1, "case file %s", why);

    foreach (case_names[number]) run_case(number, pair_at, frame_at);

    $display("cases = %0d", case_names.size());
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

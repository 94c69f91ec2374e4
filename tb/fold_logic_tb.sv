// Fold logic testbench
`timescale 1ns / 10ps

module fold_logic_tb;

  logic clk = 1'b0, rst_n = 1'b1, integrate = 1'b0, sample_ack = 1'b0;
  logic fold = 1'b0, capture = 1'b0, cmp = 1'b0;
  logic int_rst, hold_req, sample_req, overflow, overload, data_valid;
  logic [7:0] count;
  logic overload_two, data_valid_two;
  logic [7:0] count_two;

  int passed = 0, failed = 0;
  bit ack_enabled = 1'b1;

  fold_logic dut (.*);

  // Second build with two exempt folds, on the same inputs
  fold_logic #(
      .EXEMPT_FOLDS(2)
  ) dut_two (
      .clk(clk),
      .rst_n(rst_n),
      .integrate(integrate),
      .sample_ack(sample_ack),
      .fold(fold),
      .capture(capture),
      .cmp(cmp),
      .int_rst(),
      .hold_req(),
      .sample_req(),
      .count(count_two),
      .overflow(),
      .overload(overload_two),
      .data_valid(data_valid_two)
  );

  // Clock 20 MHz
  always #25 clk = ~clk;

  // Capture arbiter of phase_gen, behaviourally
  // Hold new triggers from the request until 2 ns after the hold edge, and let
  // a fold in flight end 10 ns before hold. A fold triggered after the hold edge
  // then ends at least 12 ns after capture.
  bit triggers_held = 1'b0;
  bit base_in_flight, end_in_flight;

  always @(posedge hold_req) begin
    triggers_held  = 1'b1;
    base_in_flight = end_in_flight;
    end_in_flight  = fold;
    if (fold) begin
      @(negedge fold);
      #10;
    end else #5;
    #2 triggers_held = 1'b0;
    #8 capture = 1'b1;
  end
  always @(negedge hold_req) begin
    #3 capture = 1'b0;
  end

  // Track the reference count and fold ends near capture edges
  int fold_ends = 0, base_mark = 0, end_mark = 0;
  int base_hold_folds = 0, end_hold_folds = 0;
  int close_edges = 0;
  realtime last_fold_end = -1000, last_capture = -1000;

  always @(negedge fold) begin
    fold_ends++;
    if (capture) end_hold_folds++;
    if ($realtime - last_capture < 8) close_edges++;
    last_fold_end = $realtime;
  end
  always @(posedge capture) begin
    base_mark       = end_mark;
    end_mark        = fold_ends;
    base_hold_folds = end_hold_folds;
    end_hold_folds  = 0;
    if ($realtime - last_fold_end < 8) close_edges++;
    last_capture = $realtime;
  end

  function automatic int reference_count();
    return end_mark - base_mark;
  endfunction

  // ADC handshake
  always @(posedge sample_req) begin
    #120 wait (ack_enabled);
    sample_ack = 1'b1;
  end
  always @(negedge sample_req) begin
    #20 sample_ack = 1'b0;
  end

  // Fold once, with the comparator still high at its end when late
  task automatic make_fold(input bit late_cmp);
    cmp = 1'b1;
    #3 wait (!triggers_held);
    fold = 1'b1;
    #2 cmp = late_cmp;
    #15 fold = 1'b0;
    #20;
  endtask

  task automatic make_folds(input int folds, input bit late_cmp = 1'b0);
    repeat (folds) make_fold(late_cmp);
    cmp = 1'b0;
  endtask

  // Fold once a CLK cycle, with phi2 across every rising CLK edge
  task automatic make_clocked_folds(input int folds);
    repeat (folds) begin
      @(negedge clk);
      #15 cmp = 1'b1;
      #3 wait (!triggers_held);
      fold = 1'b1;
      #2 cmp = 1'b0;
      #15 fold = 1'b0;
    end
  endtask

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s: count %0d overflow %0b overload %0b data_valid %0b reference %0d, two exempt: count %0d overload %0b",
               name, count, overflow, overload, data_valid, reference_count(), count_two, overload_two);
    end
  endtask

  // Run one window: folds before the base capture, then during integration
  task automatic window(input int early_folds, input int folds, input bit late_cmp = 1'b0);
    integrate = 1'b1;
    @(negedge int_rst);
    make_folds(early_folds);
    wait (hold_req == 1'b1);
    wait (hold_req == 1'b0);
    wait (capture == 1'b0);
    make_folds(folds, late_cmp);
    #100 integrate = 1'b0;
    wait (data_valid == 1'b1);
    #100;
  endtask

  task automatic expect_window(input string name, input int folds, input bit range_error);
    window(0, folds);
    check(name, count == 8'(folds) && overflow == (folds >= 256) && overload == range_error);
  endtask

  function automatic string verdict(input bit flagged);
    if (flagged) return "OVERLOAD";
    return "no OVERLOAD";
  endfunction

  // Run a window with a late fold in flight at the base request, then eight
  // folds after the capture, late where marked, and 20 more
  // The base request comes 10 CLK cycles after int_rst falls.
  task automatic late_window(input bit [1:8] late_after);
    integrate = 1'b1;
    @(negedge int_rst);
    #490 make_fold(1'b1);
    for (int index = 1; index <= 8; index++) make_fold(late_after[index]);
    make_folds(20);
    #100 integrate = 1'b0;
    wait (data_valid == 1'b1);
    #100;
  endtask

  task automatic expect_late(input string name, input bit [1:8] late_after, input bit expected_one,
                             input bit expected_two);
    late_window(late_after);
    check($sformatf("%s, EXEMPT_FOLDS 1: %s", name, verdict(expected_one)),
          base_in_flight && count == 8'd28 && count == reference_count() && overload == expected_one);
    check($sformatf("%s, EXEMPT_FOLDS 2: %s", name, verdict(expected_two)),
          base_in_flight && count_two == 8'd28 && data_valid_two && overload_two == expected_two);
  endtask

  // Reset after time zero, so that every reset edge is seen
  initial begin
    #1 rst_n = 1'b0;
    #110 rst_n = 1'b1;
    #200;

    // Count across 255 to 256 and beyond
    expect_window("80 folds", 80, 1'b0);
    expect_window("255 folds", 255, 1'b0);
    expect_window("256 folds set OVERFLOW", 256, 1'b0);
    expect_window("257 folds", 257, 1'b0);
    expect_window("300 folds", 300, 1'b0);
    expect_window("511 folds", 511, 1'b0);
    expect_window("520 folds flag OVERLOAD", 520, 1'b1);

    // Folds before the base capture are left out
    window(3, 80);
    check("folds before the base capture", count == 8'd80 && !overflow && !overload);

    // Comparator still high at the end of two folds
    window(0, 20, 1'b1);
    check("comparator late at the end of phi2 flags OVERLOAD", count == 8'd20 && overload);

    // The trigger that waited for the base hold edge ends late, and so does the next
    integrate = 1'b1;
    @(negedge int_rst);
    wait (hold_req == 1'b1);
    make_folds(2, 1'b1);
    make_folds(30);
    #100 integrate = 1'b0;
    wait (data_valid == 1'b1);
    #100;
    check("late comparator at the fold served after a capture is no OVERLOAD", count == 8'd32 && !overload);

    // Three late folds after the capture still flag OVERLOAD
    window(0, 3, 1'b1);
    check("three late folds after the capture flag OVERLOAD", count == 8'd3 && overload);

    // A missing SAMPLE_ACK stalls the readout, never the folding
    integrate = 1'b1;
    @(negedge int_rst);
    wait (hold_req == 1'b1);
    wait (hold_req == 1'b0);
    wait (capture == 1'b0);
    make_folds(40);
    ack_enabled = 1'b0;
    integrate   = 1'b0;
    wait (sample_req == 1'b1);
    make_folds(25);
    #2000;
    check("no DATA_VALID while SAMPLE_ACK is missing", !data_valid && sample_req && capture);
    ack_enabled = 1'b1;
    wait (data_valid == 1'b1);
    check("count taken at the hold, before the stall", count == 8'd40 && !overload);
    window(0, 12);
    check("next window counts from zero", count == 8'd12);

    // Folds go on through the base hold and its handshake
    integrate = 1'b1;
    @(negedge int_rst);
    wait (hold_req == 1'b1);
    make_folds(30);
    #100 integrate = 1'b0;
    wait (data_valid == 1'b1);
    #100;
    check("folds during the base hold and handshake are counted",
          count == 8'd30 && count == reference_count() && base_hold_folds > 0);

    // Folds after the end request fall after the end capture
    integrate = 1'b1;
    @(negedge int_rst);
    wait (hold_req == 1'b1);
    wait (hold_req == 1'b0);
    make_folds(20);
    integrate = 1'b0;
    wait (hold_req == 1'b1);
    make_folds(15);
    wait (data_valid == 1'b1);
    #100;
    check("folds during the end hold are not in COUNT",
          count == 8'd20 && count == reference_count() && end_hold_folds > 0);

    // A fold at every CLK edge, so one is in flight at both requests
    integrate = 1'b1;
    @(negedge int_rst);
    make_clocked_folds(60);
    integrate = 1'b0;
    make_clocked_folds(20);
    wait (data_valid == 1'b1);
    #100;
    check("fold in flight at a request ends before its capture",
          base_in_flight && end_in_flight && count > 0 && count == reference_count());

    // Late comparator around the base capture
    expect_late("late at the fold before the capture and the first after", 8'b1000_0000, 1'b0, 1'b0);
    expect_late("late at the first two folds after the capture", 8'b1100_0000, 1'b0, 1'b0);
    expect_late("late at folds 2 and 3 after the capture", 8'b0110_0000, 1'b1, 1'b0);
    expect_late("late at folds 3 and 4 after the capture", 8'b0011_0000, 1'b1, 1'b1);
    expect_late("late at the first three folds after the capture", 8'b1110_0000, 1'b1, 1'b0);
    expect_late("late at folds 4 and 6 after the capture", 8'b0001_0100, 1'b0, 1'b0);

    check("no fold ends within 8 ns of a capture edge", close_edges == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a hung sequence
  initial begin
    #400000;
    $display("FAIL  time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule

// Fold logic testbench
`timescale 1ns / 10ps

module fold_logic_tb;

  logic clk = 1'b0, rst_n = 1'b1, integrate = 1'b0, sample_ack = 1'b0;
  logic fold = 1'b0, capture = 1'b0, cmp = 1'b0;
  logic int_rst, hold_req, sample_req, overflow, overload, data_valid;
  logic [7:0] count;

  int passed = 0, failed = 0;
  bit ack_enabled = 1'b1;

  fold_logic dut (.*);

  // Clock 20 MHz
  always #25 clk = ~clk;

  // Capture arbiter of phase_gen, behaviourally
  always @(posedge hold_req) begin
    #40 capture = 1'b1;
  end
  always @(negedge hold_req) begin
    #5 capture = 1'b0;
  end

  // ADC handshake
  always @(posedge sample_req) begin
    #120 wait (ack_enabled);
    sample_ack = 1'b1;
  end
  always @(negedge sample_req) begin
    #20 sample_ack = 1'b0;
  end

  task automatic make_folds(input int folds, input bit late_cmp = 1'b0);
    repeat (folds) begin
      cmp  = 1'b1;
      #3 fold = 1'b1;
      #2 cmp = late_cmp;
      #15 fold = 1'b0;
      #20;
    end
    cmp = 1'b0;
  endtask

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s: count %0d overflow %0b overload %0b data_valid %0b", name, count, overflow,
               overload, data_valid);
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

    // The fold served right after the base capture ends late, and so does the next
    integrate = 1'b1;
    @(negedge int_rst);
    wait (hold_req == 1'b1);
    wait (hold_req == 1'b0);
    wait (capture == 1'b0);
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

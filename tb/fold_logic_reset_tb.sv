// Fold logic reset test
`timescale 1ns / 10ps

module fold_logic_reset_tb;

  logic clk = 1'b0, rst_n = 1'b1, integrate = 1'b0, sample_ack = 1'b0;
  logic fold = 1'b0, capture = 1'b0, cmp = 1'b0;
  wire int_rst, hold_req, sample_req, overflow, overload, data_valid;
  wire [7:0] count;
  int unknown = 0;

`ifdef GATE_LEVEL
  fold_logic dut (
      .clk(clk), .rst_n(rst_n), .integrate(integrate), .sample_ack(sample_ack), .fold(fold),
      .capture(capture), .cmp(cmp), .int_rst(int_rst), .hold_req(hold_req), .sample_req(sample_req),
      .\count[0] (count[0]), .\count[1] (count[1]), .\count[2] (count[2]), .\count[3] (count[3]),
      .\count[4] (count[4]), .\count[5] (count[5]), .\count[6] (count[6]), .\count[7] (count[7]),
      .overflow(overflow), .overload(overload), .data_valid(data_valid)
  );
`else
  fold_logic dut (.*);
`endif

  always #25 clk = ~clk;

  // Count outputs that are not 0 or 1
  task automatic count_unknown(input string when);
    logic [13:0] outputs;
    outputs = {int_rst, hold_req, sample_req, count, overflow, overload, data_valid};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    $display("%s: int_rst %b hold_req %b sample_req %b count %b overflow %b overload %b data_valid %b", when,
             int_rst, hold_req, sample_req, count, overflow, overload, data_valid);
  endtask

  initial begin
    // assert reset with the clock running and every input at a known level
    #1 rst_n = 1'b0;
    #120;
    count_unknown("in reset");
    #5 rst_n = 1'b1;
    #300;
    count_unknown("after reset");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

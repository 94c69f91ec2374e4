// Fold counter and readout

module fold_logic #(
    parameter int RESET_CYCLES  = 4,
    parameter int SETTLE_CYCLES = 10,
    parameter int EXEMPT_FOLDS  = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       integrate,
    input  logic       sample_ack,
    input  logic       fold,
    input  logic       capture,
    input  logic       cmp,
    output logic       int_rst,
    output logic       hold_req,
    output logic       sample_req,
    output logic [7:0] count,
    output logic       overflow,
    output logic       overload,
    output logic       data_valid
);

  typedef enum logic [3:0] {
    IDLE,
    RESET,
    SETTLE,
    BASE_REQ,
    BASE_CONVERT,
    BASE_RELEASE,
    BASE_WAIT,
    INTEGRATING,
    END_REQ,
    END_CONVERT,
    END_RELEASE,
    END_WAIT
  } state_t;

  state_t state;
  logic [3:0] timer;
  logic clear;
  logic armed;
  logic arm_rst_n;
  logic [7:0] fold_count;
  logic wrapped, range_error;
  logic cmp_late, rate_error;
  logic capture_toggle, served_toggle;
  logic exempt;
  logic integrate_meta, integrate_sync;
  logic hold_meta, hold_sync;
  logic ack_meta, ack_sync;
  logic int_rst_n;
  logic gate_enable, gclk;

  // Arm the counter at the base capture
  // The counter stays cleared from INTEGRATE rising until the base capture, so
  // folds that come before it are never counted.
  assign arm_rst_n = rst_n & ~clear;

  always_ff @(posedge capture or negedge arm_rst_n)
    if (!arm_rst_n) armed <= 1'b0;
    else armed <= 1'b1;

  // Count folds at the end of phi2
  always_ff @(negedge fold or negedge armed)
    if (!armed) begin
      fold_count  <= '0;
      wrapped     <= 1'b0;
      range_error <= 1'b0;
      cmp_late    <= 1'b0;
      rate_error  <= 1'b0;
      served_toggle <= 1'b0;
    end else begin
      fold_count <= fold_count + 8'd1;
      if (fold_count == 8'hff) begin
        wrapped <= 1'b1;
        if (wrapped) range_error <= 1'b1;
      end
      // A trigger that waited for the hold edge is served by the first folds
      // after a capture, so their late comparator is no overload.
      served_toggle <= capture_toggle;
      if (exempt) cmp_late <= 1'b0;
      else begin
        cmp_late <= cmp;
        if (cmp && cmp_late) rate_error <= 1'b1;
      end
    end

  // Mark each capture for the fold counter
  // The fold flops read this toggle with no synchroniser. No fold ends within
  // about 8 ns of a rising capture edge, since a fold triggered after the hold
  // edge is still in phi2 when capture rises.
  always_ff @(posedge capture or negedge arm_rst_n)
    if (!arm_rst_n) capture_toggle <= 1'b0;
    else capture_toggle <= ~capture_toggle;

  // Exempt the first folds after a capture
  if (EXEMPT_FOLDS > 1) begin : exempt_counter
    logic [$clog2(EXEMPT_FOLDS)-1:0] exempt_left;

    always_ff @(negedge fold or negedge armed)
      if (!armed) exempt_left <= '0;
      else if (served_toggle != capture_toggle) exempt_left <= $bits(exempt_left)'(EXEMPT_FOLDS - 1);
      else if (exempt_left != 0) exempt_left <= exempt_left - 1'b1;

    assign exempt = served_toggle != capture_toggle || exempt_left != 0;
  end else if (EXEMPT_FOLDS == 1) begin : exempt_toggle
    assign exempt = served_toggle != capture_toggle;
  end else begin : no_exempt
    assign exempt = 1'b0;
  end

  // Copy the count at the capture edge, after the hold switch has opened
  always_ff @(posedge capture or negedge rst_n)
    if (!rst_n) begin
      count    <= '0;
      overflow <= 1'b0;
      overload <= 1'b0;
    end else begin
      count    <= fold_count;
      overflow <= wrapped;
      overload <= range_error | rate_error;
    end

  // Synchronise INTEGRATE on the free-running clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {integrate_sync, integrate_meta} <= 2'b00;
    else {integrate_sync, integrate_meta} <= {integrate_meta, integrate};

  // Gate the rest of the clock domain while it waits on INTEGRATE
  // Its supply current returns through the analog ground.
  assign gate_enable = !(state == INTEGRATING && integrate_sync) && !(state == IDLE && !integrate_sync);

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(gate_enable)
  );

  // Synchronise capture and SAMPLE_ACK
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      {hold_sync, hold_meta} <= 2'b00;
      {ack_sync, ack_meta}   <= 2'b00;
    end else begin
      {hold_sync, hold_meta} <= {hold_meta, capture};
      {ack_sync, ack_meta}   <= {ack_meta, sample_ack};
    end

  // Readout sequence
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      clear      <= 1'b1;
      int_rst_n  <= 1'b0;
      hold_req   <= 1'b0;
      sample_req <= 1'b0;
      data_valid <= 1'b0;
    end else begin
      case (state)
        IDLE:
        if (integrate_sync) begin
          state      <= RESET;
          timer      <= 4'(RESET_CYCLES - 1);
          clear      <= 1'b1;
          int_rst_n  <= 1'b0;
          data_valid <= 1'b0;
        end
        RESET:
        if (timer == 0) begin
          state     <= SETTLE;
          timer     <= 4'(SETTLE_CYCLES - 1);
          clear     <= 1'b0;
          int_rst_n <= 1'b1;
        end else timer <= timer - 4'd1;
        SETTLE:
        if (timer == 0) begin
          state    <= BASE_REQ;
          hold_req <= 1'b1;
        end else timer <= timer - 4'd1;
        BASE_REQ:
        if (hold_sync) begin
          state      <= BASE_CONVERT;
          sample_req <= 1'b1;
        end
        BASE_CONVERT:
        if (ack_sync) begin
          state      <= BASE_RELEASE;
          sample_req <= 1'b0;
        end
        BASE_RELEASE:
        if (!ack_sync) begin
          state    <= BASE_WAIT;
          hold_req <= 1'b0;
        end
        BASE_WAIT: if (!hold_sync) state <= INTEGRATING;
        INTEGRATING:
        if (!integrate_sync) begin
          state    <= END_REQ;
          hold_req <= 1'b1;
        end
        END_REQ:
        if (hold_sync) begin
          state      <= END_CONVERT;
          sample_req <= 1'b1;
        end
        END_CONVERT:
        if (ack_sync) begin
          state      <= END_RELEASE;
          sample_req <= 1'b0;
        end
        END_RELEASE:
        if (!ack_sync) begin
          state      <= END_WAIT;
          hold_req   <= 1'b0;
          data_valid <= 1'b1;
        end
        END_WAIT: if (!hold_sync) state <= IDLE;
        default: state <= IDLE;
      endcase
    end

  assign int_rst = ~int_rst_n;

endmodule

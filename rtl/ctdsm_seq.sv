// ctdsm wake-up and overload sequencer
`timescale 1ns / 1ps

module ctdsm_seq #(
    parameter int RESET_CYCLES = 12,
    parameter int SETTLE_CYCLES = 8,
    parameter int RUN_LIMIT = 32,
    parameter int OVERLOAD_RESET_CYCLES = 2
) (
    input  logic clk,
    input  logic en,
    input  logic dout,
    output logic pwr_on,
    output logic int_rst,
    output logic valid,
    output logic ovr
);

  localparam int COUNT_BITS = $clog2(RUN_LIMIT + 2);

  typedef enum logic [1:0] {
    WAKE,
    SETTLE,
    RUN
  } phase_t;

  logic en_meta, en_sync;
  logic gated_clk;
  logic hold_reset;
  phase_t phase;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] run_length;
  logic dout_sample, dout_last;
  logic overload;

  // Synchronise en on the free-running clock
  always_ff @(posedge clk or negedge en)
    if (!en) {en_sync, en_meta} <= 2'b00;
    else {en_sync, en_meta} <= {en_meta, 1'b1};

  // Gate the clock of every other flop, so the sleeping sequencer draws leakage only
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(en_sync),
      .GCLK(gated_clk)
  );

  // Capture dout on the falling edge, half a period after the comparator changed it
  always_ff @(negedge gated_clk or negedge en)
    if (!en) begin
      dout_sample <= 1'b0;
      dout_last <= 1'b0;
    end else begin
      dout_sample <= dout;
      dout_last <= dout_sample;
    end

  // Count equal bits while the loop runs
  always_ff @(negedge gated_clk or negedge en)
    if (!en) run_length <= '0;
    else if (hold_reset) run_length <= '0;
    else if (dout_sample != dout_last) run_length <= COUNT_BITS'(1);
    else if (!overload) run_length <= run_length + 1'b1;

  assign overload = (run_length == COUNT_BITS'(RUN_LIMIT));

  // Step through wake-up, settling and conversion
  always_ff @(negedge gated_clk or negedge en)
    if (!en) begin
      phase <= WAKE;
      count <= '0;
      hold_reset <= 1'b1;
      valid <= 1'b0;
      ovr <= 1'b0;
    end else if (overload && !hold_reset) begin
      phase <= WAKE;
      count <= '0;
      hold_reset <= 1'b1;
      valid <= 1'b0;
      ovr <= 1'b1;
    end else begin
      case (phase)
        WAKE: begin
          if (count == COUNT_BITS'((ovr ? OVERLOAD_RESET_CYCLES : RESET_CYCLES) - 1)) begin
            phase <= SETTLE;
            count <= '0;
            hold_reset <= 1'b0;
          end else count <= count + 1'b1;
        end
        SETTLE: begin
          // After an overload, wait longer than any in-range run before trusting the bits again
          if (count == COUNT_BITS'((ovr ? RUN_LIMIT + 1 : SETTLE_CYCLES) - 1)) begin
            phase <= RUN;
            count <= '0;
            valid <= 1'b1;
          end else count <= count + 1'b1;
        end
        default: count <= '0;
      endcase
    end

  assign pwr_on  = en_sync;
  assign int_rst = en_sync & hold_reset;

endmodule

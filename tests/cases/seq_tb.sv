// Sequencer reset and sequence test
`timescale 1ns / 1ps

module seq_tb;
  logic clk = 0, en, dout = 0;
  logic pwr_on, int_rst, valid, ovr;
  int failures = 0;
  int cycles;
  real enable_time, valid_time;

  ctdsm_seq dut (.*);

  always #48.83 clk = ~clk;

  task automatic check(input string what, input logic condition);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end else $display("ok   %s", what);
  endtask

  // Alternate dout like a loop near zero input
  task automatic run_pattern(input int count, input int ones_every);
    repeat (count) begin
      @(posedge clk);
      #1 dout = (ones_every == 0) ? 1'b1 : ($urandom_range(0, ones_every - 1) != 0);
    end
  endtask

  // Drive en from unknown to low at power-up, as the chip's reset does
  initial en = 1'b0;

  initial begin
    // Check power-down outputs
    #10;
    check("outputs known in power-down", (^{pwr_on, int_rst, valid, ovr}) !== 1'bx);
    check("power-down outputs low", {pwr_on, int_rst, valid, ovr} == 4'b0000);

    // Wake up
    @(negedge clk);
    #13 en = 1;
    enable_time = $realtime;
    @(posedge pwr_on);
    #1 check("integrators held at power-on", int_rst === 1'b1);
    fork
      run_pattern(40, 2);
    join_none
    @(posedge valid);
    valid_time = $realtime;
    cycles = $rtoi((valid_time - enable_time) / 97.66);
    $display("enable to valid: %0.1f ns (%0d cycles)", valid_time - enable_time, cycles);
    check("enable to valid within 3 us", (valid_time - enable_time) < 3000.0);
    check("enable to valid 21 to 23 cycles", cycles >= 20 && cycles <= 22);
    check("reset released before valid", int_rst === 1'b0);
    wait fork;

    // Clear at once, without a clock
    #20 en = 0;
    #1;
    check("en low clears at once", {pwr_on, int_rst, valid, ovr} == 4'b0000);

    // Lasting overload: ovr stays, valid does not come back
    #500 en = 1;
    @(posedge valid);
    run_pattern(40, 0);
    check("overload raises ovr", ovr === 1'b1);
    run_pattern(120, 0);
    check("valid stays low in a lasting overload", valid === 1'b0);
    check("ovr held", ovr === 1'b1);

    // Passing overload: valid returns once the bits make sense again
    run_pattern(80, 4);
    check("valid returns after a passing overload", valid === 1'b1);
    check("ovr held until en falls", ovr === 1'b1);
    en = 0;
    #1 check("ovr cleared by en", ovr === 1'b0);

    $display("%0d failures", failures);
    $finish;
  end
endmodule

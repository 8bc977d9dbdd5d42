// Self-checking testbench of the trim register against a reference model.
`timescale 1ns / 1ps

module caurb_trim_tb;

  localparam int SEED = 20250611;
  localparam int RANDOM_STEPS = 2000;

  logic [3:0]  t;
  logic        ld;
  logic        rst_n;
  logic [14:0] out;

  int failures = 0;
  int checks = 0;
  int seed = SEED;
  logic [3:0] model_code;

  caurb_trim dut (.t, .ld, .rst_n, .out);

  // REFERENCE MODEL
  // The model keeps the stored code as a number and expands it only when compared.
  always @(posedge ld or negedge rst_n)
    if (!rst_n) model_code <= 4'd8;
    else        model_code <= t;

  function automatic logic [14:0] expected(input logic [3:0] code);
    return 15'((32'd1 << code) - 1);
  endfunction

  task automatic check(input string label);
    #1;
    checks++;
    if (out !== expected(model_code)) begin
      failures++;
      $display("mismatch at %0t ns (%s): code %0d, out %b, expected %b",
               $time, label, model_code, out, expected(model_code));
    end
  endtask

  // STIMULUS
  task automatic load(input logic [3:0] code);
    t = code;
    #4 ld = 1'b1;
    check("load");
    #4 t = ~code;
    check("t moves while ld is high");
    #4 ld = 1'b0;
    check("ld falls");
    #4;
  endtask

  task automatic wiggle(input int count);
    repeat (count) begin
      t = 4'($random(seed));
      check("t moves while ld is low");
    end
  endtask

  task automatic reset_pulse();
    #2 rst_n = 1'b0;
    check("reset asserted");
    if (out !== 15'h00ff) begin
      failures++;
      $display("reset word at %0t ns is %b, not code 8", $time, out);
    end
    #4 rst_n = 1'b1;
    check("reset released");
  endtask

  // reset asserted while ld rises, and released while ld is high
  task automatic load_under_reset(input logic [3:0] code);
    t = code;
    #2 rst_n = 1'b0;
    #2 ld = 1'b1;
    check("ld rises in reset");
    #4 rst_n = 1'b1;
    check("reset released while ld is high");
    #4 ld = 1'b0;
    check("ld falls after reset");
    #4;
  endtask

  // reset asserted while ld is high after a load
  task automatic reset_after_load(input logic [3:0] code);
    t = code;
    #4 ld = 1'b1;
    check("load ahead of reset");
    #2 rst_n = 1'b0;
    check("reset while ld is high");
    #2 ld = 1'b0;
    check("ld falls in reset");
    #2 rst_n = 1'b1;
    check("reset released");
    #4;
  endtask

  initial begin
    t = 4'd0;
    ld = 1'b0;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    check("power-up reset");
    #4 rst_n = 1'b1;
    check("power-up release");

    // EVERY CODE
    for (int code = 0; code < 16; code++) begin
      load(4'(code));
      wiggle(3);
    end
    for (int code = 15; code >= 0; code--)
      load(4'(code));

    // RESETS BETWEEN AND DURING LOADS
    reset_pulse();
    load(4'd3);
    load_under_reset(4'd12);
    reset_after_load(4'd15);
    load(4'd0);
    reset_pulse();

    // FIXED-SEED RANDOM SEQUENCE
    repeat (RANDOM_STEPS) begin
      case ($unsigned($random(seed)) % 10)
        0:       reset_pulse();
        1:       load_under_reset(4'($random(seed)));
        2:       reset_after_load(4'($random(seed)));
        3, 4:    wiggle(2);
        default: load(4'($random(seed)));
      endcase
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "trim register differs from the model");
    $finish;
  end

endmodule

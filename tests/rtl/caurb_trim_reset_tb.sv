// Reset testbench of the trim register, counting unknown outputs.
`timescale 1ns / 1ps

module caurb_trim_reset_tb;

  localparam int SEED = 7411;

  logic [3:0]  t;
  logic        ld;
  logic        rst_n;
  logic [14:0] out;

  int unknown = 0;
  int checks = 0;
  int seed = SEED;

  caurb_trim dut (.t, .ld, .rst_n, .out);

  task automatic check(input string label);
    #1;
    checks++;
    if ($isunknown(out)) begin
      unknown++;
      $display("unknown output at %0t ns (%s): %b", $time, label, out);
    end
  endtask

  function automatic logic unknown_level(input int pick);
    case (pick % 4)
      0: return 1'bx;
      1: return 1'bz;
      2: return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  initial begin
    t = 4'bxxxx;
    ld = 1'bx;
    rst_n = 1'bx;

    // RESET WITH UNKNOWN INPUTS
    #2 rst_n = 1'b0;
    check("reset with t and ld unknown");
    repeat (40) begin
      #2 ld = unknown_level($unsigned($random(seed)));
      t = {unknown_level($unsigned($random(seed))), unknown_level($unsigned($random(seed))),
           unknown_level($unsigned($random(seed))), unknown_level($unsigned($random(seed)))};
      check("reset while t and ld move");
    end
    ld = 1'bx;
    t = 4'bxxxx;
    check("reset with t and ld unknown again");

    // RELEASE AND LOADS
    #2 ld = 1'b0;
    t = 4'd5;
    #2 rst_n = 1'b1;
    check("release");
    for (int code = 0; code < 16; code++) begin
      t = 4'(code);
      #2 ld = 1'b1;
      check("load");
      #2 ld = 1'b0;
      check("ld falls");
    end
    #2 rst_n = 1'b0;
    check("second reset");
    #2 rst_n = 1'b1;
    check("second release");

    $display("checks = %0d", checks);
    $display("unknown = %0d", unknown);
    if (unknown != 0)
      $fatal(1, "trim register outputs are unknown");
    $finish;
  end

endmodule

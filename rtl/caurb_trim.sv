// Trim register holding the bias trim code as a thermometer word.
module caurb_trim (
  input  logic [3:0]  t,
  input  logic        ld,
  input  logic        rst_n,
  output logic [14:0] out
);

  localparam logic [3:0] RESET_CODE = 4'd8;

  function automatic logic [14:0] thermometer(input logic [3:0] code);
    for (int k = 0; k < 15; k++)
      thermometer[k] = code > 4'(k);
  endfunction

  // DECODE AHEAD OF THE REGISTER
  // The outputs come straight from flip-flops, so a load never glitches them.
  always_ff @(posedge ld or negedge rst_n)
    if (!rst_n) out <= thermometer(RESET_CODE);
    else        out <= thermometer(t);

endmodule

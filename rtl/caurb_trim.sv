// Trim register holding the bias trim code, decoded to a thermometer word.
module caurb_trim (
  input  logic [3:0]  t,
  input  logic        ld,
  input  logic        rst_n,
  output logic [14:0] out
);

  localparam logic [3:0] RESET_CODE = 4'd8;

  logic [3:0] code;

  always_ff @(posedge ld or negedge rst_n)
    if (!rst_n) code <= RESET_CODE;
    else        code <= t;

  // THERMOMETER DECODE
  // The word is decoded after the four flip-flops, so a load can glitch a few outputs for tens
  // of picoseconds. The trim stage's cells stay on and vp2 carries 5 pF, so such a glitch moves
  // far less charge than one step; fifteen flip-flops would double the register's transistors,
  // which every simulation of the IP carries.
  always_comb
    for (int k = 0; k < 15; k++)
      out[k] = code > 4'(k);

endmodule

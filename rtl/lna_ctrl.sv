`default_nettype none

module lna_ctrl (
  input  logic en_a,
  input  logic en_b,
  input  logic en_c,
  input  logic test_en,
  input  logic det_sel0,
  input  logic det_sel1,
  output logic off_a,
  output logic off_b,
  output logic off_c,
  output logic det_on,
  output logic det_on_b,
  output logic sel_a,
  output logic sel_b,
  output logic sel_c
);

  // output buffer switches
  assign off_a = ~en_a;
  assign off_b = ~en_b;
  assign off_c = ~en_c;

  // detector transmission gate
  assign det_on   = test_en;
  assign det_on_b = ~det_on;

  // detector follower bias, code 11 biases none
  assign sel_a = test_en & ~det_sel1 & ~det_sel0;
  assign sel_b = test_en & ~det_sel1 & det_sel0;
  assign sel_c = test_en & det_sel1 & ~det_sel0;

endmodule

`default_nettype wire

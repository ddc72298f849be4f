`default_nettype none

// off_a loses its inversion, sel_b is left floating and sel_c ignores det_sel0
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

  assign off_a = en_a;
  assign off_b = ~en_b;
  assign off_c = ~en_c;
  assign det_on = test_en;
  assign det_on_b = ~test_en;
  assign sel_a = test_en & ~det_sel1 & ~det_sel0;
  assign sel_b = 1'bz;
  assign sel_c = test_en & det_sel1;

endmodule

`default_nettype wire

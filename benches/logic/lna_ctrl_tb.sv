`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl_tb;

  import lna_ctrl_ref::expected;

  localparam int SETTLE = 10;

  logic en_a, en_b, test_en, det_sel;
  wire off_a, off_b, det_on, det_on_b, sel_a, sel_b;

  int failures = 0;
  int reset_unknowns = 0;

  lna_ctrl dut (
    .en_a(en_a),
    .en_b(en_b),
    .test_en(test_en),
    .det_sel(det_sel),
    .off_a(off_a),
    .off_b(off_b),
    .det_on(det_on),
    .det_on_b(det_on_b),
    .sel_a(sel_a),
    .sel_b(sel_b)
  );

  wire [5:0] outputs = {off_a, off_b, det_on, det_on_b, sel_a, sel_b};

  function automatic string output_name(input int index);
    case (index)
      5: return "off_a";
      4: return "off_b";
      3: return "det_on";
      2: return "det_on_b";
      1: return "sel_a";
      default: return "sel_b";
    endcase
  endfunction

  // unknown outputs go to the reset count when after_reset is set, else to failures
  task automatic check(input logic [3:0] modes, input bit after_reset);
    logic [5:0] want;
    want = expected(modes);
    if ($isunknown(want))
      $fatal(1, "reference has no row for %b", modes);
    for (int index = 5; index >= 0; index--) begin
      if ($isunknown(outputs[index])) begin
        $display("unknown: %s = %b for en_a en_b test_en det_sel = %b%s",
                 output_name(index), outputs[index], modes,
                 after_reset ? " after unknown inputs" : "");
        if (after_reset)
          reset_unknowns++;
        else
          failures++;
      end else if (outputs[index] !== want[index]) begin
        $display("mismatch: %s = %b, expected %b, for en_a en_b test_en det_sel = %b",
                 output_name(index), outputs[index], want[index], modes);
        failures++;
      end
    end
  endtask

  initial begin
    // reset: each vector entered from unknown inputs
    for (int code = 0; code < 16; code++) begin
      {en_a, en_b, test_en, det_sel} = 4'bxxxx;
      #SETTLE;
      {en_a, en_b, test_en, det_sel} = code[3:0];
      #SETTLE;
      check(code[3:0], 1'b1);
    end

    // every combination, rising then falling
    for (int code = 0; code < 16; code++) begin
      {en_a, en_b, test_en, det_sel} = code[3:0];
      #SETTLE;
      check(code[3:0], 1'b0);
    end
    for (int code = 15; code >= 0; code--) begin
      {en_a, en_b, test_en, det_sel} = code[3:0];
      #SETTLE;
      check(code[3:0], 1'b0);
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("end of logic test");
    $finish;
  end

endmodule

`default_nettype wire

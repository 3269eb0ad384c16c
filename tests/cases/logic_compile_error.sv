// comparator with a syntax error
module almslice_comparator (input logic clk, input logic cal, input real group_current,
                            output logic cmp)
  assign cmp = group_current > 0.0;
endmodule

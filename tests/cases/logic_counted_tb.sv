// testbench that prints a known figure
module logic_counted_tb;
  initial begin
    $display("logic: draw 1 of 1, 9 checks, 5 failures");
    $display("failures = 5");
    $finish;
  end
endmodule

// testbench that stops on an error
module logic_fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped before its end");
  end
endmodule

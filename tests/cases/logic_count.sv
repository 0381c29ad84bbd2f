module logic_count;
  initial begin
    $display("failures = 2");
    $finish;
  end
endmodule

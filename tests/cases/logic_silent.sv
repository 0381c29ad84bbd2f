module logic_silent;
  initial begin
    $display("no count");
    $finish;
  end
endmodule

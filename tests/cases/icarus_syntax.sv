module icarus_syntax;
  initial $display("no semicolon")
endmodule

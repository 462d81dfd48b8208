module icarus_fatal;
  initial $fatal(1, "stops as a crashed run would");
endmodule

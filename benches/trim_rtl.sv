`timescale 1ns / 1ps

module trim_rtl;

  localparam int GUARDED = 0;
  localparam int UNGUARDED = 1;
  localparam int REJECTED = 2;
  localparam int ANY = -1;
  localparam int ACCESSES = 64;
  localparam int CYCLE_LIMIT = 1000;

  logic clk;
  logic rst_n;
  logic start;
  logic busy;
  logic done;
  logic [2:0] code;
  logic [1:0] outcome;
  logic CEN;
  logic WEN;
  logic [3:0] A;
  logic [15:0] D;
  logic [2:0] TRIM;
  logic [15:0] Q;

  integer failures = 0;
  integer unknown_outputs = 0;
  logic resetting = 1'b0;
  real p [8];
  logic [15:0] weak_bits = '1;
  integer weak_read = -1;

  queltra_trim engine (.*);
  queltra_behav macro (.CLK(clk), .CEN, .WEN, .A, .D, .TRIM, .Q);

  initial clk = 1'b0;
  always #5 clk = ~clk;

  function automatic string name_of(int value);
    case (value)
      GUARDED: return "guarded";
      UNGUARDED: return "unguarded";
      REJECTED: return "rejected";
      default: return "none";
    endcase
  endfunction

  // the first few failures are enough to find the fault
  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0t: %s", $time, message);
  endtask

  // unknown outputs, from the first reset on
  // Unknown bits are found by reduction xor, because Icarus 13's $isunknown reports some short
  // concatenations as unknown when they are not.
  task automatic check_known(string when);
    if (^{busy, done, code, outcome, CEN, WEN, A, D, TRIM} === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("UNKNOWN at %0t (%s): busy %b done %b code %b outcome %b CEN %b WEN %b A %b D %h TRIM %b",
                 $time, when, busy, done, code, outcome, CEN, WEN, A, D, TRIM);
    end
  endtask

  logic watching = 1'b0;
  always @(posedge clk or negedge clk) if (watching) #1 check_known("clock edge");

  // code steps
  // TRIM may move only between two rising edges that both see CEN high, so the macro's timer has
  // settled for a whole cycle before the next access.
  logic [2:0] trim_before = 3'd7;
  logic cen_before = 1'b1;
  integer code_steps = 0;

  always @(posedge clk) begin
    if (watching && !resetting && rst_n === 1'b1 && TRIM !== trim_before) begin
      code_steps++;
      if (cen_before !== 1'b1 || CEN !== 1'b1)
        fail($sformatf("TRIM moved from %0d to %0d with CEN %b at the edge before and %b at the edge after",
                       trim_before, TRIM, cen_before, CEN));
    end
    trim_before = TRIM;
    cen_before = CEN;
  end

  // access sequence
  integer step_seen = 0;
  integer codes_run = 0;

  function automatic logic [15:0] pattern(int address, bit inverse);
    return (address % 2 ? 16'hAAAA : 16'h5555) ^ {16{inverse}};
  endfunction

  always @(posedge clk) begin
    if (!resetting && CEN === 1'b0) begin : access
      int pass;
      int index;
      int address;
      bit write;
      logic [15:0] word;

      pass = step_seen / 16;
      index = step_seen % 16;
      address = pass == 3 ? 15 - index : index;
      write = pass % 2 == 0;
      word = pattern(address, pass >= 2);

      if (!busy) fail("access while the engine is idle");
      if (step_seen == 0 && codes_run > 0 && macro.flips[codes_run - 1] == 0)
        fail($sformatf("code %0d started after code %0d read back clean", codes_run, codes_run - 1));
      if (TRIM !== codes_run[2:0] || codes_run > 7)
        fail($sformatf("access %0d of code %0d with TRIM %b", step_seen, codes_run, TRIM));
      if (WEN !== !write || A !== address[3:0])
        fail($sformatf("access %0d: WEN %b A %0d, expected WEN %b A %0d", step_seen, WEN, A, !write, address));
      if (write && D !== word)
        fail($sformatf("access %0d: D %h, expected %h", step_seen, D, word));

      step_seen++;
      if (step_seen == ACCESSES) begin
        step_seen = 0;
        codes_run++;
      end
    end
  end

  task automatic set_probabilities(real p0, real p1, real p2, real p3, real p4, real p5, real p6, real p7);
    p[0] = p0;
    p[1] = p1;
    p[2] = p2;
    p[3] = p3;
    p[4] = p4;
    p[5] = p5;
    p[6] = p6;
    p[7] = p7;
  endtask

  // one search
  task automatic search(string name, logic [63:0] seed, int want_code, int want_outcome, bit start_twice = 0);
    int cycles;

    for (int index = 0; index < 8; index++) macro.p_bit[index] = p[index];
    macro.state = seed;
    macro.weak_bits = weak_bits;
    macro.weak_read = weak_read;
    macro.clear();
    step_seen = 0;
    codes_run = 0;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (!busy) fail({name, ": busy not asserted after start"});

    cycles = 0;
    while (!done && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      cycles++;
      if (start_twice && cycles == 100) start = 1'b1;
      if (start_twice && cycles == 101) start = 1'b0;
      if (!done && !busy) fail({name, ": busy dropped before done"});
    end

    if (!done) begin
      fail($sformatf("%s: no result within %0d cycles", name, CYCLE_LIMIT));
    end else begin
      @(negedge clk);
      judge(name, want_code, want_outcome);
      $display("case %s, seed %0d: code %0d %s after %0d codes, %0d cycles", name, seed, code, name_of(outcome),
               codes_run, cycles + 2);
    end
  endtask

  // the result against the first code that read back clean, from the errors the macro made
  task automatic judge(string name, int want_code, int want_outcome);
    int first_clean;
    int truth_code;
    int truth_outcome;

    first_clean = -1;
    for (int tried = 0; tried < codes_run && first_clean < 0; tried++)
      if (macro.flips[tried] == 0) first_clean = tried;

    if (first_clean < 0 && codes_run != 8) begin
      fail($sformatf("%s: stopped after %0d codes, every one with errors", name, codes_run));
    end else begin
      truth_code = 7;
      truth_outcome = REJECTED;
      if (first_clean >= 0) begin
        truth_code = first_clean == 7 ? 7 : first_clean + 1;
        truth_outcome = first_clean == 7 ? UNGUARDED : GUARDED;
        if (codes_run != first_clean + 1)
          fail($sformatf("%s: went on to code %0d after code %0d read back clean", name, codes_run - 1,
                         first_clean));
      end

      for (int tried = 0; tried < codes_run; tried++)
        if (macro.reads[tried] != 32) fail($sformatf("%s: %0d reads at code %0d", name, macro.reads[tried], tried));
      if (step_seen != 0) fail($sformatf("%s: last code stopped after %0d accesses", name, step_seen));
      if (busy) fail({name, ": busy with done"});
      if (code !== truth_code[2:0] || outcome !== truth_outcome[1:0])
        fail($sformatf("%s: code %0d %s, expected %0d %s", name, code, name_of(outcome), truth_code,
                       name_of(truth_outcome)));
      if (want_code != ANY && (truth_code != want_code || truth_outcome != want_outcome))
        fail($sformatf("%s: the macro's errors give %0d %s, the case was set for %0d %s", name, truth_code,
                       name_of(truth_outcome), want_code, name_of(want_outcome)));
      if (TRIM !== code) fail($sformatf("%s: TRIM %b left after code %0d", name, TRIM, code));
    end

    if (macro.timing_violations != 0)
      fail($sformatf("%s: %0d port changes outside the falling edge window", name, macro.timing_violations));
    if (macro.unknown_inputs != 0)
      fail($sformatf("%s: %0d accesses with unknown inputs", name, macro.unknown_inputs));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    start = 1'b0;
    rst_n = 1'b1;

    // reset
    #2 rst_n = 1'b0;
    #0.1 watching = 1'b1;
    check_known("reset asserted");
    if (busy || done || CEN !== 1'b1 || TRIM !== 3'd7) fail("reset state");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // deterministic outcomes
    set_probabilities(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    search("pass at code 0", 1, 1, GUARDED);
    set_probabilities(1.0, 0.05, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    search("first pass at code 2", 2, 3, GUARDED);
    set_probabilities(1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0);
    search("first pass at code 6", 3, 7, GUARDED);
    set_probabilities(0.5, 0.5, 0.3, 0.2, 0.1, 0.05, 0.05, 0.0);
    search("pass only at code 7", 4, 7, UNGUARDED);
    set_probabilities(1.0, 0.5, 0.3, 0.2, 0.1, 0.05, 0.05, 0.05);
    search("no code passes", 5, 7, REJECTED);
    set_probabilities(1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    search("start again while busy", 6, 3, GUARDED, 1);

    // every bit and every read of a code is compared
    set_probabilities(1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      weak_bits = 16'd1 << bit_index;
      search($sformatf("errors in bit %0d alone", bit_index), 40 + bit_index, 2, GUARDED);
    end
    weak_bits = '1;
    for (int read = 0; read < 32; read++) begin
      weak_read = read;
      search($sformatf("errors in read %0d alone", read), 60 + read, 2, GUARDED);
    end
    weak_read = -1;

    // a single error in 512 bits must fail its code
    set_probabilities(1.0 / 512, 1.0 / 512, 1.0 / 512, 1.0 / 512, 1.0 / 512, 1.0 / 512, 1.0 / 512, 1.0 / 512);
    for (int seed = 10; seed < 22; seed++) search("one error in 512 bits", seed, ANY, ANY);

    // probabilities falling with the code, as the model gives
    set_probabilities(0.3, 2.0e-2, 1.0e-3, 3.0e-5, 1.0e-6, 1.0e-8, 1.0e-10, 1.0e-12);
    for (int seed = 30; seed < 38; seed++) search("falling probabilities", seed, ANY, ANY);

    // reset in the middle of a search
    set_probabilities(1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0);
    macro.clear();
    step_seen = 0;
    codes_run = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (150) @(negedge clk);
    resetting = 1'b1;
    rst_n = 1'b0;
    #1;
    check_known("reset during a search");
    if (busy || done || code !== 3'd7 || CEN !== 1'b1 || WEN !== 1'b1 || TRIM !== 3'd7)
      fail("reset during a search left the engine running");
    repeat (2) @(negedge clk);
    if (busy || done || CEN !== 1'b1) fail("engine left reset by itself");
    rst_n = 1'b1;
    resetting = 1'b0;
    set_probabilities(1.0, 1.0, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0);
    search("search after a reset", 7, 5, GUARDED);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module queltra_behav #(
    parameter real ACCESS_NS = 2.0,
    parameter real SETUP_NS = 2.0
) (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

  real p_bit [8];
  logic [63:0] state;
  logic [15:0] weak_bits;
  integer weak_read;
  logic [15:0] memory [16];

  integer flips [8];
  integer reads [8];
  integer timing_violations;
  integer unknown_inputs;
  realtime last_change;

  task automatic clear();
    for (int code = 0; code < 8; code++) begin
      flips[code] = 0;
      reads[code] = 0;
    end
    timing_violations = 0;
    unknown_inputs = 0;
  endtask

  // weak_bits and weak_read narrow the failures to some bits, or to one read of each code (-1 for all)
  initial begin : settings
    real value;
    state = '0;
    weak_bits = '1;
    weak_read = -1;
    void'($value$plusargs("seed=%d", state));
    for (int code = 0; code < 8; code++) begin
      p_bit[code] = 0.0;
      if ($value$plusargs($sformatf("p_bit%0d=%%g", code), value)) p_bit[code] = value;
    end
    last_change = 0;
    clear();
  end

  // splitmix64, so a seed gives the same errors in any simulator
  function automatic logic [63:0] draw();
    logic [63:0] mixed;
    state = state + 64'h9E37_79B9_7F4A_7C15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic logic fails(real probability);
    logic [52:0] top;
    real uniform;
    top = draw() >> 11;
    uniform = top;
    uniform = uniform / (2.0 ** 53);
    return uniform < probability;
  endfunction

  // port timing
  always @(CEN, WEN, A, D, TRIM) begin
    if (CLK === 1'b1) timing_violations++;
    last_change = $realtime;
  end

  // access
  always @(posedge CLK) begin
    if ($realtime - last_change < SETUP_NS) timing_violations++;

    if (CEN === 1'b0) begin
      if (^{WEN, A, TRIM} === 1'bx || (WEN === 1'b0 && ^D === 1'bx)) begin
        unknown_inputs++;
        Q <= #(ACCESS_NS) 'x;
      end else if (WEN === 1'b0) begin
        memory[A] = D;
      end else begin : read
        logic [15:0] word;
        word = memory[A];
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
          if (fails(p_bit[TRIM]) && weak_bits[bit_index] && (weak_read < 0 || weak_read == reads[TRIM])) begin
            word[bit_index] = ~word[bit_index];
            flips[TRIM]++;
          end
        end
        reads[TRIM]++;
        Q <= #(ACCESS_NS) word;
      end
    end else if (CEN !== 1'b1) begin
      unknown_inputs++;
    end
  end

endmodule

`timescale 1ns / 1ps

module queltra_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic [2:0]  code,
    output logic [1:0]  outcome,

    output logic        CEN,
    output logic        WEN,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic [2:0]  TRIM,
    input  logic [15:0] Q
);

  localparam logic [1:0] GUARDED = 2'd0;
  localparam logic [1:0] UNGUARDED = 2'd1;
  localparam logic [1:0] REJECTED = 2'd2;

  localparam logic [15:0] EVEN_WORD = 16'h5555;
  localparam logic [15:0] ODD_WORD = 16'hAAAA;
  localparam logic [2:0] LAST_CODE = 3'd7;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    ACCESS,
    DRAIN,
    DECIDE
  } state_t;

  state_t state;
  logic [5:0] step;
  logic code_error;
  logic checking;
  logic [15:0] expected;

  // passes of a code: write, read, write inverse, read inverse descending
  logic [1:0] pass;
  logic [3:0] index;
  logic [3:0] address;
  logic write;
  logic [15:0] word;
  logic mismatch;

  assign pass = step[5:4];
  assign index = step[3:0];
  assign address = (pass == 2'd3) ? ~index : index;
  assign write = ~pass[0];
  assign word = (address[0] ? ODD_WORD : EVEN_WORD) ^ {16{pass[1]}};
  assign mismatch = checking && (Q != expected);

  // search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= '0;
      code <= LAST_CODE;
      outcome <= GUARDED;
      code_error <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      if (mismatch) code_error <= 1'b1;

      case (state)
        IDLE: begin
          if (start) begin
            state <= SETTLE;
            step <= '0;
            code <= '0;
            code_error <= 1'b0;
            busy <= 1'b1;
            done <= 1'b0;
          end
        end

        // TRIM takes the new code at the next falling edge, and one rising edge passes with CEN high
        // before the first access at that code
        SETTLE: state <= ACCESS;

        ACCESS: begin
          step <= step + 6'd1;
          if (&step) state <= DRAIN;
        end

        // the last read is compared here, one edge after the macro took it
        DRAIN: state <= DECIDE;

        DECIDE: begin
          code_error <= 1'b0;
          if (!code_error) begin
            if (code == LAST_CODE) begin
              outcome <= UNGUARDED;
            end else begin
              code <= code + 3'd1;
              outcome <= GUARDED;
            end
            state <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
          end else if (code == LAST_CODE) begin
            outcome <= REJECTED;
            state <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            code <= code + 3'd1;
            state <= SETTLE;
          end
        end
      endcase
    end
  end

  // read check
  // D carries the expected word on reads too, and the macro ignores it there.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checking <= 1'b0;
      expected <= '0;
    end else begin
      checking <= !CEN && WEN;
      expected <= D;
    end
  end

  // macro ports
  // They change at the falling edge, half a period ahead of the edge that starts the access.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      CEN <= 1'b1;
      WEN <= 1'b1;
      A <= '0;
      D <= '0;
      TRIM <= LAST_CODE;
    end else begin
      CEN <= state != ACCESS;
      WEN <= state != ACCESS || !write;
      A <= address;
      D <= word;
      TRIM <= code;
    end
  end

endmodule

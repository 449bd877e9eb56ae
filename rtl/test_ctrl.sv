// Quantizer test logic

`timescale 1ns / 1ps

module test_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic upper,
    input  logic lower,
    output logic loop_open,
    output logic test_sel,
    output logic tdo,
    output logic tvalid
);

  localparam int SettleClocks = 32;
  localparam int CountClocks = 256;
  localparam int ShiftBits = 18;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Count,
    Shift
  } phase_t;

  logic [1:0] reset_sync;
  logic reset_n;
  logic [1:0] test_sync;
  logic test_on;
  phase_t phase;
  logic [8:0] step;
  logic [8:0] ones_upper;
  logic [8:0] ones_lower;
  logic [ShiftBits-1:0] shifter;

  // Release reset two clock edges after rst_n rises
  // rst_n still acts at once. Its release reaches the registers below only through this
  // synchroniser, so an asynchronous release never lands inside their recovery window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise test_en
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], test_en};
  end

  assign test_on = test_sync[1];
  assign tdo = shifter[ShiftBits-1];

  // Open the loop at once in reset, and switch the loop and the test path only on a clock edge
  // Both take the synchronised test_en from one register, so they never disagree, and a release
  // of rst_n close to clkb cannot free some DAC drives a gate earlier than others.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      loop_open <= 1'b1;
      test_sel <= 1'b0;
    end else begin
      loop_open <= test_on;
      test_sel <= test_on;
    end
  end

  // Settle, count and shift while test mode is on
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= Idle;
      step <= '0;
      ones_upper <= '0;
      ones_lower <= '0;
      shifter <= '0;
      tvalid <= 1'b0;
    end else if (!test_on) begin
      phase <= Idle;
      step <= '0;
      ones_upper <= '0;
      ones_lower <= '0;
      shifter <= '0;
      tvalid <= 1'b0;
    end else begin
      case (phase)
        Idle: begin
          phase <= Settle;
          step <= '0;
        end

        Settle: begin
          if (step == 9'(SettleClocks - 1)) begin
            phase <= Count;
            step <= '0;
            ones_upper <= '0;
            ones_lower <= '0;
          end else begin
            step <= step + 9'd1;
          end
        end

        // The last sample goes straight into the shift register.
        Count: begin
          ones_upper <= ones_upper + 9'(upper);
          ones_lower <= ones_lower + 9'(lower);
          if (step == 9'(CountClocks - 1)) begin
            phase <= Shift;
            step <= '0;
            shifter <= {ones_upper + 9'(upper), ones_lower + 9'(lower)};
            tvalid <= 1'b1;
          end else begin
            step <= step + 9'd1;
          end
        end

        Shift: begin
          shifter <= shifter << 1;
          if (step == 9'(ShiftBits - 1)) begin
            phase <= Settle;
            step <= '0;
            tvalid <= 1'b0;
          end else begin
            step <= step + 9'd1;
          end
        end

        default: phase <= Idle;
      endcase
    end
  end

endmodule

// One input and one output vector for d_cosim
module test_ctrl_cosim (
    input  logic [4:0] inputs,
    output logic [3:0] outputs
);

  test_ctrl core (
      .clk(inputs[4]),
      .rst_n(inputs[3]),
      .test_en(inputs[2]),
      .upper(inputs[1]),
      .lower(inputs[0]),
      .loop_open(outputs[3]),
      .test_sel(outputs[2]),
      .tdo(outputs[1]),
      .tvalid(outputs[0])
  );

endmodule

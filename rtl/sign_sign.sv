// Sign-sign stepper with reversal count

module sign_sign #(
  parameter int WIDTH       = 6,
  parameter int MINIMUM     = -31,
  parameter int MAXIMUM     = 31,
  parameter int RESET_VALUE = 0,
  parameter int REVERSALS   = 3
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic signed [WIDTH-1:0] load_value,
  input  logic              clear,
  input  logic              step,
  input  logic              up,
  output logic signed [WIDTH-1:0] value,
  output logic              done
);

  localparam int COUNT_BITS = $clog2(REVERSALS + 1);

  logic                  moved;
  logic                  last_up;
  logic [COUNT_BITS-1:0] reversals;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      value     <= WIDTH'(RESET_VALUE);
      moved     <= 1'b0;
      last_up   <= 1'b0;
      reversals <= '0;
      done      <= 1'b0;
    end else if (load) begin
      value     <= load_value;
      moved     <= 1'b0;
      reversals <= '0;
      done      <= 1'b0;
    end else if (clear) begin
      moved     <= 1'b0;
      reversals <= '0;
      done      <= 1'b0;
    end else if (step && !done) begin
      if (up && value < WIDTH'(MAXIMUM)) value <= value + WIDTH'(1);
      else if (!up && value > WIDTH'(MINIMUM)) value <= value - WIDTH'(1);
      moved   <= 1'b1;
      last_up <= up;

      // stop once the direction has turned often enough
      if (moved && up != last_up) begin
        reversals <= reversals + COUNT_BITS'(1);
        if (32'(reversals) + 1 >= REVERSALS) done <= 1'b1;
      end
    end
  end

endmodule

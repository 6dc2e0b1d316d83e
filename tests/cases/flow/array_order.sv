// Three words of four bits, each reset to its own one-hot value
module array_order (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] select,
  input  logic [3:0] value,
  output logic [3:0] parity
);
  logic [3:0] word [3];
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word[0] <= 4'd1;
      word[1] <= 4'd2;
      word[2] <= 4'd4;
    end else begin
      word[select] <= value;
    end
  assign parity = word[0] ^ word[1] ^ word[2];
endmodule

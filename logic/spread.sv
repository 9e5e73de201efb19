module spread (
  input  logic       clk,
  input  logic       ready,
  input  logic       spread,
  output logic [3:0] legs
);

  localparam logic [3:0] rest = 4'b1100;
  localparam logic [3:0] last_count = 4'd9;

  logic [1:0] spread_sync;
  logic [3:0] count;
  logic legal, stepping;

  // the eight states of the profile
  always_comb
    case (legs)
      4'b1100, 4'b1110, 4'b1111, 4'b0111, 4'b0011, 4'b0001, 4'b0000, 4'b1000: legal = 1'b1;
      default: legal = 1'b0;
    endcase

  assign stepping = spread_sync[1] || legs != rest;

  // spread synchroniser
  always_ff @(posedge clk or negedge ready)
    if (!ready)
      spread_sync <= 2'b00;
    else
      spread_sync <= {spread_sync[0], spread};

  // period count and johnson state
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      count <= 4'd0;
      legs <= rest;
    end else if (!legal) begin
      count <= 4'd0;
      legs <= rest;
    end else if (!stepping)
      count <= 4'd0;
    else if (count >= last_count) begin
      count <= 4'd0;
      legs <= {~legs[0], legs[3:1]};
    end else
      count <= count + 4'd1;

endmodule

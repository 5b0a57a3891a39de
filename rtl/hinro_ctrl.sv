// ----------------------------------------------------------------------------
// hinro_ctrl.sv - gain pin synchroniser and decode
// ----------------------------------------------------------------------------

module hinro_ctrl (
  input  logic       ck,
  input  logic       rst_n,
  input  logic [1:0] g,
  output logic [4:1] f
);

  // ---- Reset release synchroniser -----------------------------------------

  logic reset_meta, reset_sync_n;

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end

  // ---- Pin synchroniser ---------------------------------------------------

  // Both stages feed the agreement check, so the first stage is read one
  // period after its edge and has the whole period to resolve.
  logic [1:0] pin_first, pin_second;

  always_ff @(posedge ck or negedge reset_sync_n)
    if (!reset_sync_n) begin
      pin_first  <= 2'b00;
      pin_second <= 2'b00;
    end else begin
      pin_first  <= g;
      pin_second <= pin_first;
    end

  // ---- Gain register ------------------------------------------------------

  logic       agree;
  logic [4:1] flip_next;

  assign agree = (pin_first == pin_second);

  always_comb
    case (pin_second)
      2'b00:   flip_next = 4'b1111;
      2'b01:   flip_next = 4'b1001;
      default: flip_next = 4'b1000;   // 10, and 11 until gain 8
    endcase

  always_ff @(posedge ck or negedge reset_sync_n)
    if (!reset_sync_n)
      f <= 4'b1111;
    else if (agree)
      f <= flip_next;

endmodule

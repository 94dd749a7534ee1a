// Access sequencer of the noodice macro: input registers and the self-timed access request.
module sequencer (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CSB,
  input  logic       WEB,
  input  logic       SPEED,
  input  logic [5:0] ADDR,
  input  logic [3:0] DIN,
  input  logic       RDONE,
  output logic       PCH_REQ,
  output logic       WL_REQ,
  output logic       SAE_EN,
  output logic       WDEN,
  output logic       FAST_TAP,
  output logic [3:0] RA,
  output logic [3:0] SEL,
  output logic [3:0] DW
);

  logic       request;
  logic       write;
  logic       read;
  logic       fast;
  logic       request_clear_n;
  logic [3:0] column;

  // COLUMN DECODE
  // Decoded ahead of the flops so that SEL comes straight from a register.
  assign column = 4'b0001 << ADDR[1:0];

  // ADDRESS AND DATA
  // Cleared only at a clock edge, so a reset cannot move the row of an open wordline.
  always_ff @(posedge CLK) begin
    if (!RST_N) begin
      RA  <= 4'd0;
      SEL <= 4'd0;
      DW  <= 4'd0;
    end else if (!CSB) begin
      RA  <= ADDR[5:2];
      SEL <= column;
      if (!WEB)
        DW <= DIN;
    end
  end

  // MODE FLAGS
  // Cleared by reset at once, so SAE_EN cannot fire the sense amplifiers after an
  // access that reset has ended.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      read <= 1'b0;
      fast <= 1'b0;
    end else begin
      read <= !CSB && WEB;
      fast <= !CSB && WEB && SPEED;
    end
  end

  // ACCESS REQUEST
  // Set by a selected clock edge and cleared only by RDONE or reset, so neither
  // the clock high time nor RDONE falling can end or restart an access.
  assign request_clear_n = RST_N && !RDONE;

  always_ff @(posedge CLK or negedge request_clear_n) begin
    if (!request_clear_n)
      request <= 1'b0;
    else if (!CSB)
      request <= 1'b1;
  end

  // The write flag clears with the request. Held over to the next edge, it would
  // let WDEN glitch high when a read follows a write and the request flop is the
  // faster of the two.
  always_ff @(posedge CLK or negedge request_clear_n) begin
    if (!request_clear_n)
      write <= 1'b0;
    else
      write <= !CSB && !WEB;
  end

  // OUTPUTS
  assign PCH_REQ  = request;
  assign WL_REQ   = request;
  assign WDEN     = request && write;
  assign SAE_EN   = read;
  assign FAST_TAP = fast;

endmodule

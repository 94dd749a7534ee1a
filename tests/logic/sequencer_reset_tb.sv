// Reset test of the sequencer from unknown inputs and unknown register states.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       csb;
  logic       web;
  logic       speed;
  logic [5:0] addr;
  logic [3:0] din;
  logic       rdone;

  logic       pch_req;
  logic       wl_req;
  logic       sae_en;
  logic       wden;
  logic       fast_tap;
  logic [3:0] ra;
  logic [3:0] sel;
  logic [3:0] dw;

  sequencer dut (
    .CLK(clk), .RST_N(rst_n), .CSB(csb), .WEB(web), .SPEED(speed), .ADDR(addr),
    .DIN(din), .RDONE(rdone), .PCH_REQ(pch_req), .WL_REQ(wl_req), .SAE_EN(sae_en),
    .WDEN(wden), .FAST_TAP(fast_tap), .RA(ra), .SEL(sel), .DW(dw)
  );

  function automatic int unknown_bits(input logic [24:0] bits);
    int count = 0;
    foreach (bits[i])
      if ($isunknown(bits[i]))
        count++;
    return count;
  endfunction

  int unknowns;

  initial begin
    // UNKNOWN START
    clk   = 1'b0;
    rst_n = 1'bx;
    csb   = 1'bx;
    web   = 1'bx;
    speed = 1'bx;
    addr  = 'x;
    din   = 'x;
    rdone = 1'bx;
    #3;

    // RESET WITH INPUTS STILL UNKNOWN
    rst_n = 1'b0;
    #2 clk = 1'b1;
    #6 clk = 1'b0;
    #6 clk = 1'b1;
    #6 clk = 1'b0;
    #2;

    unknowns = unknown_bits({pch_req, wl_req, sae_en, wden, fast_tap, ra, sel, dw});
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

// Self-checking bench of the sequencer RTL with a behavioural replica.
`timescale 1ns / 1ps

module sequencer_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       csb = 1'b1;
  logic       web = 1'b1;
  logic       speed = 1'b1;
  logic [5:0] addr = '0;
  logic [3:0] din = '0;
  logic       rdone = 1'b0;

  logic       pch_req;
  logic       wl_req;
  logic       sae_en;
  logic       wden;
  logic       fast_tap;
  logic [3:0] ra;
  logic [3:0] sel;
  logic [3:0] dw;

  int failures = 0;
  int checks = 0;

  sequencer dut (
    .CLK(clk), .RST_N(rst_n), .CSB(csb), .WEB(web), .SPEED(speed), .ADDR(addr),
    .DIN(din), .RDONE(rdone), .PCH_REQ(pch_req), .WL_REQ(wl_req), .SAE_EN(sae_en),
    .WDEN(wden), .FAST_TAP(fast_tap), .RA(ra), .SEL(sel), .DW(dw)
  );

  // HELPERS
  task automatic check(input string what, input logic ok);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s (req %b wden %b sae_en %b fast %b ra %0d sel %b dw %b)",
               $time, what, pch_req, wden, sae_en, fast_tap, ra, sel, dw);
    end
  endtask

  task automatic rise;
    #1 clk = 1'b1;
    #1;
  endtask

  task automatic fall;
    #4 clk = 1'b0;
  endtask

  task automatic replica_done;
    #2 rdone = 1'b1;
    #1 rdone = 1'b0;
  endtask

  task automatic start(input logic write, input logic [5:0] address, input logic [3:0] data,
                       input logic fast);
    csb = 1'b0;
    web = !write;
    addr = address;
    din = data;
    speed = fast;
    rise();
    csb = 1'b1;
    web = 1'b1;
    addr = '0;
    din = '0;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // RESET
    #2;
    rise();
    fall();
    rst_n = 1'b1;
    rise();
    check("idle after reset", {pch_req, wl_req, wden, sae_en, fast_tap} === 5'b0);
    check("registers clear after reset", {ra, sel, dw} === 12'b0);
    fall();

    // FAST READ, ROW 11, COLUMN 2
    start(1'b0, 6'b1011_10, 4'b1111, 1'b1);
    check("read raises both requests", pch_req === 1'b1 && wl_req === 1'b1);
    check("read sets SAE_EN and FAST_TAP", sae_en === 1'b1 && fast_tap === 1'b1 && wden === 1'b0);
    check("read row and column", ra === 4'd11 && sel === 4'b0100);
    check("read leaves DW", dw === 4'b0000);
    replica_done();
    check("RDONE clears the request", pch_req === 1'b0 && wl_req === 1'b0);
    check("SAE_EN held after RDONE", sae_en === 1'b1 && fast_tap === 1'b1);
    check("row held after RDONE", ra === 4'd11 && sel === 4'b0100);
    fall();

    // WRITE, ROW 5, COLUMN 1, SPEED HIGH
    start(1'b1, 6'b0101_01, 4'b1010, 1'b1);
    check("write raises the request and WDEN", pch_req === 1'b1 && wden === 1'b1);
    check("write uses the margin tap and no sense", fast_tap === 1'b0 && sae_en === 1'b0);
    check("write row, column and data", ra === 4'd5 && sel === 4'b0010 && dw === 4'b1010);
    replica_done();
    check("RDONE ends the write", pch_req === 1'b0 && wden === 1'b0);
    check("data held after the write", dw === 4'b1010);
    fall();

    // MARGIN READ
    start(1'b0, 6'b0000_11, 4'b0101, 1'b0);
    check("margin read keeps FAST_TAP low", fast_tap === 1'b0 && sae_en === 1'b1);
    check("margin read column 3", ra === 4'd0 && sel === 4'b1000 && dw === 4'b1010);
    replica_done();
    fall();

    // DESELECTED CYCLE
    addr = 6'b1111_00;
    din = 4'b0110;
    web = 1'b0;
    rise();
    web = 1'b1;
    check("CSB high starts nothing", {pch_req, wl_req, wden, sae_en, fast_tap} === 5'b0);
    check("CSB high keeps the registers", ra === 4'd0 && sel === 4'b1000 && dw === 4'b1010);
    fall();

    // LONG CLOCK HIGH
    start(1'b0, 6'b0011_00, 4'b0000, 1'b1);
    #20;
    check("request held with CLK high", pch_req === 1'b1);
    replica_done();
    #50;
    check("request does not restart with CLK high", pch_req === 1'b0 && wl_req === 1'b0);
    fall();
    #20;
    check("request does not restart after CLK falls", pch_req === 1'b0);

    // RDONE STILL HIGH AT THE NEXT EDGE
    rdone = 1'b1;
    start(1'b0, 6'b0001_00, 4'b0000, 1'b1);
    check("RDONE high blocks the request", pch_req === 1'b0);
    rdone = 1'b0;
    #1;
    check("RDONE falling starts nothing", pch_req === 1'b0);
    fall();

    // RESET DURING AN ACCESS
    start(1'b1, 6'b1001_01, 4'b0011, 1'b1);
    #1 rst_n = 1'b0;
    #0.1;
    check("reset drops the request at once", pch_req === 1'b0 && wl_req === 1'b0 && wden === 1'b0);
    check("reset keeps the row until the edge", ra === 4'd9 && sel === 4'b0010 && dw === 4'b0011);
    fall();
    check("row still held with CLK low", ra === 4'd9);
    rise();
    check("reset clears the registers at the edge", {ra, sel, dw} === 12'b0);
    check("reset holds the request off", pch_req === 1'b0);
    fall();
    rst_n = 1'b1;

    // BACK TO BACK AFTER RESET
    start(1'b0, 6'b1111_11, 4'b0000, 1'b1);
    check("read after reset", pch_req === 1'b1 && ra === 4'd15 && sel === 4'b1000);
    replica_done();
    fall();

    $display("sequencer_tb: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "sequencer_tb failed");
    $finish;
  end

endmodule

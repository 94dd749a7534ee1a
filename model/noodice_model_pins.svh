// PINS AND MODEL
// Included inside each bench module that drives the model, idle and in reset at time 0
logic       clk = 1'b0;
logic       rst_n = 1'b0;
logic       csb = 1'b1;
logic       web = 1'b1;
logic       speed = 1'b1;
logic [5:0] addr = '0;
logic [3:0] din = '0;
logic [3:0] dout;

noodice_model dut (
  .CLK(clk), .RST_N(rst_n), .CSB(csb), .WEB(web), .SPEED(speed), .ADDR(addr),
  .DIN(din), .DOUT(dout)
);

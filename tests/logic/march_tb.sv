// March C- over every word of the real-number macro model, in one mode.
`timescale 1ns / 1ps

module march_tb;

  `include "noodice_model_pins.svh"

  real period_ns;
  int  reads = 0;
  int  errors = 0;

  task automatic access(input logic write, input logic [5:0] address, input logic [3:0] data);
    csb = 1'b0;
    web = !write;
    addr = address;
    din = data;
    #(period_ns / 2.0) clk = 1'b1;
    #(period_ns / 2.0) clk = 1'b0;
  endtask

  task automatic read_expect(input logic [5:0] address, input logic [3:0] data);
    access(1'b0, address, 4'b0);
    reads++;
    if (dout !== data) begin
      errors++;
      if (errors <= 10)
        $display("march: word %0d read %b, expected %b", address, dout, data);
    end
  endtask

  // One march element: up or down the addresses, read the old background if
  // asked, then write the new one
  task automatic element(input bit down, input bit read_first, input logic [3:0] old_data,
                         input bit write_after, input logic [3:0] new_data);
    for (int step = 0; step < 64; step++) begin
      logic [5:0] address;
      address = down ? 6'(63 - step) : 6'(step);
      if (read_first)
        read_expect(address, old_data);
      if (write_after)
        access(1'b1, address, new_data);
    end
  endtask

  initial begin
    logic [3:0] zero, one;
    if (!$value$plusargs("speed=%b", speed))
      $fatal(1, "march_tb: no +speed=0|1");
    period_ns = speed ? 12.0 : 20.0;

    // RESET
    #1 clk = 1'b1;
    #0.5 clk = 1'b0;
    #1 rst_n = 1'b1;

    // Solid and alternating backgrounds, so a swapped bit shows too
    for (int background = 0; background < 2; background++) begin
      zero = background ? 4'b0101 : 4'b0000;
      one = ~zero;
      element(0, 0, zero, 1, zero);
      element(0, 1, zero, 1, one);
      element(0, 1, one, 1, zero);
      element(1, 1, zero, 1, one);
      element(1, 1, one, 1, zero);
      element(0, 1, zero, 0, zero);
    end

    $display("march_reads = %0d", reads);
    $display("march_errors = %0d", errors);
    $finish;
  end

endmodule

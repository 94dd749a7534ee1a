// Reads of the far word on the model, the fast one as the model bench's transistor read does it.
`timescale 1ns / 1ps

module model_read_tb;


  `include "noodice_model_pins.svh"

  task automatic read_word(input logic [5:0] address, input logic fast);
    real period;
    period = fast ? 12.0 : 20.0;
    csb = 1'b0;
    speed = fast;
    addr = address;
    #(period / 2.0) clk = 1'b1;
    #(period / 2.0) clk = 1'b0;
  endtask

  task automatic expect_far_word(input string mode);
    if ($isunknown(dout) || dout !== 4'b0000) begin
      $display("model_read_tb: far word read as %b in %s mode", dout, mode);
      $fatal(1);
    end
  endtask

  initial begin
    // RESET
    #1 clk = 1'b1;
    #0.5 clk = 1'b0;
    #1 rst_n = 1'b1;

    // OPPOSITE WORD, THEN THE FAR WORD
    read_word(6'd62, 1'b1);
    read_word(6'd63, 1'b1);
    expect_far_word("fast");
    $display("access_fast_ns = %.4f", dut.access_ns);
    $display("split_fast_mv = %.1f", dut.split_v * 1e3);

    read_word(6'd62, 1'b0);
    read_word(6'd63, 1'b0);
    expect_far_word("margin");
    $display("access_margin_ns = %.4f", dut.access_ns);
    $display("split_margin_mv = %.1f", dut.split_v * 1e3);
    $finish;
  end

endmodule

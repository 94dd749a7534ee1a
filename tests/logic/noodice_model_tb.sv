// Self-checking bench of the access sequence, run on the real-number macro model.
`timescale 1ns / 1ps

module noodice_model_tb;

  localparam real FAST_NS = 12.0;
  localparam real MARGIN_NS = 20.0;

  `include "noodice_model_pins.svh"

  int failures = 0;
  int checks = 0;
  logic [3:0] expected [0:63];

  // PULSE COUNTERS
  // Zeroed at each clock edge that the bench makes
  int wl_pulses;
  int wl_word;
  int wl_closed_precharge;
  int pre_off;
  int pre_on;

  always @(posedge (|dut.wl)) begin
    wl_pulses++;
    for (int i = 0; i < 64; i++)
      if (dut.wl[i])
        wl_word = i;
    if (dut.pre_n !== 1'b1)
      wl_closed_precharge++;
  end

  always @(posedge dut.pre_n) pre_off++;
  always @(negedge dut.pre_n) pre_on++;

  // HELPERS
  task automatic check(input string what, input logic ok);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s (addr %0d dout %b wl pulses %0d precharge %0d/%0d)",
               $time, what, addr, dout, wl_pulses, pre_off, pre_on);
    end
  endtask

  task automatic zero_counters;
    wl_pulses = 0;
    wl_word = -1;
    wl_closed_precharge = 0;
    pre_off = 0;
    pre_on = 0;
  endtask

  // One clock period from a falling edge, where the inputs change, to the next.
  // The clock stays high for high_ns, so an access can run with CLK still high.
  task automatic cycle(input logic select, input logic write, input logic [5:0] address,
                       input logic [3:0] data, input logic fast, input real high_ns = -1.0);
    real period;
    period = fast ? FAST_NS : MARGIN_NS;
    if (high_ns < 0.0)
      high_ns = period / 2.0;
    csb = !select;
    web = !write;
    addr = address;
    din = data;
    speed = fast;
    #(period - high_ns);
    zero_counters();
    clk = 1'b1;
    #(high_ns) clk = 1'b0;
  endtask

  // A selected access must open exactly one wordline, its own, once, and turn
  // the precharge off and on once, all before the next edge.
  task automatic check_access(input string what, input logic [5:0] address);
    check({what, ": one wordline pulse"}, wl_pulses == 1);
    check({what, ": the addressed wordline"}, wl_word == address);
    check({what, ": wordline only with the precharge off"}, wl_closed_precharge == 0);
    check({what, ": one precharge off and on"}, pre_off == 1 && pre_on == 1);
    check({what, ": access ended by the edge"}, dut.pre_n === 1'b0 && dut.wl === '0);
  endtask

  task automatic write_word(input logic [5:0] address, input logic [3:0] data, input logic fast,
                            input real high_ns = -1.0);
    cycle(1'b1, 1'b1, address, data, fast, high_ns);
    check_access("write", address);
    expected[address] = data;
  endtask

  task automatic read_word(input logic [5:0] address, input logic fast, input real high_ns = -1.0);
    cycle(1'b1, 1'b0, address, 4'b0, fast, high_ns);
    check_access("read", address);
    check("read data", dout === expected[address]);
  endtask

  task automatic idle(input logic fast);
    logic [3:0] held;
    held = dout;
    cycle(1'b0, 1'b0, 6'd0, 4'b0, fast);
    check("idle: no wordline", wl_pulses == 0 && pre_off == 0);
    check("idle: DOUT held", dout === held);
  endtask

  // Distinct words whose bits differ
  function automatic logic [3:0] pattern(input int address, input int pass);
    logic [3:0] base;
    base = address[3:0] ^ {address[5:4], address[5:4]};
    return pass % 2 ? ~base : base;
  endfunction

  initial begin
    real reset_at;
    $timeformat(-9, 2, " ns", 0);

    // RESET
    #2 clk = 1'b1;
    #2 clk = 1'b0;
    #2 rst_n = 1'b1;
    check("precharge on after reset", dut.pre_n === 1'b0 && dut.wl === '0);

    // EVERY WORD, BOTH MODES
    for (int pass = 0; pass < 2; pass++) begin
      for (int address = 0; address < 64; address++)
        write_word(address, pattern(address, pass), pass == 0);
      for (int address = 0; address < 64; address++)
        read_word(address, 1'b1);
      for (int address = 0; address < 64; address++)
        read_word(address, 1'b0);
    end
    write_word(6'd21, 4'b0101, 1'b1);
    write_word(6'd22, 4'b1010, 1'b0);
    read_word(6'd21, 1'b1);
    read_word(6'd22, 1'b1);
    read_word(6'd21, 1'b0);

    // BACK TO BACK
    write_word(6'd63, 4'b1001, 1'b1);
    read_word(6'd63, 1'b1);
    write_word(6'd63, 4'b0110, 1'b1);
    read_word(6'd63, 1'b0);
    read_word(6'd0, 1'b1);
    write_word(6'd0, 4'b1110, 1'b0);
    read_word(6'd0, 1'b1);

    // IDLE CYCLES
    idle(1'b1);
    idle(1'b0);

    // CLOCK HELD HIGH THROUGH THE ACCESS
    write_word(6'd40, 4'b0011, 1'b1, FAST_NS - 1.0);
    read_word(6'd40, 1'b1, FAST_NS - 1.0);
    read_word(6'd40, 1'b0, MARGIN_NS - 1.0);

    // RESET IN THE MIDDLE OF A WRITE
    // RST_N falls while the wordline is open. The word written may end in any
    // state and every other word must keep its own.
    reset_at = dut.clk_to_wl_ns + dut.wl_open_write_ns / 2.0;
    csb = 1'b0;
    web = 1'b0;
    addr = 6'd17;
    din = ~expected[17];
    speed = 1'b1;
    #(FAST_NS / 2.0);
    zero_counters();
    clk = 1'b1;
    #(reset_at);
    check("wordline open when reset falls", dut.wl[17] === 1'b1);
    rst_n = 1'b0;
    #0.01;
    check("reset closes the wordline at once", dut.wl === '0);
    check("reset turns the precharge on at once", dut.pre_n === 1'b0);
    #(FAST_NS / 2.0 - reset_at - 0.01) clk = 1'b0;
    csb = 1'b1;
    web = 1'b1;
    #1 rst_n = 1'b1;
    #(FAST_NS / 2.0 - 1.0);
    check("one wordline pulse in the reset access", wl_pulses == 1);
    read_word(6'd16, 1'b1);
    read_word(6'd18, 1'b1);
    write_word(6'd17, 4'b1100, 1'b1);
    read_word(6'd17, 1'b1);

    // RESET IN THE MIDDLE OF A READ
    csb = 1'b0;
    web = 1'b1;
    addr = 6'd18;
    #(FAST_NS / 2.0);
    zero_counters();
    clk = 1'b1;
    #(dut.clk_to_wl_ns + 0.05) rst_n = 1'b0;
    #0.01;
    check("reset ends a read at once", dut.wl === '0 && dut.pre_n === 1'b0);
    #1 clk = 1'b0;
    csb = 1'b1;
    #1 rst_n = 1'b1;
    #(FAST_NS - 2.0 - dut.clk_to_wl_ns - 0.06);
    read_word(6'd18, 1'b1);
    read_word(6'd17, 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

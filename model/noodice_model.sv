// Real-number model of the noodice macro around the sequencer RTL.
`timescale 1ns / 1ps

module noodice_model (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CSB,
  input  logic       WEB,
  input  logic       SPEED,
  input  logic [5:0] ADDR,
  input  logic [3:0] DIN,
  output logic [3:0] DOUT
);

  // BLOCK FIGURES
  // Read from the file named by +params, as the block runs print them (ns, V/ns).
  real clk_to_pre_ns;
  real clk_to_wl_ns;
  real wl_to_sae_fast_ns, wl_to_sae_margin_ns;
  real wl_to_rdone_fast_ns, wl_to_rdone_margin_ns, wl_to_rdone_write_ns;
  real wl_open_fast_ns, wl_open_margin_ns, wl_open_write_ns;
  real wl_to_pre_fast_ns, wl_to_pre_margin_ns, wl_to_pre_write_ns;
  real pre_to_rdone_fall_ns;
  real bitline_slope_v_per_ns;
  real bitline_delay_ns;
  real sae_to_dout_fast_ns, sae_to_dout_margin_ns;
  real write_flip_ns;
  real vdd;

  // A split below six sigma of a 10 mV offset is taken as unreadable.
  localparam real SENSE_MIN_SPLIT_V = 0.060;

  // SEQUENCER
  logic       pch_req, wl_req, sae_en, wden, fast_tap;
  logic [3:0] ra, sel, dw;
  logic       rdone;

  sequencer sequencer (
    .CLK(CLK), .RST_N(RST_N), .CSB(CSB), .WEB(WEB), .SPEED(SPEED), .ADDR(ADDR),
    .DIN(DIN), .RDONE(rdone), .PCH_REQ(pch_req), .WL_REQ(wl_req), .SAE_EN(sae_en),
    .WDEN(wden), .FAST_TAP(fast_tap), .RA(ra), .SEL(sel), .DW(dw)
  );

  // ARRAY AND PERIPHERY STATE
  logic [3:0]  memory [0:63];   // word at 4 * row + column address
  logic [63:0] wl;              // divided wordline segments, same index
  logic        pre_n;           // precharge off while high
  logic        sae;
  real         split_v;         // far bitline split at the last SAE
  real         access_ns;       // CLK to DOUT of the last read
  real         start_ns;
  int          open_word;       // word whose wordline is open, else -1
  logic        open_write;

  // PARAMETERS
  // Each figure must be given exactly once; other lines of the file are ignored.
  localparam int FIGURES = 20;

  task automatic read_parameters;
    string path, line, key;
    real   number;
    int    file;
    int    given [0:FIGURES-1];
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "noodice_model: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "noodice_model: cannot open %s", path);
    foreach (given[i])
      given[i] = 0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s = %f", key, number) != 2)
        continue;
      if (key == "vdd") begin vdd = number; given[0]++; end
      else if (key == "clk_to_pre_ns") begin clk_to_pre_ns = number; given[1]++; end
      else if (key == "clk_to_wl_ns") begin clk_to_wl_ns = number; given[2]++; end
      else if (key == "wl_to_sae_fast_ns") begin wl_to_sae_fast_ns = number; given[3]++; end
      else if (key == "wl_to_sae_margin_ns") begin wl_to_sae_margin_ns = number; given[4]++; end
      else if (key == "wl_to_rdone_fast_ns") begin wl_to_rdone_fast_ns = number; given[5]++; end
      else if (key == "wl_to_rdone_margin_ns") begin wl_to_rdone_margin_ns = number; given[6]++; end
      else if (key == "wl_to_rdone_write_ns") begin wl_to_rdone_write_ns = number; given[7]++; end
      else if (key == "wl_open_fast_ns") begin wl_open_fast_ns = number; given[8]++; end
      else if (key == "wl_open_margin_ns") begin wl_open_margin_ns = number; given[9]++; end
      else if (key == "wl_open_write_ns") begin wl_open_write_ns = number; given[10]++; end
      else if (key == "wl_to_pre_fast_ns") begin wl_to_pre_fast_ns = number; given[11]++; end
      else if (key == "wl_to_pre_margin_ns") begin wl_to_pre_margin_ns = number; given[12]++; end
      else if (key == "wl_to_pre_write_ns") begin wl_to_pre_write_ns = number; given[13]++; end
      else if (key == "pre_to_rdone_fall_ns") begin pre_to_rdone_fall_ns = number; given[14]++; end
      else if (key == "bitline_slope_v_per_ns") begin bitline_slope_v_per_ns = number; given[15]++; end
      else if (key == "bitline_delay_ns") begin bitline_delay_ns = number; given[16]++; end
      else if (key == "sae_to_dout_fast_ns") begin sae_to_dout_fast_ns = number; given[17]++; end
      else if (key == "sae_to_dout_margin_ns") begin sae_to_dout_margin_ns = number; given[18]++; end
      else if (key == "write_flip_ns") begin write_flip_ns = number; given[19]++; end
    end
    $fclose(file);
    foreach (given[i])
      if (given[i] != 1)
        $fatal(1, "noodice_model: %s gives figure %0d of %0d %0d times", path, i + 1, FIGURES, given[i]);
  endtask

  initial begin
    read_parameters();
    wl = '0;
    pre_n = 1'b0;
    sae = 1'b0;
    rdone = 1'b0;
    DOUT = 'x;
    split_v = 0.0;
    access_ns = 0.0;
    open_word = -1;
    open_write = 1'b0;

    // The bench array's start state, when asked for; otherwise the words power up unknown
    if ($test$plusargs("start=checkerboard"))
      for (int word = 0; word < 64; word++)
        memory[word] = {4{1'((word / 4 + word % 4) % 2)}};
    else
      for (int word = 0; word < 64; word++)
        memory[word] = 'x;
  end

  function automatic int column_of(input logic [3:0] select);
    case (select)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // ACCESS
  // The access latch sets while PCH_REQ is high and the replica is idle, so a
  // request that RDONE fails to clear starts a second access.
  always begin
    wait (pch_req === 1'b1 && RST_N === 1'b1 && rdone === 1'b0);
    begin : access
      real  t_sae, t_rdone, t_open, t_pre, t_dout;
      int   word;
      logic read, fast, write;

      start_ns = $realtime;
      #(clk_to_pre_ns) pre_n = 1'b1;
      #(clk_to_wl_ns - clk_to_pre_ns);

      // Mode and address as the decoder sees them when the wordline opens
      read  = sae_en;
      fast  = fast_tap;
      write = wden;
      word  = column_of(sel) < 0 || $isunknown(ra) ? -1 : 4 * ra + column_of(sel);

      t_sae   = fast ? wl_to_sae_fast_ns : wl_to_sae_margin_ns;
      t_dout  = t_sae + (fast ? sae_to_dout_fast_ns : sae_to_dout_margin_ns);
      t_rdone = fast ? wl_to_rdone_fast_ns : (read ? wl_to_rdone_margin_ns : wl_to_rdone_write_ns);
      t_open  = fast ? wl_open_fast_ns : (read ? wl_open_margin_ns : wl_open_write_ns);
      t_pre   = fast ? wl_to_pre_fast_ns : (read ? wl_to_pre_margin_ns : wl_to_pre_write_ns);

      if (wl_req === 1'b1 && word >= 0) begin
        wl[word] = 1'b1;
        open_word = word;
        open_write = write;
      end

      fork
        if (read) begin
          #(t_sae) begin
            sae = 1'b1;
            // Bitline split: the cell pulls one line at the measured slope once it starts
            split_v = bitline_slope_v_per_ns * (t_sae - bitline_delay_ns);
            if (split_v > vdd)
              split_v = vdd;
            if (split_v < 0.0)
              split_v = 0.0;
          end
          #(t_dout - t_sae) begin
            DOUT = (word >= 0 && split_v >= SENSE_MIN_SPLIT_V) ? memory[word] : 'x;
            access_ns = $realtime - start_ns;
          end
        end
        #(t_rdone) rdone = 1'b1;
        #(t_open) begin
          wl = '0;
          open_word = -1;
          if (write && word >= 0 && t_open >= write_flip_ns)
            memory[word] = dw;
        end
        #(t_pre) pre_n = 1'b0;
      join

      #(pre_to_rdone_fall_ns);
      rdone = 1'b0;
      sae = 1'b0;
    end
  end

  // RESET
  // Ends an access at once: wordlines low, precharge on. A write whose wordline
  // was open may leave its own word in any state.
  always @(negedge RST_N) begin
    if (open_word >= 0 && open_write)
      memory[open_word] = 'x;
    disable access;
    open_word = -1;
    wl = '0;
    pre_n = 1'b0;
    sae = 1'b0;
    rdone = 1'b0;
  end

endmodule

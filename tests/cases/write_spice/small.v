/* Hand-written in the form of Yosys's write_verilog output */

module small(CLK, D, Q, EN);
  input CLK;
  wire CLK;
  input [1:0] D;
  wire [1:0] D;
  output [1:0] Q;
  wire [1:0] Q;
  input EN;
  wire EN;
  wire _0_;
  wire [1:0] \state.next ;
  sky130_fd_sc_hd__nor2_1 _1_ (
    .Y(_0_),
    .A(D[1]),
    .B(EN)
  );
  sky130_fd_sc_hd__dfxtp_1 \q_reg[0] (
    .CLK(CLK),
    .D(D[0]),
    .Q(\state.next [0])
  );
  sky130_fd_sc_hd__dfxtp_1 \q_reg[1] (
    .CLK(CLK),
    .D(_0_),
    .Q(Q[1])
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(\state.next [0]),
    .Y(Q[0])
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(),
    .LO()
  );
endmodule

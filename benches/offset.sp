col_slice sense amplifier input offset by a slow differential ramp

.include ../netlist/gates.spice
.include ../netlist/replica.spice
.include ../netlist/col_select.spice
.include ../netlist/precharge.spice
.include ../netlist/col_mux.spice
.include ../netlist/write_driver.spice
.include ../netlist/sense_amp.spice
.include ../netlist/dout_latch.spice
.include ../netlist/col_slice.spice

* The differential input rises by exactly one step between two SAE edges.
.param first=2n period=3n start=-0.040 step=0.001 common='vdd-0.05'
.param slope='step/period' stop=245n
.param diff_begin='start-first*slope' diff_end='start+(stop-first)*slope'

* SUPPLIES
VSUP vpwr 0 {vdd}
VSLICE vslice 0 {vdd}

* CONTROLS
* Precharge stays off and column 0 stays selected, so the ramp reaches the data lines whenever SAE is low.
VPRE pre_src 0 PWL(0 {vdd} 1n {vdd})
VSEL sel_src 0 PWL(0 {vdd} 1n {vdd})
VSAE sae_src 0 PWL(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 5n 0) r=2n
Xdrv_pre pre_src 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_2
Xdrv_sel sel_src 0 0 vpwr vpwr sel0 sky130_fd_sc_hd__buf_2
Xdrv_sel1 0 0 0 vpwr vpwr sel1 sky130_fd_sc_hd__buf_2
Xdrv_sel2 0 0 0 vpwr vpwr sel2 sky130_fd_sc_hd__buf_2
Xdrv_sel3 0 0 0 vpwr vpwr sel3 sky130_fd_sc_hd__buf_2
Xdrv_wden 0 0 0 vpwr vpwr wden sky130_fd_sc_hd__buf_2
Xdrv_din 0 0 0 vpwr vpwr din sky130_fd_sc_hd__buf_2

* BITLINE RAMP
* Each bitline is driven through 1 kOhm into its 25 fF estimate, about the source impedance of a reading cell.
VBL bl_src 0 PWL(0 {common+diff_begin/2} {stop} {common+diff_end/2})
VBLB blb_src 0 PWL(0 {common-diff_begin/2} {stop} {common-diff_end/2})
RBL bl_src bl0 1k
RBLB blb_src blb0 1k
CBL0 bl0 0 25f
CBLB0 blb0 0 25f
CBL1 bl1 0 25f
CBLB1 blb1 0 25f
CBL2 bl2 0 25f
CBLB2 blb2 0 25f
CBL3 bl3 0 25f
CBLB3 blb3 0 25f

.include slice_fixture.spice
.ic v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}

.save v(dout) v(vpwr)

* FIRST ONE
* The first SAE edge after which DOUT reads 1 gives the offset. A coarse ramp of 4 mV an
* edge from -40 mV finds the first 1, and a fine ramp of 1 mV an edge from 8 mV below
* that decision reads it on the same 1 mV grid as one slow ramp from -40 mV would, with
* about half the edges. A 1 on the first edge of either ramp, or no 1 within it, means
* the offset is beyond the range (-39.5 to 40.5 mV) or the decision remembers the ramp,
* which is printed as 1000 mV to fail the row. The decision needs a 10 ps step: at 50 ps
* the sigma read about 1 mV low, and at 5 ps it moves by under 0.5 mV. Each run stops
* once DOUT passes 1 V, above half VPWR at every corner. The ramp's first edge and
* period are repeated here from the .param lines above; a stop does not survive reset.
.control
* Vectors made before the first run outlive each reset.
let offset_mv = 1000
let half = 0
let flip = 0
let coarse = 0
let fine_start = 0
let fine = 0
* coarse: edges 0 to 21 at -40 to 44 mV
alterparam start = -0.040
alterparam step = 0.004
reset
stop when v(dout) > 1.0
tran 10p 66.5n
let half = 0.5 * v(vpwr)[0]
let flip = 0
meas tran flip when v(dout)=$&half rise=1
let coarse = floor((flip - 2e-9) / 3e-9)
if coarse > 0
* fine: edges 0 to 12 from 8 mV below the coarse ramp's first 1
  let fine_start = -0.040 + (coarse - 2) * 0.004
  alterparam start = $&fine_start
  alterparam step = 0.001
  reset
  stop when v(dout) > 1.0
  tran 10p 39.5n
  let half = 0.5 * v(vpwr)[0]
  let flip = 0
  meas tran flip when v(dout)=$&half rise=1
  let fine = floor((flip - 2e-9) / 3e-9)
  if fine > 0
    let offset_mv = (fine_start + (fine - 0.5) * 0.001) * 1e3
    if offset_mv > 40.5
      let offset_mv = 1000
    end
  end
end
echo "offset_mv = $&offset_mv"
.endc

.end

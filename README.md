# noodice

noodice is a 64-word by 4-bit static memory macro on SKY130 for a spacecraft controller. Every bit is a 12-transistor DICE cell (dual interlocked storage cell, after T. Calin, M. Nicolaidis and R. Velazco, "Upset hardened memory design for submicron CMOS technology", IEEE Transactions on Nuclear Science 43(6), 1996), so a charge strike on any one storage node is undone by the other three. A SPEED pin selects a fast mode for nominal parts and a margin mode with a later sense enable and a wider bitline split, for parts whose thresholds have drifted under total dose. The macro runs from 1.62 to 1.98 V and -40 to 125 C, with nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells only.

Every block is transistors in ngspice: custom timing gates in the decoder, the replica and the column slice, and the sequencer synthesised from SystemVerilog to kit cells. The timing is self-timed. The order of precharge, wordline and sense is made by sensing the far end of a net, not by a delay.

## Block diagram

```
 ADDR DIN WEB CSB SPEED CLK RST_N
            |
      +-----------+ RA, SEL, WL_REQ +-------------+ WLr_c x 64  +--------------------+
      | sequencer |---------------->| row_decoder |------------>| dice_array 16 x 16 |
      | kit cells |     FAST_TAP    | + replica   |             +---------+----------+
      +-----------+                 | WL drivers  |                       | BL, BLB x 4
        |   ^   | PCH_REQ, WDEN, DIN+--+------+---+                  +----v-----------+
        |   |   +------------------------|------|---------------->| col_slice x 4  |
        |   | RDONE        RWL_FAST,     |      | DONE_N          | drawn: pre-    |
  SAE_EN    |              RWL_MARGIN +--v------+-------+  PRE_N   | charge x 4,    |
        |   +-------------------------| replica: two    |--------->| mux, wdriver,  |
        +---------------------------->| taps, each two  |  SAE     | SAE buffer,    |
                                      | bitlines, NOR   |---+----->| StrongARM      |
                                      +-----------------+   |      +--+--------+----+
                                               ^   SEL  +---v-----+   ^        | SET_N,
                                               |  ----->|col_select|--+ COL_N  | RESET_N
                                               |        +----------+  +--------v-------+
                                               |           SPLIT      | dout_latch x 4 |--> DOUT[b]
                                               +----------------------| DICE           |
                                                                      +----------------+
```

| Block | Source | Contents |
|---|---|---|
| dice_cell | xschem/dice_cell.sch | 12 transistors; X1, X3 on BL and X2, X4 on BLB; restoring PMOS 1.26 x 0.18 um, access devices 0.64 um |
| row_decoder | netlist/row_decoder.spice | two 2:4 predecoders, a static row select and four local drivers a row, one for each column address, column enables closed by DONE_N, matched READY path, one replica wordline driver for each tap |
| replica | netlist/replica.spice | two taps of two replica bitlines each, NOR detectors, SAE, sense timeout, a DICE access latch reset by RST_N that holds PRE_N high until the wordlines are down and the sense amplifiers have split |
| col_slice | netlist/col_slice.spice, layout/col_slice.tcl | precharge x 4 with a PRE_N for each column, 4:1 transmission-gate mux, write driver, a local two-inverter SAE buffer, StrongARM latch with eight input fingers in ABBA BAAB and a dummy at each end; drawn by hand, 20 x 41.7 um |
| col_select | netlist/col_select.spice | the column selects gated with SAE once for all four slices (COL_N0 to COL_N3) |
| dout_latch | netlist/dout_latch.spice | one a bit under its slice: a DICE latch set through SAE-gated stacks, DOUT through a guard gate, and SPLIT once the pair that was not forced has risen |
| sequencer | rtl/sequencer.sv | input registers, request flop cleared by RDONE or RST_N, read and fast flags cleared by RST_N, column decode; Yosys maps it to sky130_fd_sc_hd |
| dice_array | array/make_array.py | full, far (row 15 and column address 3, 76 cells), row (row 15 alone) and part variants, with .ic on every real cell |
| noodice | netlist/noodice.spice | the top, with kit buffers on SEL and DIN and wire-load estimates on every inter-block net |

Wire loads outside the drawn slice are estimates at 0.15 fF per um of metal, drawn as labelled capacitors. The slice carries no estimates. Every macro bench takes four copies of its extracted netlist, capacitance only. The kit's sky130_fd_sc_hd SPICE netlists carry no junction areas, so the kit cells in the sequencer and the pin buffers are simulated without drain junctions.

## Read and write

A wordline is divided by column address. WLr_c opens the cells of row r at columns c, c + 4, c + 8 and c + 12, which are the four bits of one word, so a read discharges four bitlines and a write has no half-selected cell. The decoder's column enable for address c rises once PRE_N is high and READY has switched, and its local drivers open the wordline. The chosen tap's replica wordline rises two gates ahead of it, because a quarter-size copy of the column enable drives it directly.

The fast tap's replica bitlines each carry one replica cell against a small load and fall early in the read. The margin tap's carry one replica cell against more than a column's load and its data line, so a margin read senses at least 0.5 ns later. When both bitlines of a tap have fallen, the tap's detector fires SAE through one compound gate and the SAE driver, and drops DONE_N, which closes the column enable and so the wordline. The replica wordline's lead makes up for these gates, so SAE comes while the far bitline is still falling and the margin tap can widen the split. The fast tap's capacitor is sized so that a cell struck on a 1-node as its wordline opens has recovered enough by SAE (see Results). A write always ends on the margin tap. SAE turns the column selects off once, in col_select, and each slice's local buffer fires its StrongARM. The DOUT latches take the result, and each raises SPLIT once its unforced pair of storage nodes has risen, so SPLIT says that the latch holds the word. The access ends, and precharge returns, once RDONE has fired, both replica wordlines are below the NMOS threshold and every SPLIT has risen or a sense timeout has passed. The timeout is six long-channel inverters, longer than the slowest decision and latch flip. RST_N ends any access at once.

## Model

model/noodice_model.sv is a real-number model of the macro around the real sequencer RTL, for runs that are too long for ngspice. Its access latch sets while PCH_REQ is high and the replica is idle, and each access then follows the block figures:

| Figure | Meaning |
|---|---|
| clk_to_pre_ns, clk_to_wl_ns | CLK to PRE_N rising and to the far wordline rising |
| wl_to_sae_*_ns, wl_to_rdone_*_ns | far wordline to SAE and to RDONE, for each tap (fast, margin, write) |
| wl_open_*_ns, wl_to_pre_*_ns | wordline pulse, and wordline rising to PRE_N falling |
| bitline_slope_v_per_ns, bitline_delay_ns | the far bitline's fall; the split at SAE is slope x (SAE - wordline - delay), up to VPWR |
| sae_to_dout_*_ns | SAE to the slowest DOUT bit valid |
| write_flip_ns | wordline to the far cell's node flipping in a write; a shorter wordline pulse leaves the word unwritten |
| pre_to_rdone_fall_ns | PRE_N falling to RDONE falling, after which the latch may set again |

A read whose split is below 60 mV returns X. RST_N ends an access at once, and a write whose wordline was open leaves its word X.

The model bench (benches/model.sh) runs at each corner. It measures these figures on the blocks in benches/model_blocks.sp, which wires the sequencer, decoder, replica, four slices and the far word's four cells itself, runs the model in Icarus, runs a short transistor read of the far word through the top netlist (benches/model_read.sp) and prints the error of the model's fast access. Both decks run at a 20 ps step. model/params_tt.txt holds the typical corner's figures for the logic bench and the sweeps and is remade by `make model-params`.

The logic bench (tests/logic/noodice_model_tb.sv, in the `logic` bench) reads and writes every word in both modes, with words whose bits differ, back-to-back accesses, idle cycles, CLK held high through an access, and RST_N in the middle of a write and of a read. For each access it checks one pulse of the addressed wordline, opened only with the precharge off, and one precharge off and on before the next edge. `make march` runs March C- over every word in both modes, and `make sweeps` runs the model bench against supply and temperature (doc/model_sweeps.md).

## Pins

| Pin | Dir | Function |
|---|---|---|
| CLK | in | Rising edge starts an access |
| CSB | in | Chip select, active low, sampled at CLK rising |
| WEB | in | Write when low, read when high, sampled at CLK rising |
| ADDR[5:0] | in | ADDR[5:2] is the row, ADDR[1:0] the column within each slice |
| DIN[3:0] | in | Write data, sampled at CLK rising |
| SPEED | in | 1 is fast mode, 0 is margin mode, sampled at CLK rising |
| RST_N | in | Reset, active low. It ends any access at once (precharge on, wordlines low) and clears the read and fast flags; the address, column and data registers clear at the next CLK edge |
| DOUT[3:0] | out | Read data, held until the next read completes |
| VPWR, VGND | supply | 1.62 to 1.98 V |

The minimum clock period is 12 ns in fast mode and 20 ns in margin mode.

## Results

Every macro bench simulates four copies of the drawn slice's extracted netlist (capacitance only). The other blocks are simulated as drawn in SPICE or xschem with estimated wire loads. The model row compares the model with those transistor runs. The figures come from the CI run of commit 4a845bd (`.ci/run` on a clean clone with an empty HOME, which runs `make check` and so `signoff run` on signoff/noodice.toml and signoff/col_slice.toml). signoff/col_slice.toml ended SIGNOFF PASS. signoff/noodice.toml ended SIGNOFF FAIL in that run, because two timing rows of the strike bench missed at sf_cold (below), and every other failure was listed in `signoff/pending`. Every planted fault failed its row. signoff's own table marks the macro rows "on the schematic" because most of their blocks are schematics. The bench that makes each figure is named in parentheses, and the result is the worst over the corners that the row runs at. The fast tap's capacitor has since been widened from 0.5 to 3.0 um, which moves the figures of the read and model benches. Those rows, and the rows of the new strike_opening bench, come from runs outside CI at every corner on the present netlists (`signoff sim signoff/noodice.toml read --samples 0`, `model` and `strike_opening`). The other figures were not rerun with the wider capacitor. The two offset figures are the other exception. They come from runs of `offset` (40 samples) and `offset_columns` at tt outside CI, at the decks' 10 ps step (`signoff sim signoff/noodice.toml offset --corner tt --samples 40`), and a 5 ps step moves neither by 0.5 mV.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| Fast-mode read access, CLK to DOUT valid (read) | at most 6 ns | 3.58 ns | ss_cold | met |
| Sense-amplifier offset sigma, 40 samples, extracted slice, common mode VPWR - 0.05 V (offset) | at most 10 mV | 7.79 mV | tt | met |
| Margin-mode bitline split at sense enable (read) | at least 100 mV | 1521 mV | fs_hot | met |
| Checkerboard, far row and column, fast mode (checker_fast) | 0 bits | 0 | all five | met |
| Checkerboard, far row and column, margin mode (checker_margin) | 0 bits | 0 | all five | met |
| Whole array, column addresses 0 to 3 (array_p0 to array_p3) | 0 bits | 0 | tt | met |
| 40 fC strike on each node, both values, in hold and with the wordline open (strike) | 0 bits | 0 | all five | met |
| 40 fC strike on each node, both values, as the wordline opens in a fast read, onset in steps under 10 ps (strike_opening) | 0 bits | 0 | all five | met |
| Standby leakage (leakage) | at most 40 uA | 21.5 uA | ff_hot | met |
| Fast-mode read energy (read) | at most 5 pJ | 7.54 pJ | tt | missed, pending |
| Model's fast-mode access against the transistors (model) | at most 15% | 2.04% | fs_hot | met |
| Logic bench around the model (logic) | 0 checks | 0 | | met |
| Sequencer reset test, Icarus (logic) | 0 bits | 0 | | met |
| Stock flow, router violations (flow) | 0 | 0 | | met |
| Stock flow, worst setup or hold slack at ss_n40C_1v60 and ff_n40C_1v95, 5% derate (flow) | at least 0 ns | 0.089 ns | | met |
| Margin-mode read access, stretch (read) | at most 12 ns | 4.88 ns | ss_cold | met |
| 100 fC strike, stretch (strike) | 0 bits | 32 | ff_hot | missed |

Fast-mode access at the five corners (read bench, outside CI): tt 2.32 ns, ss_cold 3.58 ns, ff_hot 1.81 ns, sf_cold 3.28 ns, fs_hot 2.89 ns, 0.05 to 0.11 ns slower than with the 0.5 um fast-tap capacitor. The fast-mode split at SAE is 0.95 to 1.24 V, and the margin-mode split is 0.34 to 0.52 V wider, with the margin read 0.58 to 1.25 ns later. The model's fast access lies within 0.10 to 2.0% of the transistor read at every corner.

The slice's rows, on the extracted slice at every corner (slice_sense, slice_rw and latch_strike in the macro configuration, col_slice_sense in the slice's own):

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| SAE to SET_N or RESET_N, 60 mV split, SAE from the replica's driver and wire | at most 0.3 ns | 0.289 ns (0.287 ns in signoff/col_slice.toml) | ss_cold | met |
| Read errors of the slice bench, 60 mV split | 0 bits | 0 | all five | met |
| SAE to DOUT through the DOUT latch | at most 1 ns | 0.863 ns | ss_cold | met |
| Supply charge of one read | at most 210 fC | 307 fC | tt | missed, pending |
| Read and write of the 16th cell of a column | 0 bits | 0 | all five | met |
| Offset of each column address, nominal devices, common mode VPWR - 0.05 V (offset_columns) | within 5 mV | 2.5 mV each | tt | met |
| DOUT latch under 40 fC strikes | 0 strikes | 0 | all five | met |

The strike bench places each wordline strike from a short calibration run that measures the first access of each kind. In the CI run of 4a845bd the later fast reads at sf_cold opened up to 0.14 ns sooner than the first one, so the strikes meant for 0.7 of the pulse landed at its end (strike_wordline_open 8 strikes, strike_pulse_late 1.007 against at most 0.95). They now go at 0.6 of the first pulse. The strike bench rerun on that change at every corner (`signoff sim signoff/noodice.toml strike`, outside CI) gives 0 strikes on a closed wordline, the latest strike at 0.79 to 0.90 of its own pulse and the earliest at 0.18 to 0.20, with 0 bits upset by 40 fC and 4 to 32 by 100 fC.

The strike bench places its wordline strikes at about 20% and 80% of the pulse, so none lands in the first 50 ps after the wordline opens. There a 40 fC strike on a node holding 1 turns off the pull-down of one 0-node, which floats up through its access device, and turns on the pull-up of the other, so the cell's pull on the low bitline stalls while the struck node's access device drains the high one. The strike_opening bench covers that window. It runs fast reads of the far-row words holding 1111 and 0000, each word's four bits struck on X1 to X4, with onsets at most 9.5 ps apart from 40 ps before the word's wordline reaches half VPWR to 20 ps after its SAE. Onsets follow the edges of a calibration read of each word, and the deck runs at a time-step tolerance (trtol=1) at which those edges lie within 3 ps of a 10 ps step limit. With the fast tap's 3.0 um capacitor SAE comes 0.40 ns after the wordline at ss_cold, and the bench reads 0 bits at all five corners, with the worst struck bit still 42 mV the right way round at ss_cold when its StrongARM fires (a probe copy of the deck with the data lines saved, onsets up to 60 ps after the wordline). A run takes about 35 CPU-minutes a corner.

The flow's worst slack is a removal check at the write flag's clear pin, from RDONE, at the slow corner. OpenSTA's preset and clear arcs and recovery and removal checks are on in every stage, and a script after the final report stops the flow if the path from RDONE through the request flop's clear pin to WL_REQ is missing. A picture of the routed block is in doc/sequencer_routed.png.

Our own rows are met in the same run. They cover the cell alone, its write margin and open-wordline strikes, the slice, the DOUT latch under strikes, the decoder, the sequencer from kit cells, start states, sensing interlocks, reset, power-up and the sense timeout. They also cover strikes on the replica bitlines, the four access-latch nodes and both of its guard-gate outputs, the RDONE chain, and 8 mismatch samples of the read bench. The full tables are build/signoff/noodice/spec/table.md and build/signoff/col_slice/spec/table.md after `make check`, and doc/datasheet.md gives every row by corner.

## Drawn slice

layout/col_slice.tcl draws one col_slice by hand in Magic, 20 x 41.7 um, four array columns wide. Devices come from the kit's generators at typed coordinates, the four columns and the input fingers are drawn in loops, and every wire is an explicit rectangle. The script reads no netlist and holds no placer or router. From the top it holds the precharge, the mux, then the data-line band, the input row flanked by the write driver, and the StrongARM with its local SAE buffer on the centre line. DL and DLB run on metal2 between VGND shields as mirror images about the centre line, and every mux control crosses both at the same places. The input fingers stand ABBA BAAB with a dummy at each end, whose terminals are all on VGND. COL_N0 to COL_N3, PRE_N, WDEN and SAE run the full width on metal3, so four slices abut.

Each switching net got a wiring budget before drawing. The extracted figures are from `signoff extract signoff/col_slice.toml col_slice` on the committed script (ground and coupling capacitance together):

| Net | Budget (fF) | Extracted (fF) |
|---|---|---|
| DL | under 10 | 9.06 |
| DLB | under 10, within 1 fF of DL | 9.12 |
| sae_l (local SAE) | under 8 | 5.37 |
| PRE_N (data-line precharge) | under 10 | 5.32 |
| PRE_N0 to PRE_N3 | under 10 | 1.79 to 1.81 |
| COL_N0 to COL_N3 | | 5.81 to 6.68 |
| out_a, out_b | | 5.32, 5.18 |
| drain_a, drain_b | | 8.54, 8.55 |

Each data line couples to each mux control by under 130 aF, and DL and DLB agree within 16 aF on every one. The devices on DL and DLB carry local interconnect alone on their strips, which keeps metal off the data lines but adds up to about 300 ohm that the capacitance-only extraction does not see. PRE_N0 to PRE_N3 and DIN are metal3 ports inside the slice, which the level above reaches from metal4.

## Crossings

Each block's shortest testbench was run once, outside CI, at the crossings that the supply (1.62 to 1.98 V) and temperature (-40 to 125 C) ranges allow, on the schematic, with `signoff sim CONFIG BENCH --corner ss_cold --at temp=125` (A), `--corner ff_hot --at temp=-40` (B) and `--corner ff_hot --at vdd=1.62` (C). Passives opposite to the transistors took two corners added in a private copy of the configuration, ss at 1.62 V and -40 C with low R and C (D) and ff at 1.98 V and 125 C with high R and C (E). The runs were made on the netlists of commit f22d510, and cell_write_margin took 20 mismatch samples. The access latch has gained its second guard-gate output since then, which changes only the replica's figure, and the crossings were not run again.

| Bench | Figure (limit) | A | B | C | D | E |
|---|---|---|---|---|---|---|
| cell_write | write_ns (at most 1) | 0.220 | 0.090 | 0.143 | 0.196 | 0.110 |
| cell_write_margin | write_trip_v (at least 0.162), lowest of 20 samples | 0.261 | 0.412 | 0.301 | 0.256 | 0.408 |
| cell_strike | recovery_ns (at most 1) | 0.307 | 0.217 | 0.271 | 0.327 | 0.225 |
| slice_rw | precharge_ns (at most 2.5) | 1.194 | 0.661 | 0.747 | 1.405 | 0.641 |
| slice_sense | decision_ns (at most 0.3) | 0.310 | 0.120 | 0.234 | 0.287 | 0.157 |
| decoder | enable_to_wl_ns (at most 0.6) | 0.542 | 0.270 | 0.410 | 0.572 | 0.296 |
| replica_timeout | timeout_first_ns (at most 3) | 1.831 | 0.835 | 1.334 | 1.776 | 1.004 |
| seq_tt | clk_to_ra_ns (at most 0.75) | 0.393 | 0.174 | 0.249 | 0.455 | 0.180 |

Every count row (failed writes, cell upsets, also over 20 samples, slice read and sense errors, decoder one-hot errors) read zero at every crossing. The one miss was slice_decision_time at A: with a hot, slow NMOS the StrongARM latch of that tree regenerated about 30 ps more slowly than at -40 C, and a read of 1 decided in 0.310 ns. On the drawn slice as it is now, with the local SAE buffer and the resized sense amplifier, the same bench gives 0.291 ns at A (`signoff sim signoff/noodice.toml slice_sense --corner ss_cold --at temp=125`, extracted). The rest of the table has not been run again on the present netlists, and the crossings stay listed in `signoff/pending`.

## Differences from the specification

- Measured with the kit's models, the corner named sf is fast NMOS and slow PMOS, and fs the reverse, so fs_hot and not sf_cold is the weakest write. Every row runs at all five corners either way.
- The DOUT latches, the column-select gating, the decoder, the replica and the array are schematics with wire estimates; only the column slice is drawn.

## Use

Two commands, from the top of a clone:

    make          # builds the netlists and runs the read bench at typical; prints its figures
    make check    # what CI runs: build, unit and logic tests, signoff run, the pending list

and, on the model, outside CI:

    make model-params   # the model's block figures at tt, into model/params_tt.txt
    make march          # March C- over every word, both modes
    make sweeps         # access against supply and temperature, into doc/data

`make` exits non-zero while any row of the read bench is missed, read_energy included, although that row is listed in `signoff/pending`; `make check` is what judges the open rows.

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog and OpenROAD with its flow scripts in $FLOW_HOME, and the SKY130 kit in $PDK_ROOT. The datasheet's plots need matplotlib (`scripts/datasheet_plots.py`), which CI does not run. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI prints. The macro is not signed off today.

`.ci/run` installs the Debian packages it uses, checks that the tools are there and calls `make check`. It passes with an empty HOME.

The CI run of commit edd4a63 passed in 4866 s (81 minutes), within CI's 120 minutes but over the 45 minutes and 200 CPU-minutes that CI is held to. The CI run of commit 4a845bd took 85 minutes of wall time on 8 cores for `make check` (503 CPU-minutes), before the strike_opening bench was added. A clean-clone run of commit 1adb110 here, with nothing else on the machine, took 4125 s (69 minutes, 504 CPU-minutes by `/usr/bin/time -v`), with signoff/col_slice.toml SIGNOFF PASS and signoff/noodice.toml SIGNOFF OPEN on the two rows of `signoff/pending` that it judges. The largest single process peaked at 4.2 GB resident, as `/usr/bin/time -v` reports it. A far-variant macro run takes 2.0 to 2.5 GB, read from `ps` while it ran, so eight at once need about 20 GB. The macro decks use KLU (`options = "bypass=1 klu"`), which ran the read bench in 3:37 against 5:30 at tt, with its figures within 0.1%. In a clean-clone run of commit 1d9c71c here, under eight runs at once, each strike-bench run took 31 to 37 minutes (167 minutes over the five corners), each strike_opening run 32 to 38 (175), the five strike_replica runs 60 and the two checkerboard benches 160. Outside CI, beside three other runs, strike_latch took 44 minutes and strike_chain 37 at sf_cold, under their time-outs of 90 and 75 minutes. To come within 45 minutes and 200 CPU-minutes CI needs cheaper benches or more cores. signoff starts the runs of the locked rows first, whatever the order of the included files; after them the access-latch, RDONE-chain and opening-strike runs start first. ngspice reads the kit's models with `set skywaterpdk` (`[spice] init`), which took a far-variant read deck from 72 to 49 s to read and run 0.5 ns at tt, with the read bench's figures unchanged at tt and ss_cold. The offset bench finds each sample's first 1 with a 4 mV ramp and reads it with a 1 mV one, which took 17 minutes of runs for the 40 samples in the clean-clone run of 1d9c71c.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the cell's schematic and symbol |
| layout | the Magic script that draws the column slice |
| netlist | one SPICE file for each analog block, and the top |
| rtl, synth | the sequencer, its synthesis to kit cells and the stock flow's settings |
| model | the real-number model, its read bench and the typical corner's block figures |
| array | the array generator and its committed output |
| benches | ngspice decks, the stimulus generator and its output, measurement scripts |
| signoff | the configuration, the copy of the locked limits, the pending list |
| tests | unit tests, logic benches, test cases |
| doc | the datasheet and its plots, the design review table, the design failures, the model sweeps, and pictures of the drawn slice and the routed sequencer |
| scripts | the plot, picture and sweep scripts |

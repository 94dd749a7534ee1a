# noodice datasheet

noodice is a 64-word by 4-bit static memory macro on SKY130 for a spacecraft controller. Every bit is a 12-transistor DICE cell (dual interlocked storage cell), so a charge strike on any one of its four storage nodes is undone by the other three. A SPEED pin selects a fast mode for nominal parts, or a margin mode with a later sense enable and a wider bitline split for parts whose thresholds have drifted under total dose. The macro uses nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells only. The timing is self-timed, so precharge, wordline and sense enable are ordered by sensing the far end of a net and not by delays.

The macro is not signed off. Unless a table says otherwise, every figure here comes from the CI run of commit 4a845bd (`.ci/run` on a clean clone with an empty HOME, which runs `make check`). In that run signoff/col_slice.toml ended SIGNOFF PASS and signoff/noodice.toml SIGNOFF FAIL, because two rows of the strike bench at sf_cold missed (see Strike tolerance). Every planted fault failed its row. The rows that keep the verdict open are listed under Open rows at the end.

The column slice is drawn, and every macro bench simulates four copies of its extracted netlist (capacitance only). The other blocks are schematics with estimated wire loads of 0.15 fF per um of metal. signoff's own tables mark the macro rows "on the schematic" because most of their blocks are schematics. The model row compares the real-number model with these transistor runs. The timing diagram and the sweeps come from the model, outside CI, and each says so.

## Organisation

The array has 16 rows of 16 columns. Bit b of a word is stored in column slice b at physical column 4b + ADDR[1:0], so the four bits of a word are four columns apart. The row decoder sits on the left of the array and the column periphery below it, so the far cell is row 15, column 15. Wordlines are divided by column address, so a read opens only the four cells of its word and a write has no half-selected cell.

| Block | Contents |
|---|---|
| dice_cell | 12 transistors, X1 and X3 on BL, X2 and X4 on BLB. Restoring PMOS 1.26 x 0.18 um, access devices 0.64 um |
| row_decoder | Two 2:4 predecoders, a static row select, four local wordline drivers a row (one for each column address), a matched READY path and one replica wordline driver for each tap |
| replica | Fast and margin taps of two replica bitlines each with a NOR detector, the SAE driver, a sense timeout and the DICE access latch that holds PRE_N, with two guard-gate outputs |
| col_slice (x 4) | Drawn by hand. Precharge for four columns, 4:1 transmission-gate mux, write driver, a local SAE buffer, StrongARM sense amplifier with its input pair in common centroid |
| col_select | The column selects gated with SAE once for the four slices |
| dout_latch (x 4) | DICE latch under each slice, set through SAE-gated stacks, DOUT through a guard gate, SPLIT once the latch holds the word |
| sequencer | Input registers, the request flop and the column decode, synthesised to sky130_fd_sc_hd |

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts an access |
| CSB | in | Chip select, active low, sampled at CLK rising |
| WEB | in | Write when low, read when high, sampled at CLK rising |
| ADDR[5:0] | in | ADDR[5:2] selects the row, ADDR[1:0] the column within each slice |
| DIN[3:0] | in | Write data, sampled at CLK rising |
| SPEED | in | 1 selects fast mode, 0 margin mode, sampled at CLK rising |
| RST_N | in | Reset, active low. Ends any access at once (precharge on, wordlines low) and clears the read and fast flags. The address, column and data registers clear at the next CLK edge |
| DOUT[3:0] | out | Read data, held until the next read completes |
| VPWR, VGND | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (VPWR) | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Clock period, fast mode | at least 12 ns |
| Clock period, margin mode | at least 20 ns |

Figures are given at five corners. With the kit's models the corner named sf has the fast NMOS and the slow PMOS, and fs the reverse, so fs_hot and not sf_cold is the weakest write.

| Corner | Process | VPWR | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 125 C | low |
| sf_cold | sf | 1.62 V | -40 C | typical |
| fs_hot | fs | 1.62 V | 125 C | typical |

## Access cycle

A read runs as follows.

1. CLK rises. The sequencer registers ADDR, DIN, WEB, CSB and SPEED and sets the request flop. The request sets the access latch, and PRE_N rises (precharge off).
2. The decoder's column enable rises once PRE_N is high and READY, a copy of the slowest register and predecode path, has switched. The local drivers open the wordline of the addressed word, and the selected tap's replica wordline rises two gates ahead of it.
3. The cells pull one bitline of each pair low. When both replica bitlines of the tap have fallen, its detector fires SAE and drops DONE_N, which closes the column enable and so the wordline. RDONE follows DONE_N and clears the request. SAE turns the column selects off once for all slices, each slice's local buffer fires its StrongARM latch, and the DOUT latches take their decisions.
4. PRE_N falls (precharge on) once RDONE has fired, both replica wordlines are below the NMOS threshold and every DOUT latch holds its decision (SPLIT). A read whose latches never report is ended by the sense timeout, which outlasts the slowest decision and latch flip.

The fast tap's replica bitlines fall early in the read. The margin tap's carry more than a column's load, so a margin read senses at least 0.5 ns later with a split at least 100 mV wider. A write follows the same order with WDEN gated by the decoder's enable, and it always ends on the margin tap, whatever SPEED says. DOUT holds the last word read through any write.

RST_N resets the access latch and the request, read and fast flags at once, so precharge returns with the wordlines low from any state, including power-up with CLK stopped.

![Fast and margin read at tt](datasheet_timing.png)

The diagram shows a fast and a margin read at tt. It is drawn by scripts/datasheet_plots.py from the block figures in model/params_tt.txt, which the model bench measured at tt on the blocks with the extracted slices, on the present netlists, with the 3.0 um fast-tap capacitor (`signoff sim signoff/noodice.toml model`, outside CI, as `make model-params` runs it). The bitline trace is the line that the cell pulls, falling at the measured slope while the wordline is open, and the split printed at SAE is the one the model computes.

## Specification rows

The rows below are the specification's, as locked in signoff/noodice.limits.toml. All figures are from the CI run of commit 4a845bd, on the macro with four extracted slices, with three exceptions. The fast tap's capacitor has since been widened from 0.5 to 3.0 um (see Strike tolerance), so the rows of the read and model benches come from runs of those benches at every corner outside CI on the present netlists (`signoff sim signoff/noodice.toml read --samples 0` and `model`). The opening-strike row comes from the strike_opening bench, run the same way. The offset sigma comes from a run of the offset bench over its 40 samples at tt outside CI (`signoff sim signoff/noodice.toml offset --corner tt --samples 40`), at the deck's 10 ps step. The other rows were not rerun with the wider capacitor. A blank cell is a corner at which the row does not run.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Fast-mode read access, CLK to DOUT valid, far cell | at most 6 ns | 2.32 | 3.58 | 1.81 | 3.28 | 2.89 | extracted slices, read bench outside CI | met |
| Sense-amplifier offset sigma, untrimmed, 40 samples, common mode VPWR - 0.05 V | at most 10 mV | 7.79 | | | | | extracted slice, offset bench at a 10 ps step, run outside CI | met |
| Margin-mode bitline split at SAE, far cell | at least 100 mV | 1641 | 1574 | 1788 | 1609 | 1523 | extracted slices, read bench outside CI | met |
| Checkerboard and inverse, far row and column, fast mode | 0 bits | 0 | 0 | 0 | 0 | 0 | extracted slices, checker_fast | met |
| Checkerboard and inverse, far row and column, margin mode | 0 bits | 0 | 0 | 0 | 0 | 0 | extracted slices, checker_margin | met |
| Checkerboard and inverse, whole array, fast mode | 0 bits | 0 | | | | | extracted slices, array_p0 to array_p3 | met |
| 40 fC strike on each node, both values | 0 bits | 0 | 0 | 0 | 0 | 0 | extracted slices, strike bench | met |
| The same as the wordline opens in a fast read, onset in steps under 10 ps | 0 bits | 0 | 0 | 0 | 0 | 0 | extracted slices, strike_opening outside CI | met |
| Standby current, clock stopped | at most 40 uA | | | 21.5 | | | extracted slices, leakage bench | met |
| Fast-mode read energy per access | at most 5 pJ | 7.54 | | | | | extracted slices, read bench outside CI | missed |
| Model's fast-mode access against the transistors | at most 15% | 0.38 | 0.10 | 0.42 | 1.03 | 2.04 | model against the transistors, model bench outside CI | met |
| Self-checking sequencer bench around the model | 0 checks | 0 | | | | | model and sequencer RTL in Icarus, logic bench | met |
| Sequencer outputs unknown after reset | 0 bits | 0 | | | | | RTL in Icarus | met |
| Sequencer through the stock OpenROAD flow, router violations | 0 | 0 | | | | | routed sequencer | met |
| Routed sequencer, worst setup or hold slack, 5% derate | at least 0 ns | 0.0889 | | | | | routed sequencer, ss_n40C_1v60 and ff_n40C_1v95 Liberty | met |
| Margin-mode read access (stretch) | at most 12 ns | 3.21 | 4.88 | 2.49 | 4.34 | 4.03 | extracted slices, read bench outside CI | met |
| 100 fC strike on each node, both values (stretch) | 0 bits | 16 | 20 | 32 | 18 | 4 | extracted slices, strike bench | missed |

Read access is taken from CLK at 50% to the slowest DOUT bit past 90% of VPWR (a 1) or 10% (a 0), the worse of reading 0 and 1 at the far cell. Each measured read follows a read of the opposite value, so DOUT always has an edge.

The model row runs the block decks (the extracted slices among them) at each corner, feeds their figures to the model and compares the model's fast-mode access with a transistor read of the far word at the same corner. The model's access is within 0.10 to 2.0% of the transistors', the worst at fs_hot. The logic bench runs the sequencer RTL inside the model in Icarus, and none of its checks failed.

The flow rows time the routed sequencer at the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty corners in one run, so they carry a tt label only. Timing uses a 5% derate and a minimum input delay of 0 ns on the data inputs, and it includes the preset and clear arcs of the request flop and their recovery and removal checks. The worst slack, 0.0889 ns, is a removal check at the RESET_B pin of the write flop, from RDONE, at the slow corner.

![Read access by corner](datasheet_access.png)

The plot shows the CI run of commit 4a845bd, with the 0.5 um fast-tap capacitor.

## Sensing and internal timing

These are rows of our own. The rows of the read bench come from the runs outside CI named above, and the others from the CI run of commit 4a845bd. They hold the replica timing to its purpose (a fast split well clear of the sense amplifier's offset, and a margin mode that is measurably later and wider) and the order of the precharge after the wordline.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|---|
| Fast-mode bitline split at SAE, far cell (mV) | at least 60 | 1183 | 1171 | 1209 | 1238 | 946 | extracted slices, read bench |
| Earliest margin access less the slowest fast access (ns) | at least 0.5 | 0.774 | 1.25 | 0.579 | 1.02 | 1.05 | extracted slices, read bench |
| Narrowest margin split less the widest fast split (mV) | at least 100 | 405 | 391 | 516 | 335 | 498 | extracted slices, read bench |
| Far wordline falling to PRE_N falling (ns) | at least 0 | 0.646 | 0.788 | 0.498 | 0.714 | 0.764 | extracted slices, read bench |
| PRE_N falling to the bitline pair restored after a write (ns) | at most 2.5 | 0.958 | 1.51 | 0.692 | 1.43 | 0.964 | extracted slice, slice_rw |
| Wordline to the 16th cell written (ns) | at most 1 | 0.0975 | 0.143 | 0.0818 | 0.113 | 0.160 | extracted slice, slice_rw |
| Sense decision, SAE to SET_N or RESET_N, 60 mV split (ns) | at most 0.3 | 0.206 | 0.289 | 0.160 | 0.254 | 0.262 | extracted slice, slice_sense (macro configuration) |
| The same in the slice's own configuration (ns) | at most 0.3 | 0.207 | 0.287 | 0.159 | 0.258 | 0.262 | extracted slice, col_slice_sense |
| SAE to DOUT at 50% through the DOUT latch (ns) | at most 1 | 0.563 | 0.863 | 0.433 | 0.768 | 0.712 | extracted slice, slice_sense |
| Sense timeout: SAE to PRE_N falling with SPLIT held low (ns) | at most 3 | 1.66 | 2.42 | 1.35 | 2.18 | 2.13 | schematic periphery, replica_timeout |

The fast-mode split at SAE is 0.95 to 1.24 V. The replica wordline leads the real one by two gates, so SAE comes while the far bitline is still falling, and the margin tap widens the split by 0.34 to 0.52 V. The fast split is wider than the offset needs, because the fast tap waits for a cell struck as its wordline opens (see Strike tolerance). The sense amplifier decides from the global SAE, through each slice's two-inverter buffer, and both configurations give the same figure within 4 ps. The offset of each column address on the nominal extracted slice is 2.5 mV at a common mode of VPWR - 0.05 V (rows offset_column0 to offset_column3, at most 5 mV each at tt), the same for every column, so the drawn data lines add no systematic offset that depends on the column. It comes from a run of offset_columns at its 10 ps step outside CI, and a 5 ps step gives the same figures.

![Bitline split at SAE by corner](datasheet_split.png)

The plot shows the CI run of commit 4a845bd, with the 0.5 um fast-tap capacitor.

The decision time is met at every corner on the drawn slice, by 11 ps at ss_cold.

![Sense decision on the drawn slice](datasheet_decision.png)

## Standby current and read energy

| Figure | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Standby current of the whole macro | at most 40 uA | 21.5 uA | ff_hot (1.98 V, 125 C) | extracted slices, leakage bench, all 256 cells |
| Read energy per fast read | at most 5 pJ | 7.54 pJ (missed) | tt (1.8 V, 27 C) | extracted slices, read bench outside CI, far variant |
| Charge from one slice's supply over one read | at most 210 fC | 307 fC (missed) | tt | extracted slice, slice_sense |

Standby is the average VPWR current from 20 to 40 ns of a transient with the clock stopped and every cell holding the checkerboard. Read energy is the charge drawn from VPWR over one 12 ns fast read cycle, precharge included, times VPWR, the largest of the measured fast reads. Each row runs only at the corner at which the specification states it, so there are no standby or energy figures at the other corners. The kit's standard-cell netlists carry no junction areas, so the sequencer and the pin buffers are simulated without drain junctions and their junction leakage is not in the standby figure.

The read energy misses by about 51%. It was 5.57 pJ with the schematic slice before the slice was restructured, 6.44 pJ with the new slice as a schematic, 7.39 pJ with four drawn slices and 7.54 pJ with the wider fast-tap capacitor, which holds the fast wordline open about 0.1 ns longer at tt (the model's block figures). The local SAE buffer and the sense amplifier sized for the decision time on the drawn load take 307 fC a read from each slice's supply, against a budget of 210 fC. The attempts and the budget by block are in Design failures, sections Column slice and Macro.

## Strike tolerance

The strike is a double-exponential current pulse, I(t) = Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)) with tr = 10 ps and tf = 100 ps, drawn out of a node that holds 1 or into a node that holds 0. Every device has junction areas. Each deck prints the charge that its sources delivered, and rows bound it to about 1% of the nominal charge (39.997 to 40.035 fC for the 40 fC strikes on the array in the CI run).

In the CI run of commit 4a845bd two timing rows of the strike bench missed at sf_cold: the later fast reads there opened up to 0.14 ns sooner than the first one, from which the deck places its strikes, so the strikes meant for 0.7 of the pulse landed at its end (8 strikes on a closed wordline). The late strikes now go at 0.6 of the first pulse, and the strike bench rerun at every corner outside CI gives 0 strikes on a closed wordline, the latest at 0.79 to 0.90 of its own pulse, and the same upset counts as the CI run.

The strike bench strikes at about 20% and 80% of the wordline pulse, which leaves the first 50 ps after the wordline opens unstruck. A strike there on a node holding 1 turns off the pull-down of one 0-node, which floats up through its access device, and turns on the pull-up of the other, so the cell's pull on the low bitline stalls while the struck node's access device drains the high one. The cell keeps its value, but the read can go wrong if SAE comes before the cell recovers. The strike_opening bench strikes X1 to X4 of the far-row words holding 1111 and 0000 in fast reads, with onsets at most 9.5 ps apart from 40 ps before each word's wordline reaches half VPWR to 20 ps after its SAE. It places the onsets from a calibration read of each word and runs at a time-step tolerance (trtol=1) at which those edges lie within 3 ps of a 10 ps step limit.

With the fast tap's 3.0 um capacitor SAE comes 0.40 ns after the wordline at ss_cold, and strike_opening reads 0 bits wrong at all five corners (outside CI, on the present netlists). A probe copy of the deck that saved the data lines found the struck bit still at least 42 mV the right way round at ss_cold when its StrongARM fires, over onsets 0 to 60 ps after the wordline. At the four other corners the same probe gave at least 106 mV even with a 2.5 um capacitor, so ss_cold sets the size. In CI the bench runs at every corner, about 35 CPU-minutes a corner.

The plain 6T latch has the cell's device sizes and takes the same 40 fC pulse on its 1-node. It flips at every corner, which shows that the benches can see an upset. The DICE cell under the same pulse does not.

| Struck circuit | Strikes | Charge | Result | Corners | Source |
|---|---|---|---|---|---|
| Plain 6T latch of the cell's sizes | its 1-node | 40 fC | flips (1 of 1) | all five | schematic, the bench's own latch netlist |
| DICE cell alone, in hold | X1 to X4, holding 0 and 1 (8) | 40 fC | 0 cells changed, every node back within 10% of its rail 0.225 to 0.329 ns after the strike | all five, and 20 mismatch samples at tt | schematic, cell_strike |
| DICE cell alone, wordline open | X1 to X4, both values, 0.1 and 0.5 ns after the wordline (16) | 40 fC | 0 cells changed | all five, and 20 mismatch samples at tt | schematic, cell_strike_access |
| Far-row cells in the macro | every node, both values, in hold and at about 20% and 80% of the measured wordline pulse of a fast read, a margin read and a write | 40 fC | 0 bits | all five | extracted slices, strike bench |
| The same (stretch) | as above | 100 fC | 4 to 32 bits | all five | extracted slices, strike bench |
| Far-row cells in the macro, as the wordline opens | every node, both values, in fast reads, onset from 40 ps before the wordline to 20 ps past SAE in steps under 10 ps | 40 fC | 0 bits | all five | extracted slices, strike_opening outside CI |
| DOUT latch | storage, stack and driver nodes, SET_N and RESET_N, in hold and during a read | 40 fC | 0 strikes that moved DOUT past half VPWR or changed the stored value | all five | latch schematic under the extracted slice, latch_strike |
| Replica bitlines | one bitline of the tap in use, as PRE_N rises or WL15 rises | 40 fC | 0 bits | all five | extracted slices, strike_replica |
| Access latch storage nodes | active_a, active_b, active_n_a, active_n_b | 40 fC | 0 checks | sf_cold | extracted slices, strike_latch |
| Access latch, first guard-gate output | active | 40 fC | 0 checks | sf_cold | extracted slices, strike_latch |
| Access latch, second guard-gate output | active_2 | 40 fC | 0 checks | sf_cold | extracted slices, strike_chain |
| RDONE chain | done_fast, done_margin, DONE_N, done, rdone_1, RDONE | 40 fC | 0 checks | sf_cold | extracted slices, strike_chain |

A check in the access-latch and RDONE-chain rows is a read bit wrong or a clock edge with the precharge still off. The access latch has two guard-gate outputs, active and active_2, on its complement pair. The first precharge stage and the sense-enable NAND switch only when both outputs agree, and a strike on one of them leaves those stages holding. The second output costs about 0.09 pJ a read and about 0.1 ns of fast access at ss_cold, ff_hot and fs_hot, because active now drives twice the gate area (Design failures, section Strike).

The stages after that join are single nodes. These are pre_1 to pre_3 on the way to PRE_N and sense_en_n, sense_en and sae_n on the way to SAE, and no row strikes them. No row strikes the sequencer's registers either, which are plain kit flip-flops, or the row decoder.

## Area

Only the column slice is drawn. Its bounding box in build/layout/col_slice.gds, made by `make layout` from layout/col_slice.tcl, is 20 x 41.7 um, or 834 um2, the area that the col_slice configuration recorded in the CI run. In that run the slice passed DRC, with antenna rules not run, and matched its schematic in LVS (76 devices and 24 ports; the two dummy fingers are dropped as shorted). Its extracted wiring is 153 fF in all.

The macro's area is an estimate, because the cell, the array, the decoder, the replica and the top are not drawn.

| Block | How the area is made | Area (um2) |
|---|---|---|
| Array | 256 cells at an estimated 5 x 4 um, the slice's column pitch and the 64 um bitline of the array's wire estimates | 5120 |
| Column slices | 4 x the drawn slice | 3336 |
| DOUT latches and column-select gating | 184 devices (4 x 42 and 16, counted in their netlists) at the drawn slice's 10.4 um2 a device | 1910 |
| Row decoder and replica | 602 devices (524 and 78, counted in their netlists with every gate expanded) at the drawn slice's 10.4 um2 a device, routing included | 6260 |
| Sequencer | the routed die of 80 x 80 um set in synth/flow/config.mk | 6400 |
| Total | sum of the blocks | about 23000 (0.023 mm2) |

The total leaves out the pin buffers, the wiring between blocks and the power grid, and assumes no floorplan losses.

## Model sweeps

These runs are outside CI, on the netlists of commit caad0a3, at the typical process. `make sweeps` stepped the supply from 1.62 to 1.98 V at 27 C and the temperature from -40 to 125 C at 1.8 V. At each point the model bench measured the block figures on the schematic blocks, ran the model with them and ran the transistor read of the far word beside it. The figures at each point are in the note Model sweeps.

| Sweep | Model, fast (ns) | Model, margin (ns) | Transistors, fast (ns) | Model error (%) |
|---|---|---|---|---|
| VPWR 1.62 to 1.98 V, 27 C | 2.523 to 1.711 | 3.934 to 2.726 | 2.575 to 1.742 | 1.73 to 2.04 |
| Temperature -40 to 125 C, 1.8 V | 2.008 to 2.049 | 3.099 to 3.310 | 2.038 to 2.104 | 1.46 to 2.61 |

Supply moves the fast access by 0.81 ns over its range and temperature by only 0.04 ns. The margin read stays 1.0 to 1.4 ns behind the fast one, and the model's access is 1.5 to 2.6% shorter than the transistor read at every point. The plot below is drawn by `scripts/datasheet_plots.py --sweeps` from doc/data/sweep_supply.csv and doc/data/sweep_temperature.csv.

![Read access against supply and temperature](datasheet_sweeps.png)

`make march` ran March C- over all 64 words of the model with the block figures of tt, in fast and in margin mode, with a solid (0000) and an alternating (0101) background. Each run made 640 reads, and both read 0 errors. This shows only that the model's access sequence, addressing and write timing hold together at tt. The model has no cell or decoder faults for March C- to find.

## Planted faults

Each planted fault is a patch applied to a copy of the project, and the faults check passes when the patched copy fails the row named for it. In the CI run of commit 4a845bd the check passed 4 of 4 in the noodice configuration and 1 of 1 in col_slice.

| Planted fault | Configuration | Row or check it must fail | Result with the fault |
|---|---|---|---|
| FAST_TAP inverted where the top feeds the decoder's tap select | noodice | model_agreement | 37.2% at fs_hot |
| The same | noodice | margin_later | -1.58 ns at ss_cold |
| RDONE no longer clears the request | noodice | logic_bench | 927 checks failed (model and RTL) |
| MN4 of the DICE cell gated from X3 instead of X1 | noodice | cell_strike_upsets | 2 cells at fs_hot (schematic cell) |
| Gate of input finger XIN4A taken to DLB instead of DL in the drawn slice | col_slice | LVS | 29 nfet_01v8 in the layout against 28 in the schematic |

## Open rows

The sign-off verdict stays open while any of these stands. Each is listed in signoff/pending with its reason.

- Read energy is 7.54 pJ at tt against 5 pJ (see Standby current and read energy).
- The slice's supply charge over one read is 307 fC at tt against 210 fC.
- The crossings of supply and temperature were run once outside CI on an earlier tree (README, section Crossings). On the drawn slice the sense decision takes 0.291 ns at ss, 1.62 V and 125 C against 0.3 ns, and the other blocks' crossings have not been run again.

The stretch row for 100 fC strikes is missed (4 to 32 bits) and gates nothing. Later work is the hardening of the sequencer's registers, a drawn cell and a whole-macro extraction, and the quadrupled cell that also survives a stuck-open device.

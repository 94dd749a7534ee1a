# Design failures

Each entry gives what failed, the cause and the fix. Figures name the run that showed them. Runs are on schematics unless an entry says the drawn or extracted slice.

## Cell

- The kit's xschem symbols fill in `nrd` and `nrs` as an expression of W, which the netlist carried into every device. The schematic now sets them as numbers beside ad, as, pd and ps.
- The cell flipped under a 40 fC strike on a 1-node early in an open wordline (see Strike). The restoring PMOS is now 1.26 x 0.18 um and the access devices 0.64 um. Attempts, all on the cell alone (`signoff sim signoff/noodice.toml cell_strike_access` and `cell_write_margin`, schematic):
  1. The first access-strike bench loaded each bitline with a lumped 25 fF and saw no upset of the old cell at sf_cold. With the macro's own bitline load (20.4 fF: wire estimate, 15 idle access devices, precharge and mux junctions) the old cell flipped 4 times at sf_cold and at ss_cold, exactly the strikes on 1-nodes 0.1 ns after the wordline.
  2. PMOS 1.26 x 0.18 um with 0.42 um access devices: no access-strike upset at any corner, but the write failed at fs_hot (X1 stuck at 1.21 V) and the DC write trip never came.
  3. Access devices 0.84 um: write trip 0.319 V at fs_hot, but 1.448 V at sf_cold, so a read nearly flips the cell. The step lies between 0.77 um (0.396 V) and 0.80 um (0.832 V).
  4. Access devices 0.64 um: kept. No access-strike upset at any corner, write trip 0.255 V at fs_hot (worst), write 0.221 ns, hold strike recovery 0.329 ns, 22.3 nA a cell at ff_hot against 31.4 nA before (private transient deck).
- Measured with the kit's models, the corner named sf gives the fast NMOS and slow PMOS (nfet 0.42/0.15: 214 uA; pfet 1.26/0.18: 157 uA at 27 C and 1.8 V) and fs the reverse, so fs_hot and not sf_cold is the weakest write. The access devices are sized for fs_hot. The corners' comments in the locked limits say the opposite; every row is run at all five corners either way.
- The planted fault that gates one NMOS from the wrong neighbour is caught by cell_strike_upsets at tt, ss_cold, sf_cold and fs_hot. At ff_hot the 40 fC strike lifts the neighbour only to 0.42 V, below the switching point of the wrongly gated node, so that corner passes.

## Column slice

- The sense amplifier showed more than 40 mV of hysteresis with no mismatch in the offset ramp. The StrongARM outputs drove the NAND latch directly, and the load they saw depended on the stored value. Each output now drives two equal inverters first, and the trip point lands within 1 mV in both ramp directions.
- After that change each StrongARM output was shorted into a loop of two inverters. The new nets inside dout_latch had the names of its ports in another case, and SPICE ignores case. The nets were renamed.
- With the DIN device on top of the write-driver stack, one data line saw a half-on device and a floating node during a read, which moved the offset by about 1 mV. The WDEN device now sits next to DL and DLB.
- The offset benches first ran at a 50 ps step, which read the sigma 6.60 mV over the 40 samples (CI run of commit 4a845bd) against 7.79 mV at 10 ps (`offset --samples 40`, extracted slice), and each column's offset 1.5 mV against 2.5 mV. Both decks now run at 10 ps. The offset bench then took about 1.1 minutes a sample in CI, so it finds the first 1 with a 4 mV ramp and reads it with a 1 mV ramp from 8 mV below: over the 40 samples the sigma reads 7.79 mV as with one slow ramp, with one sample 1 mV apart (`offset --corner tt`, outside CI).
- Sense-amplifier offset sigma read 15.0 mV over 40 samples at tt (`signoff sim signoff/noodice.toml offset --corner tt --samples 40`), against 10 mV. Shifting each device's threshold in turn showed the cause: the StrongARM's input pair runs at a large overdrive with its gates near VPWR, so integration gains about one and the latch NMOS threshold error reaches the input at 0.6 to 0.7 of its size. The attempts, with the decision time from slice_sense ("harness" means 40 seeds in a private deck, not signoff's draws; "predicted" means from the measured sensitivities):
  1. StrongARM, tail NMOS 3.0 to 0.65 um: 15.0 mV (signoff), decision 0.231 ns at tt and 0.379 ns at fs_hot.
  2. StrongARM, latch NMOS 2.0/0.5 um: 9.28 mV (harness), decision 0.480 ns at fs_hot and 0.359 ns at ss_cold.
  3. Double-tail latch (D. Schinkel et al., "A double-tail latch-type voltage sense amplifier with 18ps setup+hold time", ISSCC 2007), first sizes: 19.4 mV (harness), because the latch PMOS reached the input at 0.85 of their 15 mV sigma.
  4. Input tail 0.42 um: 13.5 mV predicted, 0.329 ns at fs_hot. Release NMOS 2.0 um: 9.6 mV predicted, 0.315 ns at fs_hot. Longer latch PMOS: 12.4 to 12.6 mV predicted and slower.
  5. Latch stage doubled, input tail 1.0 um, skewed output inverters: 7.27 mV (harness), 0.288 ns at ss_cold.
  6. Latch PMOS 3.0 um, latch tail 6.0/0.15 um: 7.33 mV (signoff), but 420 nA of idle current a sense amplifier at ff_hot through the latch tail. A 0.18 um tail cut that to 7.9 nA and raised the offset (9.3 mV predicted), so the tail was widened to 9.0/0.18 um.
  7. Kept: 7.00 mV (signoff, 40 samples), decision 0.177 ns at tt, 0.238 ns at fs_hot and 0.249 ns at ss_cold, 10 nA idle at ff_hot.

  The double-tail latch was then replaced by a StrongARM latch, as the specification names, sized from slice_sense and offset runs together. Shifting one device's threshold at a time showed the latch PMOS reaching the input at under 0.05 of its shift and the latch NMOS at 0.4 to 0.8, and a narrow tail (1.0 um) gave the same offset as a 4.0 um one but decided in 0.455 ns at fs_hot. Attempts:
  8. Tail 4.0 x 0.15 um, input fingers 2.0 x 0.5 um, latch NMOS 4.0 x 0.25 um, latch PMOS 1.0 x 0.15 um, reset and equaliser PMOS 0.42 x 0.15 um: 6.54 mV (signoff, 40 samples), decision 0.203 ns at tt and 0.293 ns at ss_cold.
  9. Tail 5.0 um: 6.73 mV, decision 0.284 ns at ss_cold.
  10. Reset and equaliser PMOS 0.84 x 0.3 um, same W/L at four times the area: these devices are still partly on as SAE rises, and their mismatch was about 5 mV of the offset. Kept: 4.65 mV (signoff, 40 samples, `offset --corner tt --samples 40`), decision 0.29 ns at ss_cold.
  The first output inverter holds the full supply across its PMOS while SAE is low and leaked 130 nA at ff_hot at 0.15 um length. A high-threshold PMOS cured it but is not one of the devices the specification allows, so the device is a pfet_01v8 of 3.0 x 0.18 um: decision 0.286 ns at ss_cold and 0.277 ns at fs_hot (slice_sense, schematic, with the DICE DOUT latch).
- slice_decision_time misses at the crossing of ss, 1.62 V and 125 C (0.310 ns, README, section Crossings). A 6 um tail gave 0.301 ns there (slice_sense, schematic) and was not kept, because the drawn slice needs a wider resizing of the sense amplifier (section Layout).
- The DOUT latch became a DICE latch whose set and reset stacks conduct only while SAE is high, with a driver for each forced node and DOUT through a guard gate. Attempts (`latch_strike`, schematic, sf_cold):
  1. Plain inverters as drivers: 1 upset. A strike pulling the idle SET_N low after a decision of 0 forced X2 and X4 against X1 and X3, all four nodes went low and the guard gate drove DOUT high.
  2. Each driver a NOR with the opposite driver of its pair, at minimum size: 21 upsets, because the read strikes landed 1.0 ns after SAE while the new latch took 1.0 ns to bring DOUT to 90% at sf_cold.
  3. Larger forcing stacks and drivers, read strikes 1.4 ns after SAE: 0 upsets at all five corners. The same deck on the plain latch flips DOUT both ways. The DICE latch adds up to 0.25 ns from SAE to DOUT and about 0.18 pJ to a read (read bench at tt).

- The slice was restructured before it was drawn again. The DOUT latch left it for the top, one a bit, and SPLIT now comes from the latch's storage nodes. The mux takes column selects that the top gates with SAE once (netlist/col_select.spice), and a local two-inverter buffer drives the StrongARM's tail and reset devices. With the sizes of the drawing before, the decision from the global SAE took 0.299 ns at tt, 0.417 ns at ss_cold and 0.399 ns at fs_hot on the schematic (`slice_sense`, SAE now from the replica's SAE driver over its wire), because the two buffer stages alone took 0.14 to 0.2 ns. The sizing was chosen in private copies of the slice_sense deck with the wiring budgets (DL and DLB 10 fF, the local SAE 8 fF) and 3 fF on each inner node added as capacitors. Attempts, decision at ss_cold unless said:
  1. Buffer at 2x (1.68/3.36 and 4/8 um): 0.433 ns.
  2. Buffer skewed for the rising edge (NMOS 3.0, PMOS 1.0 um, then PMOS 8.0, NMOS 1.0 um) and an 8 um tail: 0.364 ns.
  3. Latch NMOS at 0.18 um long: 0.341 ns. Wider latch NMOS, wider latch PMOS or a narrower output PMOS each made it slower.
  4. Input fingers at the same 0.5 um2 of gate, so the same load on each data line, but 2.8 x 0.18 um in place of 1.0 x 0.5 um, and output drivers of 2.0 um: 0.266 ns, 0.280 ns at ss, 1.62 V and 125 C. Kept.
  5. The same with less energy (2.0 x 0.25 um fingers, 6 um tail, 6 um buffer PMOS): 26 fC less a read at tt but 0.288 ns, too close to the row before wiring. Not kept.
  On the drawn slice (extracted, `signoff sim signoff/noodice.toml slice_sense`) attempt 4 gave 0.299 ns at ss_cold. The buffer's first NMOS at 4.0 um and its PMOS at 10 um gave 0.289 ns at ss_cold, 0.206 ns at tt, 0.160 ns at ff_hot, 0.254 ns at sf_cold and 0.262 ns at fs_hot, which is kept.
- The offset sigma with these sizes read 10.5 mV over the 40 seeds on the schematic (`offset --samples 40`, no wiring), against 5.95 mV with the old fingers. Private runs of the same deck over 80 and 120 seeds gave 9.3 mV for the new sizes and 6.9 mV with 1.0 x 0.5 um fingers. On the drawn slice, whose data lines carry about 9 fF each, the 40 seeds give 6.80 mV, which is the row the specification judges. A private copy of the deck with lumped capacitors of the drawn size gave 7.0 mV over 120 seeds, so the extracted figure is not a lucky draw. A mismatch draw depends on the order of the devices in the netlist, so a sample of the schematic and the same sample of the extracted slice are different draws.
- With SPLIT taken from the storage nodes, it rose 0.86 ns after SAE at tt and 1.35 ns at ss_cold in the slice bench, later than the sense timeout (0.62 ns at tt in the read bench), so almost every read ended by the timeout. The latch's storage PMOS went from 0.42 to 0.84 um, which raises the unforced pair sooner (SAE to SPLIT 1.05 ns at ss_cold), and the timeout chain from four to six long-channel inverters. In the read bench on the schematic slice, the last SPLIT came 0.20 ns before the timeout at tt and ss_cold, 0.25 ns at ff_hot and 0.38 ns at fs_hot at the closest read (private copies of the read deck with SPLIT0 to SPLIT3 and the timeout saved, 0.25 ns step).
- The new slice_read_charge row (charge from the slice's supply over one read, at most 210 fC at tt, from the budget of 1.80 pJ for four drawn slices) reads 307 fC on the drawn slice. Ammeters in a private copy of the slice bench put 93 fC in the local SAE buffer and 182 fC in the sense amplifier with its output inverters, against 76 and 145 fC with the old sizes. The row is listed in `signoff/pending` and goes with the read energy.

## Layout

- The first drawn column slice (layout/col_slice.tcl, Magic's device generators, a small placer and a channel router in the script) is DRC-clean in KLayout's deck and Magic's full rules and matches the schematic in LVS, but its extracted decision time misses the slice row at every corner (`signoff run signoff/col_slice.toml`). The script spreads the slice over 13 device rows at a 20 um width, and the wiring carries 402 fF, 13 to 17 fF on each sense-amplifier node, where the schematic estimates 24 fF in all. Attempts:
  1. Rows in netlist order, one metal3 channel under each row: 20 x 101.8 um, 527 fF of wiring, 43 fF on SAE, decision 0.70 ns at tt and a wrong DOUT at every corner.
  2. Wider metal3 track pitch: 579 and 638 fF, worse. Metal4 trunks kept apart: 523 fF, 0.47 ns at tt.
  3. Vias at the channel end of each diffusion strip, swaps and flips within and between rows, a search over row order, rows packed to 92% of the width: 20 x 84 um, 402 fF, decision 0.40 ns at tt and 0.59 ns at ss_cold against 0.3 ns.
  Scaling the extracted capacitance of attempt 1 by 0.3 gave 0.297 ns at tt, so the slice needs a hand placement of the sense amplifier and latch with short local wiring, not more routing passes.
- The sense amplifier and DOUT latch were then placed by hand as one block under the routed precharge, mux and write driver rows (`signoff sim signoff/col_slice.toml col_slice_sense`, extracted, one corner a run):
  4. Sense amplifier only, latch still in routed rows, tail split into four fingers and the latch pair into two: 375 fF of wiring, 6 to 8 fF on out and drain, 21 fF on SAE, 0.333 ns at tt and 0.511 ns at ss_cold. With single fingers 0.336 and 0.488 ns. Narrow fingers fall in slower model bins.
  5. The latch's input stage in the block, the A and B verticals mirrored, SAE on the centre line and the data-line trunks kept away from switching pins: 383 fF, 0.298 ns at tt and 0.451 ns at ss_cold. Uneven coupling between the two halves alone had cost 0.42 ns at tt.
  6. The whole DOUT latch in the block, with the drain-node reset row between the input pair and the latch pair: 358 fF, out 6.0 fF, drain 5.7 fF, SAE 18 fF, 20 x 96 um. Decision 0.288 ns at tt, 0.232 at ff_hot, 0.355 at sf_cold, 0.409 at fs_hot and 0.432 at ss_cold. DOUT is wrong in the bench at ss_cold, sf_cold and fs_hot.
  With every wiring capacitor of attempt 6 removed the drawn devices still take 0.290 ns at ss_cold, and the schematic with about 1 fF on each sense node takes 0.302 ns, so no placement meets 0.3 ns at ss_cold with these sizes. Most of the loss is the SAE edge. With 18 fF of wiring on SAE its 20 to 80% rise at ss_cold is 0.46 ns against 0.25 ns on the schematic, and the latch only starts once SAE is near VPWR less the PMOS threshold, because the reset devices hold the outputs until then. A stronger bench driver (buf_4 for buf_2) gave only 0.378 ns at ss_cold. Sizing trials on the drawn slice, none kept, gave at ss_cold: latch NMOS 0.18 um long 0.412 ns, with an 8 um tail as well 0.386 ns, and with 2 um output pull-downs as well 0.379 ns (0.237 ns at tt, 0.344 ns at fs_hot). The next step is in the circuit: a StrongARM that regenerates faster, and an SAE driver sized for the drawn load. The macro benches then still simulated the schematic slice.

- The slice was then drawn again by hand (layout/col_slice.tcl, about 700 lines): devices from Magic's generators at typed coordinates, the columns and the input fingers in loops, no netlist reader, placer or router. The wiring budgets were set first: DL and DLB under 10 fF and within 1 fF of each other, the local SAE under 8 fF, PRE_N under 10 fF. Attempts (`signoff extract`, `signoff run signoff/col_slice.toml --only drc,lvs`, `col_slice_sense`):
  1. Data-line band on metal3 between full-width VGND shields, pass devices with metal1 strips: DL 15.9 fF and DLB 16.0 fF, 7.0 fF of it to VGND and 0.97 fF to each bitline.
  2. The devices on DL and DLB with local interconnect alone on their strips, the band on 0.14 um metal2 lines with the mux's VGND rail as its top shield, the outer shields at 0.9 um: DL 9.05 fF, DLB 9.11 fF. A VGND line under drain_b as well as drain_a evened the two at 8.50 fF. Decision 0.3005 ns at ss_cold.
  3. The first output inverters moved beside the latch and the cross-coupling tracks 1.15 um apart: out_a to out_b coupling from 1.62 to 1.18 fF, 0.2967 ns at ss_cold. Kept.
  4. The output drivers moved up beside the first inverters: SET_N grew from 1.65 to 2.66 fF and the decision was 0.2983 ns. Reverted.
  Removing the wiring of one group of nets at a time from the extracted deck put the rest of the cost in out_a and out_b (29 ps at ss_cold) and buffer_a and buffer_b (19 ps). The resized buffer above brought the final drawing to 0.289 ns at ss_cold. The local interconnect on the data-line devices adds up to about 300 ohm along their strips, which the capacitance-only extraction does not model.

## Sequencer

- A write flag held until the next clock edge can let WDEN pulse during a read that follows a write, depending on flop skew. This was found by reading the RTL. The write flag is now cleared with the request, and seq_tt measures WDEN during such a read (below 1.1 mV at every corner).
- Yosys with read_slang wrote ADDR first in the module header, so the SPICE port order did not follow the RTL. The writer takes the port order from the build script and fails unless the two sets match exactly.
- ABC chose lpflow_isobufsrc_1 and other cells that the stock flow marks as not to be used. Those cells are now excluded in synthesis.
- A bus of `[5:0]` produced an empty bit range in the SPICE writer. The port check caught it, and the writer was fixed.
- The RA measure in seq_tt caught the reset edge at ss_cold (-23.6 ns) because a flop powered up at 1. Every trigger and target now has a delay past reset.

## Macro

- The first macro read stopped at the first access with RDONE high from time zero. The sense-finger load of each replica bitline was drawn with its gate on VPWR and its drain on the bitline, so it held the bitline at 0.1 V. The load device now has its gate on the bitline.
- A rerun of the read bench spent more than 7 minutes in dynamic gmin stepping at the operating point. Every bench now starts its transient from the .ic states (uic), because every cell and latch has one and the reset period settles the rest.
- ngspice spends most of a macro run expanding subcircuits. The far variant expands to 549,000 lines and takes 162 s before the first time point (tt), and the time grows with the square of the deck (the array alone, 211,000 lines, takes 17 s). Each kit MOSFET carries its own model cards. We keep the device count down in the benches and budget three minutes of set-up for every macro run.
- Read energy is 6.09 pJ at tt against 5 pJ (read bench in the CI run of commit 3e7f290). Ammeters on each block's supply in a copy of the read deck, for the fast read at 57 ns with the kill path of attempt 2 in place, gave: sequencer 0.57 pJ, input buffers 0.16 pJ, decoder 1.20 pJ, the four slices 2.75 pJ (precharge 1.15, mux 0.48, sense 0.80, latch 0.32) and the replica 1.27 pJ. All 16 bitlines and the four replica bitlines swing almost fully, because the cells pull a bitline at about 2.5 V/ns and the wordline is open about 0.6 ns. Attempts:
  1. The replica bitlines lost their data-line load (4 um of sense-finger gate and 4.4 fF of wire), and the precharge devices were halved (0.5 um pull-ups, 0.42 um equaliser). The fast read at 57 ns fell from 6.04 to 5.57 pJ in the copied deck.
  2. A wordline kill path, RDONE gating the second inverter of every row, shortened the wordline from 0.87 to 0.55 ns. The read bench gave 5.95 pJ, because the kill net cost about what the bitlines saved. It was removed.
  3. Smaller final drivers on the wordlines (1.68/3.36 um), PRE_N and SAE: 6.05 pJ on the read bench, with the double-tail sense amplifier in place.
  4. Access devices of the cell and of the replica cells at 0.25 um long in place of 0.15 um (a copy of the netlists, read bench at tt): 6.12 pJ, because the bitlines still swing almost fully within the wordline pulse. Not kept.
  The row stays open. The next step is to stop the unused tap's replica bitlines from swinging and to shorten the RDONE to wordline path without a large kill net.
- The read was then made replica-timed (wordlines divided by column address, one replica wordline a tap, the wordline closed from the detectors). Further attempts on read energy, read bench at tt unless said (schematic):
  5. Divided wordlines alone, with the first replica changes: 5.37 pJ. A sense timeout of inverters loaded by gate capacitance cost about 0.45 pJ by itself and became four long-channel inverters.
  6. A 125 fF gate capacitor on each data line, to slow the split so that the margin mode could widen it: fast split 1.23 V and margin split 133 mV wider, but 5.54 pJ, and the bitline still fell fast ahead of the mux's resistance (margin access only 0.33 ns later). The cell drives the bitline and data line at about 5 V/ns, and once the split is off the rail the charge is the cell current times the wordline time, whatever the capacitance, so no capacitor was kept.
  7. No added capacitance, quarter-size replica wordline drivers, small fast-tap replica bitlines: 4.88 pJ with the first-cut sense amplifier and DOUT latch, 5.09 pJ with the StrongARM and 5.36 pJ with the DICE DOUT latch.
  8. StrongARM input fingers of 1.0 x 0.5 um in place of 2.0 x 0.5 um (offset sigma 5.8 mV), data-line precharge halved, SAE from a NAND2: 5.17 pJ (ammeter copy of the read deck). Halving the sense amplifier's reset PMOS gave 5.07 pJ but an offset sigma of 7.9 mV, too near the 10 mV row for a 40-sample spread, and was reverted.

  Attempts 5 to 8 and the budget below ran, by mistake, with the first cut's cell netlist: the private copy of the tree that they used kept a cell netlist built before the cell's repair, because make saw it as newer than the copied schematic. Clean-clone CI runs of two earlier trees of this work, whose commits were not kept, gave 5.25 pJ at tt with the repaired cell and 5.40 pJ with the stronger write path below as well.

  The budget by block of attempt 8, for the fast read at 57 ns (ammeter copy of the read deck, tt): sequencer 0.59 pJ, input buffers 0.20, decoder 0.66, replica and interlocks 1.48 (SAE 0.57, PRE_N 0.32, the detector and RDONE chain 0.26, timeout 0.08, the rest 0.18), and the four slices 2.25 (each: precharge 0.07, mux 0.12, sense amplifier with its data-line precharge 0.23, DOUT latch 0.13). The bitline and data line still swing fully, because SAE comes 0.48 ns after the wordline at tt and the cell has discharged them by 0.45 ns. The row stays open; the largest items left are the SAE net (about 180 fF over four slices) and that full swing.
- The fast-mode split sat within about 0.2 V of the rail at every corner, so the margin mode could not widen it by 100 mV (margin_wider 42 mV at tt and -32 mV at ss_cold). The cell pulls the bitline at about 5 V/ns, and at tt SAE came 0.53 ns after the wordline: 0.19 ns to the fast detector, 0.08 ns more to DONE_N and 0.26 ns through done, the SAE NAND and the SAE driver. Attempts, read bench on the schematic, one corner a run:
  1. A 125 fF gate capacitor on each data line (attempt 6 above) met the row but raised the read energy to 5.54 pJ.
  2. SAE from the detectors through one OAI21, two gates ahead of DONE_N: 101 mV at tt and -2 mV at ss_cold. The detector's weak pull-up then set the time.
  3. The fast detector's pull-up doubled, with a larger OAI21 and SAE driver: 142 mV at tt, 5.52 pJ.
  4. Each replica wordline driven straight from its quarter-size column enable, two gates ahead of the real wordline, so that the lead makes up for the detector and SAE gates: 618 mV at tt. At ss_cold the first read after reset was lost. With the wider pull-up on the margin detector too, done_margin fell later while the margin tap's large capacitor recharged from reset, and the request met RDONE still high. The margin detector went back to 1.68 um and the margin tap's precharge device was doubled.
  5. As 4 with the OAI21 and SAE driver of attempt 2, which is kept: 546 mV at tt, 402 at ss_cold, 691 at ff_hot and 245 at sf_cold, and 788 mV at fs_hot with the sizes of attempt 4. Read energy 5.37 pJ at tt. The CI run named in the README has the figures at every corner.
- The read bench first measured a read of 1 that followed another read of 1, so DOUT had no edge and the access time could not be taken. The sequence now reads a 0 before each measured read of 1.

- With the repaired cell the macro's writes failed at fs_hot (checker_fast and checker_margin 80 bits, power_up 6 bits, and the read bench's write of the far word, in a clean-clone CI run of an earlier tree of this work whose commit was not kept). The write driver's 2.0 um stack and the 1.5 um mux NMOS held the bitline at 0.34 V against the cell's 1.26 x 0.18 um PMOS, above its 0.255 V write trip at that corner, and the cell fell back when the wordline closed. The cell-alone write bench drove its bitlines from kit inverters and did not show it. Write driver stacks of 4.0 um and mux NMOS of 3.0 um take the bitline to 0 V and the cell flips 0.4 ns after the wordline rises (checker_fast at fs_hot, first write, private copy of the deck stopped at 30 ns).
- The CI run of commit 252be0e did not finish within CI's 120 minutes. signoff starts the locked rows' runs first whatever the order of the included files, so the five strike_opening runs, about 35 minutes each, start only once those have been handed out. Three changes cut what they could: the offset bench reads its flip with a coarse ramp and a fine one (17 minutes of runs for the 40 samples in the clean-clone run of 1d9c71c below, against about 44 in the CI run of 252be0e), ngspice reads the kit's models with `set skywaterpdk` (a far-variant read deck 72 to 49 s to read and run 0.5 ns at tt, the same read figures at tt and ss_cold), and within the strike part the access-latch, RDONE-chain and opening-strike rows come first. A copy of strike_opening at trtol=3 ran in 27 CPU-minutes a corner against about 35 at trtol=1, with 0 bits wrong at every corner, but the struck reads' own wordline then moved up to 32 ps from the calibration read's at ss_cold and 17 ps at sf_cold (strike_opening_shift, at most 15 ps), so the deck stays at trtol=1 (`signoff sim signoff/noodice.toml strike_opening`, outside CI). A clean-clone run of commit 1d9c71c was still in the macro's spec runs after 108 minutes, and signoff had ended the strike_latch and strike_chain runs at their limits of 60 and 45 minutes (about 31 and 37 minutes in the CI run of 4a845bd). After these changes, and with the strike decks' time-outs raised to 90, 75 and 60 minutes (strike_latch, strike_chain, strike), the CI run of commit edd4a63 passed in 4866 s. Not fixed: that is still over the 45 minutes and 200 CPU-minutes that CI is held to.

## Model

- The block figures and the short transistor read first ran at the 0.25 ns step limit of the other macro decks. CLK to the far wordline came out at 1.306 ns at tt against 1.210 ns at a 20 ps limit, and the far bitline fell through both slope levels within one step, so its delay read exactly 0 (model bench, schematic). Both model decks now run at a 20 ps limit, and a 5 ps limit moves no figure by more than 0.015 ns.
- ngspice stopped on the model bench's cell netlist with "Mismatch: 2 formal but 0 actual params". The bench lists the top with its blocks, so each block comes twice, and a second replica with a .param line in its body cannot be skipped. The tap widths are now defaults on the replica's .subckt line, with the same values.
- The logic bench's clock task waited half a period less the high time after the falling edge. With CLK held high for 11 ns of a 12 ns period that wait was negative, and under the planted RDONE fault the bench never reached its end (simulated time passed 600 us). Each cycle now starts at a falling edge and waits the period less the high time before the rising one.

## Strike

- The first strike decks delivered 56 to 74 fC from the 40 fC sources and 54 to 140 fC from the 100 fC ones. The EXP source sets no breakpoints, so a 0.25 ns step skipped across the 10 ps rise and 100 ps fall. Idle PWL sources now put time points around each strike, and each deck prints the charge that was delivered, which rows bound to within 1%.
- The edge times of an access moved by up to 80 ps with the time points that a strike adds (WL15 at 1.32 ns after the clock with the plain step, 1.24 ns with a 20 ps window). Every timed access in the strike decks now has the same 20 ps window from 0.6 to 2.4 ns after its clock.
- Strikes timed by fixed delays from tt landed before the wordline at sf_cold (24 of 48), because WL15 rises about 0.37 ns later there. Each timed deck now runs a short calibration up to the first far-row access, measures WL15 and PRE_N and shifts the strikes with alterparam before the main run.
- A 40 fC strike on a node that holds 1, 0.1 ns after the wordline rises, flips the cell at sf_cold (six cells, strike_access, `signoff sim signoff/noodice.toml strike_access --corner sf_cold`). The strike turns off the pull-down of the neighbouring 0-node, and the open access device lifts that node from the bitline, which turns off the struck node's restoring PMOS. The same strikes 0.5 ns after the wordline, all strikes on 0-nodes and every strike in hold leave the cells unchanged. Attempts, each on a copy of the cell netlist:
  1. Access devices 0.25 um long, so the lift is slower: still 10 bits.
  2. Cell PMOS 0.84 um wide, so the struck node is restored before its neighbour rises: 0 bits at sf_cold, but the standby current at ff_hot rose from 36.7 to 101 uA against 40 uA (leakage bench). Not kept.
  3. Cell PMOS 0.63 um wide: 10 bits.
  The row stays open at sf_cold. A fix must lift the struck node's restoring current without the standby cost, for example a shorter wordline pulse or a cell whose 0-nodes keep a pull-down that the struck node does not control.
  4. Restoring PMOS 1.26 x 0.18 um and access devices 0.64 um (see Cell): no upset in the cell-alone access-strike bench at any corner, and the cell leaks less than before. The macro strike bench now strikes every node at 20% and 80% of the measured wordline pulse of a fast read, a margin read and a write.
- 40 fC on the access latch did harm at sf_cold (the first deck of access-latch and RDONE-chain strikes, since split into strike_latch and strike_chain, schematic). The six nodes of the RDONE chain did none. Attempts:
  1. The plain latch, a NOR2 and a NOR3: 10 checks on active and 1 on active_n. In an idle cycle a strike set the latch and left the precharge off until the next access ended. At 20% of the wordline pulse it pulled active low, so PRE_N fell under the open wordline, SAE lasted 72 ps and DOUT kept the old word.
  2. A DICE latch: PCH_REQ pulls both complement nodes low, each through its own stack that also holds end_n and RST_N, end or reset pulls both true nodes low, and active comes through a guard gate on the complement pair. No harm from any of the four storage nodes, but still 10 checks on active, the guard gate's output. Read energy 5.52 pJ at tt against 5.37 pJ with the plain latch.
  3. The same with 1.68 um set stacks and 0.84 um reset devices: the same counts, 5.48 pJ, and kept.
  4. A second guard gate on the complement pair gives active_2, and the first precharge stage and the sense-enable NAND take both copies, each with a pull-up and a pull-down that need both copies to agree, so one struck copy leaves them holding. No harm from active or active_2 (strike_latch and strike_chain at sf_cold, schematic, private runs and the CI run of commit e810889), and kept. It costs about 0.09 pJ a read (5.57 pJ at tt against 5.48 pJ) and about 0.1 ns of fast access at ss_cold, ff_hot and fs_hot, because active now drives twice the gate area.
  The stages after the join (pre_1 to pre_3, sense_en_n, sense_en and sae_n) are still single nodes. No row strikes them, and doubling them up to PRE_N and SAE would add about as much energy again.
- A 40 fC strike on a 1-node 10 to 50 ps after the wordline opened in a fast read at ss_cold returned a wrong bit, although the cell kept its value. The struck node turns off the pull-down of one 0-node, which then floats up through its access device, and turns on the pull-up of the other, so the cell's pull on the low bitline stalls while the struck node's access device drains the high one. The fast tap fired SAE 0.28 ns after the wordline, before the cell had recovered. No bench struck in the first 50 ps of the pulse. The strike_opening bench now sweeps the onset from 40 ps before each word's wordline to 20 ps past its SAE in steps under 10 ps, on X1 to X4 holding 1 and holding 0. Its first runs placed the onsets from edges measured at the default time-step tolerance, which put the wordline 108 ps late and SAE a further 44 ps late at ss_cold against a 10 ps step limit, so the deck runs at trtol=1, within 3 ps of that limit. Attempts, each widening the fast tap's gate capacitor so that SAE comes later (strike_opening at ss_cold on copies of the netlists, and probe copies of it that saved the data lines; the margin is the struck bit's DL - DLB when its local SAE crosses half VPWR):
  1. 0.5 um, as built: 14 bits wrong, every one a node holding 1 (X1 and X3 of cells holding 1, X2 and X4 of cells holding 0), at onsets 18 to 46 ps after the wordline.
  2. 1.0 um, SAE 28 ps later: no wrong bit at the seven onsets of a probe from 30 ps before to 110 ps after the wordline, but the struck data lines still stood 75 mV the wrong way at SAE.
  3. 1.5 um, 53 ps later: 0 bits over the whole sweep at ss_cold and sf_cold, but a margin of 0 mV, so the decision rested on the sense amplifier's offset.
  4. 2.0 and 2.5 um: margins of 9 and 22 mV at ss_cold, and with 2.5 um at least 106 mV at the other four corners for onsets up to 60 ps after the wordline (fs_hot the least).
  5. 3.0 um, SAE 0.12 ns later at ss_cold: a margin of 42 mV, about five sigma of the sense amplifier's 7.8 mV offset. Kept.
- On the macro with four extracted slices the strike bench missed two of its timing rows at sf_cold (CI run of commit 4a845bd): 8 strikes landed on a closed wordline and the latest came at 1.007 of its pulse. The fast reads of cycles 23, 24, 43 and 44 opened 0.14 ns sooner after their clock than the first fast read, which the calibration measures, and lasted 0.515 ns against 0.544 ns, so a strike at 0.7 of the first pulse landed at the end of theirs. The late strikes now go at 0.6 of the first pulse: 0 strikes on a closed wordline and the latest at 0.79 to 0.90 of its pulse at every corner (`signoff sim signoff/noodice.toml strike`, every corner, outside CI).

# Design failures

Each entry gives what failed, the cause and the fix. Figures name the run that showed them. All runs so far are on schematics.

## Cell

- The kit's xschem symbols fill in `nrd` and `nrs` as an expression of W, which the netlist carried into every device. The schematic now sets them as numbers beside ad, as, pd and ps.

## Column slice

- The sense amplifier showed more than 40 mV of hysteresis with no mismatch in the offset ramp. The StrongARM outputs drove the NAND latch directly, and the load they saw depended on the stored value. Each output now drives two equal inverters first, and the trip point lands within 1 mV in both ramp directions.
- After that change each StrongARM output was shorted into a loop of two inverters. The new nets inside dout_latch had the names of its ports in another case, and SPICE ignores case. The nets were renamed.
- With the DIN device on top of the write-driver stack, one data line saw a half-on device and a floating node during a read, which moved the offset by about 1 mV. The WDEN device now sits next to DL and DLB.
- The offset bench at a 10 ps step took about 210 s a sample. A 50 ps step gives the same decision and takes 8 s.
- Sense-amplifier offset sigma read 15.0 mV over 40 samples at tt (`signoff sim signoff/noodice.toml offset --corner tt --samples 40`), against 10 mV. Shifting each device's threshold in turn showed the cause: the StrongARM's input pair runs at a large overdrive with its gates near VPWR, so integration gains about one and the latch NMOS threshold error reaches the input at 0.6 to 0.7 of its size. The attempts, with the decision time from slice_sense ("harness" means 40 seeds in a private deck, not signoff's draws; "predicted" means from the measured sensitivities):
  1. StrongARM, tail NMOS 3.0 to 0.65 um: 15.0 mV (signoff), decision 0.231 ns at tt and 0.379 ns at fs_hot.
  2. StrongARM, latch NMOS 2.0/0.5 um: 9.28 mV (harness), decision 0.480 ns at fs_hot and 0.359 ns at ss_cold.
  3. Double-tail latch (D. Schinkel et al., "A double-tail latch-type voltage sense amplifier with 18ps setup+hold time", ISSCC 2007), first sizes: 19.4 mV (harness), because the latch PMOS reached the input at 0.85 of their 15 mV sigma.
  4. Input tail 0.42 um: 13.5 mV predicted, 0.329 ns at fs_hot. Release NMOS 2.0 um: 9.6 mV predicted, 0.315 ns at fs_hot. Longer latch PMOS: 12.4 to 12.6 mV predicted and slower.
  5. Latch stage doubled, input tail 1.0 um, skewed output inverters: 7.27 mV (harness), 0.288 ns at ss_cold.
  6. Latch PMOS 3.0 um, latch tail 6.0/0.15 um: 7.33 mV (signoff), but 420 nA of idle current a sense amplifier at ff_hot through the latch tail. A 0.18 um tail cut that to 7.9 nA and raised the offset (9.3 mV predicted), so the tail was widened to 9.0/0.18 um.
  7. Kept: 7.00 mV (signoff, 40 samples), decision 0.177 ns at tt, 0.238 ns at fs_hot and 0.249 ns at ss_cold, 10 nA idle at ff_hot.

  The sense amplifier is therefore a double-tail latch and not the StrongARM that the specification names. The StrongARM met the offset only with a decision 0.18 ns over its budget, and its attempt at 9.3 mV left no room for the spread of a 40-sample sigma. The double-tail stage costs about 90 fC more charge a slice in each read (private deck at tt).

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
- The read bench first measured a read of 1 that followed another read of 1, so DOUT had no edge and the access time could not be taken. The sequence now reads a 0 before each measured read of 1.

## Strike

- The first strike decks delivered 56 to 74 fC from the 40 fC sources and 54 to 140 fC from the 100 fC ones. The EXP source sets no breakpoints, so a 0.25 ns step skipped across the 10 ps rise and 100 ps fall. Idle PWL sources now put time points around each strike, and each deck prints the charge that was delivered, which rows bound to within 1%.
- The edge times of an access moved by up to 80 ps with the time points that a strike adds (WL15 at 1.32 ns after the clock with the plain step, 1.24 ns with a 20 ps window). Every timed access in the strike decks now has the same 20 ps window from 0.6 to 2.4 ns after its clock.
- Strikes timed by fixed delays from tt landed before the wordline at sf_cold (24 of 48), because WL15 rises about 0.37 ns later there. Each timed deck now runs a short calibration up to the first far-row access, measures WL15 and PRE_N and shifts the strikes with alterparam before the main run.
- A 40 fC strike on a node that holds 1, 0.1 ns after the wordline rises, flips the cell at sf_cold (six cells, strike_access, `signoff sim signoff/noodice.toml strike_access --corner sf_cold`). The strike turns off the pull-down of the neighbouring 0-node, and the open access device lifts that node from the bitline, which turns off the struck node's restoring PMOS. The same strikes 0.5 ns after the wordline, all strikes on 0-nodes and every strike in hold leave the cells unchanged. Attempts, each on a copy of the cell netlist:
  1. Access devices 0.25 um long, so the lift is slower: still 10 bits.
  2. Cell PMOS 0.84 um wide, so the struck node is restored before its neighbour rises: 0 bits at sf_cold, but the standby current at ff_hot rose from 36.7 to 101 uA against 40 uA (leakage bench). Not kept.
  3. Cell PMOS 0.63 um wide: 10 bits.
  The row stays open at sf_cold. A fix must lift the struck node's restoring current without the standby cost, for example a shorter wordline pulse or a cell whose 0-nodes keep a pull-down that the struck node does not control.


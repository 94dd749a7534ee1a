# noodice

noodice is a 64-word by 4-bit static memory macro on SKY130 for a spacecraft controller. Every bit is a 12-transistor DICE cell (dual interlocked storage cell, after T. Calin, M. Nicolaidis and R. Velazco, "Upset hardened memory design for submicron CMOS technology", IEEE Transactions on Nuclear Science 43(6), 1996), so a charge strike on any one storage node is undone by the other three. A SPEED pin selects a fast mode for nominal parts and a margin mode with a later sense enable and a wider bitline split, for parts whose thresholds have drifted under total dose. The macro runs from 1.62 to 1.98 V and -40 to 125 C, with nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells only.

Every block is transistors in ngspice: custom timing gates in the decoder, the replica and the column slice, and the sequencer synthesised from SystemVerilog to kit cells. The timing is self-timed. The order of precharge, wordline and sense is made by sensing the far end of a net, not by a delay.

## Block diagram

```
 ADDR DIN WEB CSB SPEED CLK RST_N
            |
      +-----------+  RA, WL_REQ +-------------+  WL[15:0]  +--------------------+
      | sequencer |------------>| row_decoder |----------->| dice_array 16 x 16 |
      | kit cells |             | + RWL driver|            +---------+----------+
      +-----------+             +------+------+                      | BL, BLB x 4
        |   ^   | PCH_REQ, SEL, WDEN, DIN | RWL                   +---v------------+
        |   |   +-------------------------|---------------------->| col_slice x 4  |--> DOUT[b]
  FAST_TAP  | RDONE               +-------v--------+   SAE      | precharge x 4, |
  SAE_EN    +---------------------| replica: two   |----------->| mux, wdriver,  |
        +------------------------>| taps, each two |   PRE_N    | sense latch,   |
                                  | bitlines, AND  |----------->| dout_latch     |
                                  +----------------+            +----------------+
```

| Block | Source | Contents |
|---|---|---|
| dice_cell | xschem/dice_cell.sch | 12 transistors; X1, X3 on BL and X2, X4 on BLB |
| row_decoder | netlist/row_decoder.spice | two 2:4 predecoders, NAND3 and three tapered inverters a row, enable dropped by RDONE, matched READY path, replica wordline driver |
| replica | netlist/replica.spice | two taps of two replica bitlines each, NOR detectors, FAST_TAP select, access latch that holds PRE_N high until the wordline is down and the sense amplifiers have split |
| col_slice | netlist/col_slice.spice | precharge x 4, 4:1 transmission-gate mux, write driver, double-tail latch sense amplifier with eight separate input fingers in ABBA BAAB, DOUT latch |
| sequencer | rtl/sequencer.sv | input registers, request flop cleared by RDONE or RST_N, column decode; Yosys maps it to sky130_fd_sc_hd |
| dice_array | array/make_array.py | full, far (row 15 and column address 3, 76 cells) and part variants, with .ic on every real cell |
| noodice | netlist/noodice.spice | the top, with kit buffers on SEL and DIN and wire-load estimates |

Wire loads are estimates at 0.15 fF per um of metal, drawn as labelled capacitors.

## Pins

| Pin | Dir | Function |
|---|---|---|
| CLK | in | Rising edge starts an access |
| CSB | in | Chip select, active low, sampled at CLK rising |
| WEB | in | Write when low, read when high, sampled at CLK rising |
| ADDR[5:0] | in | ADDR[5:2] is the row, ADDR[1:0] the column within each slice |
| DIN[3:0] | in | Write data, sampled at CLK rising |
| SPEED | in | 1 is fast mode, 0 is margin mode, sampled at CLK rising |
| RST_N | in | Asynchronous reset of the access request, active low; registers clear at the next CLK edge |
| DOUT[3:0] | out | Read data, held until the next read completes |
| VPWR, VGND | supply | 1.62 to 1.98 V |

The minimum clock period is 12 ns in fast mode and 20 ns in margin mode.

## Results

All figures are from the schematic: every block is simulated as drawn in SPICE or xschem with estimated wire loads, and nothing is extracted yet. They come from the CI runs of commits 3e7f290, 2aa0a1a and 8f7c543 (`make check` on a clean clone, which runs `signoff run signoff/noodice.toml`), which gave the same figures and all ended SIGNOFF OPEN. The bench that makes each figure is named in parentheses, and the result is the worst over the corners that the row runs at.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| Fast-mode read access, CLK to DOUT valid (read) | at most 6 ns | 3.12 ns | ss_cold | met |
| Sense-amplifier offset sigma, 40 samples (offset) | at most 10 mV | 7.0 mV | tt | met |
| Margin-mode bitline split at sense enable (read) | at least 100 mV | 1478 mV | fs_hot | met |
| Checkerboard, far row and column, fast mode (checker_fast) | 0 bits | 0 | all five | met |
| Checkerboard, far row and column, margin mode (checker_margin) | 0 bits | 0 | all five | met |
| Whole array, column addresses 0 to 3 (array_p0 to array_p3) | 0 bits | 0 | tt | met |
| 40 fC strike on each node, both values (strike) | 0 bits | 0 | all five | met |
| Standby leakage (leakage) | at most 40 uA | 35.1 uA | ff_hot | met |
| Fast-mode read energy (read) | at most 5 pJ | 6.09 pJ | tt | missed, pending |
| Model agreement | at most 15% | not built | | pending |
| Logic bench around the model | 0 checks | not built | | pending |
| Sequencer reset test, Icarus (logic) | 0 bits | 0 | | met |
| Stock flow, router violations (flow) | 0 | 0 | | met |
| Stock flow, worst slack at slow and fast, 5% derate (flow) | at least 0 ns | 0.178 ns | | met |
| Margin-mode read access, stretch (read) | at most 12 ns | 3.22 ns | ss_cold | met |
| 100 fC strike, stretch (strike) | 0 bits | 0 | all five | met |

Fast-mode access at the five corners (read bench, same run): tt 2.03 ns, ss_cold 3.12 ns, ff_hot 1.56 ns, sf_cold 2.68 ns, fs_hot 2.56 ns.

Our own rows (the cell alone, the slice, the decoder, the sequencer from kit cells, start states, sensing interlocks, reset during a write, strikes with the wordline open and on the replica bitlines) are all met in the same run except one. A 40 fC strike on a node that holds 1, 0.1 ns after the wordline rises, flips the cell at sf_cold (strike_access, 10 bits, 0 at the other corners). It is listed in `signoff/pending`. The full table is build/signoff/noodice/spec/table.md after `make check`.

## Differences from the specification

- The sense amplifier is a double-tail latch (D. Schinkel et al., "A double-tail latch-type voltage sense amplifier with 18ps setup+hold time", ISSCC 2007), not the StrongARM latch that the specification names. With the StrongARM, the latch devices' mismatch reached the input almost unscaled, and the offset sigma was 15 mV against 10 mV. The one StrongARM sizing that came near 10 mV decided 0.18 ns over the decision budget. The double-tail latch keeps the eight-finger input pair in ABBA BAAB and reads 7.0 mV.
- The column slice is not drawn yet, so no figure comes from an extracted layout. The model, the logic bench around it and the planted faults are not built yet. `signoff/pending` lists each of them.

## Use

Two commands, from the top of a clone:

    make          # builds the netlists and runs a fast read and write at typical; prints the access time
    make check    # what CI runs: build, unit and logic tests, signoff run, the pending list

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45, xschem, Yosys with read_slang, Icarus Verilog and OpenROAD with its flow scripts in $FLOW_HOME, and the SKY130 kit in $PDK_ROOT. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI prints. The macro is not signed off today.

`.ci/run` installs the Debian packages it uses, checks that the tools are there and calls `make check`. It passes with an empty HOME.

The CI run of commit 8f7c543 took 31 minutes of wall time on 8 cores for `make check`, on an otherwise idle machine (34 minutes for commit 2aa0a1a, and 36 minutes for commit 3e7f290 with other simulations sharing the machine). The largest single process peaked at 3.8 GB resident, as `/usr/bin/time -v` reports it. One checker run at ss_cold (checker_fast, far variant) peaked at 2.1 GB, read from /proc while it ran under `signoff sim`. signoff runs one ngspice a core, so eight far-variant runs at once need about 17 GB.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the cell's schematic and symbol |
| netlist | one SPICE file for each analog block, and the top |
| rtl, synth | the sequencer and its synthesis to kit cells |
| array | the array generator and its committed output |
| benches | ngspice decks, the stimulus generator and its output, measurement scripts |
| signoff | the configuration, the copy of the locked limits, the pending list |
| tests | unit tests, logic benches, test cases |
| doc | the design review table and the design failures |

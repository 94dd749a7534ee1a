# Design failures

Each entry gives what failed, the cause and the fix. Figures name the run that showed them. All runs so far are on schematics.

## Cell

- The kit's xschem symbols fill in `nrd` and `nrs` as an expression of W, which the netlist carried into every device. The schematic now sets them as numbers beside ad, as, pd and ps.

## Column slice

- The sense amplifier showed more than 40 mV of hysteresis with no mismatch in the offset ramp. The StrongARM outputs drove the NAND latch directly, and the load they saw depended on the stored value. Each output now drives two equal inverters first, and the trip point lands within 1 mV in both ramp directions.
- After that change each StrongARM output was shorted into a loop of two inverters. The new nets inside dout_latch had the names of its ports in another case, and SPICE ignores case. The nets were renamed.
- With the DIN device on top of the write-driver stack, one data line saw a half-on device and a floating node during a read, which moved the offset by about 1 mV. The WDEN device now sits next to DL and DLB.
- The offset bench at a 10 ps step took about 210 s a sample. A 50 ps step gives the same decision and takes 8 s.
- Sense-amplifier offset sigma read 15.0 mV over 40 samples at tt (`signoff sim signoff/noodice.toml offset --corner tt --samples 40`), against 10 mV. The input pair runs at a large overdrive with the data lines at VPWR, so the integration phase has little gain and the latch NMOS mismatch reaches the input almost unscaled. Attempts so far:
  1. Tail NMOS from 3.0 um to 0.65 um wide. The latch's share fell from 1.2 to 0.7 of its own threshold error, and the offset sigma fell to 15.0 mV. The decision time at fs_hot rose to 0.379 ns against the 0.3 ns budget.
  2. Latch NMOS 2.0/0.5 um in place of 1.0/0.3 um. The latch's share rose to 0.9 and the decision at ss_cold slowed to 0.359 ns, so the change was undone.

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
- The read bench first measured a read of 1 that followed another read of 1, so DOUT had no edge and the access time could not be taken. The sequence now reads a 0 before each measured read of 1.

Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete cases through it and reported only faults they could show. The table below restates each finding in our terms, with the run that covers it. A second reading of the plan added three cases (R2-1 to R2-3). The first cut was then read as built, with short runs of its own (R3-1 to R3-13), and the revised plan once more by a fresh reader (D-1 to D-6). The design with the slice drawn was read a third time, with the drawn slice's extracted netlist simulated (R4-1 to R4-7). Faults found later in our own runs are F-1 and F-2.

"Project row" means a row of our own in ``signoff/noodice.toml``. Status of each row (met, unmet, not built) is kept in ``signoff/pending`` and in the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - fatal
     - A NAND3 and two inverters make the selected wordline low and the other 15 high, so every row is open in standby.
     - Three tapered inverters follow the NAND3 in every row and in the replica wordline driver.
     - ``decoder`` bench: for each of the 16 addresses, exactly one wordline above half of VPWR while enabled and none while idle (row decoder_one_hot, every corner).
   * - DR-2
     - serious
     - Nothing orders PRE_N after the far wordline falls. The equaliser could short a bitline pair while a cell is still open or the sense amplifier decides.
     - PRE_N returns only when the access latch in the replica is reset, which needs RDONE, the far end of the replica wordline below the NMOS threshold and, in a read, every sense amplifier split. The decoder enable needs PRE_N high. The mux opens when SAE rises.
     - Gap from WL15 falling to PRE_N falling, printed at every corner by ``read``, ``checker_fast`` and ``checker_margin`` (rows read_wl_to_precharge and the two checker rows, at least 0 ns).
   * - DR-3
     - serious
     - The replica took the raw SPEED pin and never saw a write, so a fast write ended on the fast tap and a SPEED change moved the tap within a cycle.
     - The sequencer registers FAST_TAP = SPEED and read at CLK. A write always ends on the margin tap.
     - ``checker_fast`` at sf_cold (fast-mode writes). The ``read`` sequence changes SPEED between reads (margin read, then fast read).
   * - DR-4
     - serious
     - A far variant with only row 15 and column 15 real left 45 read bits without a cell.
     - The far variant has row 15 and all 64 cells at column address 3, 76 cells.
     - ``array/make_array.py`` (variant far); ``checker_fast`` and ``checker_margin``.
   * - DR-5
     - serious
     - Cells never written start at the metastable point, and a DOUT latch with no edge cannot be timed.
     - ``.ic`` on X1 to X4 of every real cell, the DOUT latches and the access latch. Every measured read follows a read of the opposite value.
     - Every macro bench prints midrail_nodes, the storage nodes between 10% and 90% of VPWR when a measured read starts (project rows, at most 0).
   * - DR-6
     - serious
     - A DICE cell is exposed while its wordline is open, and the locked strike row strikes only in hold.
     - Strikes on each node, both values, 0.1 ns and 0.5 ns after WL15 rises in a fast read, a margin read and a half-selected write. The wordline falls at RDONE.
     - ``strike_access`` bench (project rows at every corner). It still fails at sf_cold: a strike on a 1-node 0.1 ns after the wordline rises flips six cells. The case is on the pending list.
   * - DR-7
     - serious
     - The next access was allowed once RDONE fell, before the bitlines were restored.
     - Fixed periods of 12 ns (fast) and 20 ns (margin). Back-to-back cases: write 0 then read 1 in one column, a read after a read of the opposite value, a margin read then a fast read.
     - ``read`` (all three cases), ``checker_fast`` and ``checker_margin`` at every corner, including fs_hot and ss_cold.
   * - DR-8
     - serious
     - One strike on a replica bitline could fire RDONE early.
     - Two replica bitlines a tap, and a NOR of both as the detector, so one strike can only make RDONE late.
     - ``strike_replica`` bench (reported project row).
   * - DR-9
     - serious
     - The offset budget left out the kit's size factor on threshold mismatch.
     - Eight 1 x 0.5 um fingers, four a side in ABBA BAAB, each its own instance. The StrongARM still read 15 mV because its latch NMOS reached the input almost unscaled, so the sense amplifier became a double-tail latch, whose latch stage reaches the input at 0.4 or less (the attempts are listed in Design failures, section Column slice).
     - ``offset`` (locked row sa_offset_sigma, 40 samples at tt); ``slice_sense`` (decision within 0.3 ns at every corner).
   * - DR-10
     - serious
     - The access budget gave the sequencer 0.9 ns, against 1.45 ns from the kit's Liberty.
     - Budget rebuilt at 4.3 ns with the sensing interlocks.
     - ``read`` (read_access_fast at every corner, ss_cold and sf_cold among them).
   * - DR-11
     - serious
     - A fast write ending on the margin tap at ss_cold left 0.1 ns before the next CLK at a 10 ns period.
     - Fast period 12 ns.
     - ``checker_fast`` at ss_cold.
   * - DR-12
     - minor
     - The energy budget counted four swinging columns, but the whole row discharges its bitlines.
     - The wordline falls at RDONE inside the decoder. The budget counts all 16 columns and both taps.
     - ``read`` (read_energy at tt, the whole array's 16 columns in the far variant).
   * - DR-13
     - minor
     - The run table did not follow the cost model, and ngspice saves every node by default.
     - Benches save only the measured nodes and the storage nodes of the start-state check.
     - Peak memory of one checker run and of CI, recorded in the README.
   * - DR-14
     - minor
     - Break-before-make at the end of a cycle rested on synthesised gate delays.
     - As DR-2, by sensing in custom gates.
     - As DR-2.
   * - R2-1
     - serious
     - Requests from a clock gate follow CLK's high time. A long high time restarts the access after RDONE falls; a short one closes the wordline before a margin read has sensed.
     - The request is set in a flop at CLK rising and cleared only by RDONE or RST_N. WDEN is the request and the write flag.
     - Sequencer self-checking Icarus bench (long CLK high time, RDONE clearing the request). Macro benches with CLK high for half of each period.
   * - R2-2
     - serious
     - WDEN and the decoder enable could rise before SEL and the row address settle, so a write could land on the previous column or row.
     - The decoder's enable waits for a copy of the slowest register-and-decode path (READY), and the write-driver enable is gated by the decoder's enable.
     - ``checker_fast`` (writes to all four column addresses of row 15 back to back).
   * - R2-3
     - serious
     - An asynchronous reset of the address registers during a write moves the open wordline to row 0.
     - Address, column, data and mode registers clear synchronously. RST_N clears only the request flop at once.
     - Sequencer self-checking Icarus bench (RA holds through RST_N during an access).
   * - R3-1
     - serious
     - Gate delays and not the replica set the sense timing. Every bitline of the row swung to ground, margin mode added under 0.1 ns, and a read cost 6.09 pJ.
     - Wordlines divided by column address, so a read opens only the four columns of its word. One replica wordline for each tap, driven by a quarter-size column enable two gates ahead of the real wordline. The tap detectors fire SAE through one OAI21 and the SAE driver, and their NOR (DONE_N) closes the wordline in the decoder's column enables, four gates on. The margin tap is one replica cell against more than a column's load.
     - ``read``: project rows split_fast, margin_later and margin_wider and the locked read_energy, every corner; ``decoder``: done_to_wl_ns and done_to_rwl_ns printed. read_energy stays in ``signoff/pending`` (see Design failures, Macro).
   * - R3-2
     - serious
     - The sense amplifier was a double-tail latch, not the StrongARM that the specification names.
     - StrongARM latch: eight 1.0 x 0.5 um input fingers in ABBA BAAB, 5.0 um tail, latch NMOS 4.0 x 0.25 um, latch PMOS 1.0 x 0.15 um, reset and equaliser PMOS 0.84 x 0.3 um.
     - ``offset`` (sa_offset_sigma, 40 samples at tt); ``slice_sense`` (project row slice_decision_time, 0.3 ns, every corner).
   * - R3-3
     - serious
     - The access latch had no reset. A read whose sense amplifiers never split left precharge off for good, and RST_N could not clear it with CLK stopped.
     - RST_N resets the access latch at once, and the read and fast flags are cleared by it asynchronously. SAE needs the access active. The sense interlock also ends after a timeout of four long-channel inverters, longer than the slowest decision and SPLIT.
     - ``power_up`` (rows power_up_precharge and power_up_errors); ``reset_write`` (RST_N 1.4 ns and 0.7 ns after CLK, then reads of other rows of the same column); ``replica_timeout`` (SPLIT held low, rows timeout_ends_read and timeout_next_read).
   * - R3-4
     - serious
     - The strike row counted hold strikes only. With the wordline open, 40 fC on a 1-node flipped far-row cells at sf_cold.
     - The strike bench strikes every node of far-row cells holding 0 and 1 at 20% and 80% of the measured wordline pulse of a fast read, a margin read and a write, at 40 and 100 fC, and the locked figures count them. The cell's restoring PMOS is 1.26 x 0.18 um and its access devices 0.64 um.
     - ``strike`` (strike_40fc, strike_100fc, strike_wordline_open, strike_pulse_early, strike_pulse_late); ``cell_strike_access``, ``cell_write_margin``, ``leakage``.
   * - R3-5
     - serious
     - Storage outside the cells was plain CMOS: 40 fC on a DOUT latch node inverted a read value.
     - DICE DOUT latch with set and reset stacks that conduct only while SAE is high, one driver for each forced node and DOUT through a guard gate. The access latch became a DICE latch too, set through a stack of its own on each complement node and read through two guard gates, after 40 fC on a node of the plain latch turned the precharge on under an open wordline. The first precharge stage and the sense-enable NAND switch only when both guard-gate outputs agree.
     - ``latch_strike`` (every latch, stack and driver node, SET_N and RESET_N, in hold and in a read, every corner); ``strike_latch`` and ``strike_chain`` (project rows, the four latch nodes, both guard-gate outputs and the six nodes of the RDONE chain, at sf_cold). The driver stages after the join are single nodes and no row strikes them (Design failures, Strike).
   * - R3-6
     - minor
     - Sense-amplifier kickback pulled the isolated data line and the high bitline down.
     - The read bench prints the dip of the high bitline below VPWR from SAE to 0.5 ns later.
     - ``read`` (bitline_dip_mv, printed).
   * - R3-7
     - medium
     - No bench wrote a word whose bits differ.
     - The read bench writes and reads 0101 and 1010 in both modes.
     - ``read`` (read_errors).
   * - R3-8
     - medium
     - Some checker reads could not show an error, because DOUT already held the expected word.
     - Each pass of a checker reads its last word once more before its first measured read.
     - ``checker_fast``, ``checker_margin``, ``array_p0`` to ``array_p3``.
   * - R3-9
     - medium
     - The code that picks the worst figure was untested.
     - Tests of the read figures with unequal values in both orders, one slow DOUT bit, margin reads that the energy skips and a read of another column.
     - ``tests/test_measure.py`` (ReadFigures).
   * - R3-10
     - medium
     - RDONE, SPLIT0 to SPLIT3, RA and other inter-block nets had no wire estimate, and READY was matched to an undrawn predecode wire.
     - An estimate on every inter-block net in the top and the decoder; the predecode wires carry 9.6 fF and READY is matched to them.
     - ``decoder``, ``read``.
   * - R3-11
     - minor
     - The flow's input delay had no minimum and the reset arcs of the request flop were not timed.
     - The data inputs have a minimum input delay of 0 ns, the flow times at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate, and OpenSTA's preset and clear arcs and recovery and removal checks are on in every stage. A script after the final report stops the flow if the path from RDONE through the request flop's RESET_B to WL_REQ or a recovery or removal check is missing.
     - ``flow`` (flow_route, flow_slack). The worst path is RDONE through RESET_B to WDEN.
   * - R3-12
     - minor
     - The planned FAST_TAP fault failed no row, and the logic fault could not be planted as written.
     - The faults are restated: the cell's wrong-neighbour NMOS, the layout finger's gate, FAST_TAP inverted in the top netlist, which the model's block runs do not see, and RDONE no longer clearing the request, which the logic bench around the model counts as repeated wordline pulses.
     - ``[[fault]]`` entries in ``signoff/parts/cell.toml``, ``signoff/col_slice.toml``, ``signoff/parts/model.toml`` (model_agreement and margin_later) and ``signoff/parts/sequencer.toml`` (logic_bench).
   * - R3-13
     - minor
     - The README called read access and offset met, though the specification states both on the extracted slice.
     - Every figure says schematic or extracted and names its run.
     - README.
   * - D-1
     - serious
     - A StrongARM with a 4.0 x 0.5 um latch PMOS decides too slowly at fs_hot.
     - The latch PMOS stays 1.0 x 0.15 um; the offset came from the reset PMOS and the input fingers instead.
     - ``slice_sense`` at fs_hot and ss_cold (0.277 and 0.286 ns).
   * - D-2
     - serious
     - Weaker access devices would break the write at the weak-write corner.
     - Access devices sized for the write first (0.64 um), with a DC write-margin row. The kit's sf corner is fast NMOS and slow PMOS, so the weak write is fs_hot. The bitline is not slowed at all. The replica wordline leads the real one by two gates instead, so SAE comes with the bitline about 1 V off the rail and the margin split is 0.25 V or more wider (Design failures, Macro).
     - ``cell_write_margin`` (every corner, 20 samples at tt), ``cell_write``.
   * - D-3
     - serious
     - Closing the wordline sooner alone cannot meet the read energy.
     - Wordlines divided by column address and one replica wordline a tap, with the energy budget by block recorded. The read still costs 5.57 pJ at tt (CI run of commit e810889), and the row stays open.
     - ``read`` (read_energy); energy budget by block in Design failures, Macro.
   * - D-4
     - serious
     - A DICE DOUT latch set through one inverter a side is written by one strike.
     - A driver for each forced node, each a NOR with the opposite driver of its pair, stacks gated by SAE, guard gate on DOUT.
     - ``latch_strike``.
   * - D-5
     - serious
     - A sense-finger fault moves the offset too little, and a whole-finger swap passes LVS.
     - The circuit fault is in dice_cell; the layout fault moves one finger's gate and keeps its drain.
     - ``[[fault]]`` entries in ``signoff/parts/cell.toml`` and, with the drawn slice, ``signoff/col_slice.toml``.
   * - D-6
     - moderate
     - A strike at a fixed delay after the wordline can land on a closed wordline.
     - Strikes at 20% and 80% of the wordline pulse that each deck measures in its first accesses; a row counts strikes that landed with the wordline below half VPWR.
     - ``strike`` (strike_wordline_open, strike_pulse_early, strike_pulse_late).
   * - R4-1
     - fatal
     - The layout script read the netlist, placed devices by a search and routed them, and its wiring was 5 to 13 times the estimates (DL 40.1 fF, DLB 35.3 fF, PRE_N 20.8 fF, SAE 18.4 fF).
     - The slice is drawn by hand in layout/col_slice.tcl: generated devices at typed coordinates, columns and fingers in loops, wires as explicit rectangles, and no netlist reader, placer or router. Wiring budgets were set before drawing. Extracted: DL 9.06 fF, DLB 9.12 fF, local SAE 5.37 fF, PRE_N 5.32 fF, each PRE_Nc 1.8 fF.
     - ``signoff/col_slice.toml`` (drc, lvs, col_slice_decision_time); the net figures are read from ``signoff extract`` and listed in the README.
   * - R4-2
     - fatal
     - With that wiring the slice took 1.09 pJ a read against 0.61 pJ on the schematic, and no energy figure or row covered the slice.
     - A supply-charge figure on the slice bench (read_charge_fc, its own supply) with a row from the energy budget, and the column selects gated with SAE once in netlist/col_select.spice in place of the gating in every slice's mux. The row is not met (307 fC at tt against 210 fC) and is listed with the read energy.
     - ``slice_sense`` (slice_read_charge, at tt), ``read`` (read_energy).
   * - R4-3
     - serious
     - SPLIT followed the DOUT latch's port drivers, so the interlock could end a read before the latch flipped, and the slice configuration judged only the decision time.
     - The DOUT latch is one instance a bit in the top, and SPLIT needs the driver that fired and the unforced pair of storage nodes high. Its storage PMOS are 0.84 um, and the sense timeout has six long-channel stages so that it outlasts the latest SPLIT. The slice bench's read errors and SAE to DOUT are rows at every corner on the drawn slice.
     - ``slice_sense`` (slice_sense_errors, slice_sae_to_dout), ``slice_rw`` (slice_read_errors), ``replica_timeout``; SPLIT against the timeout was read in private copies of the read deck at tt, ss_cold, ff_hot and fs_hot (Design failures, Column slice).
   * - R4-4
     - serious
     - The reset devices shared the slow global SAE with the tail, so its edge set the decision time, and the slice bench drove SAE from a kit buffer.
     - A local two-inverter SAE buffer, skewed for the rising edge, on the slice's centre line. The StrongARM was resized for the drawn load (input fingers 2.8 x 0.18 um, 8 um tail, latch NMOS 0.18 um long). The slice bench takes SAE from the replica's SAE driver over its wire, loaded by the other slices' buffers, the four DOUT latches, the column-select gating and the timeout.
     - ``col_slice_sense`` in ``signoff/col_slice.toml`` and ``slice_sense`` in the macro configuration, every corner on the extracted slice (0.289 ns at ss_cold).
   * - R4-5
     - serious
     - The input pair's wiring was not symmetric (DL 4.8 fF above DLB, uneven coupling of mux enable on3 and of the tail), which gives a systematic offset that depends on the column and that a sigma over seeds hides.
     - DL and DLB mirrored on metal2 between VGND shields, the mux controls crossing both at the same places: DL and DLB within 0.06 fF of each other, every mux control within 16 aF on the two lines. A bench of our own reads the offset of each column address on the nominal extracted slice.
     - ``offset_columns`` (rows offset_column0 to offset_column3, at most 5 mV each at tt: 2.5 mV for every column), ``offset`` (sa_offset_sigma on the extracted slice).
   * - R4-6
     - serious
     - The read energy was called out of reach, though the budget by block shows other levers as large as the bitline swing.
     - Not fixed yet. The row stays open with its figure on the extracted macro.
     - ``read`` (read_energy).
   * - R4-7
     - serious
     - CI takes over an hour, two strike decks run about 40 minutes each, and eight far-variant runs fill most of the machine's memory.
     - Not fixed yet.
     - The wall time of ``.ci/run`` in the README.
   * - F-1
     - minor
     - At a 50 ps step the offset benches read sigma 6.60 mV and each column 1.5 mV, not 7.79 and 2.5 mV.
     - Both decks run at 10 ps, and 5 ps gives 7.84 and 2.5 mV.
     - ``offset``, ``offset_columns``
   * - F-2
     - serious
     - 40 fC on a 1-node 10 to 50 ps after the wordline opens read a bit wrong in a fast read at ss_cold.
     - Fast-tap capacitor 3.0 um, SAE 0.12 ns later.
     - ``strike_opening``, every corner.

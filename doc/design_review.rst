Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete cases through it and reported only faults they could show. The table below restates each finding in our terms, with the run that covers it. A second reading of the plan added the three cases at the end (R2-1 to R2-3).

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

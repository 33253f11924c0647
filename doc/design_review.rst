Design review
=============

The plan was reviewed before any circuit was drawn, and the faults found were fixed in the plan. Each row
gives the failing case, its severity, the fix or the reason for none, and the run that covers it. A run
named here is a `signoff sim` of the schematic unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - 1
     - The kit's sf section shifts the nfet threshold down and the pfet's up, so sf is the weakest read and fs
       the hardest write, the reverse of the first corner table.
     - high
     - Corner table corrected. Read SNM is designed at sf (85 C) and writes at fs (-20 C).
     - ``make corners`` (doc/corners.md): at 27 C the sf access device is 92 mV below typical and the pull-up
       116 mV above it.
   * - 2
     - With the word line held open after sense enable, the bitlines swing close to ground and the read energy
       passes 3.5 pJ.
     - high
     - The replica detector drops WLEN directly, beside the SE buffer, and the replica row leads the word-line
       drivers. Data-in latches open only on writes.
     - macro bench at tt: 5.30 pJ, still over the limit and pending; the VDD and VDDA shares are printed beside
       it, and doc/failures.md breaks it down by block.
   * - 3
     - A TM load unit and its switch lose the 80 ps step at ff on the cap-low corner.
     - high
     - Load units sized for about 110 ps at ff with the switch included, TM1's gate twice TM0's.
     - tm bench at every corner: the least step is 133 ps, at ff.
   * - 4
     - TM = 00 never reached a sense failure, and TM also shortened writes, so a hard-to-write cell read as a
       timing failure.
     - high
     - TM acts on reads only, through the latched WEN, so writes keep the TM = 01 load.
     - tm bench: a write made with the TM pins at 00 fires the replica 350 ps after RWL at tt against 358 ps
       for a TM = 01 read, and within 10 ps of it at every corner (det_ps_write_tm00, det_ps_read_tm01).
   * - 5
     - FAIL and the first failing address cannot tell one bad cell from a timing failure.
     - high
     - FAILCOUNT and FAILBITS beside FAILA, a model that fails reads below the sense offset, and injected
       faults in the sequencer's bench.
     - not built yet (sequencer and model are pending).
   * - 6
     - The CI time did not add up and the planted faults were not counted.
     - high
     - Benches shortened and faults aimed at short benches.
     - .ci/run prints its own wall time: 1044 s on 8 cores for a clean clone. The README gives the cost of
       each bench; the mismatch samples take most of it.
   * - 7
     - The tm and mismatch benches lacked the replica row and the TM latches, so the replica word line would
       have come from an ideal source.
     - medium
     - Both benches hold the decoder with its replica row, control and the TM latches in io; TM is stepped
       through its latch.
     - tm bench and mismatch bench.
   * - 8
     - Leakage through the access devices into the precharged bitlines was missed.
     - low
     - array_na adds the precharge devices' current to the VDDA current.
     - leakage bench at ff, 85 C: 31.6 nA, of which 2.5 nA enters through the bitlines.
   * - 9
     - The typical access budget was misadded, and the offset sigma of a 0.3 um2 latch was understated.
     - low
     - Both corrected in the budget.
     - macro bench (access_ns); mismatch bench (sa_offset_mv).

A second reading of the plan raised three more cases. The two that bear on built parts were checked
against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - 10
     - TM = 00 cannot reach its 80 mV stress point. A cell discharges a 25 fF bitline at about 5.7 V/ns at
       typical, so 80 mV is about 15 ps of word line before SE, while the detector and SE buffer alone take
       about 100 ps. A die with little margin then passes at every setting.
     - high
     - Still open. At TM = 00 SE follows the far-end word line by about 65 ps at typical (tm and addressing
       benches), which is about 0.37 V of split. Reaching 80 mV needs a longer replica-row lead or a weaker
       replica current per unit of RBL load, and it is listed as pending.
     - tm bench (se_ps_tm00); addressing bench (far-end word line)
   * - 11
     - The macro bench addresses only rows 0, 5, 10 and 15, so a decoder wiring error at any of the other
       twelve rows (two NOR gates on the same predecode lines, say) loses a word and still passes.
     - high
     - Fixed. The macro bench checks all 16 word lines in every cycle, and a second decoder beside the macro
       is stepped through all 16 addresses. Every missing, wrong or extra word line is counted in
       macro.errors. A copy of the decoder with the NOR gates of rows 3 and 4 swapped counts 4 errors in the
       decoder bench at tt, and the decoder itself 0.
     - macro bench (errors, with wordline_errors and decoder_errors printed beside it)
   * - 12
     - A cell with a small fraction of the normal read current fails two or three reads at one address and
       bit at TM = 00 and 01 and none at 10 and 11. It fits neither the cell rule nor the timing rule, and a
       tester that follows the fall to zero blames timing.
     - medium
     - Not built yet. The diagnosis rule must say that a few failures at one address and bit mark a weak
       cell even where they vanish at later settings, and the sequencer's bench must inject such a cell.
       Both are listed as pending with the sequencer.
     - none yet

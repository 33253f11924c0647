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
       169 mV above it.
   * - 2
     - With the word line held open after sense enable, the bitlines swing close to ground and the read energy
       passes 3.5 pJ.
     - high
     - The replica detector drops WLEN directly, beside the SE buffer, and the replica row leads the word-line
       drivers. Data-in latches open only on writes.
     - macro bench at tt, read_energy_pj with the VDD and VDDA shares printed beside it.
   * - 3
     - A TM load unit and its switch lose the 80 ps step at ff on the cap-low corner.
     - high
     - Load units sized for about 110 ps at ff with the switch included, TM1's gate twice TM0's.
     - tm bench at every corner (step_min_ps).
   * - 4
     - TM = 00 never reached a sense failure, and TM also shortened writes, so a hard-to-write cell read as a
       timing failure.
     - high
     - TM acts on reads only, through the latched WEN, so writes keep the TM = 01 load.
     - tm bench: a write made with the TM pins at 00 shows the replica event of a TM = 01 read
       (det_ps_write_tm00 against det_ps_read_tm01).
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
     - .ci/run prints its own wall time; the README gives the cost of each bench.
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
     - leakage bench at ff, 85 C.
   * - 9
     - The typical access budget was misadded, and the offset sigma of a 0.3 um2 latch was understated.
     - low
     - Both corrected in the budget.
     - macro bench (access_ns); mismatch bench (sa_offset_mv).

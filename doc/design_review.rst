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
     - Load units sized by the sizing function for 90 to 100 ps at ff with the switch included, TM1's
       gate twice TM0's.
     - tm bench at every corner, drawn blocks extracted: the least step is 85.4 ps, at ff (120.7 at tt).
       The planted fault with the replica cells' access devices at l = 0.15 brings it to 76.6 ps, and the
       row catches it.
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
     - bist bench on the model (``signoff sim signoff/blanktrack.toml bist --corner tt``): a stuck cell
       gives 3 or 2 failures at one address and bit at every TM setting, and a weak column 32, 20, 8 and 0
       failures in its bit; the planted fault march_down_elements fails the logic_bench row.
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
     - The diagnosis rule (doc/datasheet_logic.md) names a weak cell where a few failures at one address
       and bit vanish at later settings, and the sequencer's bench injects such a cell.
     - bist bench on the model: the weak cell fails 2 reads at TM = 00 and 01 and none at 10 and 11, and the
       bench's diagnosis names it a weak cell.

Findings 13 to 18 were raised against the first macro on transistors, and 19 to 23 against the repair
planned from them. Unless a row says otherwise, its figures come from `signoff sim` runs of this tree at tt,
with the sense amplifier, replica column and SE driver extracted from their layouts and every other block on
its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - 13
     - The detector, not the replica load, set SE: it reached 0.9 V 210 ps after RBL's trip, at RBL = 0.35 V.
     - high
     - The detector drives only the DET latch's set device, and DET's own inverter drives everything else.
       Detector to DET is 89.6 ps at tt and SE follows DET by 172 ps, against about 60 ps each; both stay
       in signoff/pending (det_delay, se_delay) with three recorded attempts each (doc/failures.md).
     - replica bench at every corner (trip_v_00 to trip_v_11, detector_to_det_ps, det_to_se_ps):
       trip at TM = 01, detector to DET, DET to SE: tt 0.63 V, 90 ps, 172 ps; ss 0.40 V, 141 ps, 253 ps; ff 0.66 V, 64 ps, 136 ps; sf 0.52 V, 112 ps, 217 ps; fs 0.54 V, 130 ps, 204 ps
   * - 14
     - The word line closed 405 ps after the detector, through WLEN, the predecoder, the row NOR and the driver.
     - high
     - Word-line-off switches off a shared header over each group of four drivers' pull-ups and turns on a small
       pull-down in each row, and DET closes the replica row. With 3 um pull-downs and the word-line-off
       NOR's wenlb pfet at twice its detb partner, the far-end word line falls 101.6 ps after DET at tt
       (141.2 ps at ss) against a target of 100 ps, which stays in signoff/pending (wl_off_delay).
     - addressing bench at tt and ss (det_to_wl_fall_ps); macro bench (bitline_min_v, 0.37 V at tt)
   * - 15
     - Read energy 5.30 pJ against 3.5.
     - high
     - Smaller replica units, a replica column of four cells, RBL stopped by the closed replica row, smaller
       precharge devices and PREB driver, and a footer that ends the detector's crowbar current. The read
       still takes 6.42 pJ at tt, and the row stays in signoff/pending with four recorded attempts
       (doc/failures.md).
     - read_energy row (macro bench); ``make energy`` for the block-by-block table in the README
   * - 16
     - TM = 00 was no stress setting: the weakest cell split several hundred millivolts.
     - high
     - The sizing function sets the switches' width (their RBL-side junctions are the base load) for a least
       split of 90 mV at TM = 00 at tt, and the unit for a 95 ps step at ff. On the schematic the least of 40
       samples is 113 mV; with the replica drawn, RBL carries about 15 fF more and the least was
       425 mV. With the faster close and the function refitted to extracted runs it is 233 mV (CI run of
       commit "Merge branch 'closing'"), still above the window; five attempts are in doc/failures.md.
     - mismatch bench at every corner (split_tm00_mv beside split_mv); tm_step row (least step 88 ps
       at ff)
   * - 17
     - Inputs changing 0.25 ns after CLK at ss lost 59 of 128 read bits: the latches closed from LEN, 0.3 ns
       after CLK.
     - high
     - Every input latch closes on a transmission gate driven from CLK and the clock buffer's CKB, and stays
       shut until LEN reopens it after the cycle. Hold is 0.062 ns (CEN at ss and sf) at worst over the five corners.
     - ``make setup-hold`` (the README's table); the function rows, whose macro bench moves every input
       0.1 ns after CLK
   * - 18
     - CLK to WLEN took 540 ps at tt, because WLEN waits for PREB to rise.
     - low
     - Noted in the timing chain with a target of 300 ps. It is 626 ps at tt now, two lead stages later for the
       rows, and access keeps its room.
     - addressing bench (clk_to_wlen_ps); access rows (macro bench)
   * - 19
     - The energy budget left out the word-line-off net and RBL's overshoot.
     - high
     - The word-line-off net has its own line in the energy table, and RBL stops about 0.29 V at TM = 01 at
       tt, where the replica row closes.
     - ``make energy``; replica bench (rbl_low_01)
   * - 20
     - SE ended with the cycle latch, 460 ps after it rose, before the output latch was safe at a small split.
     - high
     - SE holds until precharge clears DET, and precharge waits for the end of the cycle. At TM = 00 the SE
       width is 1019 to 1119 ps against an output latch set time of 375 to 442 ps at tt (least and greatest of
       40 samples).
     - mismatch bench at every corner (se_width_tm00_ps, latch_set_tm00_ps)
   * - 21
     - The data latches opened through a gate after the WEN pin and closed two gates after the address
       latches.
     - medium
     - The data latches close from the same CLK and CKB gates as the others, and their write-only condition is
       a series transmission gate on the latched WEN.
     - ``make setup-hold`` (data class); macro bench inputs
   * - 22
     - An unlatched detector inside the closing loop: a half-switched detector output, and a row that reopens
       into precharge.
     - medium
     - DET is a latch set by the detector and cleared while PREB is low; precharge waits for WLEN's fall
       through a copy of the decoder's delay.
     - macro bench (double_rise_errors and precharge_overlap_errors, 0 at every corner)
   * - 23
     - A write would lose its end signal if DET drove only SE and word-line-off.
     - medium
     - DET also ends every cycle in control; SE and word-line-off act on reads only, and a write's word line
       closes through WLEN after the write extension.
     - function rows at every corner; the fs write corner with 40 mismatch samples (split row)

Findings 24 to 28 were raised against the energy revision of the plan. The figures below come from the CI run
of commit b46385a on a clean clone (the 40-sample mismatch runs, the macro, tm and snm benches, with the
sense amplifier, replica and SE driver extracted), from ``make energy`` at tt on the same tree, and from the
addressing bench at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that covers it
   * - 24
     - A 30 fF word-line-off net cannot close in 100 ps with the drawn pull-downs and headers.
     - high
     - Word-line-off reaches only the selected group of four rows: each group's NAND takes DET and a select
       decoded from the latched upper address bits and WENL, and drives the 6 um header's inverter and,
       behind it, the inverter on the four 3 um pull-downs. The far word line falls 208 ps after DET at tt
       and 296 ps at ss, so the 100 ps target stays in signoff/pending (wl_off_delay).
     - energy bench net table at tt (each group's select, header_off and PULL nets switch only on its own
       reads); addressing bench, det_to_wl_fall_ps at every corner
   * - 25
     - The replica word line's lead buys no bitline swing; SE and the close both come from DET.
     - high
     - SE follows the word line's fall: the word line falls 120 to 272 ps before SE at every corner in the
       40-sample runs. The lowest bitline at TM = 01 is 0.997 V at tt, short of 1.2 V, and stands in
       signoff/pending (bitline_swing).
     - mismatch bench wl_after_se_tm00_ps and wl_after_se_tm01_ps; macro bench bitline_min_v
   * - 26
     - The energy budget left out the word line, the SE gates and the setn fight; a 0.42/0.60 access device
       beside a 0.42/0.25 pull-up writes worse at fs.
     - high
     - The cell is 0.42/0.60 access and 0.42/0.30 pull-up in the array, the replica and its dummies. The
       energy bench prints every switching net against its budget line (4.44 pJ in all, see
       doc/failures.md). Writes pass at fs, -20 C, 1.6 V in all 40 samples (failures 0), and read SNM is
       443 mV worst (sf). Read energy stays in signoff/pending.
     - ``make energy``; mismatch bench failures at fs and ss; snm bench at every corner
   * - 27
     - Closed-form equations cannot place the TM = 00 window.
     - medium
     - The sizing function carries the word line's pulse piecewise and predicts the stress split, but its
       closed forms miss the drawn replica's fall and the latch by 15 to 25 %, over 100 mV near the window.
       So it sizes the switch, unit and k by their own rules and reads the rows' lead as drawn, set from
       recorded mismatch runs at tt: the least of 40 is 66 mV at tt at the bench's 50 ps step, but a copy with a
       10 ps step limit splits 187 mV without mismatch against 98.9 mV, so the window stays in signoff/pending
       (tm00_stress_split). The TM = 00 word-line peak is 1.05 V
       at tt, 0.98 V at ss, 0.76 V at ff, 1.07 V at sf and 1.04 V at fs (least of 40).
     - tests/test_sizing.py and tests/test_sizing_cells.py; mismatch bench split_tm00_mv and wl_peak_tm00_v
       at every corner
   * - 28
     - Precharged-high amplifier outputs into a NOR latch would hold Q at 1 between reads.
     - medium
     - The output latch is a NAND pair: SAO low sets Q, SAOB low clears it, both high hold. The sense_amp
       bench shows Q held through a write's bitline swing and between reads at every corner, and the
       non-deciding output's dip at ss, -20 C, without a wrong set.
     - sense_amp configuration at five corners (decide, decisions and the hold figures); macro bench errors
       0 at every corner

   * - 29
     - The shipped model tables predated the read path's redesign and read access 13 to 18 % fast.
     - high
     - Tables rebuilt by ``make model-params``; the model bench also reads on the shipped tables.
     - model bench rows model_agreement and model_shipped_agreement at every corner
   * - 30
     - CLK driven by the sky130_fd_sc_hd__buf_2 named for the other pins closes the input latches late.
     - medium
     - The datasheet and README name sky130_fd_sc_hd__clkbuf_8 on CLK and the kit's SPICE netlists of both drivers.
     - ``make setup-hold``, with clkbuf_8 on CLK

# Design failures

Each note gives the symptom, the cause and the fix, in the order the failures were met.

## Sense amplifier reset Q during writes
- Symptom: in the datapath bench, Q flipped on a write cycle.
- Cause: a write pulls one bitline to ground, and the sense nodes follow it through the isolation pfets
  while SE is low, so a plain output inverter raised SAO or SAOB.
- Fix: SAO and SAOB are NOR gates of a sense node and inverted SE, so both stay low until SE rises.

## Pull-up leakage at ff and 85 C
- Symptom: the leakage bench read 937 nA at ff and 85 C.
- Cause: the 0.42/0.15 pull-up leaks about 3.6 nA a cell there.
- Fix: pull-up lengthened to 0.25 um, which gives 31.6 nA and keeps writes at fs within about 200 ps
  (datapath bench, 20 mismatch samples). The replica cells follow the same length.

## Bitcells metastable at the operating point
- Symptom: cells sat at q = qb = 0.69 V through a whole transient at ss.
- Cause: the operating point of a symmetric latch with no drive is its metastable point.
- Fix: every bench gives each cell and latch an initial condition.

## io miswired in ngspice
- Symptom: every high output of io sat near 1.2 V, with no error printed.
- Cause: ngspice 45 miswires a subcircuit of more than 100 ports when the deck has a `.param`, which signoff
  always adds. io had 103 ports, and its VDD port was replaced by the parameter.
- Fix: the output latch became its own cell, out_latch, instanced once a bit; io now has 55 ports.

## Macro operating point never converged
- Symptom: the macro bench spent over ten minutes in gmin stepping and never reached the transient.
- Cause: the bench starts with the cycle latch set, and a set latch has no DC solution because the replica
  event clears it. The self-timed loop is an oscillator at DC.
- Fix: the macro bench starts from initial conditions with `uic` (every cell, latch and the cycle latch are
  given), which is also a true power-up.

## Measures run twice
- Symptom: figures printed as none, with "insertnumber: fails" in the log.
- Cause: a `.control` block with `run` beside `.meas` lines runs the analysis twice under signoff's
  compatibility mode, and the second pass fails.
- Fix: benches with `.meas` have no `.control` run; the macro bench, which writes a table from `.control`,
  has no `.meas`.

## Read energy over the limit
- Symptom: the macro bench reads 5.30 pJ a read at tt against the 3.5 pJ limit. The split at SE is 1.7 V
  (mismatch bench at tt, nominal), so the bitlines are almost fully discharged when SE fires.
- Cause: a cell sinks 142 uA at tt, so a 25 fF bitline falls at about 5.7 V/ns. At TM = 01 SE fires about
  260 ps after the far-end word line (tm and addressing benches), and the word line closes about 400 ps after
  DET. Per supply branch at tt, one toggling read takes 1.36 pJ in the columns, 0.89 in control, 0.73 in the
  sense amplifiers, 0.66 in the replica, 0.56 in the output latches, 0.54 in the SE driver, 0.32 in the
  decoder and 0.23 in io (a copy of the macro run with one ammeter a block, 33 to 39 ns).
- Attempt 1: SE closed the open word line through a NAND2 in each word-line driver, and DET closed RWL in the
  replica row. The macro read 5.56 pJ at tt, higher, because the bitlines were already discharged when SE
  rose and the kill net added 16 gate inputs that switch every read. Reverted.
- Open: the bitline swing must fall before SE, which needs SE much closer to the word line at TM = 01 (a longer
  replica-row lead, less replica load for each step) or a weaker cell; listed as pending.

## Offset sweep voided every sample at ss
- Symptom: all 40 mismatch samples at ss gave no figures. The offset sense amplifier never read 1 on its
  ramp, and the failed measure voided the split and failure figures of each run with it.
- Cause: SE was low for only about 0.25 ns between firings at ss, so the sense nodes had not recovered from
  the last decision (0.29 V against 1.55 V) and the latch kept deciding 0.
- Fix: one firing a ns, 25 fF on each input as a bitline would give, and the offset measures listed as
  allowed to fail, so an offset beyond the ramp costs only its own figure. With SE high 0.4 ns of each ns, a
  rising and a falling ramp still flipped at +11 and -11 mV at ss without mismatch, and the offset figure
  carries that lean.

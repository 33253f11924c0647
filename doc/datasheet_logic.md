# blanktrack_bist: March C- sequencer and test-mode diagnosis

blanktrack_bist is the macro with its test sequencer. march_c (rtl/march_c.sv) is synthesisable
SystemVerilog, and the wrapper (rtl/blanktrack_bist.sv) places it beside the macro. While BIST is high the
sequencer drives the macro's A, D, WEN and CEN from flip-flops on CLK, and TM still comes from the pins.
With BIST low the pins reach the macro directly. The sequencer launches its commands on the same rising
edge that the macro samples. The macro's hold is at most 0.062 ns over the five corners (`make setup-hold`,
the README's input timing table), which the flip-flops' clock-to-output delay covers.

## Ports

The macro's own ports (CLK, CEN, WEN, A, D, Q, TM and the supplies) keep their functions. The wrapper adds:

| Port | Direction | Function |
|---|---|---|
| RST_N | input | asynchronous reset, active low: clears every result and leaves the macro idle (CEN high) |
| BIST | input | rising edge clears the results and starts March C- at the next clock; low gives the macro back to the pins |
| DONE | output | high once the last read of the last element has been compared |
| FAIL | output | high after any read returned a wrong word |
| FAILCOUNT[7:0] | output | failing reads, saturating at 255 |
| FAILBITS[15:0] | output | OR of the failing bit positions |
| FAILA[3:0] | output | address of the first failing read |

BIST is sampled on CLK like any synchronous input. The results hold after DONE and while BIST is low,
until the next rising edge of BIST or RST_N.

## March C-

Each element visits all 16 words in its order and applies its operations to one word before moving to the
next. A write stores an all-0 or all-1 word, and a read expects one.

| Element | Order | Operations | Cycles |
|---|---|---|---|
| 0 | up (0 to 15) | w0 | 16 |
| 1 | up | r0, w1 | 32 |
| 2 | up | r1, w0 | 32 |
| 3 | down (15 to 0) | r0, w1 | 32 |
| 4 | down | r1, w0 | 32 |
| 5 | up | r0 | 16 |

A run takes 160 macro cycles, 80 of them reads. The first clock edge that finds BIST high clears the results
and launches the first write, which the macro takes at the next edge. A read taken by the macro at one edge
is compared with its expected word at the following edge, once Q has settled, and the results take the
registered compare at the edge after that. DONE therefore rises at the 162nd edge after the one that found
BIST high. FAILCOUNT counts failing reads, not failing bits, and a run of 80 reads cannot saturate it.

A cell fails only the reads of the value that it cannot hold or sense. A cell stuck at 1 fails the three
r0 reads of its word, a cell stuck at 0 the two r1 reads, and a weak cell fails three or two reads in the
same way, according to the side that its column's sense-amplifier offset favours.

## Diagnosis

TM moves read sensing only, so a write is the same at every setting. The tester runs March C- once at each
TM setting, from 00 to 11, and reads FAILCOUNT, FAILBITS and FAILA after DONE. Few failures means one to
three, the most that one cell can give in a run.

| Results over TM = 00, 01, 10, 11 | Diagnosis |
|---|---|
| no failure at any setting | pass |
| the same few failures, in one bit of FAILBITS, with the same FAILA, at every setting | bad cell |
| few failures in one bit with one FAILA from TM = 00 up, and none at the later settings | weak cell |
| more than a few failures at TM = 00, falling as TM rises | timing margin |
| anything else | unclassified |

A weak cell's failures vanish at later settings like a timing failure. They stay at one address and bit,
however, and a die whose count falls from two or three to none is taken for a weak cell, not for a die that
lacks margin.

## Bench results

The self-checking bench (benches/bist_tb.sv) runs blanktrack_bist around the real-number model of the macro in
Icarus 13, at the macro bench's 6 ns clock period, on the model's typical table (model/params_tt.txt, from
`make model-params` on commit aeffa62). It injects each fault through the model's injection tasks, runs
March C- at all four TM settings, checks FAILCOUNT, FAILBITS, FAILA and FAIL against the fault's expected
values and applies the diagnosis rule above. The weak column and the weak cell sit in the column whose sense
amplifier draws the largest offset (column 1, -61.8 mV, against full splits of 533, 799, 1038 and 1309 mV at
TM = 00 to 11). The bench sets their read current between the settings' thresholds, so that the column fails at
16 cells at TM = 00, 10 at 01, 4 at 10 and none at 11, and the weak cell at TM = 00 and 01 alone. The offset
favours 0 there, so each failing cell fails its two r1 reads.

| Case | FAILCOUNT at TM = 00, 01, 10, 11 | FAILBITS | FAILA | Diagnosis |
|---|---|---|---|---|
| cell 5 of column 9 stuck at 1 | 3, 3, 3, 3 | 0200 | 5 at every setting | bad cell |
| cell 10 of column 2 stuck at 0 | 2, 2, 2, 2 | 0004 | 10 at every setting | bad cell |
| weak column 1, weakest at the top | 32, 20, 8, 0 | 0002 up to TM = 10 | 0, 6, 12 | timing margin |
| weak cell 6 of column 1 | 2, 2, 0, 0 | 0002 at TM = 00 and 01 | 6 | weak cell |
| no fault, after the faulty runs | 0, 0, 0, 0 | 0000 | 0 | pass |

Every run also checks that DONE rises at the 162nd edge, that the macro saw the 160 cycles in March C-
order, and that Q and the results stay known. A reset in the middle of a failing run clears the results at
once, without a clock edge, and idles the macro. Through the pins the bench checks a write and read, Q moving
exactly the model's access time after CLK (1.998 ns at TM = 01), Q held through a write and an idle cycle,
and Q unknown after a setup violation on A, a hold violation on CEN and a cycle shorter than the model's
least period. The bench made 176 checks and none failed.

The reset test (benches/reset_tb.sv) starts the sequencer's registers unknown, pulls RST_N low without a
clock and looks at all 46 output bits of blanktrack_bist during reset and after it. None was unknown. Q is
the macro's and has no reset. It holds the output latch's power-up level until the first read, and the
model starts it at 0.

These figures come from the model, not from transistors, in the run `signoff sim signoff/blanktrack.toml
bist --corner tt --out build/runs/bist` on commit c6440a8 (failures = 0, reset_unknowns = 0). The planted fault
tests/faults/march_down_elements.patch, applied to a copy of the tree, gives failures = 23 in the same run.

## Implementation

march_c goes alone through the kit's stock OpenROAD flow on sky130hd (flow/flow.py, `make flow`) with a 6 ns
clock. The flow repairs and times it at two Liberty corners with a 5% derate on early and late delays. The slow
corner is ss at 1.60 V and -40 C, since at that supply the kit's -40 C library is slower than its 100 C one, and
the fast corner is ff at 1.95 V and -40 C. The macro's pins are budgeted from its measured timing. A, D, WEN and
CEN must settle 0.27 ns before the edge and hold 0.1 ns after it, and Q settles 3.0 ns after CLK and changes no
sooner than 1.0 ns after it.

| Figure | Value |
|---|---|
| routing DRC, antenna, KLayout DRC, slew, capacitance and fanout violations | 0 |
| worst slack at the slow corner, the removal check of RST_N | 0.19 ns |
| worst setup slack at the slow corner | 0.39 ns |
| worst slack at the fast corner, a hold path | 0.20 ns |
| cells, fill and taps aside | 367 |
| cell area | 4379 um2 |
| CPU time of the flow | 5.3 min |

The figures come from the routed layout with the flow's extracted parasitics, in the run `signoff sim
signoff/blanktrack.toml flow --corner tt --out build/runs/flow` on this tree, and the picture below from
its final GDS. Q arrives 3.0 ns into the cycle after the read, which leaves too little of the cycle for the
16-bit compare and the result logic behind it. march_c therefore registers Q ^ expected at that edge, with
the read's valid flag, address and last-read flag, and the results take it at the next. The worst setup
path at the slow corner then lies in the sequencer's address count, and the worst slack at each corner is
a hold or removal path.

![Routed march_c](march_c_layout.png)

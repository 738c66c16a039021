# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`, with `fogel_logic` at the top and one module a file.
It runs on the buffered reference (`ref_clk`), except for a free-running Gray counter and the dropout watchdog,
which run on the divided clock (`div_clk`, about 100 MHz and up to 119 MHz in the top band at ff). It sequences
start-up, runs the band search, loads the per-band pump trim, detects lock and its loss, runs the frequency monitor
and serves the register port. Its constants are in `rtl/fogel_logic_pkg.sv`. The trim table's reset values are in
`rtl/fogel_pkg.sv`, which `benches/trim_table.py` writes.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `ref_clk` | in | buffered reference |
| `div_clk` | in | divided clock |
| `rst_n` | in | reset, asserted asynchronously, released on each clock through its own synchronizer |
| `early` | in | the detector's lock-window flag, synchronized inside |
| `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we` | in | register port, sampled on the rising edge of `ref_clk` |
| `reg_rdata[7:0]` | out | read data, registered, valid one reference cycle after `reg_addr` |
| `bias_en`, `osc_en` | out | bias and oscillator enables |
| `mode`, `bank[2:0]` | out | band code, frequency rising with {mode, bank} |
| `trim[3:0]` | out | pump trim of the band in use |
| `preset` | out | holds vtune at the preset level (v_centre) |
| `hold` | out | holds vtune through a reference dropout, from the divided-clock domain |
| `lock` | out | lock detector |

## Registers

| Address | Register | Access | Fields |
|---|---|---|---|
| 0x0 | CTRL | read, write | bit 0 enable (1 at reset), bit 1 manual band, bit 2 start search (write 1, reads 0), bit 3 clear loss of lock (write 1, reads 0), bit 4 monitor enable (1 at reset) |
| 0x1 | STATUS | read | bit 0 lock, bit 1 loss of lock (sticky), bit 2 calibration done, bit 3 calibration error, bit 4 monitor flag, bit 5 search busy |
| 0x2 | BAND | read, write | bits 3 to 0 {mode, bank}: reads the band in use, writes the manual band |
| 0x3 | TRIM | read | pump trim code in use |
| 0x4 | MONITOR low | read | bits 7 to 0 of the last valid monitor count |
| 0x5 | MONITOR high | read | bits 10 to 8 of that count, from a holding register |
| 0x6 | TOLERANCE | read, write | monitor flag threshold in counts, 6 at reset |
| 0x8 to 0xF | TRIM TABLE | read, write | two bands a byte, address 0x8 + k holding band 2k in bits 3 to 0 and band 2k + 1 in bits 7 to 4 |

Read 0x4 first and then 0x5. The cycle in which `reg_addr` is 0x4 also copies bits 10 to 8 of the same count into
the holding register, so a window that ends between the two reads cannot turn a count of 1023 or 1024 into 768 or
1279. The trim output follows the table entry of the band in use one cycle after any change, so a table write
takes effect at once.

## From power-up to lock

| Step | Length | Outputs |
|---|---|---|
| reset, or CTRL enable cleared | while it lasts | everything off, `preset` asserted, band 0000 |
| bias enable | 64 reference cycles | `bias_en` |
| oscillator enable | 128 cycles | `bias_en`, `osc_en` |
| band search | 4 trials of 8 guard cycles and a 256-cycle count, a fifth for 0000 | `preset` asserted, trial codes |
| trim load | 1 cycle | trim of the chosen band |
| loop closed | until the next search | `preset` released, lock detector and monitor window restarted |

The oscillator step lasts 128 cycles because the oscillator's bias filters need about 0.8 µs after enable to bring its frequency within 0.1% of its final value (the design note on the oscillator's settling after enable). With manual band set, the search is skipped and the band comes from BAND. At 100 MHz the search ends about
12.5 µs after reset and the loop locks in another 1 to 2 µs.

### Band search

Each trial counts divided-clock edges over 256 reference cycles, which is 256 at the target. A trial bit is
kept when its count is 257 or less, so the binary search ends on the highest code whose count is at most 257. The
search then takes whichever of that code and the code above it counts nearer 256, and keeps the lower code on a
tie. Code 1111 has no code above it. Each count can read one more with the window's phase, so where a band's
count lies within one of the keep limit the search ends on that band or on the band below, and the code taken is
not always the band nearest the target.

The code above the result needs no window of its own. Its lowest one bit is the result's lowest zero bit, and
its upper bits are the result's, so it is exactly the trial of the step at that bit, which failed. Code 1000, for
example, is the first trial of a search that ends on 0111, and 0001 the fourth of one that ends on 0000. The
keep limit stays at 257 rather than 256 for the same reason: the trials, their windows and the search's length
are those of the binary search alone, and 0000 is counted a fifth time only when every trial fails.

The chosen code was counted at the step that set its lowest one bit, so that count decides the calibration error.
The nearer of the two counts misses 256 by at most half their difference, which is 2 counts for a band step of
about 3.5 counts and 3 for a step of 4.5. The error is therefore set when the chosen code's count misses 256 by 4
counts or more. A target outside every band lies more than 1.5 steps from the nearest centre and misses by at
least 4. The chosen band's frequency at the preset lies within half its larger step to a neighbour and one count
(N fref / 256) of the target. The trim table is chosen at the lock points of the model's search, which reads
every count rounded down. The model bench judges the table at every band that the search can end on with each
count read either way, and the bands below miss the bandwidth at ss and ff (design note on the band search's
outcomes).

### Lock, loss of lock and relock

In the closed loop, lock is declared after 64 consecutive reference cycles without `early`, and lost after 4
consecutive cycles with it. A loss sets the sticky loss-of-lock bit, which a CTRL write with bit 3 set clears. A
loss never starts a search by itself. The sequencer waits up to 2000 reference cycles for lock to return, then
starts a search only if the monitor's last valid window is flagged, and otherwise waits again. A CTRL write with
bit 2 set starts a search from the closed loop at any time.

### Dropout watchdog

Two flip-flops toggle on the reference, one on every rising edge and one on every falling edge, and the
divided-clock domain samples each through two flip-flops of its own. `hold` is raised when two divided cycles pass
without a change of either toggle. It is released on the third divided edge that samples the first rising edge of
the return, two to three divided cycles after the references return, whatever the reference's high time.

Both edges are needed because a divided edge that coincides with a toggle's change can resolve either way on each
cycle, and a toggle sampled at its own rate then loses changes. In lock the rising edges of both clocks coincide,
so the falling toggle carries the activity. When a falling edge sits on the divided edges instead, for example a
reference 50% high that resumes half a period late after a dropout, the rising toggle does. Note that the pump
runs for the two divided cycles before `hold` rises, which moves vtune enough that lock can be lost after a 2 µs dropout
even when the reference resumes on its old edge grid. The loop relocks in about 1 µs without a search.

### Frequency monitor

The monitor counts divided-clock edges over 1024 reference cycles and flags a count more than TOLERANCE away from
1024. A 1% error reads at least 9 counts away (1013 to 1014 or 1034 to 1035) and a 0.25% error at most 3 counts
away, so the default of 6 separates them at every phase. A window in which `hold` was raised is discarded and leaves the last count and flag in place,
because a dropout adds about 200 counts. The window restarts when the loop closes, so its first valid count comes
1024 cycles after that, well inside the 2000-cycle relock wait.

## Clock-domain crossing

Only these signals cross between the clocks:

| Signal | From | To | Synchronizer |
|---|---|---|---|
| Gray count, 12 bits | `div_clk` | `ref_clk` | two flip-flops on every bit, then Gray to binary |
| `hold` | `div_clk` | `ref_clk` (monitor) | two flip-flops |
| reference toggles, one on each edge | rising and falling `ref_clk` | `div_clk` (watchdog) | two flip-flops on each |
| `early` | detector flip-flops | `ref_clk` | two flip-flops |
| `rst_n` | pad | each clock | asserted at once, released through two flip-flops of that clock |

The Gray counter is registered as Gray code, so exactly one bit changes on each divided edge and a sample taken
while it changes reads the old or the new count. The reference domain samples it every cycle and takes the
difference of the samples at the start and the end of each window, so the synchronizer's delay cancels and each
count keeps a quantization of one. A synchronized copy of the divided clock itself would be sampled below its own
rate and would count a few edges instead of 256.

A timing flow must time the Gray bits, not ignore them. Declare `ref_clk` and `div_clk` asynchronous to each
other, both at 8 ns, and constrain each path from the Gray register (`counter.gray`) to the first sampling stage
(`sampler.sync.stage`) with a maximum delay of one 8 ns period, with clock latency ignored (`set_max_delay
-ignore_clock_latency` in OpenSTA). That bounds the skew between the bits to less than one divided period, which
is what keeps a sample to one count of error. A wholesale false path between the clocks would let the bits
arrive in different cycles, and a sample could then read a count that never existed. The single-bit crossings
(`hold`, the two reference toggles and `early`) take the same 8 ns limit into their first stage. Recovery and removal
are checked on the synchronized resets as on any other flip-flop.

## Logic bench

`make lint` runs Verilator's lint (`--lint-only -Wall`) and a generic Yosys synthesis through `read_slang`, and
prints the cell count. `make logic` runs the sign-off bench `logic`, which runs `tb/logic_bench.py`: a reset test
in plain Icarus SystemVerilog (`tb/fogel_reset_tb.sv`) and a self-checking cocotb bench on Icarus
(`tb/logic_tb.py`) that closes the logic's loops around the plant in `model/plant.py`. The plant advances the
filter, oscillator phase, divider and detector from event to event with the time-stepped model's classes, reads
the logic's band, trim, preset, hold and enables after every clock edge, and returns the divided edges and the
lock-window flag `early` (set when the two edges of a detector cycle are more than 0.5 ns apart, seen from both
sides). The bench's plant is the synthetic ladder in `tests/cases/logic_plant.toml`: 16 bands from 2.87 to
3.52 GHz, an S-shaped curve with 170 MHz/V at the preset level, and the loop filter near the model bench's tt
figures. Icarus prints "sorry: constant selects in always_* processes" for a few `always_comb` blocks, which only
widens their sensitivity.

The harness drives both reference edges. Every case must give the reference's high time as a fraction of its
period (`reference_duty`, strictly between 0 and 1), and the bench refuses a case without it. The existing cases use
0.4, which is 4 ns at 100 MHz.

A divided edge and a reference edge that fall on the same picosecond are coincident. A case lists the orders in
which the harness delivers them (`coincident`):

| Order | Delivery of a coincident pair |
|---|---|
| `apart` (default) | the later edge is moved 1 ps on |
| `together` | both edges in one delta cycle, so every flip-flop samples the other clock's old value |
| `reference_first` | the reference edge, and the divided edge after the reference flip-flops have updated |
| `divided_first` | the divided edge, and the reference edge after the divided flip-flops have updated |
| `mixed` | `reference_first` or `divided_first`, drawn for each pair from a fixed seed |

With `reference_first` or `together` a coincident divided edge is seen by the reference domain's Gray sample on
the next reference edge, and with `divided_first` at once. The `mixed` order stands for a flip-flop that resolves
a coincident edge differently from cycle to cycle. The bench checks that every coincident sample was taken on the
side that the order gives (on both sides in `mixed`), and prints how many coincident edges each run delivered. A
port event that falls on a clock edge's picosecond is still moved 1 ps on.

Each file in `tests/cases/logic/` is one case, run once for each of its start phases (the divided clock's first
edge as a fraction of its period) and each of its orders:

| Kind | Cases | Checked |
|---|---|---|
| search | 97.5, 98.7, 99.3 (boundary), 100, 101.2 and 102.5 MHz | every trial's count within one of its band's ideal count, the band and the number of windows from the nearest rule, the chosen band within half its larger step and one count of the target, calibration error clear, lock |
| search, duty | 100 MHz at 30% and 70% high | as the other searches |
| search, placed | bands 0 and 1 at 90 MHz, 14 and 15 at 109 MHz, 7 and 8 at 100 MHz, placed on exact counts | as the other searches, with the placed counts exact, and the band expected: the code above where it counts nearer, the code itself where it counts nearer and on a tie, and 0001 at 257 kept without a fifth window |
| search, coincident | open loop at exactly 32 times 100 MHz, in phase, four orders | every trial counts exactly 256 (255 to 257 in `mixed`), band 1111, calibration error clear, lock |
| search, outside | 86 and 115 MHz | calibration error set from the chosen code's own count (0000 with its fifth count at 86 MHz), never locked |
| monitor | +1%, -1%, +0.25%, -0.25%, four phases each, oscillator open loop | three windows each, every count within one of 1024 (1 + error), flagged at 1% and never at 0.25%, the MONITOR registers |
| monitor, coincident | open loop at exactly 1024 counts, in phase, four orders | every count exactly 1024 (1023 to 1025 in `mixed`), never flagged |
| dropout | 2 µs at 100 MHz resuming half a period late, and at 101.2 MHz resuming on the old grid, each at 40%, 30% and 70% high, and at 100 MHz and 50% high in the `reference_first`, `divided_first` and `mixed` orders | `hold` raised, released on its edge and not raised again, lock lost and back within 5 µs, no new search, no monitor flag, the sticky bit and its clearing |
| watchdog, coincident | open loop at exactly 32 times 100 MHz, 50% high, 2 µs dropout resuming half a period late, four orders | every falling reference edge after the return on a divided edge, `hold` released on its edge and not raised again, every valid count exactly 1024 (1023 to 1025 in `mixed` before the dropout) and unflagged |
| step | +0.5% at 100 MHz | phase error under 20 ps again, lock, no new search, no monitor flag |
| slip | bands 10 and 11 held manually at 100 MHz | the divided clock slips cycles and lock is never declared |
| reset | reset in the third trial | outputs at their reset values at once, a new search, the same band and lock |
| registers | every address after lock | reset values, STATUS, TRIM from the table, writes to TOLERANCE and the table, a search started from CTRL |
| torn read | open loop 0.05% slow, counts alternating between 1023 and 1024 | a window end between the two reads that changes the high byte, and the read giving the count before it |

A search case with `preset_counts` (band = count) moves those bands to exactly that count at its reference, and
their counts must then be exact, because a window whose length is a whole number of divided periods reads the same
at any phase. A search, monitor or watchdog case with `exact_counts` requires each count to equal its ideal value. In the
coincident cases every window starts and ends on a coincident edge. In a fixed order it is delivered the same way
at both ends, so the window holds exactly the divided edges of its reference cycles, and a count one off is a
failure. In `mixed` order the two ends can differ, and a count one off is the quantization of one that the Gray
sampling allows. The release of `hold` is checked against the third divided edge that samples the first rising
reference edge of the return, with a coincident divided edge counted only when it is delivered after that edge.

The bench prints `failures` (failed checks over all runs), `monitor_missed` (1% runs with a window left unflagged),
`monitor_false` (0.25% runs with any window flagged), `outside_flagged` (outside runs that end with the error
set), `reset_unknowns` (unknown output bits in the reset test over 603 samples of 24 bits) and its CPU time. A case
that cannot run counts as a failed check.

## Cold lock and relock in the model bench

The `model` bench runs the same logic and harness at every corner around a plant built from that corner's own
measurements (`benches/lock_times.py`, test `model_lock` of `tb/logic_tb.py`): the 16 band frequencies at the
measured preset level, the measured tuning curves, and the 100 MHz row's filter fit, vtune load, Kvco sign and
pump current, with Icp = I0 (1 + code/16) scaled from the measured code. The search sees each band at its preset
frequency. When the logic closes the loop on a band whose curve the bench has not measured, the plant stops and
the bench measures that band's curve and runs again. The lock window is taken at its designed 0.5 ns and the
pump's output headroom at 0.1 to 1.7 V, neither of which the bench measures.

One run at 100 MHz starts from reset and waits until the phase error has stayed under 20 ps for 2 µs. It then
steps the reference by +0.5%, waits again, and removes the reference for 2 µs, resuming half a period late. The
bench prints `cold_lock_us` (reset release to the last error of 20 ps or more before the quiet spell),
`relock_step_us` (from the step), `relock_dropout_us` (from the references' return), `relock_searches` (searches
started after the first) and `lock_band`. A run whose error never settles prints its own length as the figure, a
lower bound, and says so.

# Control logic

The control logic is synthesisable SystemVerilog, clocked by the buffered reference. It sequences start-up, runs
the band search, loads the per-band pump trim, detects lock and its loss, runs the frequency monitor and serves
the register port. It is not built yet, and every part of it stands in the pending list. This page holds the
rules that the logic must keep, so that the logic and its bench are written against them.

## Band search and calibration error

The search counts divided-clock edges over 256 reference cycles for each trial code. A free-running Gray counter
in the divided-clock domain is sampled through two flip-flops at the start and the end of each window, so each
count keeps a quantization of one count at any phase. Every trial's count is kept, and the chosen code is judged
by its own count.

One band step is about 3.2 counts in 256. A correct search can still end with a count that misses the target by
up to 3 counts, because the chosen band can lie up to 0.8 of a step from the target and each end of the window
adds one count. The calibration error is therefore set only when the chosen code's count misses the target by
4 counts or more. A target outside every band lies more than 1.5 steps (4.8 counts) from the nearest centre and
still reads at least 4.

The logic bench must include targets placed so that a correct search ends 3 counts away from the target, at
several clock phases, and must find the error clear there.

## Monitor count

The monitor counts divided-clock edges over 1024 reference cycles, which reads 1024 in lock with a quantization
of one count. The count is 11 bits wide and is read through two registers.

| Address | Register | Read |
|---|---|---|
| 0x4 | MONITOR_LOW | bits 7 to 0 of the last complete count. Reading it copies bits 10 to 8 of the same count into a holding register |
| 0x5 | MONITOR_HIGH | bits 10 to 8 from the holding register |

Read 0x4 first and then 0x5. Without the holding register a window that ends between the two reads can turn a
healthy count of 1023 or 1024 into 1279 or 768. The logic bench must end a window between the two reads and check
that the result is one count of the two.

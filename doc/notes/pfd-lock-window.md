# PFD, reset pulse and lock window

## Detector

The pfd contains two dfrtp_1 flip-flops with D tied high, clocked by ref and div through clkbuf_2 input buffers. The reset is a nand2 of the two flip-flop outputs followed by one clkbuf_1. It is taken ahead of the output drivers because the overlap of up and dn in lock multiplies the pump's up/dn mismatch into phase offset. Even so, both pins reach full swing at every corner, including with a 20 ps error (see `dead_zone_ps` below).

Each output pair is driven by clkinv_4 cells into the pump's switch gates (about 20 fF each). The true output (up, dn) goes through a clkinv_1 and a clkinv_4. The complement (upb, dnb) goes through an always-on transmission gate and a clkinv_4, so both paths have the same number of stages. The gate's NMOS is drawn 0.3 um long so its falling edge keeps pace with the clkinv_1.

## Lock window

The up pin, delayed by a dlygate4sd3_1 and a clkdlybuf4s25_1, is sampled by a dfxtp_1 on the rising edge of dn. The dn pin, delayed by an identical chain, is sampled on the rising edge of up. `early` is the OR of the two samples. Both the data and the clock of each sampling flip-flop come from the output pins, so the detector flip-flops' clock-to-Q delay appears on both and cancels.

Most of the delay is in the dlygate4sd3_1 because its delay moves little over the corners (rising edge 397 ps at tt, 333 ps at ss and 287 ps at ff into a buf_1). The clkdlybuf4s25_1 follows the corner and sets the centre of the window. Note that the sampling flip-flops have no reset, so `early` is undefined until the first up and dn edges. The logic must ignore it until the loop is closed.

## Results

These figures come from benches/pfd.sp, run by hand as dev copies that include the corner header (tt, ss, ff), the kit's standard-cell library and circuits/pfd.sp. The error is the time by which div lags ref (lead is negative). The sign-off configuration runs the same bench at every corner (`make pfd-window` runs it alone), and its runs of 2026-12-20 gave the same `early` values and a `dead_zone_ps` of -4.85, -4.64 and -4.65 at tt, ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| early_lead_0p3 | 0 | 0 | 0 |
| early_lag_0p3 | 0 | 0 | 0 |
| early_lead_0p7 | 1 | 1 | 1 |
| early_lag_0p7 | 1 | 1 | 1 |
| reset_pulse_ps | 270.0 | 371.3 | 202.5 |
| dead_zone_ps | -4.85 | -4.64 | -4.65 |

`dead_zone_ps` is 20 ps minus the net (up - dn) pulse area, in ps at full swing, over one cycle with div lagging by 20 ps. A value near zero means that the whole error reaches the pins, and a negative value means that slightly more than the error does. It must stay between -5 and 5, so note that the margin is thin at all three corners. With the reset taken from the pins, as in the first cut, the reset pulse was 431.3, 607.5 and 330.0 ps and `dead_zone_ps` was -1.15, -0.81 and -0.94.

The figures below, the runs at the crossings and the threshold sweep were all made with the reset taken from the pins. The output drivers and the sampling chain have not changed since, but the supply current and the reset pulses at the crossings will have moved.

The same dev runs also measured the output alignment and the supply current at zero error.

| Figure | tt | ss | ff |
|---|---|---|---|
| upb after up, rising up (ps) | 10.3 | 2.8 | 3.8 |
| upb after up, falling up (ps) | -2.5 | 0.5 | -7.2 |
| dnb after dn, rising dn (ps) | 10.2 | 2.6 | 3.6 |
| up rise time, 10 to 90% (ps) | 94 | 124 | 81 |
| supply current (uA) | 51.1 | 50.8 | 53.6 |

The same testbench was also run at two crossings, with dev headers made from the ss and ff headers by changing only the temperature (and the supply for ff), before the 3 fF wire load on the reset net was added. At ss and -40 C it gave the expected `early` at all four errors, a reset pulse of 570 ps and a dead_zone_ps of -1.06. At ff, 125 C and 1.71 V it gave the expected `early`, 382.5 ps and -1.69.

A dev sweep with the testbench's stimulus stepped the error from 0.3 to 0.7 ns in 50 ps steps, at both signs and two cycles a step, to find where `early` sets. The sweeps were run before the reset wire load was added, which moves only the falling edges. Both signs switched at the same step in every case.

| Corner | `early` first set at |
|---|---|
| tt | 0.60 ns (0 at 0.55 ns) |
| ss | 0.60 ns (0 at 0.55 ns) |
| ff | 0.45 ns (0 at 0.40 ns) |
| ss at -40 C | 0.55 ns (0 at 0.50 ns) |
| ff at 125 C and 1.71 V | 0.55 ns (0 at 0.50 ns) |

The window therefore keeps at least 100 ps of margin to both 0.3 and 0.7 ns at every corner and crossing that was run. If you change the delay chain or the sampling flip-flops, rerun the sweep at ss and ff, because those two corners set the two margins.

## Failures met

On the first cut the delay chain was a dlygate4sd3_1 alone. At ff the threshold fell between 0.25 and 0.30 ns, so `early` was 1 at both signs of a 0.3 ns error (benches/pfd.sp at ff). The threshold sits close to the chain's own delay, and at ff the dlygate4sd3_1 gives only 287 ps. Adding the clkdlybuf4s25_1 moved the threshold to the values above.

The first cut also had two clkbuf_1 cells in the reset, which gave reset pulses of 472 ps at tt, 660 ps at ss and 349 ps at ff. One was removed, because the pin feedback already guarantees full swing and the dead zone stayed closed without it.

When the reset was moved to the flip-flop outputs, the remaining clkbuf_1 was first removed as well. The reset pulse fell to 247.5 ps at tt, but a 20 ps error then reached the pins about 6 ps too wide (`dead_zone_ps` -6.16 at tt, -5.69 at ss and -6.05 at ff), so the clkbuf_1 was put back. An or2_1 on the clkinv_1 outputs in its place gave a reset pulse of 491 ps at tt and was dropped.

With a minimum-length NMOS in the transmission gate, upb rose 22 ps ahead of the falling up at tt and 24 ps at ss. The 0.3 um gate brought this within 8 ps at all three corners.

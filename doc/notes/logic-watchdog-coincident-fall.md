# Watchdog toggle sampled on its own change

The watchdog used to toggle one flip-flop on every falling reference edge and raise `hold` after two divided cycles
without a change of its synchronized copy. The logic bench's coincident watchdog case runs the oscillator open loop
at exactly 32 times 100 MHz with the reference 50% high, and removes the reference for 2 µs, resuming half a
period late. Every falling reference edge after the return then falls on a divided edge. In the `mixed` order,
where each coincident pair is delivered with the fall seen or not seen by the divided flip-flops, `hold` rose
again 200 times after the references had returned, first at 19.12 µs. In the three fixed orders it did not
(`LOGIC_ONLY=watchdog build/venv/bin/python tb/logic_bench.py`, commit 3ef41aa).

The toggle changes once a reference cycle and is sampled once a divided cycle, so in lock it is sampled at its own
rate. When the sampling edge sits on the change, a sample that resolves to the new level followed by one that
resolves to the old level reads the same level twice, and one change is lost at every switch of resolution. Two
switches in a row leave two divided cycles without a change, and `hold` rises with the reference present. The
falling edge had been chosen because the rising edges coincide in lock. It meets the divided edges only while the
loop sits a high time away from lock, as right after such a dropout, and the closed-loop dropout cases never
reached that point exactly.

The watchdog now toggles a second flip-flop on the rising edge, synchronizes the two toggles separately, and
counts divided cycles without a change of either. The two change a high time apart, so at most one of them can sit
on the divided edges. `hold` still rises at 17.04 µs in the 100 MHz dropout cases. It is released on the third
divided edge after the first rising edge of the return, where before it waited for the first falling edge:

| Case | High time | Release after the return, before | After |
|---|---|---|---|
| dropout at 100 MHz, resuming half a period late | 3 ns | 23.8 ns | 23.8 ns |
| the same | 4, 5 and 7 ns | 33.9 ns | 23.8 ns |
| dropout at 101.2 MHz on the old grid | 3, 4 and 7 ns | 29.9 ns | 29.9 ns |
| coincident watchdog case, `reference_first` and `mixed` | 5 ns | 25.0 ns | 25.0 ns |
| the same, `together` and `divided_first` | 5 ns | 35.0 ns | 25.0 ns |

The "before" figures come from `make logic` (`signoff sim signoff/fogel.toml logic --corner tt`) at commit dcaa1d3,
and for `mixed` from the run at commit 3ef41aa above. The "after" figures and the relock of the 100 MHz dropout
cases (1.44 to 1.45 µs after the return) come from `make logic` at commit 34e9984, with 0 failed
checks over 65 runs. The cost is four flip-flops (1463 to 1468 cells in the Yosys count of `make lint`). The model bench,
which runs the same watchdog around each corner's measured plant, was not run after the change. Its `model_lock`
test around the bench's synthetic plant gave the same relock after the dropout as before (1.62 µs).

Count logic's clock power not counted in measure-mode power
==========================================================

The power row counted the two analog rails only, 1.600 mW at tt, while the
count logic ran in d_cosim and drew nothing. The logic is part of the IP,
runs from the same vdd and is clocked by the reference ring for the whole
measurement. With the routed logic on transistors in the power bench
(``bench/logic_routed.cir``, wire capacitance from the flow's SPEF), the
run on the earlier logic (commit bddd314) gave 1.600 mW analog and
0.691 mW logic, 2.290 mW against 2 mW (``signoff sim signoff/lipod.toml
power --corner tt``, trim code 14, N = 92 counted by the routed logic).

Cause: the power budget held the rings alone, and the clock network was
never budgeted. The stock clock tree was five clkbuf_16 for 49 sinks, and
every flip-flop took every reference edge, although the windows, the
events and the result registers hold still for most of a count. A
flip-flop of the kit (dfrtp_1) takes about 5.4 uW inside at 306 MHz with its
data still, three times the charge of its clock pin, so the number of
clocked flip-flops sets most of the rest.

Attempts, each on the routed logic alone on transistors (clock of 3.27 ns
through a clkbuf_1, a beat of 93 cycles, tt, averaged over 50 to 200 ns or
to done, outside CI) and the flow bench for timing:

1. Smaller tree buffers (CTS_BUF_LIST): clkbuf_16 0.724 mW, clkbuf_4
   0.552 mW, clkbuf_2 0.517 mW.
2. Clock gates (OPENROAD_CLKGATE, mapped onto the kit's dlclkp_1) on the
   windows, enabled while a window fills or an edge arrives, and on the
   result registers, enabled by finish: 0.411 mW with clkbuf_2, which
   missed setup by 0.10 ns and pulse width by 0.014 ns at ss, and 0.462 mW
   with clkbuf_4, which closed. A gate on the counter's high half, enabled
   by carry or restart, missed setup by 0.46 ns (clkbuf_2) and 0.03 ns
   (clkbuf_4): the gate's clock pin sits near the root, so its enable path
   loses most of the tree's insertion delay, and it was dropped.
3. The registered events moved onto the windows' clock (every event clears
   a window, so the clock runs in the cycle after one), the tree built
   without dummy loads, and a gate on the release synchroniser: 0.431 mW
   with clkbuf_4. The flow builds a root and two branch buffers for every
   gated clock, so the release gate's tree for two sinks cost as much as it
   saved (0.430 mW without it) and was dropped. With clkbuf_2 and without
   the release gate the logic took 0.410 mW and closed.

Four further tries missed setup at ss and were not kept: the state and
result registers on the windows' clock with full and finish added to its
enable (-0.55 ns), the same registers on a gate of their own enabled by a
register set a cycle ahead (-0.25 ns into the windows' gate and -0.18 ns
into the new register, clkbuf_4), the high half behind a gate enabled by
a register that copies carry or restart (-0.19 ns), and the last-sample
registers of the synchroniser on the windows' clock (-0.22 ns).

Fix: the third attempt. The tree is clkbuf_2 without dummy loads
(``flow/config.mk``), and the windows, the events and the result registers
are clocked through gates (``rtl/lipod_count.sv``); 24 of 49 flip-flops
take the clock only when they can change. The flow closes with 0.069 ns of
setup and 0.067 ns of hold slack at ss and no route violation.

On the whole circuit the power bench now gives 1.600 mW analog and
0.382 mW logic, 1.982 mW (``signoff sim signoff/lipod.toml power --corner
tt``, trim code 14, N = 92 counted by the routed logic). A random
comparison of the gated RTL against the earlier RTL in Icarus (895,000
cycles, 2,552 measurements with bounces, meas falling mid-count and resets)
found no output that differs, and the function bench at tt gives the same
count (91) on both.

Extra edge pulse from a metastable first stage
==============================================

With edge taken as q1 and not q3, a d edge placed on a clk edge by
bisection gave five edge pulses for four beats at ff, one of them
0.41 clk periods wide. After a marginal sample the first TSPC stage holds
its precharge node part-way, so q1 rises part-way during the high half
period (1.31 V) and drops back at the falling clk edge (0.91 V), because
the clocked pull-down of qb opens before the precharge node is restored.
The NAND follows q1 directly, so such an excursion reaches edge.

A fourth TSPC stage was added and edge is now q2 and not q4. The pulse is
still two clk periods wide and comes one period later, and q1 only drives
the second stage, whose gain settles it. With the bisection on the edge
level, every case gives exactly one edge pulse per beat (4 of 4) with no
runt.

Shown by run eh_ff_3 (ff, rising d on a clk edge, bisection on edge, cell
with three stages) and the q1 waveform of run h_ff_3b. The fixed cell is
shown by runs f1_tt and f1_ff5.

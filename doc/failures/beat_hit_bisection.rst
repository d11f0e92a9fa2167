Coincident-edge case missed the sampling point
==============================================

The first coincident-edge runs did not reach a metastable sample. The d
source was placed 100 ps early, because the rising ramp of its rest-high
pulse starts after the low time and not at the pulse delay, so the
bisection found the boundary of an earlier clk edge (run x2_3, q1 already
high before the intended edge). With that fixed, the falling-d case still
failed its bracket check (run r3_4): the TSPC takes a falling d about
80 to 100 ps ahead of the clk edge, since front must rise through two
series pfets before the precharge node evaluates, while a rising d is
taken just after the edge.

The d delay is now computed from the ramp start, the bisection bracket is
plus and minus 120 ps, and each bisection checks both bracket ends first.
The same offset makes q1 high for about 52 clk periods and low for about
47 at tt (run x4_4), which leaves the edge-to-edge period unchanged.

Trim range short of one mismatch sample at ss
=============================================

The trim row asks for N1 between 90 and 110 after the upward search on
every mismatch sample. In the clean-clone CI run of 2026-12-23
(``signoff run signoff/lipod.toml``, 10 samples at each of tt, ss and ff,
1.8 V and 27 C), 29 samples reached 90.2 to 99.9 counts and one did not:
ss sample 8 ended at code 31 with 67.26 counts. The same sample needed code
28 at tt.

Cause: the plan sized the trim range (about 3.7 %) for the 2.7 % skew at
cap-high plus three sigma of ring mismatch, taken as about 0.33 % of the
period. The codes found over the samples (tt 4 to 28, ss 5 to past 31,
ff 2 to 21) put one sigma of the gap between the rings at about 0.8 %,
6 to 8 codes, and the range at ss is only 3.3 % (``doc/trim_step.rst``).
Which devices carry most of that mismatch (ring inverters, MIM, trim
units or headers) has not been run apart yet.

Fix, not made yet: find the dominant contributor by sample runs with one
block's mismatch at a time, then lower it (larger ring devices or MIM
where it sits) or widen the range with a sixth trim bit. The step cannot
grow: the 90 to 110 window is about 1.3 steps wide. The row stands in
``signoff/pending`` with its figure.

Threshold gradient
==================

1. Design
---------

A gradient across the die (temperature from a hot spot, oxide or doping)
must move both rings alike, or it reads as aging. The rings are therefore
interleaved stage by stage in one common-centroid row, so the centroids of
the two rings' nfets, pfets and MIMs lie within a fraction of a stage pitch
of each other along the row and on the same line across it.

2. Run
------

``make gradient`` runs ``tcl/bench/gradient.tcl`` at tt through
``sweeps/gradient.toml``. The bench trims at 1.8 V and 27 C, then counts
the trimmed code over two whole beats from the periods at the rings' first
stage nodes, as the trim search reads them, with no
gradient, and with a linear threshold gradient of 1 mV per 100 um along
the row and across it, in both directions. The gradient is added to the
``delvto`` of every device of both rings (raising the threshold magnitude
of nfets and pfets alike) from the centre of that device's stage, and is
zero at the middle of the row. The devices are found by connectivity as
the aging bench finds them, each stage by the ring net on its drain or
source, and the stage centres come from the table that the layout script
writes (``build/layout/lipod_core.stages``). The figure is the larger
move of N1 of the two directions.

3. Results
----------

The moves of the trimmed N1 are listed in the following table for the
mirrored drawing of commit c5f7519 (its stage table written by that
script with the device centres added, outside the project) and for the
interleaved drawing, first with the trim units and skew MIM before their
resizing to the 0.1 % step (W 0.42 um units, 2.55 um skew MIM, 2026-12-24)
and then at the final sizes (W 0.64 um units, 3.15 um skew MIM, commit
5d91c1d, 2026-12-25). Each is one run of ``signoff sim
sweeps/gradient.toml gradient --corner tt`` on the extracted core.

=================== ====== ======= ======= ======= ======= ======= ============
Drawing             Code   N1      N1 +x   N1 -x   N1 +y   N1 -y   Worst move
=================== ====== ======= ======= ======= ======= ======= ============
mirrored            13     90.169  90.182  90.138  93.209  87.300  3.04 (y)
interleaved, before 8      91.339  91.175  91.484  91.338  91.339  0.16 (x)
interleaved, final  14     93.764  93.616  93.921  93.766  93.763  0.16 (x)
=================== ====== ======= ======= ======= ======= ======= ============

Here x runs along the row and y across it. On the mirrored drawing the
gradient across the axis moves N1 by about 3 counts, because the pfets of
the two rings lie about 40 um apart across it. On the interleaved drawing
at its final sizes the move across the row is 0.002 counts and the move
along it is 0.157 counts, inside the 0.2 counts aimed at. The stage
centres of the two rings along the row differ by one seventh of a stage
pitch on average, and the stages do not weigh equally in the period,
which leaves that small move along the row.

Trim step drift with the gate on the ring node
==============================================

The first trim bank had the unit gates on tap and the channel switched by
an inverter (channel at vss selects a unit, channel at vdd deselects it).
The selected charge then only forms while tap is above Vt, so the switched
share followed Vt. At tt the full range (code 31 against code 0) was
3.78 % at 1.8 V and 27 C, 3.57 % at 1.71 V and -20 C and 4.01 % at 1.89 V
and 105 C. Temperature alone moved it by 7.3 % at 1.8 V, so the 8 % drift
budget was spent before supply and process were added.

The channel (source and drain) is now tied to tap and the gate is driven
through two inverters from the trim bit. A selected unit has its gate at
vdd and is inverted while tap is below vdd - Vt. This form switches more
charge per unit, so the unit length went from 0.30 um to 0.24 um to bring
the step back to about 0.12 %. Over 1.71 to 1.89 V and -20 to 105 C the
step now stays within -3.0 % and +2.6 % of its 1.8 V, 27 C value at tt,
ss and ff.

The drift was shown by the sizing decks in the ring run folder (ring built
from raw instances, codes 0 and 31, tt at 1.71, 1.8 and 1.89 V and -20, 27
and 105 C). The fixed bank was checked with bench/blk_ring.sp at the same nine
points at tt, and at ss and ff at 1.8 V and 27 C and the four supply and
temperature extremes.

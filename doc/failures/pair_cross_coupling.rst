Cross-ring coupling left in the interleaved ring pair
=====================================================

The first interleaved drawing had a grounded fence of substrate tap, li,
met1 and met2 on every column boundary, and the MIMs sat over the pfet row.
Extraction still gave 0.038 fF between the switching nets of the two rings,
in two groups.

Gates of neighbouring columns of the two rings coupled by 1.2 to 4.1 aF
each, 0.028 fF in all. Magic couples poly to poly past shapes of any other
layer, so the tap diffusion between the columns did not shield the gates. A
grounded poly line, contacted along its length, was added to every fence,
and the row alone then extracts no coupling between the rings.

Each stress MIM's top plate coupled about 1.5 aF to the reference track
above its column, 0.009 fF in all. The top plates lay about 6 um from the
other ring's channel, inside Magic's 8 um halo and beyond the grounded met3
plate, which ends before the channels. The MIMs are now centred on the gap
between the rows, and each node reaches its MIM through a hole in the plate
on the side of its own ring's channel, so every MIM is at least 9.4 um from
the other ring's tracks. The layout script checks that distance against
the halo when it places the channels.

With both changes the extracted core holds no coupling capacitor between a
switching net of one ring and one of the other.

Shown by ``signoff extract signoff/lipod_core.toml lipod_core`` on each
drawing and by a flat Magic extraction of the same GDS with the row alone
(2026-12-24).

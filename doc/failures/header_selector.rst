Cross-coupled max-rail selector too weak
========================================

The two cross-coupled PMOS that selected vmax conduct only in subthreshold
when the rails differ by less than |Vtp|. At tt the 0.15 V rail difference
gave 34 pA through the 4 um selector device, less than the leakage of the
vmax logic, so the operating point put vmax at 1.77 V, below both rails.
Every charge drawn from vmax was lost for milliseconds. After one
measure-to-off change vmax sat at 1.65 V and the off-state current from
vstress rose to 0.30 uA.

The selector is now a rail comparator. Two diode PMOS, one on each rail,
set a common gate bias through four long NMOS (0.2 uA at tt, 0.5 uA at ff),
two PMOS from the rails compare their currents into an NMOS mirror, and the
result switches a 4 um PMOS from the higher rail onto vmax. The comparator
trips within 10 mV of equal rails and vmax stays within 60 mV of the higher
rail at every change-over.

Shown by the second tt run of bench/blk_header.sp (operating point
vmax = 1.7665 V, i_off2_vstress = 0.30 uA).

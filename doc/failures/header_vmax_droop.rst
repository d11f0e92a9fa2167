Header gate charge drawn from vmax
==================================

In the first cut the off-going header gate was pulled up by an inverter
powered from vmax. The 120 um header gate took about 0.65 pC from the 1.8 pF
vmax reservoir at the stress-to-measure switch, and vmax fell to 1.59 V.
The stress header then sat with its gate 0.36 V below vstress, so 53 uA
flowed from vstress into the clamp in the following off window, vring stayed
at 91 mV and the stress-release time to 50 mV was never reached.

The gate driver now pulls the gate to the header's own source rail with a
6 um PMOS during a pulse of about 1.5 ns, set by three long-channel
inverters, and a 2 um keeper to vmax takes over when the pulse ends. Only the
difference between vmax and the own rail is drawn from vmax, and the off
window current fell to 0.18 uA (the selector bias).

Shown by the first tt run of bench/blk_header.sp (vmax_min = 1.59 V,
i_off2_vstress = 53.3 uA, t_stress_low failed).

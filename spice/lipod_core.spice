* ----------------------------------------------------------------------------
* lipod_core.spice : reference and stress rings with headers and trim
* ----------------------------------------------------------------------------

.subckt lipod_core vdd vstress vss stress meas dc t0 t1 t2 t3 t4 ref_a ref_b str_a str_b

* supply headers
xhead_ref vdd vstress vss    meas vss vring_ref en_ref vss lipod_header
xhead_str vdd vstress stress meas dc  vring_str en_str vss lipod_header

* rings
xring_ref vring_ref en_ref tap_ref ref_a ref_b vss lipod_ring
xring_str vring_str en_str tap_str str_a str_b vss lipod_ring

* trim bank and its dummy at code 0
* The banks' gate drivers run from their ring's rail, so the switched charge
* follows the ring's own supply.
xtrim_ref tap_ref t0  t1  t2  t3  t4  vring_ref vss lipod_trim
xtrim_str tap_str vss vss vss vss vss vring_str vss lipod_trim

* skew load, 22 fF, a mean code-0 gap of about 2.2 (ff) to 2.7 % (ss) when drawn
xskew tap_str vss sky130_fd_pr__cap_mim_m3_1 W=3.15 L=3.15 MF=1

.ends lipod_core

* ----------------------------------------------------------------------------
* blk_ring.sp : reference and stress ring testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param supply = 1.8
.temp 27

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* 30 ohm per ring stands in for the measure-mode header
Vref     ref_source     0              {supply}
Rref     ref_source     vring_ref      30
Vstress  stress_source  0              {supply}
Rstress  stress_source  vring_stress   30
Vdd      vdd            0              {supply}

* ----------------------------------------------------------------------------
* Enable and trim bits
* ----------------------------------------------------------------------------
Ven      en_source      0   pulse(0 {supply} 2n 80p 80p 1 2)
Ren      en_source      en  1k

* bit amplitudes are set from the control block before each run
Vt0      t0_source      0   pulse(0 0 1n 80p 80p 1 2)
Vt1      t1_source      0   pulse(0 0 1n 80p 80p 1 2)
Vt2      t2_source      0   pulse(0 0 1n 80p 80p 1 2)
Vt3      t3_source      0   pulse(0 0 1n 80p 80p 1 2)
Vt4      t4_source      0   pulse(0 0 1n 80p 80p 1 2)
Rt0      t0_source      t0  1k
Rt1      t1_source      t1  1k
Rt2      t2_source      t2  1k
Rt3      t3_source      t3  1k
Rt4      t4_source      t4  1k

* ----------------------------------------------------------------------------
* Reference ring
* ----------------------------------------------------------------------------
Xref       vring_ref  en  tap_ref  ref_a  ref_b  0  lipod_ring
Xref_trim  tap_ref  t0  t1  t2  t3  t4  vring_ref  0  lipod_trim

* ----------------------------------------------------------------------------
* Stress ring
* ----------------------------------------------------------------------------
Xstress       vring_stress  en  tap_stress  stress_a  stress_b  0  lipod_ring
Xstress_trim  tap_stress  0  0  0  0  0  vring_stress  0  lipod_trim
Xskew         tap_stress  0  sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85 MF=1

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* clock buffer input plus 10 fF of wire on every output
Xload_ref_a     ref_a     0  0  vdd  vdd  load_ref_a     sky130_fd_sc_hd__clkbuf_2
Xload_ref_b     ref_b     0  0  vdd  vdd  load_ref_b     sky130_fd_sc_hd__clkbuf_2
Xload_stress_a  stress_a  0  0  vdd  vdd  load_stress_a  sky130_fd_sc_hd__clkbuf_2
Xload_stress_b  stress_b  0  0  vdd  vdd  load_stress_b  sky130_fd_sc_hd__clkbuf_2
Cw_ref_a        ref_a     0  10f
Cw_ref_b        ref_b     0  10f
Cw_stress_a     stress_a  0  10f
Cw_stress_b     stress_b  0  10f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set num_threads=1
option reltol=1e-4
save v(vdd) v(en) v(ref_a) v(stress_a) i(vref) i(vstress)

* results kept across runs live in the constants plot, so create them first
let tstop          = 130n
let failures       = 0
let supply_value   = 0
let c              = 0
let period0        = 0
let period_stress0 = 0
let share          = vector(5)*0
let gap_code       = 0

* code 0, each bit alone, code 31, then the code nearest a 1 % gap
foreach code 0 1 2 4 8 16 31 -1
  let c = $code
  if c < 0
    let c = gap_code
  end
  let high0 = (c - 2*floor(c/2))*supply_value
  let high1 = (floor(c/2) - 2*floor(c/4))*supply_value
  let high2 = (floor(c/4) - 2*floor(c/8))*supply_value
  let high3 = (floor(c/8) - 2*floor(c/16))*supply_value
  let high4 = (floor(c/16) - 2*floor(c/32))*supply_value
  alter @vt0[pulse] = [ 0 $&high0 1n 80p 80p 1 2 ]
  alter @vt1[pulse] = [ 0 $&high1 1n 80p 80p 1 2 ]
  alter @vt2[pulse] = [ 0 $&high2 1n 80p 80p 1 2 ]
  alter @vt3[pulse] = [ 0 $&high3 1n 80p 80p 1 2 ]
  alter @vt4[pulse] = [ 0 $&high4 1n 80p 80p 1 2 ]
  tran 5p $&tstop

  * edges at half supply
  let vsupply = -1
  meas tran vsupply find v(vdd) at=0.5n
  let half = vsupply/2
  let ref_t3 = -1
  let ref_t10 = -1
  let ref_t30 = -1
  let ref_fall = -1
  let stress_t3 = -1
  let stress_t10 = -1
  let stress_t30 = -1
  let en_rise = -1
  let static_a = -1
  meas tran en_rise when v(en)=$&half rise=1
  meas tran static_a find v(ref_a) at=1.9n
  meas tran ref_t3 when v(ref_a)=$&half rise=3
  meas tran ref_t10 when v(ref_a)=$&half rise=10
  meas tran ref_fall when v(ref_a)=$&half fall=11
  meas tran ref_t30 when v(ref_a)=$&half rise=30
  meas tran stress_t3 when v(stress_a)=$&half rise=3
  meas tran stress_t10 when v(stress_a)=$&half rise=10
  meas tran stress_t30 when v(stress_a)=$&half rise=30
  let missing = (vsupply < 0) + (en_rise < 0) + (static_a < 0) + (ref_t3 < 0) + (ref_t10 < 0) + (ref_fall < 0)
  let missing = missing + (ref_t30 < 0) + (stress_t3 < 0) + (stress_t10 < 0) + (stress_t30 < 0)
  if missing > 0
    echo "error = meas failed at code $&c"
    let failures = failures + 1
    let ref_t30 = ref_t10 + 1
    let stress_t30 = stress_t10 + 1
  end

  * ring supply current over the same cycles
  let i_ref = 1
  let i_stress = 1
  meas tran i_ref avg i(vref) from=$&ref_t10 to=$&ref_t30
  meas tran i_stress avg i(vstress) from=$&stress_t10 to=$&stress_t30
  if i_ref > 0 or i_stress > 0
    echo "error = current meas failed at code $&c"
    let failures = failures + 1
  end

  let period = (ref_t30 - ref_t10)/20
  let period_stress = (stress_t30 - stress_t10)/20
  let supply_value = vsupply
  let tstop = 6n + 34*period

  if $code = 0
    let period0 = period
    let period_stress0 = period_stress
    let startup_ref = (ref_t3 - en_rise)*1e9
    let startup_stress = (stress_t3 - en_rise)*1e9
    let duty = (ref_fall - ref_t10)/period*100
    let current_ref = -i_ref*1e6
    let power_ref = -i_ref*vsupply*1e3
    let current_stress = -i_stress*1e6
    let f_stress = 1e-6/period_stress
    let gap = (1 - period/period_stress)*100
    echo "supply = $&vsupply"
    echo "static_ref_a_v = $&static_a"
    echo "startup_ref_ns = $&startup_ref"
    echo "startup_stress_ns = $&startup_stress"
    echo "duty_ref_pct = $&duty"
    echo "i_ref_ua = $&current_ref"
    echo "p_ref_mw = $&power_ref"
    echo "i_stress_ua = $&current_stress"
    echo "f_stress_mhz = $&f_stress"
    echo "gap_code0_pct = $&gap"
  end
  let period_ns = period*1e9
  let f_ref = 1e-6/period
  echo "period_ref_ns_code$&c = $&period_ns"
  echo "f_ref_mhz_code$&c = $&f_ref"

  * single bits give the step of each weight
  let bit = -1
  if $code = 1
    let bit = 0
  end
  if $code = 2
    let bit = 1
  end
  if $code = 4
    let bit = 2
  end
  if $code = 8
    let bit = 3
  end
  if $code = 16
    let bit = 4
  end
  if bit >= 0
    let share[bit] = period/period0 - 1
    let step = share[bit]*100/c
    echo "step_pct_bit$&bit = $&step"
  end

  if $code = 31
    let range = (period/period0 - 1)*100
    let step_mean = range/31
    let superposition = (share[0] + share[1] + share[2] + share[3] + share[4])*100 - range
    echo "range_pct = $&range"
    echo "step_mean_pct = $&step_mean"
    echo "superposition_error_pct = $&superposition"

    * nearest code to a 1 % gap, from the single-bit shifts
    let best = 1
    let k = 0
    while k < 32
      let shift = (k - 2*floor(k/2))*share[0] + (floor(k/2) - 2*floor(k/4))*share[1]
      let shift = shift + (floor(k/4) - 2*floor(k/8))*share[2] + (floor(k/8) - 2*floor(k/16))*share[3]
      let shift = shift + (floor(k/16) - 2*floor(k/32))*share[4]
      let miss = abs(1 - period0*(1 + shift)/period_stress0 - 0.01)
      if miss < best
        let best = miss
        let gap_code = k
      end
      let k = k + 1
    end
  end

  if $code < 0
    let gap = (1 - period/period_stress)*100
    echo "gap1_code = $&c"
    echo "gap1_pct = $&gap"
  end
end

echo "meas_failures = $&failures"
.endc

.end

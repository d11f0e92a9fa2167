* ----------------------------------------------------------------------------
* blk_beat.sp : lipod_beat testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------------
* make block BLOCK=beat CORNER=ss adds the models and the cell. The ss and
* ff cases (1, 2, 5 and 6) need their own corner's models, and the case is
* picked with ngspice -D case=N.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
.param vsupply = 1.8
vdut  vdd_dut 0 {vsupply}
vaux  vdd_aux 0 {vsupply}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Timing is set from the control block with alter.
vclk_src  clk_src 0 pulse(0 {vsupply} 1n 100p 100p 1.16n 2.525n 1000)
xclk1     clk_src 0 0 vdd_aux vdd_aux clk_mid sky130_fd_sc_hd__inv_1
xclk2     clk_mid 0 0 vdd_aux vdd_aux clk_drv sky130_fd_sc_hd__inv_4
cwire_clk clk_drv 0 10f
vclk_mtr  clk_drv clk 0

vd_src    d_src 0 pulse({vsupply} 0 1n 100p 100p 1.15n 2.5n 1000)
xd1       d_src 0 0 vdd_aux vdd_aux d_mid sky130_fd_sc_hd__inv_1
xd2       d_mid 0 0 vdd_aux vdd_aux d_drv sky130_fd_sc_hd__inv_1
cwire_d   d_drv 0 4f
vd_mtr    d_drv d 0

vmeas_src meas_src 0 pulse(0 {vsupply} 10n 100p 100p 900n 2u 1)
rmeas     meas_src meas 1k

* ----------------------------------------------------------------------------
* Cell and loads
* ----------------------------------------------------------------------------
xdut      vdd_dut clk d meas beat edge 0 lipod_beat

xload_beat 0 beat 0 0 vdd_aux vdd_aux q_beat sky130_fd_sc_hd__dfxtp_1
xload_edge 0 edge 0 0 vdd_aux vdd_aux q_edge sky130_fd_sc_hd__dfxtp_1
cwire_beat beat 0 5f
cwire_edge edge 0 5f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* 0 tt, 1 ss, 2 ff. Cases 3 (tt) and 5 (ff) put a rising d edge on a clk
* edge, 4 (tt) and 6 (ff) a falling one. Without -D case=N the tt cases run.
set cases = ( 0 3 4 )
if $?case
  set cases = ( $case )
end

foreach case_id $cases
  let case_id  = $case_id
  let hit_kind = 0
  let vs       = 1.8
  let temp_c   = 27
  let f_ref    = 400e6
  set corner_name = tt
  if case_id = 1
    let vs     = 1.71
    let temp_c = -20
    let f_ref  = 210e6
    set corner_name = ss
  end
  if case_id = 2 | case_id = 5 | case_id = 6
    let vs     = 1.89
    let temp_c = 105
    let f_ref  = 700e6
    set corner_name = ff
  end
  if case_id = 3 | case_id = 5
    let hit_kind = 1
  end
  if case_id = 4 | case_id = 6
    let hit_kind = 2
  end
  if case_id = 3
    set corner_name = tt_rise_hit
  end
  if case_id = 4
    set corner_name = tt_fall_hit
  end
  if case_id = 5
    set corner_name = ff_rise_hit
  end
  if case_id = 6
    set corner_name = ff_fall_hit
  end

  alterparam vsupply = $&vs
  reset
  option temp = $&temp_c

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* clk is 1 % slower than d, so N = 100 and 99 clk periods fill one beat. The
* d source is placed so that a d edge meets a clk rising edge at t_hit, a
* rising d edge (the beat rises) except in cases 4 and 6. Both sources stop
* 2 ns after meas falls, clk low and d high.
  let n_beat  = 100
  let t_ref   = 1/f_ref
  let t_clk   = t_ref*n_beat/(n_beat - 1)
  let t_beat  = n_beat*t_ref
  let t_edge  = 100p
  let t_on    = 10n
  let t_clk0  = 1n
  let hit     = floor((t_on + 0.2*t_beat - t_clk0)/t_clk)
  if hit_kind = 1
    let hit = floor((t_on - t_clk0)/t_clk) + 1
  end
  if hit_kind = 2
    let hit = floor((t_on + 0.7*t_beat - t_clk0)/t_clk)
  end
  let t_hit   = t_clk0 + hit*t_clk
  let t_off   = t_on + 3.45*t_beat
  let t_stop  = t_off + 2n
  let t_end   = t_off + 200n

  let clk_pw    = t_clk/2 - t_edge
  let clk_count = floor((t_stop - t_clk0)/t_clk)
  alter @vclk_src[pulse] = [ 0 $&vs $&t_clk0 $&t_edge $&t_edge $&clk_pw $&t_clk $&clk_count ]

* The d source rests high, so its rising edge ends each low pulse.
  let d_pw    = t_ref/2 - t_edge
  let d_first = t_hit - floor((t_hit - 2n)/t_ref)*t_ref
  let d_delay = d_first - t_edge - d_pw
  if hit_kind = 2
    let d_delay = d_first
  end
  let d_count = floor((t_stop - d_delay)/t_ref)
  alter @vd_src[pulse] = [ $&vs 0 $&d_delay $&t_edge $&t_edge $&d_pw $&t_ref $&d_count ]

  let meas_pw = t_off - t_on - t_edge
  alter @vmeas_src[pulse] = [ 0 $&vs $&t_on $&t_edge $&t_edge $&meas_pw 1 1 ]

* ----------------------------------------------------------------------------
* Coincident edges
* ----------------------------------------------------------------------------
* Bisect the d delay on the output that takes the hit sample last: edge at
* the end of the period after t_hit for a rising d, beat one period later
* for a falling d. An early d leaves that output at the level rising.
  if hit_kind > 0
    let rising  = 1
    let t_short = t_hit + 1.95*t_clk
    set probe   = edge
    if hit_kind = 2
      let rising  = 0
      let t_short = t_hit + 2.95*t_clk
      set probe   = beat
    end
    let d_early = d_delay - 120p
    let d_late  = d_delay + 120p
    let q_high  = 0
    let bracket_errors = 0
    save v($probe)

    let step = -2
    while step < 18
      let d_try = (d_early + d_late)/2
      if step = -2
        let d_try = d_early
      end
      if step = -1
        let d_try = d_late
      end
      alter @vd_src[pulse] = [ $&vs 0 $&d_try $&t_edge $&t_edge $&d_pw $&t_ref $&d_count ]
      tran 10p $&t_short
      let q_high = v($probe)[length(v($probe)) - 1] gt vs/2
      destroy
      if step = -2
        if q_high ne rising
          let bracket_errors = bracket_errors + 1
        end
      end
      if step = -1
        if q_high eq rising
          let bracket_errors = bracket_errors + 1
        end
      end
      if step >= 0
        if q_high eq rising
          let d_early = d_try
        else
          let d_late = d_try
        end
      end
      let step = step + 1
    end

    let d_delay = (d_early + d_late)/2
    alter @vd_src[pulse] = [ $&vs 0 $&d_delay $&t_edge $&t_edge $&d_pw $&t_ref $&d_count ]
    let bracket_fs = (d_late - d_early)*1e15
    echo "$corner_name bracket_errors     = $&bracket_errors"
    echo "$corner_name bisection_step_fs  = $&bracket_fs"
  end

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
  save v(clk) v(d) v(beat) v(edge) v(xdut.q1) i(vdut) i(vclk_mtr) i(vd_mtr)
  tran 10p $&t_end

  let failures = 0
  let half     = vs/2
  let low      = 0.2*vs
  let high     = 0.8*vs

* input edges at the cell, in the running window
  let k_clk = hit + 30
  let k_d   = hit + 30
  let clk_rise_ps = -1
  let d_rise_ps   = -1
  meas tran clk_rise_ps trig v(clk) val=$&low rise=$&k_clk targ v(clk) val=$&high rise=$&k_clk
  meas tran d_rise_ps trig v(d) val=$&low rise=$&k_d targ v(d) val=$&high rise=$&k_d
  if clk_rise_ps < 0
    let failures = failures + 1
  else
    let clk_rise_ps = clk_rise_ps*1e12
  end
  if d_rise_ps < 0
    let failures = failures + 1
  else
    let d_rise_ps = d_rise_ps*1e12
  end

* crossing counts, a runt or a dip shows as a count that differs by level
  let points = length(v(edge))
  let e_now  = v(edge)[1, points - 1]
  let e_prev = v(edge)[0, points - 2]
  let b_now  = v(beat)[1, points - 1]
  let b_prev = v(beat)[0, points - 2]
  let edge_rise_low  = mean((e_now ge low) and (e_prev lt low))*(points - 1)
  let edge_rise_half = mean((e_now ge half) and (e_prev lt half))*(points - 1)
  let edge_rise_high = mean((e_now ge high) and (e_prev lt high))*(points - 1)
  let beat_rise_low  = mean((b_now ge low) and (b_prev lt low))*(points - 1)
  let beat_rise_half = mean((b_now ge half) and (b_prev lt half))*(points - 1)
  let beat_rise_high = mean((b_now ge high) and (b_prev lt high))*(points - 1)
  let edge_fall_low  = mean((e_now lt low) and (e_prev ge low))*(points - 1)
  let edge_fall_high = mean((e_now lt high) and (e_prev ge high))*(points - 1)
  let beat_fall_low  = mean((b_now lt low) and (b_prev ge low))*(points - 1)
  let beat_fall_high = mean((b_now lt high) and (b_prev ge high))*(points - 1)
  let edge_glitches = abs(edge_rise_low - edge_rise_half) + abs(edge_rise_high - edge_rise_half)
  let edge_glitches = edge_glitches + abs(edge_fall_low - edge_fall_high)
  let beat_glitches = abs(beat_rise_low - beat_rise_half) + abs(beat_rise_high - beat_rise_half)
  let beat_glitches = beat_glitches + abs(beat_fall_low - beat_fall_high)

* edge times, beat period and pulse width
  let period_min = 1e9
  let period_max = -1e9
  let width_min  = 1e9
  let width_max  = -1e9
  let extra      = abs(edge_rise_half - beat_rise_half)
  let t_first    = -1
  let t_last     = -1
  let k = 1
  while k <= edge_rise_half
    let t_up   = -1
    let t_down = -1
    meas tran t_up when v(edge)=$&half rise=$&k
    meas tran t_down when v(edge)=$&half fall=$&k
    if t_up < 0
      let failures = failures + 1
    end
    if t_down < t_up
      let failures = failures + 1
    end
    let width = (t_down - t_up)/t_clk
    let width_min = min(width_min, width)
    let width_max = max(width_max, width)
    if k > 1
      let period = (t_up - t_last)/t_ref
      let period_min = min(period_min, period)
      let period_max = max(period_max, period)
      if abs(period - n_beat) > 1
        let extra = extra + 1
      end
    else
      let t_first = t_up
    end
    let t_last = t_up
    let k = k + 1
  end

* supply current over whole beats, then in reset with the clocks stopped
  let i_run_ua   = -1
  let i_reset_na = -1
  if edge_rise_half >= 2
    meas tran i_run_ua avg i(vdut) from=$&t_first to=$&t_last
    let i_run_ua = -i_run_ua*1e6
  else
    let failures = failures + 1
  end
  let t_reset = t_off + 150n
  meas tran i_reset_na avg i(vdut) from=$&t_reset to=$&t_end
  let i_reset_na = -i_reset_na*1e9

* q1 one half period before and after the hit edge
  let t_q1 = t_hit - 0.5*t_clk
  let q1_before = -1
  meas tran q1_before find v(xdut.q1) at=$&t_q1
  let t_q1 = t_hit + 0.5*t_clk
  let q1_after = -1
  meas tran q1_after find v(xdut.q1) at=$&t_q1

* input capacitance from the charge drawn on the pins over whole beats
  let c_clk_ff = -1
  let c_d_ff   = -1
  if edge_rise_half >= 2
    let i_clk_in = i(vclk_mtr)*(i(vclk_mtr) gt 0)
    let i_d_in   = i(vd_mtr)*(i(vd_mtr) gt 0)
    let q_clk = -1
    let q_d   = -1
    meas tran q_clk integ i_clk_in from=$&t_first to=$&t_last
    meas tran q_d integ i_d_in from=$&t_first to=$&t_last
    let c_clk_ff = q_clk*t_clk/((t_last - t_first)*vs)*1e15
    let c_d_ff   = q_d*t_ref/((t_last - t_first)*vs)*1e15
  end

* report
  echo "$corner_name clk_rise_ps        = $&clk_rise_ps"
  echo "$corner_name d_rise_ps          = $&d_rise_ps"
  echo "$corner_name edge_pulses        = $&edge_rise_half"
  echo "$corner_name beat_rises         = $&beat_rise_half"
  echo "$corner_name beat_period_min    = $&period_min"
  echo "$corner_name beat_period_max    = $&period_max"
  echo "$corner_name edge_width_min     = $&width_min"
  echo "$corner_name edge_width_max     = $&width_max"
  echo "$corner_name extra_pulses       = $&extra"
  echo "$corner_name edge_glitches      = $&edge_glitches"
  echo "$corner_name beat_glitches      = $&beat_glitches"
  if hit_kind > 0
    echo "$corner_name q1_before_hit      = $&q1_before"
    echo "$corner_name q1_after_hit       = $&q1_after"
  end
  echo "$corner_name i_run_ua           = $&i_run_ua"
  echo "$corner_name i_reset_na         = $&i_reset_na"
  echo "$corner_name c_clk_ff           = $&c_clk_ff"
  echo "$corner_name c_d_ff             = $&c_d_ff"
  echo "$corner_name meas_failures      = $&failures"

* ----------------------------------------------------------------------------
* Reset state from the operating point
* ----------------------------------------------------------------------------
* With meas low and the clocks parked at each level, the operating point is
* the state the cell drifts to. Its current must match the transient reset
* current, and no gate node may sit away from the rails.
  destroy all
  alter @vmeas_src[pulse] = [ 0 $&vs 1 $&t_edge $&t_edge 1n 2 1 ]
  let op_i_max_na  = 0
  let op_mid_max_mv = 0
  save i(vdut) v(edge) v(xdut.run) v(xdut.q3_b) v(xdut.q4_b) v(xdut.edge_b)
  save v(xdut.front1) v(xdut.precharge1) v(xdut.qb1) v(xdut.q1)
  save v(xdut.front2) v(xdut.precharge2) v(xdut.qb2) v(xdut.q2)
  save v(xdut.front3) v(xdut.precharge3) v(xdut.qb3) v(xdut.q3)
  save v(xdut.front4) v(xdut.precharge4) v(xdut.qb4) v(xdut.q4)
  foreach clk_level 0 1
    foreach d_level 0 1
      let v_clk = $clk_level*vs
      let v_d   = $d_level*vs
      alter @vclk_src[pulse] = [ $&v_clk 0 1 $&t_edge $&t_edge 1n 2 1 ]
      alter @vd_src[pulse] = [ $&v_d 0 1 $&t_edge $&t_edge 1n 2 1 ]
      op
      let op_i_na = -i(vdut)*1e9
      let op_i_max_na = max(op_i_max_na, op_i_na)
      let nodes = vector(21)
      let k = 1
      while k <= 4
        set stage = $&k
        let nodes[4*k - 4] = v(xdut.front$stage)
        let nodes[4*k - 3] = v(xdut.precharge$stage)
        let nodes[4*k - 2] = v(xdut.qb$stage)
        let nodes[4*k - 1] = v(xdut.q$stage)
        let k = k + 1
      end
      let nodes[16] = v(xdut.run)
      let nodes[17] = v(xdut.q3_b)
      let nodes[18] = v(xdut.q4_b)
      let nodes[19] = v(xdut.edge_b)
      let nodes[20] = v(edge)
      let distance = 1e3*(vs/2 - abs(nodes - vs/2))
      let op_mid_max_mv = max(op_mid_max_mv, vecmax(distance))
      destroy all
    end
  end
  echo "$corner_name op_reset_i_max_na  = $&op_i_max_na"
  echo "$corner_name op_reset_mid_max_mv = $&op_mid_max_mv"

end
.endc

.end

* ----------------------------------------------------------------------------
* detector.sp : beat detector outputs against the reference clock
* ----------------------------------------------------------------------------
* make flow-detector adds the corner's models and the detector's netlist.
* Each output edge is timed from the reference edge before it at the
* detector's d input. The logic's clk_ref pin comes from an equal buffer of
* the reference ring, so it sees that edge at about the same time. The
* stress ring is slower by 1/(N - 1) of a period, so its edge drifts behind
* the reference by that much each cycle, and the outputs, one to three
* cycles after the sampler, come later than the detector's own
* clock-to-output delay. N is the smallest count in range, which gives the
* latest outputs. The earliest come at a large N, where the drift
* vanishes, so the least delay from the stress edge is the bound for hold.

* ----------------------------------------------------------------------------
* Supplies and timing
* ----------------------------------------------------------------------------
.include ../spice/lipod_timing.spice
.param fast    = 0
.param vsupply = 1.8
.param t_ref   = {fast ? t_timed_ff : t_timed_ss}
.param n_beat  = 23
.param t_clk   = {t_ref*n_beat/(n_beat - 1)}
.param t_edge  = 100p
.param t_on    = 10n
.csparam t_period = {t_ref}
.csparam t_stress = {t_clk}

vdut  vdd 0 {vsupply}
vaux  vdd_aux 0 {vsupply}

* ----------------------------------------------------------------------------
* Ring buffers
* ----------------------------------------------------------------------------
* The output buffer of lipod_ring, driven from a source with real edges.

.subckt ring_buffer in out vdd vss
xpa1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna1 mid in  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
xna2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
cmid mid vss 1f
.ends ring_buffer

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Both sources rest low and start 1 ns apart, so that the rings do not
* start in step.

vclk_src clk_src 0 pulse(0 {vsupply} 1n {t_edge} {t_edge} {t_clk/2 - t_edge} {t_clk})
vd_src   d_src   0 pulse(0 {vsupply} 2n {t_edge} {t_edge} {t_ref/2 - t_edge} {t_ref})
xclk clk_src clk vdd_aux 0 ring_buffer
xd   d_src   d   vdd_aux 0 ring_buffer
cwire_clk clk 0 10f
cwire_d   d   0 4f

vmeas_src meas_src 0 pwl(0 0 {t_on} 0 {t_on + t_edge} {vsupply})
rmeas     meas_src meas 1k

* ----------------------------------------------------------------------------
* Detector and logic pins
* ----------------------------------------------------------------------------
xdut vdd clk d meas beat edge 0 lipod_beat
cpin_beat beat 0 7f
cpin_edge edge 0 7f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* Every supply and temperature end of the ring's range at the corner's own
* process, timed at the period of that process (ngspice -D fast for ff).
if $?fast
  alterparam fast = 1
end

foreach vs 1.71 1.89
  foreach tc -20 105
    alterparam vsupply = $vs
    reset
    option temp = $tc
    let t_stop = 20e-9 + 3.5*23*t_period
    save v(clk) v(d) v(beat) v(edge)
    tran 10p $&t_stop

    let half = $vs/2
    let failures = 0

* ----------------------------------------------------------------------------
* Output edges after the reference edge before them
* ----------------------------------------------------------------------------
* Rises and falls of edge and rises of beat follow a rising reference
* edge. Falls of beat follow a falling one, because the sampler falls
* where the stress edge passes the reference's falling edge.
    let rise_min = 1
    let rise_max = -1
    let fall_min = 1
    let fall_max = -1
    let cq_min = 1
    let count = 0
    let is_beat = 0
    foreach signal edge beat
      let is_fall = 0
      foreach sense rise fall
        let k = 1
        let found = 1
        while found > 0
          let t_out = -1
          meas tran t_out when v($signal)=$&half $sense=$&k
          if t_out < 0
            let found = 0
          else
            let t_from = t_out - t_period
            let t_in = -1
            if is_beat & is_fall
              meas tran t_in when v(d)=$&half fall=1 td=$&t_from
            else
              meas tran t_in when v(d)=$&half rise=1 td=$&t_from
            end
            let t_clk_in = -1
            let t_from_clk = t_out - t_stress
            meas tran t_clk_in when v(clk)=$&half rise=1 td=$&t_from_clk
            if t_clk_in > 0
              let cq_min = min(cq_min, t_out - t_clk_in)
            else
              let failures = failures + 1
            end
            if t_in < 0
              let failures = failures + 1
            else
              let delay = t_out - t_in
              let count = count + 1
              if is_beat & is_fall
                let fall_min = min(fall_min, delay)
                let fall_max = max(fall_max, delay)
              else
                let rise_min = min(rise_min, delay)
                let rise_max = max(rise_max, delay)
              end
            end
            let k = k + 1
          end
        end
        let is_fall = 1
      end
      let is_beat = 1
    end

    let cq_min_ps = cq_min*1e12
    let rise_min_ps = rise_min*1e12
    let rise_max_ps = rise_max*1e12
    let fall_min_ps = fall_min*1e12
    let fall_max_ps = fall_max*1e12
    echo "vdd $vs temp $tc edges = $&count"
    echo "vdd $vs temp $tc clock_to_output_min_ps = $&cq_min_ps"
    echo "vdd $vs temp $tc after_rise_min_ps = $&rise_min_ps"
    echo "vdd $vs temp $tc after_rise_max_ps = $&rise_max_ps"
    echo "vdd $vs temp $tc beat_fall_min_ps = $&fall_min_ps"
    echo "vdd $vs temp $tc beat_fall_max_ps = $&fall_max_ps"
    echo "vdd $vs temp $tc failures = $&failures"
    destroy all
  end
end
.endc

.end

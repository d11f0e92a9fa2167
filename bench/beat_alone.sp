Lipod beat detector alone: clock-to-output delay
* ----------------------------------------------------------------------------
* beat_alone.sp : clock-to-output delay of the drawn detector
* ----------------------------------------------------------------------------
* clk and d come from sources with 100 ps edges through copies of the ring's
* output buffer (ring_buffer of flow/detector.sp), so the pins see real
* edges and a real source impedance. d changes at a falling clk edge, half a
* period before the rising edge that samples it, and beat follows on the
* second rising edge after that one. The delay is taken from that edge at
* the detector's clk pin to beat and to edge, at the 50 % points, for
* rising and falling d over three periods of d. beat and edge carry the 7 fF of the logic's
* pins. The clk period is the slow pairing's 2.70 ns of
* spice/lipod_timing.spice.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param t_clk  = 2.70n
.param t_edge = 100p
.param t_on   = 10n
.param n_half = 4
.param t_d    = {1n + 5.5*t_clk}
.param t_stop = {t_d + (6*n_half - 0.5)*t_clk}
.csparam t_clock = {t_clk}
.csparam t_end   = {t_stop}
.csparam half    = {vdd/2}

vdut vdd     0 {vdd}
vaux vdd_aux 0 {vdd}

* ----------------------------------------------------------------------------
* Ring buffers
* ----------------------------------------------------------------------------
* The output buffer of lipod_ring, as in flow/detector.sp.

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
* d is high for n_half clk periods and low for as many. meas rises through
* 1 kohm and releases the reset well before the first d edge. The run stops
* half a clk period before d would rise a fourth time.

vclk_src clk_src 0 pulse(0 {vdd} 1n {t_edge} {t_edge} {t_clk/2 - t_edge} {t_clk})
vd_src   d_src   0 pulse(0 {vdd} {t_d} {t_edge} {t_edge} {n_half*t_clk - t_edge} {2*n_half*t_clk})
xclk clk_src clk vdd_aux 0 ring_buffer
xd   d_src   d   vdd_aux 0 ring_buffer

vmeas_src meas_src 0 pwl(0 0 {t_on} 0 {t_on + t_edge} {vdd})
rmeas     meas_src meas 1k

* ----------------------------------------------------------------------------
* Detector and logic pins
* ----------------------------------------------------------------------------
xdut vdd clk d meas beat edge 0 lipod_beat
cpin_beat beat 0 7f
cpin_edge edge 0 7f

.control
set num_threads=1
save v(clk) v(beat) v(edge)
tran 5p $&t_end

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------
* Three rises and three falls of beat and three edge pulses are expected,
* each crossing 20, 50 and 80 % of the supply once, so a runt or a glitch
* shows as another count.
let failures = 0
let points = length(v(beat))
foreach signal beat edge
  let now  = v($signal)[1, points - 1]
  let prev = v($signal)[0, points - 2]
  foreach level 0.2 0.5 0.8
    let v_level = 2*half*$level
    let rises = mean((now ge v_level) and (prev lt v_level))*(points - 1)
    let falls = mean((now lt v_level) and (prev ge v_level))*(points - 1)
    if rises <> 3 | falls <> 3
      let failures = failures + 1
    end
  end
end

* ----------------------------------------------------------------------------
* Output edges after the rising clk edge before them
* ----------------------------------------------------------------------------
* Each output crossing is timed from the last rising clk crossing before it,
* found within one clk period.
let beat_rise_max = -1
let beat_fall_max = -1
let beat_min = 1
let edge_max = -1
let edge_min = 1
let is_edge = 0
if failures = 0
  foreach signal beat edge
    let is_fall = 0
    foreach sense rise fall
      let k = 1
      while k <= 3
        let t_out = -1
        meas tran t_out when v($signal)=$&half $sense=$&k
        let t_from = t_out - t_clock
        let t_in = -1
        meas tran t_in when v(clk)=$&half rise=1 td=$&t_from
        if t_out < 0 | t_in < 0 | t_in > t_out
          let failures = failures + 1
        else
          let delay = t_out - t_in
          if is_edge
            let edge_max = max(edge_max, delay)
            let edge_min = min(edge_min, delay)
          else
            let beat_min = min(beat_min, delay)
            if is_fall
              let beat_fall_max = max(beat_fall_max, delay)
            else
              let beat_rise_max = max(beat_rise_max, delay)
            end
          end
        end
        let k = k + 1
      end
      let is_fall = 1
    end
    let is_edge = 1
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "failures = $&failures"
if failures = 0
  let beat_max = max(beat_rise_max, beat_fall_max)
  let beat_max_ps = beat_max*1e12
  let output_max_ps = max(beat_max, edge_max)*1e12
  let beat_rise_ps = beat_rise_max*1e12
  let beat_fall_ps = beat_fall_max*1e12
  let beat_min_ps = beat_min*1e12
  let edge_max_ps = edge_max*1e12
  let edge_min_ps = edge_min*1e12
  echo "clock_to_output_ps = $&output_max_ps"
  echo "clock_to_beat_ps = $&beat_max_ps"
  echo "clock_to_beat_rise_ps = $&beat_rise_ps"
  echo "clock_to_beat_fall_ps = $&beat_fall_ps"
  echo "clock_to_beat_min_ps = $&beat_min_ps"
  echo "clock_to_edge_max_ps = $&edge_max_ps"
  echo "clock_to_edge_min_ps = $&edge_min_ps"
end
.endc

.end

# Lipod

Lipod is a beat-frequency aging odometer for a SKY130 application-processor
core. A fresh reference ring and a stressed ring oscillator run side by side.
A TSPC flip-flop clocked by the stress ring samples the reference ring, so its
output toggles at the beat frequency f_ref - f_stress, and the count logic
counts reference cycles between two rising beat edges:

    N = f_ref / (f_ref - f_stress)          df/f = (N2 - N1) / (N2 (N1 - 1))

A fixed MIM load makes the stress ring about 2.5 % slower than the reference,
and the trim bank slows the reference until the rings differ by about 1 %, so
N1 lands between 90 and 110. Aging only widens the gap, and at N = 94 a 0.1 %
drop of the stress frequency lowers N by about 8. The method is the silicon
odometer of "Process and Reliability Sensors for Nanoscale CMOS" (Section 2,
equations 1 to 3).

## 1. Block diagram

The analog blocks are transistors of the kit. The count logic is
SystemVerilog, run with the circuit through ngspice's d_cosim and Verilator.

    vdd ─┬─────────────────┬──────────────────────────────┐
    vstress ─┐             │                              │
        ┌────┴──────────┐  │  ┌──────────────┐  ref_out ┌─┴──────────┐ clk_ref ┌─────────────┐
        │ lipod_header  ├──┼─►│ lipod_ring   ├─────────►│            ├────────►│ lipod_count │─► n[7:0]
        └───────────────┘  │  │ + lipod_trim │  str_out │ lipod_beat │ beat,   │  (clk_ref)  │─► done
        ┌───────────────┐  │  ├──────────────┤ ────────►│ TSPC, edge │ edge    │             │─► ovf
        │ lipod_header  ├──┴─►│ lipod_ring   │          └────────────┘────────►└─────────────┘
        └───────────────┘     │ + skew MIM,  │
     stress, meas ───────────►│ dummy trim   │
                              └──────────────┘

The blocks are placed in the files listed in the following table.

| Block        | View         | File                          | Contents |
|--------------|--------------|-------------------------------|----------|
| lipod_ring   | xschem leaf  | `xschem/lipod_ring.sch`       | NAND2 enable and six inverters (nfet W 2.2 L 0.40 um, pfet W 5.6 L 0.15 um), one 57 fF MIM per node, two equal output buffers, `tap` node |
| lipod_trim   | xschem leaf  | `xschem/lipod_trim.sch`       | 5-bit binary bank of 31 switched nfet_01v8 units (W 0.64 L 0.30 um) on `tap` |
| lipod_header | xschem leaf  | `xschem/lipod_header.sch`     | vdd and vstress PMOS headers, break-before-make, max-rail selector, rail clamp |
| lipod_beat   | xschem leaf, drawn | `xschem/lipod_beat.sch`, `layout/lipod_beat.tcl` | TSPC sampler, three more TSPC stages, beat from the third, edge pulse from the second and fourth, reset while meas is low |
| lipod_core   | SPICE, drawn | `spice/lipod_core.spice`, `layout/lipod_core.tcl` | both rings and headers, trim bank, 22 fF skew MIM and dummy bank on the stress ring |
| lipod_top    | SPICE        | `spice/lipod_top.spice`       | core, detector, dummy clock load |
| lipod_count  | SystemVerilog| `rtl/lipod_count.sv`          | run reset, beat synchroniser, 3- and 8-cycle windows as shift rows, counter in two halves with a registered carry, latch a cycle after the closing edge, done, ovf |
| lipod_model  | SystemVerilog, real | `model/lipod_model.sv`, `model/lipod_ring_model.sv`, `model/lipod_beat_model.sv` | real-number rings and detector around `rtl/lipod_count.sv`, fitted per corner (`doc/model.rst`) |
| flow         | ORFS, sky130hd | `flow/`                     | the count logic placed and routed by the kit's stock flow, timed at each Liberty pairing |

## 2. Results

Every transistor figure is after trim and comes from the whole circuit
with both drawn blocks, the core and the detector, as their extracted
netlists. "CI run de1d1d1" is the clean-clone run of `.ci/run` on commit de1d1d1
(2026-12-25, empty HOME, alone on the machine), which gave SIGNOFF PASS on
`signoff/lipod.toml` (28 of 28 rows, 4 faults, the two stretch rows
printed), on `signoff/lipod_core.toml` and on `signoff/lipod_beat.toml`.
The DC rows are rows of the project, beyond the specification.
`doc/extraction.rst` sets the figures of the run before the DC stress
mode (CI run 534cfe4) against the schematic, and `doc/datasheet.rst`
gives every row at each corner of CI run de1d1d1.

| Row | Limit | Figure (worst) | Run |
|-----|-------|----------------|-----|
| function_typical | at most 1.5 counts | 0.69 counts at tt | extracted, CI run de1d1d1 |
| function | at most 1.5 counts | 0.69 counts (tt); 0.31 (ss), 0.01 (ff) | extracted, CI run de1d1d1 |
| startup | at most 50 ns | 23.3 ns (ss) | extracted, CI run de1d1d1 |
| ref_slowest | at least 200 MHz | 213.3 MHz (ss, 105 C, 1.71 V, code 31) | extracted, CI run de1d1d1 |
| counter_clock | at least 0 % | 7.86 % (ff, -20 C, 1.89 V) | extracted, CI run de1d1d1 |
| counter_clock_passives | at least 0 % | 8.49 % (ss with low MIM, -20 C, 1.89 V, against 2.70 ns) | extracted, CI run de1d1d1 |
| resolution | at least 4 counts | 7 counts (tt and ss, 0.1 % shift); 10 (ff) | extracted, CI run de1d1d1 |
| accuracy_1pct | at most 0.08 points | 0.020 points (ff, 1 %) | extracted, CI run de1d1d1 |
| accuracy_3pct | at most 0.3 points | 0.130 points (tt, 3 %) | extracted, CI run de1d1d1 |
| zero_shift | at most 15 % | 7.08 % (ff, 105 C, 1.89 V) | extracted, CI run de1d1d1 |
| trim | 90 to 110 counts | 90.05 to 99.59 counts over 30 samples (worst ss sample 1) | extracted, CI run de1d1d1 |
| meas_time | at most 1.5 us | 0.821 us (ss, -20 C, 1.71 V) | extracted, CI run de1d1d1 |
| power | at most 2 mW | 1.982 mW (tt): 1.600 analog, 0.382 count logic | extracted, routed logic, CI run de1d1d1 |
| model_agreement | at most 4 counts | 0.69 counts (ff); 0.50 (ss), 0.03 (tt) | model against the extracted blocks, CI run de1d1d1 |
| model_agreement_range | at most 4 counts | 1.68 counts (tt); 0.50 (ss), 1.15 (ff), worst of the four supply and temperature ends | model against the extracted blocks, CI run de1d1d1 |
| model_accuracy_1pct | at most 0.08 points | 0.027 points (ss) | model, CI run de1d1d1 |
| model_accuracy_3pct | at most 0.3 points | 0.114 points (tt) | model, CI run de1d1d1 |
| logic_bench | 0 failed checks | 0 | RTL and model in Icarus, CI run de1d1d1 |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus, CI run de1d1d1 |
| logic_setup | at least 0 ns | 0.069 ns (ss pairing) | routed logic, CI run de1d1d1 |
| logic_hold | at least 0 ns | 0.067 ns (ss pairing) | routed logic, CI run de1d1d1 |
| logic_pulse | at least 0 ns | 0.121 ns (ss pairing) | routed logic, CI run de1d1d1 |
| logic_route | 0 violations | 0 DRC markers, 0 opens, 0 antenna violations | routed logic, CI run de1d1d1 |
| dc_hold | at most 50 mV | 0.26 mV (ff); 0.003 (tt, ss) | extracted, CI run de1d1d1 |
| dc_ref_clamped | at most 50 mV | 0.013 mV (ff) | extracted, CI run de1d1d1 |
| dc_meas_time | at most 1.5 us | 0.628 us (ss, 105 C, 1.71 V) | extracted, CI run de1d1d1 |
| dc_resolution | at least 4 counts | 7 counts (ss, 0.1 % shift); 8 (tt), 10 (ff) | extracted, CI run de1d1d1 |
| powerdown (stretch) | at most 10 uA | 1.48 uA (ff, 105 C, 1.89 V) | extracted, CI run de1d1d1 |
| repeatability (stretch) | at most 1 count | **missed**: 1.47 counts (ss), 1.38 (ff), 1.32 (tt); estimate from .noise | extracted, CI run de1d1d1 |
| core alone, ref_floor | at least 200 MHz | 230.6 MHz (ss); 300.1 (tt), 367.0 (ff) | extracted, `signoff/lipod_core.toml`, CI run de1d1d1 |
| core alone, pulling | at most 100 ppm | 18.6 ppm (ff); 18.1 (tt), 16.8 (ss) | extracted, `signoff/lipod_core.toml`, CI run de1d1d1 |
| core alone, ring_coupling | at most 0.01 fF | 0 fF | extracted, `signoff/lipod_core.toml`, CI run de1d1d1 |
| core DRC, LVS and LEF | zero errors, match | DRC clean in KLayout and Magic, LVS matched (463 devices), LEF true of the layout | `signoff/lipod_core.toml`, CI run de1d1d1 |
| detector alone, clock_to_output | at most 830 ps | 725 ps (ss, clk to edge; 582 ps to beat) | extracted, `signoff/lipod_beat.toml`, CI run de1d1d1 |
| detector DRC, LVS and LEF | zero errors, match | DRC clean in KLayout and Magic, LVS matched (72 devices), LEF true of the layout | `signoff/lipod_beat.toml`, CI run de1d1d1 |

The routed count logic has 187 standard cells (fill and tap cells left
out), 2238 um2 of cell area in a 4880 um2 core. Its slack at each pairing
of `spice/lipod_timing.spice`, with a 5 % derate and the detector's delays
from its extracted netlist, is listed in the following table (CI run de1d1d1).

| Pairing | Liberty | Period | Setup slack | Hold slack | Pulse-width slack |
|---------|---------|--------|-------------|------------|-------------------|
| ss | sky130_fd_sc_hd__ss_n40C_1v60 | 2.70 ns | 0.069 ns | 0.067 ns | 0.121 ns |
| ff | sky130_fd_sc_hd__ff_n40C_1v65 | 2.15 ns | 0.512 ns | 0.117 ns | 0.552 ns |

In DC stress the stress ring draws 1.57 uA from vstress at ff (1.89 V,
105 C, vstress 1.71 V), and the NAND's stack node floats at 1.23 to
1.35 V, about 0.6 V below the stress rail (CI run de1d1d1, printed and not held).
The trim bank gives 0.109 to 0.111 % a code at tt, 0.102 to 0.104 % at ss
and 0.116 to 0.118 % at ff over the CI samples, a range of at least
3.149 % (ss). The 30 mismatch samples at ss and at ff, run once outside
CI on the extracted core before the dc pin was drawn, gave N1 of 90.02 to
100.51 with one sigma of the code-0 gap at 0.366 % (ss) and 0.318 % (ff)
(`doc/mismatch.rst`).

The datasheet's plots are made by `make datasheet` from the same run:

![Count and derived shift](doc/lipod_shift.png)

![Reference frequency](doc/lipod_ring.png)

![N1 after trim](doc/lipod_trim.png)

## 3. Pins

The pins of lipod_top and the count logic are listed in the following table.

| Pin       | Direction | Description |
|-----------|-----------|-------------|
| vdd       | supply    | nominal core rail, 1.71 to 1.89 V |
| vstress   | supply    | stress rail, 1.71 to 1.95 V |
| vss       | ground    | |
| rst_n     | in        | power-on reset of the logic, asynchronous |
| stress    | in        | stress mode, stress ring on vstress, reference clamped |
| meas      | in        | measure mode, both rings on vdd, count runs |
| dc        | in        | DC stress, holds the stress ring still in stress mode, static while stress is high |
| t[4:0]    | in        | reference trim code, static during a measurement |
| n[7:0]    | out       | latched count, held until the next measurement |
| done      | out       | n valid, cleared when meas falls |
| ovf       | out       | no second beat edge within 255 reference cycles |

## 4. Operation

The mode pins set the state of each block as listed in the following
table.

| stress | meas | dc | Stress ring | Reference ring | Detector and logic |
|--------|------|----|-------------|----------------|--------------------|
| 0 | 0 | x | clamped | clamped | reset |
| 1 | 0 | 0 | oscillating from vstress (AC stress) | clamped | reset |
| 1 | 0 | 1 | on vstress, enable low, standing still (DC stress) | clamped | reset |
| x | 1 | x | on from vdd | on from vdd | run |

With stress and meas low both ring rails are clamped to vss and the detector
is held in reset. In stress mode the stress ring runs from vstress while the
reference rail stays clamped, so the reference stays fresh. With dc high the
stress ring's enable stays low, so the ring stands still on vstress (DC
stress). dc changes only while stress is low, and meas overrides it. When
meas rises both rings run from vdd through identical headers. The logic
releases its run reset on the reference clock, blanks the start-up edges,
clears its counter on the first accepted beat edge and latches n on the
second.

Every rise or fall of the beat opens a 3-cycle window that covers its own
bounce, and an edge inside it only restarts that window. A rise outside it
restarts an 8-cycle window and is accepted once 8 cycles have passed since
the last such rise, after reset as after any count. Two true falls between
the accepted rises raise ovf, so a beat too fast to count never latches a
plausible N. The smallest N counted right is 13.50 to 20.75 over beat duties
of 40 to 60 % (`tb/lipod_count_tb.sv`), below the smallest N in range (about
23). The detector moves its outputs just after a rising reference edge, so
the synchroniser's first stage samples on the falling edge. The count is
built for the ring's fastest clock: every path between registers is short
(windows as rows of flip-flops, a counter in two 4-bit halves with a carry
registered a cycle ahead, terminal count from registered flags of each
half), and n is loaded a cycle after the closing edge, so done rises 4
reference cycles after it. The reference clock runs through the whole
measurement, so registers that hold still are clocked through the flow's
clock gate (OPENROAD_CLKGATE, the kit's dlclkp latch gate). The windows and
the registered events take the clock only while a window fills or an edge
arrives, and the result registers (n, done, ovf) only in the cycle that
loads them.

Trim is set once at 1.8 V and 27 C. The search simulates codes 0 and 31,
predicts the first code whose N reaches 90 from the ring gap 1/N, which the
code moves almost linearly, and confirms that code and the one below.
Every code is judged from the two ring periods over a 40 ns window, which
holds less than a beat. `make window-check` sets that window against whole
beats at the trimmed code (`doc/failures/ring_pulling_window.rst`).

Firmware converts two counts with the Tcl package in `tcl/lipod`
(`lipod::shift N1 N2`). The counter gives N from 8 to 254; 255 is the
overflow value, and every count the counter cannot give is refused with its
own message.

## 5. Layout

The core is drawn by one Magic script, `layout/lipod_core.tcl`, which `make
layout` runs in batch with the kit's magicrc. Devices come from the kit's
own generators, and the script places them from small tables and draws
every wire. The GDS is build output. The core measures 148.8 x 321.9 um,
47,900 um2.

![Drawn core](doc/lipod_core_layout.png)

The two rings are interleaved stage by stage in one row, in the
common-centroid order R0 S0 S1 R1 R2 S2 S3 R3 R4 S4 S5 R5 R6 S6, followed
by the four output buffers as Sa Ra Rb Sb. Every column has the same
7.1 um pitch, so both rings carry 24 pitches of stage wiring. Each column
joins its pfets and nfets inside itself and takes its lines to its own
ring's channel, the reference channel above the pfet row and the stress
channel below the nfet row, where every node runs on its own track between
grounded shields. A grounded fence of substrate tap, poly, li, met1 and
met2 stands on every column boundary, every column has its own n-well tied
to its ring's rail, and each node's MIM sits over its own stage with the
bottom plates in one met3 plate tied to vss. The trim bank above and the
dummy bank below mirror each other at the two taps, reached by shielded
routes, and the skew MIM sits at the stress tap. The two headers are one
cell placed mirrored, each with its clamp.

No capacitance is extracted between switching nets of the two rings, where
the mirrored drawing before it held 0.55 fF between the two taps
(`doc/coupling.rst`), and a threshold gradient of 1 mV per 100 um moves the
trimmed N1 by 0.157 counts along the row and 0.002 counts across it,
against 3.0 counts across the axis of the mirrored drawing
(`doc/gradient.rst`, `make gradient` on commit 5d91c1d).

The core's pins, in the order of its subcircuit and its LEF, are listed in
the following table.

| Pin      | Direction | Use    | Layer | Description |
|----------|-----------|--------|-------|-------------|
| vdd      | inout     | power  | met4  | nominal rail, feeds both headers in measure mode |
| vstress  | inout     | power  | met4  | stress rail, feeds the stress ring's header in stress mode |
| vss      | inout     | ground | met4  | ground of the rings, clamps, shields and MIM bottom plates |
| stress   | input     | signal | met3  | stress mode, stress ring on vstress |
| meas     | input     | signal | met4  | measure mode, both rings on vdd |
| dc       | input     | signal | met3  | DC stress, stress ring held still in stress mode |
| t0 to t4 | input     | signal | met2  | reference trim code, t0 the lowest bit |
| ref_a    | output    | signal | met2  | reference ring buffer, drives the detector's d |
| ref_b    | output    | signal | met2  | reference ring buffer, clocks the count logic |
| str_a    | output    | signal | met2  | stress ring buffer, clocks the detector |
| str_b    | output    | signal | met2  | stress ring buffer, drives a dummy load equal to the count logic's clock pin |

The beat detector is drawn by `layout/lipod_beat.tcl` in the same way, as
one row of slots, each a pfet over an nfet with their gate contacts facing
across a narrow gap: the three TSPC stages, the beat buffer, the fourth
stage, the edge gate and the meas buffer. A stage's own nets run on two
met3 tracks in the gap and clk, run, d, q2 and the ports on met3 above the
vdd rail. d and clk enter on the west edge on met3 and run the same length
to the sampler's first slot, meas enters on the east edge and beat and edge
leave by the north edge above their drivers. The cell measures 65.4 x 9.4 um,
615 um2. `signoff/lipod_beat.toml` holds its DRC in KLayout and Magic, LVS
(72 devices against the flat schematic that `make lvs` builds) and its
clock-to-output delay at ss, held to the 0.83 ns that the count logic's
input delay covers. Extraction puts 18 fF on its clk line and 2 to 10 fF
on its stage nodes, so the drawn detector takes 725 ps from clk to edge at
ss where its schematic took 413 ps, and the flow's input delays were
rerun on its extracted netlist (`doc/failures/beat_layout_delay.rst`).
Every bench of `signoff/lipod.toml` simulates both drawn blocks
extracted.

![Drawn beat detector](doc/lipod_beat_layout.png)

The detector's pins, in the order of its subcircuit and its LEF, are listed
in the following table.

| Pin  | Direction | Use    | Layer | Description |
|------|-----------|--------|-------|-------------|
| vdd  | inout     | power  | met1  | supply rail, nominal core rail |
| clk  | input     | signal | met3  | stress ring clock from str_a, west edge |
| d    | input     | signal | met3  | reference ring from ref_a, sampled on the rising clk, west edge |
| meas | input     | signal | met3  | holds every stage in reset while low, east edge |
| beat | output    | signal | met3  | beat at f_ref - f_stress from the third stage, north edge |
| edge | output    | signal | met3  | pulse two stress periods wide at each rising beat, north edge |
| vss  | inout     | ground | met1  | ground rail |

The LEF abstracts of both blocks are committed under `lef/`. `make layout`
writes them with Magic's `lef write` at the end of each layout script, and
each block's configuration holds the committed file equal to the one just
built.

`signoff/lipod_core.toml` holds the core alone: DRC in KLayout and Magic,
LVS against the flat schematic that `make lvs` builds
(`build/lvs/lipod_core.spice`, without estimated wire loads), the
reference floor at code 31, the pulling row (reference period swing over
one beat at code 0, `tcl/bench/pulling.tcl`), the summed capacitance
between switching nets of the two rings (`tcl/bench/coupling.tcl`) and the
layout fault. Extraction gives 14 to 36 fF of wiring on each ring node
where the schematic estimated 2 fF, so the extracted rings run about 15 %
slower than the schematic. Magic also counts the met4 over met3 overlap
inside each MIM, about 2 fF on a ring node, on top of the MIM model. That
error is the same on both rings.

## 6. Use

`signoff` is a tool that this project needs; it is installed on the design
machines and in CI. It runs the benches at the corners and holds every figure
to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While items stand in `signoff/pending`, CI accepts SIGNOFF OPEN,
and the pending list is printed with every run.

Two commands do all the set-up and the work:

    make odometer    # trim, N1, a 1 % threshold step on the stress ring, N2, and df/f at tt
    make test        # builds from source, runs every test and the whole sign-off

`make odometer` prints each step as it is reached, on the extracted core
and detector:

    $ make odometer
      trim code                                          14
      N1                                                 92
      aging step on the stress ring (mV of threshold)    5.99092
      N2                                                 49
      stress frequency shift from the ring periods (%)   -0.991387
      df/f from N1 and N2 (%)                            -0.964342

    shift tt shift_pct=1.0: aged_nfets=12, aged_pfets=12, aged_w_um=75.32, trim_code=14, n1=92, ...
    row resolution, met: 43 counts (at least 4) at tt shift_pct=1.0
    ...

This output is that of `make odometer` in a clean clone of commit de0156f
with an empty HOME, which took 399 s of wall time (355 CPU seconds in the
shift bench) on a machine shared with two other sign-off runs. Each step
line appears as the step ends, the first after about four minutes.

`make test` is what `.ci/run` calls. It builds the leaf netlists with
xschem, the d_cosim library with Verilator, the GDS of the core and the detector
with Magic and their flat LVS schematics, and the count logic through the stock flow, runs
the Tcl tests (tcltest), the count logic's testbench in Icarus, and
`signoff run` on `signoff/lipod.toml`, `signoff/lipod_core.toml` and
`signoff/lipod_beat.toml`.
`make datasheet RUN=build/signoff/lipod LABEL="..."` then makes the
datasheet's tables and plots from that run (gnuplot from Debian).

The clean-clone CI run de1d1d1 took 3690 s of wall time on 8 cores, alone
on the machine (CI run d5fcca6, before the power bench ran the routed
logic, took 2152 s). The whole circuit's configuration runs at `-j 8`
beside the two drawn blocks' configurations at `-j 3`. Its rows took
2922 s and its four faults 671 s, and the core alone ended within the
rows' time. The power bench's run with the routed count logic on
transistors is one job of 1627 CPU seconds, and it ran last, alone for
about the final 20 minutes of the rows.

Every transistor bench prints its own CPU time as the figure `cpu_s`: the
CPU seconds of the bench process and of every child it waited for, read
from `/proc` because ngspice's `rusage` on these machines prints elapsed
time under its CPU keywords. `make cpu RUN=build/signoff/lipod` sums them
per bench and corner from a run's folder. The CPU seconds of each bench of
`signoff/lipod.toml` in CI run de1d1d1 are listed in the following table.
The logic and flow benches run no transistors and are not timed.

| Bench | Runs | tt | ss | ff | CPU s |
|-------|------|----|----|----|-------|
| shift | 9 | 1458 | 1572 | 1306 | 4336 |
| trim | 30 | 787 | 730 | 832 | 2350 |
| power | 1 | 1627 | | | 1627 |
| dc_shift | 3 | 389 | 426 | 365 | 1179 |
| model | 3 | 410 | 376 | 378 | 1163 |
| zero_shift | 12 | 339 | 345 | 386 | 1070 |
| function | 3 | 299 | 365 | 287 | 951 |
| dc_meas_time | 2 | | 565 | | 565 |
| meas_time | 2 | | 526 | | 526 |
| ring | 12 | | 331 | 176 | 507 |
| jitter | 3 | 89 | 79 | 105 | 272 |
| dc_hold | 3 | 22 | 21 | 22 | 65 |
| powerdown | 1 | | | 48 | 48 |
| Total | 84 | 5419 | 5335 | 3904 | 14658 |

The nine shift runs carry a third of it. Every bench finds its own trim
code, so the run makes about 68 trim searches, 30 of them on the trim row.
The DC stress benches take 1809 CPU seconds, and the power bench 1627,
most of it in its run with the routed logic. The benches whose circuits
did not change took 0 to 40 % more CPU seconds than in CI run d5fcca6
(shift 4336 against 3907), so the machine's speed varies by about that
much between runs. The search's simulated time has not been cut yet
(codes 0 and 31 in one transient, for example).

## 7. Verification

The benches are Tcl command benches that run the whole circuit, as
transistors with the count logic in d_cosim, in one ngspice session per
corner and sample (`tcl/bench/`). The core and the beat detector are
simulated as their extracted netlists (capacitance only). One session keeps
its mismatch sample across the trim search, because trim bits are bench
sources changed with `alter`.

The power bench finds the trim code in that session, then runs a second
deck in which the routed count logic is on transistors: the flow's routed
netlist on the kit's cell netlists, each net loaded with its total
capacitance from the flow's SPEF (`make routed`, `tcl/routed_netlist.tcl`,
`bench/logic_routed.cir`). The reference ring clocks it through the clock
input cell, and its supply is counted with both analog rails from 25 ns
after meas rises to done. The input cells stay on a supply of their own.

Aging is a threshold shift added to the kit's own `delvto` of every device of
the stress ring, positive on nfets and negative on pfets. signoff renumbers
the extracted core's devices, so the stress ring's devices are found by
their nets (drain or source on a ring node, the NAND stack, a buffer net,
the tap or an output, with the trim units left out by their gates) and held
against the ring schematic's count and summed width; the shift bench prints
both (`aged_nfets`, `aged_pfets`, `aged_w_um`). ngspice takes a changed
`delvto` only at the start of an analysis, and d_cosim starts its logic
afresh with each analysis, so N1 and N2 come from two transients. The
sequence of measurements without a reset is covered by the logic
testbench (`tb/lipod_count_tb.sv`) and by the logic bench around the model.

DC stress has benches of its own. `whole.tcl dc_hold` enters DC stress from
power-down and holds ring0 to ring6 of the stress ring, the tap and both
buffer outputs at their static levels over the last 30 ns of a 100 ns run,
each high node against the ring's rail sample by sample. The NAND's stack
node floats between its two off devices, so it is printed with the vstress
current and not held. `whole.tcl dc_meas_time` times the measurement from
DC stress with dc still high, which meas must override. The shift bench in
its dc mode ages only the stress-ring devices under gate bias with the
enable low, an nfet with its gate high or a pfet with its gate low
(`lipod::dc_stressed`), and holds that set against the same rule on the
ring's schematic. The set is 6 nfets and 6 pfets, 38.24 um in all: the
pfets of stages 2, 4 and 6 and the nfets of stages 1, 3 and 5, which set
the period's shift, with the enable pfet, the NAND's ring-input nfet and
four buffer devices.

The benches set ngspice's `xtrtol` to 7. Any XSPICE device otherwise cuts
trtol to 1, which doubles the time steps on the rings and, with a 30 ps
step bound, comes no closer to a 5 ps reference run (N 46.47 against 46.34,
where trtol 1 at 20 ps gave 46.51). A whole-circuit run stops 2 ns after
done rises.

The real-number model (`model/`, `doc/model.rst`) is fitted at each corner
by the `model` bench from transients of the extracted core, each judged
over the trim search's 40 ns window: the trim search at 1.8 V and 27 C,
code 0 at the four ends of the supply and temperature range and at 1.8 V
and 27 C, code 31 at the four ends for the trim step's law, and three
threshold shifts (8, 16 and 24 mV), with the gap 1 - f_stress/f_ref fitted
as a quantity of its own. The trimmed code at the corner is the check
point and is never fitted. The bench then runs the model with the count
logic in Icarus: the zero-shift N at the corner against the transistors'
N at the check point, the full shift sweep to 3 % with N1 and N2 counted
by the RTL and converted as firmware does, and the zero-shift N at the
four ends against the transistors' trimmed runs there (`n_range_error`,
at most 1.75 counts in the runs of `doc/model.rst`). The logic bench
(`tb/lipod_logic_tb.sv`, `make logic-bench`) drives the count logic
through the model's rings and detector: known answers
over the shift sweep, measurements in a row, bounce on both beat edges,
beat duties of 40 to 60 % down to the smallest N, overflow and meas
falling mid-count. It prints every failed check and the figure
`failures`.

The count logic goes through the kit's stock OpenROAD flow for sky130hd
(`make flow`, `flow/config.mk`) with CORNERS = slow fast on the two
Liberty files of `spice/lipod_timing.spice`. The `flow` bench times the
routed design with its extracted parasitics in one OpenROAD session per
pairing, each at its own period with a 5 % derate on cells and nets, and
reads the detailed-route markers, opens and antenna violations. beat and
edge are constrained from the detector's clock-to-output delay at the
clk_ref port (0.37 to 1.20 ns at ss, 0.24 to 0.79 ns at ff, from the
detector deck of `make flow-detector` on the drawn detector), so the half-period path through
the clock tree into the falling-edge first stage is timed for setup and
hold.

The slow Liberty is timed at the slow ring's fastest period over supply,
temperature and passives (`spice/lipod_timing.spice`). The slow process with
low MIM gives that period, so it is held as its own row,
`counter_clock_passives`, in `signoff/lipod.toml`.

Repeatability is an estimate and not a simulation of noise in time, which
ngspice's transient does not have. `tcl/bench/jitter.tcl` takes the trimmed
count, the ring periods and the vdd current from the whole circuit, runs
`.noise` on the ring's inverter nfet and pfet at half that current with the
drain at half the supply (`bench/jitter_noise.cir`), and turns the white and
flicker parts of their noise into the spread of N over one count window
(`tcl/lipod/jitter.tcl`, with the equations). Flicker noise is integrated
from 1 Hz.

Each block's shortest bench was run once outside CI at the corners that the
ranges allow beyond the three of the sign-off (`make crossings`,
`doc/crossings.rst`). The mismatch contributors and the 30-sample trim runs
are in `doc/mismatch.rst`. The design review of the plan is kept in
`doc/design_review.rst`, and each design failure met is described in
`doc/failures/`.

## 8. Open items

Items not met are listed in `signoff/pending`, which CI prints. Only the
stretch row `repeatability` stands there, missed after three recorded
attempts, at 1.32 to 1.47 counts in CI run de1d1d1, an estimate from
.noise by `tcl/bench/jitter.tcl`
(`doc/failures/ring_flicker_repeatability.rst`). Meeting it at N = 110
would need about 2.3 times the ring power, beyond the power row.

One sigma of the code-0 gap is 0.366 % at ss over 30 samples of the
extracted core, above the 0.33 % budgeted for the trim window, while both
sides of the window keep more than four sigma (`doc/mismatch.rst`,
section 4). The array of stress rings sharing one reference and one
counter is later work.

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
| lipod_ring   | xschem leaf  | `xschem/lipod_ring.sch`       | NAND2 enable and six inverters, one 44 fF MIM per node, two equal output buffers, `tap` node |
| lipod_trim   | xschem leaf  | `xschem/lipod_trim.sch`       | 5-bit binary bank of 31 switched nfet_01v8 units on `tap` |
| lipod_header | xschem leaf  | `xschem/lipod_header.sch`     | vdd and vstress PMOS headers, break-before-make, max-rail selector, rail clamp |
| lipod_beat   | xschem leaf  | `xschem/lipod_beat.sch`       | TSPC sampler, two more TSPC stages, edge detector, reset while meas is low |
| lipod_core   | SPICE        | `spice/lipod_core.spice`      | both rings and headers, trim bank, 11 fF skew MIM and dummy bank on the stress ring |
| lipod_top    | SPICE        | `spice/lipod_top.spice`       | core, detector, dummy clock load |
| lipod_count  | SystemVerilog| `rtl/lipod_count.sv`          | run reset, beat synchroniser, 8-cycle blanking, counter, latch, done, ovf |

## 2. Pins

The pins of lipod_top and the count logic are listed in the following table.

| Pin       | Direction | Description |
|-----------|-----------|-------------|
| vdd       | supply    | nominal core rail, 1.71 to 1.89 V |
| vstress   | supply    | stress rail, 1.71 to 1.95 V |
| vss       | ground    | |
| rst_n     | in        | power-on reset of the logic, asynchronous |
| stress    | in        | stress mode, stress ring on vstress, reference clamped |
| meas      | in        | measure mode, both rings on vdd, count runs |
| t[4:0]    | in        | reference trim code, static during a measurement |
| n[7:0]    | out       | latched count, held until the next measurement |
| done      | out       | n valid, cleared when meas falls |
| ovf       | out       | no second beat edge within 255 reference cycles |

## 3. Operation

With stress and meas low both ring rails are clamped to vss and the detector
is held in reset. In stress mode the stress ring runs from vstress while the
reference rail stays clamped, so the reference stays fresh. When meas rises
both rings run from vdd through identical headers. The logic releases its run
reset on the reference clock, blanks the start-up edges, clears its counter on
the first accepted beat edge and latches n on the second.

A rising beat edge is accepted only after 8 quiet reference cycles, and any
rise or fall of the beat restarts that count, so bounce at either beat edge is
never taken as a beat. The window is the same after reset as after any count.
The detector moves its outputs just after a rising reference edge, so the
synchroniser's first stage samples on the falling edge.

Trim is set once at 1.8 V and 27 C. The search simulates codes 0 and 31,
predicts the first code whose N reaches 90 from the ring gap 1/N, which the
code moves almost linearly, and confirms that code and the one below.
Firmware converts two counts with the Tcl package in `tcl/lipod`
(`lipod::shift N1 N2`).

## 4. Results

Every figure is after trim and comes from the schematic, with estimated wire
loads, unless it says otherwise. The core is not drawn yet, so no figure is
extracted. The figures are listed in the following table with the run that
made each one.

| Row | Limit | Figure | Run |
|-----|-------|--------|-----|
RESULTS_TABLE

## 5. Use

`signoff` is a tool that this project needs; it is installed on the design
machines and in CI. It runs the benches at the corners and holds every figure
to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While items stand in `signoff/pending`, CI accepts SIGNOFF OPEN,
and the pending list is printed with every run.

Two commands do all the set-up and the work:

    make odometer    # trim, N1, a 1 % threshold step on the stress ring, N2, and df/f at tt
    make test        # builds from source, runs every test and the whole sign-off

`make test` is what `.ci/run` calls. It builds the leaf netlists with xschem
and the d_cosim library with Verilator, runs the Tcl tests (tcltest), the
count logic's testbench in Icarus, and `signoff run signoff/lipod.toml`.

## 6. Verification

The benches are Tcl command benches that run the whole circuit, as
transistors with the count logic in d_cosim, in one ngspice session per
corner and sample (`tcl/bench/`). One session keeps its mismatch sample
across the trim search, because trim bits are bench sources changed with
`alter`.

Aging is a threshold shift added to the kit's own `delvto` of every device of
the stress ring, positive on nfets and negative on pfets. ngspice takes a
changed `delvto` only at the start of an analysis, and d_cosim starts its
logic afresh with each analysis, so N1 and N2 come from two transients. The
sequence of two measurements without a reset is covered by the logic
testbench (`tb/lipod_count_tb.sv`).

The design review of the plan is kept in `doc/design_review.rst`, and each
design failure met is described in `doc/failures/`.

## 7. Open items

Items not built or not met are listed in `signoff/pending`, which CI prints.
These are the real-number model and its rows, the logic's bench around the
model and its flow rows, the system-clock wrapper, the drawn core, and three
of the four planted faults. The stretch row `repeatability` is estimated
from .noise by `tcl/bench/jitter.tcl` and misses its limit of one count
(`doc/failures/ring_flicker_repeatability.rst`).

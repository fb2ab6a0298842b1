# perlim

perlim is a 1.25 Gb/s limiting amplifier hard macro for SKY130, for the
receive side of an optical link. It takes the differential output of a
transimpedance stage, DC-coupled into on-chip 50 Ω terminations, and drives
CML data into a 100 Ω differential load. Three active-feedback gain cells after
Galal and Razavi ("10Gb/s Limiting Amplifier and Laser/Modulator Driver in
0.18µm CMOS Technology", ISSCC 2003, paper 10.8, Fig. 10.8.2) provide the gain,
a plain CML buffer drives the load, an integrating offset-cancellation loop
with a fast-settle mode closes around the cells, a mirror bias block
distributes the reference current and powers the macro down, and the
SystemVerilog sequencer la_wake wakes it and holds the loop in fast settle
for 52 clock cycles. A rate pin selects a faster setting for 2.5 Gb/s, in
which extra feedback current in each gain cell trades gain for bandwidth.

```
          vcm (centre tap, MIM to vss)
           |
inp --[50]-+-[50]-- inn
   |               |
   +------+--------+
          v
        x1 la_gain --> x2 la_gain --> x3 la_gain --+--> la_buf --> outp, outn
          ^ osp, osn                               |      (50 ohm loads)
          |                                        |
          +-- la_dcoc: correction pair <-- integrating OTA <-- R-C low-pass
                                               ^ fast
iref --> la_bias --> tail bias lines, pd and rate gating, vcm and loop references
en, rate, clk, rst_n --> la_wake --> pd, fast, ready, rate (analog)
```

The analog part is transistors in hand-written ngspice netlists (cells/).
Every analog block is drawn by its own gdstk script in layout/ (la_term,
la_bias, la_core with the three gain cells, la_buf and la_dcoc), and every
bench of the macro simulates their extractions. la_wake (rtl/la_wake.sv) is
co-simulated in Icarus by the wake and burst benches, simulated as its
synthesised gate netlist on the kit's cell SPICE by the power bench, and
placed and routed by the stock OpenROAD flow. The datasheet is
doc/datasheet.rst.

![Floorplan of the drawn blocks](doc/floorplan.png)

The five blocks at their places for the assembly, drawn by layout/plot.py
from the GDS that ``make build`` writes: la_term at the left, la_core at the
top middle with x1 at its left, la_buf at the right, la_dcoc under la_core
and la_bias under la_buf. Each script prints its block's area, worst rail
drop and worst resistor current density (datasheet, section 8). The wiring
between the blocks is an estimate in cells/perlim.spice until the macro is
assembled.

## Results

All three configurations sign off. The signoff run of signoff/perlim.toml at
commit 783bb6c ends in SIGNOFF PASS with 45 of 45 rows met at the five
corners of the locked limits and in the mismatch samples, the 26 rows of the
specification and the own rows of both settings, and all four of its planted
faults caught, with every analog block extracted. The signoff run of
signoff/perlim_blocks.toml at the same commit ends in SIGNOFF PASS with DRC
and LVS of every analog block, the four locked rows of the drawn blocks and
its layout fault, and that of signoff/perlim_core.toml in SIGNOFF PASS with
DRC, LVS, the bandwidth row of la_core alone and its layout fault. The table
gives the worst figure over the corners in each setting. "Extracted" means
every analog block's extraction with la_wake co-simulated, "model" the chain
model fitted in the same run from each setting's own block runs, "logic"
la_wake in Icarus or routed, and "drawn core" la_core alone (doc/corners.rst
and doc/corners_blocks.rst have every corner, and the datasheet's section
4.1 the schematic beside the extraction).

| Row | Limit | 1.25 Gb/s | 2.5 Gb/s | Source |
|---|---|---|---|---|
| Gain at 100 MHz | ≥ 40 dB | 45.9 dB, ff_hot | 41.4 dB, ff_hot | extracted |
| −3 dB bandwidth | ≥ 625 MHz, ≥ 1250 MHz (stretch 800, 1750) | 1343 MHz, ss_hot | 1738 MHz, ss_hot | extracted |
| Input noise, to 1 GHz and to 2 GHz | ≤ 200 µVrms | 102.4 µVrms, ss_hot | 139.6 µVrms, ss_hot | extracted |
| Eye, PRBS7 at 5 mVpp | ≥ 400 mVpp | 549 mVpp, ss_cold | 532 mVpp, ss_cold | extracted |
| DDJ, PRBS7 at 5 mVpp | ≤ 0.15 UI | 0.014 UI, ss_hot | 0.039 UI, ss_hot | extracted |
| Eye, PRBS7 at 1.2 Vpp | ≥ 400 mVpp | 548 mVpp, ss_cold | 553 mVpp, ss_cold | extracted |
| DDJ, PRBS7 at 1.2 Vpp | ≤ 0.15 UI | 0.013 UI, ss_hot | 0.137 UI, ss_hot | extracted |
| Bit errors, PRBS7 at 5 mVpp | 0 | 0 | 0 | extracted |
| Wake, 1010 at 20 mVpp, sequencer co-simulated | ≤ 500 ns | 200.7 ns, ss_cold | 218.4 ns, ss_cold | extracted |
| DDJ with mismatch, 10 samples at tt | ≤ 0.15 UI | 0.016 UI | 0.035 UI | extracted |
| Wake with mismatch, 5 samples at tt | ≤ 500 ns | 187.9 ns | | extracted |
| Wake with 20 mV at the pins (own row) | ≤ 500 ns | 197.5 ns, ss_cold | | extracted |
| DDJ of small data after ready (own row) | ≤ 0.15 UI | 0.052 UI, ss_cold | 0.066 UI, ss_hot | extracted |
| Rate change to ready, duty held (own row) | ≤ 500 ns | | 440.1 ns, ss_cold | extracted |
| Gain-cell peaking, x2 in la_core | ≤ 1 dB | 0.49 dB, ss_cold | 0.98 dB, ss_cold | extracted |
| Offset loop phase margin, normal | ≥ 60° | 69.4°, ff_cold | 78.2°, ff_cold | extracted |
| Offset loop phase margin, fast | ≥ 45° | 53.3°, ss_hot | 65.9°, ss_hot | extracted |
| Enabled power, tt | ≤ 65 mW | 55.0 mW | 56.3 mW | extracted |
| Power-down current with clk running, tt | ≤ 10 µA | 7.12 µA | 7.12 µA | extracted, la_wake's gates included |
| Sensitivity at BER 1e-12 | ≤ 4 mVpp (stretch 2) | 1.97 mVpp, ss_hot | 2.29 mVpp, ss_hot | model |
| Model bandwidth error | ≤ 10 % | 0.95 %, ff_cold | 1.93 %, ff_cold | model |
| Sequencer testbench failures, unknown outputs | 0, 0 | 0, 0 | | logic |
| Sequencer setup and hold slack, 5 % derate | ≥ 0 ns | 2.174 ns, 0.156 ns | | logic |
| Sequencer routing and antenna violations | 0 | 0 | | logic |
| Eye at 5 mVpp, every block drawn (buffer_swing) | ≥ 400 mVpp | 549 mVpp, ss_cold | | extracted |
| Input impedance at 1.25 GHz (termination_impedance) | 80 Ω to 120 Ω | 83.4 Ω ff_cold to 114.3 Ω ss_hot | | extracted |
| Gain at 100 MHz, every block drawn (bias_gain) | ≥ 40 dB | 45.9 dB, ff_hot | | extracted |
| Fast offset loop margin, every block drawn (dcoc_fast_stability) | ≥ 45° | 53.3°, ss_hot | | extracted |
| DRC (Magic, KLayout) and LVS of every analog block | clean, match | clean, match | | layout |
| Bandwidth of la_core alone | ≥ 625 MHz | 1524 MHz, ss_hot | | drawn core |

Every res_high_po of the macro is a set of parallel strips. The layout
scripts print at most 229.8 µA per µm of width (la_buf's loads with the
whole tail in one side at ff_hot), and the density record (`make density`, a
wake into a 1010 at 1.2 Vpp at the five corners in both settings, commit
1baa9be with la_core extracted) read at most 219 µA/µm, against the
500 µA/µm to which the kit models the resistor. signoff/pending, which CI
prints, holds the budgets and aims of the design plan that are not met,
with their analysis and attempts: the loop's settling margin to the end of
fast mode at ss_cold with mismatch (at 2.5 Gb/s two of ten burst samples pass
0.15 UI there), the slow drift of the duty after fast falls, the 0.06 UI
jitter aim and two stretch rows of the faster setting, and its gain, eye and
peaking at crossed corners outside the sign-off. doc/design_notes.rst records
them and the other recorded runs.

## Commands

On a fresh machine with the EDA image (ngspice, Icarus Verilog, Yosys,
OpenROAD with its flow scripts under `FLOW_HOME`, Magic, netgen and KLayout,
`signoff` and the sky130A PDK under `PDK_ROOT`), from the repository root:

| Purpose | Command |
|---|---|
| Main job: the layouts, their extractions and la_wake's builds, then every bench at the typical corner, the chain model's with them, printing their figures | `make setup tt` |
| Tests: pytest, then the whole sign-off of the three configurations in signoff/ | `make setup test` |

`make setup` installs the pinned Python packages of requirements.txt (gdstk
draws the layouts, matplotlib the datasheet curves). `make build` runs each
layout script into build/layout/, extracts each block with `signoff extract`
and merges the parallel fingers of each device into
build/extracted/BLOCK_merged.spice, which every configuration simulates. It
also compiles la_wake for the co-simulation (build/wake/la_wake_cosim.vvp)
and synthesises it with Yosys into sky130_fd_sc_hd cells, written as SPICE by
flow/netlist_spice.py (build/wake/la_wake.spice). CI runs .ci/run, which
installs the system packages and then runs the test command. `make signoff`
runs every configuration in signoff/ whole, each ngspice run under GNU time,
and prints each configuration's verdict with a table of its CPU time by bench
and its wall time.

The signoff run of signoff/perlim.toml at commit 783bb6c took 81.6 minutes
of CPU time and 18.8 minutes of wall time alone on 8 cores, with 1.7 CPU
minutes for signoff/perlim_blocks.toml and 0.5 for signoff/perlim_core.toml.
Run side by side with the sign-off of commit 4330cca, the commit before the
blocks were drawn, the same netlists took 105.7 CPU minutes against 73.8
(table below, CPU minutes by bench from `make signoff`). The whole sign-off
must stay under 200 CPU-minutes, so that CI fits its 120 minutes on a 2-core
machine. doc/design_notes.rst section 3.10 gives the step limits behind these
times, and section 5.1 the record of each commit.

| Bench | Runs at 2569680 | 4330cca | 2569680 |
|---|---|---|---|
| wake | 12 | 23.9 | 42.0 |
| burst | 6 | 13.2 | 15.5 |
| model | 20 | 10.9 | 14.7 |
| model, fault dcoc_divider | 20 | 9.7 | 12.8 |
| power | 2 | 4.5 | 5.3 |
| rate_change | 1 | 3.7 | 5.0 |
| prbs_small | 30 | 2.5 | 3.7 |
| prbs_large | 10 | 1.1 | 1.5 |
| prbs_small, fault dcoc_polarity | 1 | 0.1 | 0.1 |
| ac, fault rate_clamp_phase | 5 | 0.1 | 0.1 |
| ac, gain_loop, dcoc_loop | 30 | 0.6 | 0.8 |
| signoff/perlim.toml in all | | 73.8 | 105.7 |
| signoff/perlim_blocks.toml in all | 15 | | 2.2 |
| signoff/perlim_core.toml in all | 5 | | 0.6 |

.ci/run on a fresh clone of commit 7c410df, with shared/ beside it, CI=true
and an empty HOME, alone on the 8-core machine, exited 0 in 23.0 minutes of
wall time and 94.9 minutes of user CPU (pytest 203 passed, the three
configurations SIGNOFF PASS). Its sign-off of signoff/perlim.toml took 93.2
CPU-minutes and 21.7 minutes of wall time, that of signoff/perlim_blocks.toml
1.9 and 0.5, and that of signoff/perlim_core.toml 0.5 and 0.3, with the CPU
of every bench printed in its log.

Longer runs are make targets, outside CI, whose results are in
doc/design_notes.rst: `make records` (PRBS after a preamble, the wake with
larger offsets, the la_dcoc operating point, the correction range),
`make records-2g5` (the jitter at every stage under overload at 2.5 Gb/s,
the 2.5 Gb/s burst over mismatch at ss_cold and the rate change at tt),
`make records-loop` (75 ps edges, the hand-over, the wake's settling over
mismatch, the OTA offset against x3's swing, the loop's nulls without data
and its fast mode at sf, 1.62 V, -40 C), `make density` (the worst current
of every poly resistor at the five corners in both settings), `make crossed` (nine crossed
corners), `make model-wake` (the chain model's wake beside a wake bench
run) and `make schematic` (the benches of both macro configurations with
every block on its schematic). `make corners COMMIT=...` writes
doc/corners.rst, doc/corners_blocks.rst and doc/layout_cost.rst from the
last sign-off and the schematic record, `make plots` draws the datasheet
curves from the last sign-off run, and `$PYTHON_EXE layout/plot.py` redraws
doc/floorplan.png and doc/la_core_layout.png.

## Tools

The project needs the `signoff` command of the machine image, ngspice with
its d_cosim bridge to Icarus Verilog, Yosys, and OpenROAD with its flow
scripts, and through `signoff` Magic, netgen and KLayout for the drawn
blocks. `signoff run signoff/perlim_core.toml` holds la_core to DRC in
Magic's full rules and the kit's KLayout deck, netgen LVS and its bandwidth
row on the extraction at the five corners. `signoff run
signoff/perlim_blocks.toml` holds every analog block to the same DRC and LVS
and runs the whole macro on their extractions for the four locked rows of the
drawn blocks. `signoff run signoff/perlim.toml` runs every bench of the macro
at the five corners of the locked limits, the mismatch samples, the chain
model, la_wake's testbench and flow, and the planted faults, with every
analog block extracted, and holds each figure to the specification.
The last line of each is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| cells | One subcircuit a file, la_core.spice for the drawn chain, and perlim.spice, the analog top level |
| rtl, tb | la_wake.sv, its testbench with a reference model, seq_bench.sh, and the wrapper for d_cosim |
| flow | The OpenROAD flow settings and script of la_wake, and netlist_spice.py for its gate netlist in SPICE |
| layout | One gdstk script a drawn block (la_term.py, la_bias.py, la_core.py, la_buf.py, la_dcoc.py), rules.py with the kit's layers and rules that they share, merge.py for their extractions, plot.py for the pictures |
| benches | ngspice decks, one bench a file, sequencer.inc for the co-simulated la_wake, the generated PRBS7 sources, model/ for the chain model's decks, records/ for the record runs, and timed/ngspice, which times each run for `make signoff` |
| perlim | measure.py, stimulus.py, model.py (the chain model), gmid.py with the gm/ID tables, report.py for the corner tables, crossed.py for the crossed-corner table, density.py for the resistor density record, wirecap.py for the wiring capacitance of extracted ports, plots.py for the datasheet curves and cputime.py for the CPU table of the sign-off |
| signoff | perlim.toml, perlim_blocks.toml and perlim_core.toml, the locked limits, the pending list |
| tests | pytest, tests/cases for own inputs, tests/faults for planted faults |
| doc | Datasheet and its curves, design review table, design notes, the corner tables and the layout pictures |

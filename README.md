# perlim

perlim is a 1.25 Gb/s limiting amplifier hard macro for SKY130, for the
receive side of an optical link. It takes the differential output of a
transimpedance stage, DC-coupled into on-chip 50 Ω terminations, and drives
CML data into a 100 Ω differential load. Three active-feedback gain cells after
Galal and Razavi ("10Gb/s Limiting Amplifier and Laser/Modulator Driver in
0.18µm CMOS Technology", ISSCC 2003, paper 10.8, Fig. 10.8.2) provide the gain,
a plain CML buffer drives the load, an integrating offset-cancellation loop
with a fast-settle mode closes around the cells, and a mirror bias block
distributes the reference current and powers the macro down.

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
iref --> la_bias --> tail bias lines, pd gating, vcm and loop references
```

The whole macro is transistors in hand-written ngspice netlists (cells/), with
the wake-up sequencer still to come. The benches drive pd and fast directly
until then.

## Results

The macro meets every row of the specification that its transistor netlists
can show today, at all five corners of the locked limits and in the mismatch
samples. The table below gives the worst figure over the corners from the
signoff run of signoff/perlim.toml at commit 5e1ef7a. Every figure comes from
the schematic (no layout is drawn yet). The full corner table is in
doc/corners.rst.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Gain at 100 MHz | ≥ 40 dB | 44.9 dB | ff_hot | schematic |
| −3 dB bandwidth | ≥ 625 MHz (stretch 800) | 1597 MHz | ss_hot | schematic |
| Input noise, 1 MHz to 1 GHz | ≤ 200 µVrms | 102 µVrms | ss_hot | schematic |
| Eye, PRBS7 at 5 mVpp | ≥ 400 mVpp | 544 mVpp | ss_cold | schematic |
| DDJ, PRBS7 at 5 mVpp | ≤ 0.15 UI | 0.012 UI | ss_hot | schematic |
| Eye, PRBS7 at 1.2 Vpp | ≥ 400 mVpp | 543 mVpp | ss_cold | schematic |
| DDJ, PRBS7 at 1.2 Vpp | ≤ 0.15 UI | 0.010 UI | ss_cold | schematic |
| Bit errors, PRBS7 at 5 mVpp | 0 | 0 | all | schematic |
| Wake, 1010 at 20 mVpp | ≤ 500 ns | 196 ns | ss_cold | schematic, pd and fast driven by the bench |
| DDJ with mismatch, 10 samples | ≤ 0.15 UI | 0.020 UI | tt | schematic |
| Wake with mismatch, 5 samples | ≤ 500 ns | 209 ns | tt | schematic |
| Wake with 20 mV at the pins (own row) | ≤ 500 ns | 293 ns | ss_cold | schematic, `make records` |
| Gain-cell peaking | ≤ 1 dB | 0.52 dB | ss_cold | schematic |
| Offset loop phase margin, normal | ≥ 60° | 68.8° | ff_cold | schematic |
| Offset loop phase margin, fast | ≥ 45° | 66.9° | ss_cold | schematic |
| Enabled power, tt | ≤ 65 mW | 54.8 mW | tt | schematic |
| Power-down current, tt | ≤ 10 µA | 0.29 µA | tt | schematic, sequencer not included |
| Sensitivity at BER 1e-12 | ≤ 4 mVpp | not built | | chain model |
| Model bandwidth error | ≤ 10 % | not built | | chain model |
| Sequencer bench, reset, slack, routing | 0, 0, ≥ 0, 0 | not built | | sequencer |

The rows still open are listed in signoff/pending, which the sign-off prints
with their reasons.

## Commands

On a fresh machine with the EDA image (ngspice, `signoff` and the sky130A PDK
under `PDK_ROOT`), from the repository root:

| Purpose | Command |
|---|---|
| Main job: every bench at the typical corner, printing its figures | `make setup tt` |
| Tests: pytest, then the whole sign-off of signoff/perlim.toml | `make setup test` |

`make setup` installs the pinned Python packages of requirements.txt. CI runs
.ci/run, which installs the system packages and then runs the test command.
The whole sign-off took 18 minutes of wall time and 94 minutes of
CPU time on 8 cores. `make records` repeats the recorded runs of
doc/design_notes.rst.

## Tools

The project needs ngspice and the `signoff` command of the machine image.
`signoff run signoff/perlim.toml` runs every bench at the five corners of the
locked limits, the mismatch samples and the planted faults, and holds each
figure to the specification. Its last line is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| cells | One subcircuit a file, and perlim.spice, the macro's top level |
| benches | ngspice decks, one bench a file, the generated PRBS7 source, and records/ for `make records` |
| perlim | measure.py, stimulus.py, gmid.py with the gm/ID tables, and report.py for doc/corners.rst |
| signoff | perlim.toml, the locked limits, the pending list |
| tests | pytest, tests/cases for own inputs, tests/faults for planted faults |
| doc | Design review table, design notes and the corner table |

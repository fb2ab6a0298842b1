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

The whole macro is transistors in hand-written ngspice netlists (cells/). The
three gain cells are drawn as one block, la_core, by layout/la_core.py with
gdstk, and every bench of the macro simulates its extraction. The wake-up
sequencer is still to come, so the benches drive pd and fast directly.

![Layout of la_core](doc/la_core_layout.png)

la_core, 186 um by 42.9 um, with x1 at the left and x3 at the right, drawn by
layout/plot.py from the GDS that ``make build`` writes. Its vss rail must be
joined at its middle, where the label is (1.27 mV of worst tail drop there).

## Results

The macro meets every row of the specification that its transistor netlists
can show today, at all five corners of the locked limits and in the mismatch
samples, with la_core drawn and extracted. The table below gives the worst
figure over the corners. "Extracted" means la_core's extraction with the
other blocks on their schematics, from the signoff run of
signoff/perlim.toml at commit e8cc109 (full table in doc/corners.rst), and
"drawn core" means la_core alone from the signoff run of
signoff/perlim_core.toml at commit 45e6e58, whose netlists are the same.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Gain at 100 MHz | ≥ 40 dB | 47.5 dB | ff_hot | extracted |
| −3 dB bandwidth | ≥ 625 MHz (stretch 800) | 1234 MHz | ss_hot | extracted |
| Input noise, 1 MHz to 1 GHz | ≤ 200 µVrms | 98.2 µVrms | ss_hot | extracted |
| Eye, PRBS7 at 5 mVpp | ≥ 400 mVpp | 558 mVpp | ss_cold | extracted |
| DDJ, PRBS7 at 5 mVpp | ≤ 0.15 UI | 0.020 UI | ss_hot | extracted |
| Eye, PRBS7 at 1.2 Vpp | ≥ 400 mVpp | 557 mVpp | ss_cold | extracted |
| DDJ, PRBS7 at 1.2 Vpp | ≤ 0.15 UI | 0.019 UI | ss_hot | extracted |
| Bit errors, PRBS7 at 5 mVpp | 0 | 0 | all | extracted |
| Wake, 1010 at 20 mVpp | ≤ 500 ns | 175 ns | ss_cold | extracted, pd and fast driven by the bench |
| DDJ with mismatch, 10 samples | ≤ 0.15 UI | 0.022 UI | tt | extracted |
| Wake with mismatch, 5 samples | ≤ 500 ns | 174 ns | tt | extracted |
| Wake with 20 mV at the pins (own row) | ≤ 500 ns | 201 ns | ss_cold | extracted |
| DDJ of small data after a wake (own row) | ≤ 0.15 UI | 0.105 UI | ss_cold | extracted |
| Gain-cell peaking, x2 in la_core | ≤ 1 dB | 0.42 dB | ss_cold | extracted |
| Offset loop phase margin, normal | ≥ 60° | 70.4° | ff_cold | extracted |
| Offset loop phase margin, fast | ≥ 45° | 58.1° | ss_cold | extracted |
| Enabled power, tt | ≤ 65 mW | 55.2 mW | tt | extracted |
| Power-down current, tt | ≤ 10 µA | 0.36 µA | tt | extracted, sequencer not included |
| Bandwidth of la_core alone | ≥ 625 MHz | 1343 MHz | ss_hot | drawn core |
| DRC (Magic, KLayout) and LVS of la_core | clean, match | clean, match | | drawn core |
| Sensitivity at BER 1e-12 | ≤ 4 mVpp | not built | | chain model |
| Model bandwidth error | ≤ 10 % | not built | | chain model |
| Sequencer bench, reset, slack, routing | 0, 0, ≥ 0, 0 | not built | | sequencer |

At the crossed corners of the record (doc/design_notes.rst, section 4) every
row holds but one: at sf, 1.62 V and -40 C the fast-mode phase margin is
22.4°, which stands in signoff/pending.

The rows still open are listed in signoff/pending, which the sign-off prints
with their reasons. Crossed corners, the hand-over from fast to normal mode,
the loop's settling over mismatch and the offset budget are recorded in
doc/design_notes.rst.

## Commands

On a fresh machine with the EDA image (ngspice, Magic and netgen, `signoff`
and the sky130A PDK under `PDK_ROOT`), from the repository root:

| Purpose | Command |
|---|---|
| Main job: the layout, its extraction, then every bench at the typical corner, printing its figures | `make setup tt` |
| Tests: pytest, then the whole sign-off of both configurations in signoff/ | `make setup test` |

`make setup` installs the pinned Python packages of requirements.txt (gdstk
draws the layout). `make build` writes build/layout/la_core.gds, extracts it
with `signoff extract` and merges the parallel fingers of each device into
build/extracted/la_core_merged.spice, which every configuration simulates. CI
runs .ci/run, which installs the system packages and then runs the test
command. The whole sign-off of
signoff/perlim.toml took 33 minutes 45 seconds of wall time and 224 minutes
of CPU time on 8 cores at commit e8cc109, more than the 30 minutes that CI
aims at, because its twelve wake runs of 700 ns now take about 15 minutes
each on the extracted core. signoff/perlim_core.toml took 20 seconds.

Longer runs are make targets, outside CI, whose results are in
doc/design_notes.rst: `make records` (PRBS after a preamble, the wake with
larger offsets, the la_dcoc operating point, the correction range),
`make records-loop` (75 ps edges, the hand-over, the wake's settling over
mismatch, the OTA offset against x3's swing) and `make crossed` (nine crossed
corners). `$PYTHON_EXE layout/plot.py` redraws doc/la_core_layout.png.

## Tools

The project needs ngspice and the `signoff` command of the machine image, and
through it Magic, netgen and KLayout for the drawn core.
`signoff run signoff/perlim_core.toml` holds la_core to DRC in Magic's full
rules and the kit's KLayout deck, netgen LVS and its bandwidth row on the
extraction at the five corners. `signoff run signoff/perlim.toml` runs every
bench of the macro at the five corners of the locked limits, the mismatch
samples and the planted faults, with la_core extracted, and holds each figure
to the specification. The last line of each is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| cells | One subcircuit a file, la_core.spice for the drawn chain, and perlim.spice, the macro's top level |
| layout | la_core.py, the gdstk layout of la_core, merge.py for its extraction, plot.py for the picture |
| benches | ngspice decks, one bench a file, the generated PRBS7 sources, and records/ for the record runs |
| perlim | measure.py, stimulus.py, gmid.py with the gm/ID tables, report.py for doc/corners.rst and crossed.py for the crossed-corner table |
| signoff | perlim.toml and perlim_core.toml, the locked limits, the pending list |
| tests | pytest, tests/cases for own inputs, tests/faults for planted faults |
| doc | Design review table, design notes, the corner table and the layout picture |

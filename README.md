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

RESULTS_TABLE

## Commands

On a fresh machine with the EDA image (ngspice, `signoff` and the sky130A PDK
under `PDK_ROOT`), from the repository root:

| Purpose | Command |
|---|---|
| Main job: every bench at the typical corner, printing its figures | `make tt` |
| Tests: pytest, then the whole sign-off of signoff/perlim.toml | `make test` |

`make test` needs `python3 -m pip install -r requirements.txt` first, which
.ci/run does. The sign-off run takes about SIGNOFF_WALL on this machine.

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
| benches | ngspice decks, one bench a file, and the generated PRBS7 source |
| perlim | measure.py, stimulus.py, gmid.py and the gm/ID tables |
| signoff | perlim.toml, the locked limits, the pending list |
| tests | pytest, tests/cases for own inputs, tests/faults for planted faults |
| doc | Design review table and design notes |

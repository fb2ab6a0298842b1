.. ==============================================================================
.. design_notes.rst    Sizing, recorded runs and design failures of perlim
.. ==============================================================================

===================
perlim design notes
===================

1. Sizing
=========

Every device was sized from the gm/ID and delay tables in perlim/tables,
which perlim/gmid.py writes from ngspice DC sweeps of nfet_01v8 and pfet_01v8
at tt 27 C and ss -40 C (``make tables``). The device comments in cells/ cite
the rows they used.

Every NMOS tail is made of the unit nfet_01v8 w=5 l=0.25, which carries
100 uA when it sits on a gate line of la_bias at the diode's own drain
voltage. The tails sit about 0.3 V below their diodes, so a unit carries 88 to
95 uA at tt. The block currents are listed below.

======================  =====  ===========  =========================================
Block                   Units  Current, tt  Notes
======================  =====  ===========  =========================================
la_gain stage A         35     3.3 mA       gm 20.6 mS in x1, gm/ID 12 at L 0.25
la_gain stage B         21     2.0 mA
la_gain feedback pair   4      0.37 mA      the cell gain tends to the ratio of the
                                            stage A and feedback currents
la_buf                  140    12.5 mA      600 mVpp into 25 ohm a side
la_dcoc correction      10     0.79 mA      range above 25 mV at the pins
la_dcoc OTAs and bias   .      0.09 mA      divider 0.07 mA, fast OTA 0.02 mA
la_bias                 .      0.9 mA       three 200 uA lines, vref and vcm replicas
======================  =====  ===========  =========================================

The three gain cells draw 5.6 mA each. The ac bench at tt reads 30.3 mA from
vdd in all (signoff run at commit 5e1ef7a), against the 31.5 mA of the plan.

1.1 Gain cell
-------------

The cell is the active-feedback cell of Galal and Razavi ("10Gb/s Limiting
Amplifier and Laser/Modulator Driver in 0.18um CMOS Technology", ISSCC 2003,
paper 10.8, Fig. 10.8.2) without its inductors and negative capacitance.
Stage A (w=140 l=0.25) is loaded by 200 ohm, stage B (w=96 l=0.25) by 345 ohm,
and the feedback pair (w=16 l=0.25) returns the output into the stage A loads.
The signal devices use L 0.25, because gm/gds near 17 at L 0.15 lost about a
fifth of each stage's gain. The table below gives the cell between a driving
and a loading cell, from gain_loop in the sign-off run.

=========  =======  =======  ==========  =====
Corner     Gain     -3 dB    Peaking     t0
           (dB)     (MHz)    (dB)
=========  =======  =======  ==========  =====
tt         15.06    2955     0.121       1.74
ss_cold    16.04    3144     0.521       2.42
ss_hot     15.02    2496     0.115       1.72
ff_cold    15.13    3638     0.155       1.82
ff_hot     13.93    2882     0.00004     1.28
=========  =======  =======  ==========  =====

The loop gain t0 comes from two copies of the cell in the same bench, each
with its own bias. One holds its outputs at the operating point of the cell
under test and gives the feedback slope at osp and osn, and the other holds
osp and osn and gives the stage B slope. t0 is minus their product.

1.2 Offset loop
---------------

The loop senses x3 through a res_high_po divider (10, 3 and 27 kohm a side, a
ratio of 0.675) whose own capacitance with the OTA inputs sets the pre-filter
pole at 55 MHz to 93 MHz. Two OTAs drive one 10 pF cap_mim_m3_1 that sits
between the integrator node and vref. The normal OTA runs in weak inversion at
about 0.1 uA and sets the macro's low-frequency corner. The fast OTA runs at
about 17 uA, degenerated between split tails, and fast steers its output
between the integrator and vref. The integrator and vref drive a
degenerated NMOS correction pair whose 10-unit tail is steered into osp and osn
of x1.

In power-down a switch shorts the integrating capacitor. Because the
capacitor sits between the integrator node and vref, the correction is zero at
every wake wherever vref is while the bias settles (case R3 of the review).
The fast-mode crossover of 8.9 MHz to 14.7 MHz was chosen from the slope of
x3's mean when data limit it (case R4), and it is what the wake bench checks.

The correction range was taken from the range record, an operating-point
sweep of a DC offset in the sources. The loop held x3's differential output
within 0.3 mV up to the offsets below at the pins, at commit 5e1ef7a.

===========  ===============  ===============
Corner       Positive (mV)    Negative (mV)
===========  ===============  ===============
tt           30.2             30.2
ss_cold      31.8             28.1
ss_hot       32.2             32.2
ff_cold      27.8             27.8
ff_hot       28.2             28.2
===========  ===============  ===============

At ss_cold the negative side failed at 29.7 mV. Elsewhere the largest offset
that was run held, so the figures are lower bounds.

2. Offset loop DC table
=======================

The table below gives the operating point of every la_dcoc transistor in the
macro at ss_cold and ff_hot, with the sources at zero differential, from the
dc_dcoc record of ``make records`` at commit 5e1ef7a. Margin is Vds - Vdsat
of the device model (magnitudes for the PMOS). The self-cascoded mirror
bottoms xf3 and xf4 work in triode by design, and the switches, which carry no
current, are left out. The fast OTA's tails keep only 29 mV at ss_cold, which
is enough in weak inversion but leaves little for a lower sense level.

=======  ========  =========  ========  =========  ================================
Device   Id ss_c   Margin     Id ff_h   Margin     Role
         (uA)      ss_c (V)   (uA)      ff_h (V)
=======  ========  =========  ========  =========  ================================
xbr          2.00     +0.128      2.78     +0.652  bias reference
xbfd         1.21     +0.648      1.73     +0.503  fast line diode
xbnd         1.23     +0.584      1.76     +0.453  normal line diode
xnt          0.07     +0.247      0.13     +0.485  normal OTA tail
xn1          0.04     +0.062      0.06     +0.075  normal OTA input
xn2          0.04     +0.066      0.06     +0.074  normal OTA input
xn1c         0.04     +0.082      0.06     +0.331  normal input cascode
xn2c         0.04     +0.666      0.06     +0.295  normal input cascode
xft1         7.96     +0.029      9.02     +0.219  fast OTA tail
xft2         7.96     +0.029      9.02     +0.219  fast OTA tail
xf1          7.96     +0.073      9.02     +0.079  fast OTA input
xf2          7.96     +0.080      9.02     +0.080  fast OTA input
xf1c         7.96     +0.034      9.02     +0.299  fast input cascode
xf2c         7.96     +0.768      9.02     +0.413  fast input cascode
xcp        308.87     +0.931    480.09     +1.077  correction pair
xcn        308.88     +0.931    480.09     +1.077  correction pair
xct        617.75     +0.107    960.18     +0.100  correction tail
xbpd         2.00     +1.056      2.78     +0.779  bias PMOS diode
xbpf         1.21     +0.784      1.73     +1.195  bias mirror, fast line
xbpn         1.23     +0.908      1.76     +1.338  bias mirror, normal line
xn3          0.04     +0.050      0.06     +0.060  normal mirror
xn4          0.04     +0.049      0.06     +0.060  normal mirror
xn3c         0.04     +0.968      0.06     +0.696  normal mirror cascode
xn4c         0.04     +0.382      0.06     +0.732  normal mirror cascode
xf3          7.96     -0.042      9.02     -0.049  fast mirror, self-cascode bottom
xf4          7.85     -0.046      9.01     -0.050  fast mirror, self-cascode bottom
xf3c         7.96     +1.071      9.02     +0.798  fast mirror cascode
xf4c         7.85     +0.334      9.01     +0.683  fast mirror cascode
=======  ========  =========  ========  =========  ================================

=======================  =========  =========
Node                     ss_cold    ff_hot
=======================  =========  =========
a3p                        1.335 V    1.612 V
osp                        1.268 V    1.516 V
vref                       1.100 V    1.050 V
vbd                        0.870 V    0.838 V
xdcoc.integ                1.100 V    1.050 V
xdcoc.sense_p              0.893 V    1.083 V
xdcoc.tap_p                0.992 V    1.203 V
xdcoc.ngate                0.512 V    1.085 V
xdcoc.fgate                0.358 V    0.935 V
xdcoc.fout                 1.098 V    1.050 V
xdcoc.corr_tail            0.217 V    0.284 V
xdcoc.ntail                0.302 V    0.574 V
xdcoc.fsrc_1               0.154 V    0.405 V
xdcoc.bias_p               0.499 V    1.107 V
xdcoc.bias_n               0.641 V    0.540 V
xdcoc.bias_f               0.765 V    0.684 V
=======================  =========  =========


3. Recorded runs
================

The runs below were made by ``make records`` at the typical corner unless a
corner is named, on the schematic with the netlist of commit 5e1ef7a. Source
offsets are open-circuit, so the pins see half of them.

3.1 Wake with a larger offset
-----------------------------

The wake bench ran with its source offset raised from 10 mV to 20 mV and to
40 mV, at both signs, with pd and fast driven by the bench as in the sign-off.

=========  ==============  ============  ============
Corner     Source offset   Positive      Negative
=========  ==============  ============  ============
tt         10 mV           168.6 ns      80.7 ns
tt         20 mV           192.6 ns      144.7 ns
tt         40 mV           239.0 ns      211.9 ns
ss_cold    40 mV           293.4 ns      266.3 ns
ss_hot     40 mV           267.9 ns      237.5 ns
=========  ==============  ============  ============

The 10 mV line is the sign-off run. The bias lines settled within 12.7 ns of
pd falling in every one of these runs. The own row wake_large_offset of
signoff/perlim.toml keeps the 40 mV case at ss_cold and ss_hot. Before the
fast OTA's bias was made to start quickly (failure 13) the 40 mV runs at
ss_cold and ss_hot took 679 ns, because the fast window ended with the duty
near 59 %.

3.2 PRBS after the offset loop has seen data
--------------------------------------------

The PRBS benches start from the operating point, where the loop has settled on
the circuit's own offset without data. Three runs at 5 mVpp compare that start
with starts in which the loop had been in fast mode before the measured bits.

===============================================  ========  ==========  ==========
Start of the measured 127 bits                   DDJ (UI)  Eye (mVpp)  Bit errors
===============================================  ========  ==========  ==========
Operating point (prbs_small)                     0.0112    667.9       0
150 ns of 1010 in fast mode, then normal mode    0.0129    667.9       0
500 ns of PRBS7 in fast mode, then normal mode   0.1014    663.3       0
===============================================  ========  ==========  ==========

After a 1010 preamble the loop starts the data within 0.002 UI of the
operating-point start, as the integrating loop should. Data in fast mode are a
different case. The fast loop crosses over near 10 MHz, where PRBS7 at
1.25 Gb/s has its lowest line, so the integrator follows the data, and when
fast falls it keeps whatever value it had. The edges then show a pulse-width
error of 0.09 UI that the normal loop removes with its time constant of about
0.5 us. Fast mode must therefore end while the input carries a balanced
preamble such as 1010, which is how the wake row drives it. The first version
of this run gave 0.218 UI, from a kick when the fast OTA's tails were switched
off (failure 10 below).

3.3 Offset of the loop amplifier
--------------------------------

With device mismatch the loop removes the chain's offset, so what remains at
x3 is the offset of the OTA and divider referred to x3. Thirty mismatch
samples of the dc_dcoc record at tt gave 3.63 mV sigma, from -7.5 mV to
7.7 mV, against a budget of 8 mV at 3 sigma (1 % of duty). The budget is not
met and stands in signoff/pending. The PMOS mirror of the normal OTA (w=2 l=4)
is the largest term by Pelgrom's law. A larger mirror lowers its pole, which
already sits near 1 MHz, so the fix needs more current and capacitance in the
normal OTA. The mismatch rows of the sign-off are met.

3.4 Power-down current into the driver
--------------------------------------

The power bench holds the source common mode at its enabled level while pd is
high, as a DC-coupled transimpedance stage does. With the vcm feed switch of
la_bias replaced by a wire (scratch copy, not committed) the macro drew
69.4 uA in power-down, and vcm rose by 3.4 mV. With the switch it draws
0.29 uA.

4. Figures at every corner
==========================

The sign-off run of signoff/perlim.toml at commit 5e1ef7a gave the figures
in doc/corners.rst, on the schematic at the five corners of the locked limits
and in the mismatch samples at tt. It took 17 minutes 36 seconds of wall time
and 93.8 minutes of CPU time on 8 cores. Its longest runs were the wake
benches, 8.5 minutes each while the other runs shared the cores. The wake run
at ss_cold, run again alone, took 372.5 s of CPU time (6 minutes 18 seconds of
wall time).

.. include:: corners.rst

The ac bench also shows a rise of 1.3 dB to 2.3 dB in the gain near 1 MHz
over the gain at 100 MHz. It is the closed-loop response of the offset loop
just above its crossover, where the loop's second pole near 1 MHz adds
phase. PRBS7 at 1.25 Gb/s has no content below 9.8 MHz, so the PRBS benches do
not see it, but data with long runs at lower rates would.

5. Design failures
==================

The list below gives each failure met while sizing, with its cause and fix.
Figures are from single-corner runs of the bench named, or from scratch decks
where it says so.

=====  ==========================================  ==========================================
No.    Failure and cause                           Fix
=====  ==========================================  ==========================================
1      la_gain at L 0.15 gave 12.6 dB at tt and    Signal devices at L 0.25.
       10.3 dB at the worst corner, with t0 only
       1.1. gm/gds near 17 lost a fifth of each
       stage's gain (gain_loop).
2      With a 5-unit feedback tail, 14.8 dB        Feedback tail of 4 units.
       needed a 612 ohm stage B load and gave
       1.34 dB of peaking at ss_cold with t0 of
       4.5. The cell gain tends to the ratio of
       the stage A and feedback currents.
3      Stage A at 33 units gave 19.8 mS, under     35 units, taken from stage B.
       the 20 mS that the noise needs.
4      The macro drew 4.3 mA and gave 0.7 dB at    Transmission gate in the iref path.
       ss_cold (ac). The NMOS switch in the iref
       path sat near 1 V with its gate at 1.62 V
       and was nearly off.
5      The PMOS diode of la_bias (w=30) put vbp    PMOS mirror widened to w=90 (gm/ID 12
       at 0.34 V at ss_cold, so the NMOS mirror    to 14), vbp near 0.5 V.
       under it left saturation.
6      Eye of 450 mVpp at ss_cold (prbs_small).    Buffer pair 120 um to 200 um and tail
       The buffer tail sat at 0.37 V and lost      120 to 140 units, 546 mVpp at ss_cold.
       11 % against its diode by channel-length
       modulation.
7      A plain five-transistor OTA gave 2 mV to    Input cascodes from a divider tap and a
       15 mV of systematic offset at x3, from      self-cascoded PMOS mirror.
       the unequal drain voltages of its mirror
       (scratch OTA deck).
8      The normal-mode crossover spread three      OTA bias hung from vref through
       times over the corners, from weak-          res_high_po, with a segmented mirror.
       inversion gm and the resistor corner.
9      The correction range at the pins fell to    Replica resistor 2.5 to 3.5 kohm and
       -21 mV at ss_cold and -23 mV at ff_cold     tail 8 to 10 units. The range is then
       (range record). vref left the tail at       above 26 mV at every corner, and the OTA
       0.11 V when the pair steered to the vref    bias resistor went to 144 kohm to keep
       side, so the tail fell into triode.         the crossover at 209 kHz to 483 kHz.
10     PRBS7 after 0.5 us of data in fast mode     The fast OTA runs in both modes and fast
       gave 0.218 UI of DDJ, and after a 1010      steers its output between the
       preamble 0.096 UI (record runs). Fast       integrator and vref. After a 1010
       switched the fast OTA's tails off, and      preamble the DDJ is then 0.013 UI.
       its mirror and cascode nodes discharged
       into the integrator for about 100 ns.
11     The loop's bias reference xbr was in        PMOS mirror at L 0.5 with twice the
       triode at ss_cold (Vds 10 mV, DC table).    width, xbr four times narrower. xbr
       Its L 2 PMOS diode needed 1.27 V.           keeps 0.17 V at ss_cold.
12     With the divider opened at its bottom in    PMOS switches open the divider at the
       power-down, it drew about 90 uA and left    top.
       the OTA inputs high, so current reached
       the integrator.
13     With 20 mV at the pins (40 mV source        Fast tails and their diode at a quarter
       offset) the wake took 679 ns at ss_cold     of the gate area (w=5 l=2). The fast
       and ss_hot (wake record). The fast OTA's    OTA then starts about 60 ns after pd
       tails (w=10 l=4) loaded its 1.2 uA bias     falls, and the wake takes 293 ns at
       line so that it started 130 ns after pd     ss_cold. Doubling the fast OTA's
       fell, and the fast window ended with the    current made it worse (its bias line
       duty near 59 %.                             was slower still), and tails on vbd
                                                   left the tail in triode at ss_cold.
14     The wake bench stopped with "timestep too   Data made from time in a B source, and
       small" at a pulse-train breakpoint with a   a 3 ps step limit wherever fast falls.
       4 ps step limit, and at the edge of fast
       with a 2 ps step limit.
15     The gain_loop figures printed after its     Figures printed before the sweep, and
       DC sweep failed with a warning only,        sweep points read by index.
       because the current plot had changed.
=====  ==========================================  ==========================================

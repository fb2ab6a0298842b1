.. ==============================================================================
.. datasheet.rst    Datasheet of the perlim limiting amplifier
.. ==============================================================================

==============================================
perlim 1.25 Gb/s limiting amplifier for SKY130
==============================================

1. Description
==============

perlim is a limiting amplifier hard macro for the receive side of an optical
link at 1.25 Gb/s, built from the 1.8 V devices of sky130A. It takes the
differential output of a transimpedance stage, DC-coupled into on-chip 50 ohm
terminations, and drives CML data into a 100 ohm differential load. It
resolves 4 mVpp at a bit-error ratio of 1e-12, takes a 1.2 Vpp overload
without closing the eye, and sleeps at a few microamps between bursts. A rate
pin selects a faster setting for 2.5 Gb/s, in which each gain cell trades
about 1.7 dB of gain for bandwidth through its active feedback.

Three gain cells with active feedback after Galal and Razavi ("10Gb/s
Limiting Amplifier and Laser/Modulator Driver in 0.18um CMOS Technology",
ISSCC 2003, paper 10.8) provide the gain. In each cell a second differential
pair feeds the output back to the first stage's loads, so the bandwidth is
extended without inductors and without trading the feedback against the
open-loop gain. A plain CML buffer with 50 ohm loads drives the output. An
integrating offset-cancellation loop senses the last cell and corrects the
first, and the wake-up sequencer la_wake holds that loop in a fast-settle
mode for a counted number of clock cycles after each wake. A mirror bias
block distributes the reference current and powers every block down.

::

              vcm (centre tap, MIM to vss)
               |
    inp --[50]-+-[50]-- inn
       |               |
       +-------+-------+
               v
            x1 la_gain --> x2 la_gain --> x3 la_gain --+--> la_buf --> outp, outn
               ^ osp, osn   (la_core)                  |
               |                                       |
               +-- la_dcoc: correction pair <-- OTAs <-+
                                                 ^ fast
    iref --> la_bias --> tail bias lines, pd and rate gating, vcm and loop references
    en, rate, clk, rst_n --> la_wake --> pd, fast, ready, rate (analog)

The analog part is the subcircuit perlim in cells/perlim.spice. Every
analog block is drawn by its own script in layout/ (section 8), with the
three gain cells as one block, la_core. la_wake is
synthesisable SystemVerilog (rtl/la_wake.sv) that the stock OpenROAD flow
places and routes on sky130_fd_sc_hd.

2. Pins
=======

The pins of the macro are listed below. Logic levels are 0 V and vdd.

===========  =========  ========================================================
Pin          Direction  Function
===========  =========  ========================================================
inp, inn     input      Data inputs, each terminated by 50 ohm to vcm
vcm          output     Termination centre tap near vdd - 0.44 V, decoupled by
                        MIM, with its feed open in power-down
outp, outn   output     CML outputs, 50 ohm to vdd on chip
iref         input      100 uA reference current, sunk while enabled
en           input      Enable, asynchronous, active high
rate         input      Setting, low for 1.25 Gb/s and high for 2.5 Gb/s,
                        asynchronous, may change while enabled
clk          input      125 MHz clock of the sequencer
rst_n        input      Sequencer reset, asynchronous, active low
ready        output     Offset loop released and data valid
vdd, vss     supply     1.62 V to 1.98 V
===========  =========  ========================================================

The iref pin feeds la_bias's input diode through a switch that opens in
power-down. Enabled, it sits at 0.91 V at tt, 0.84 V at ff_hot and 1.16 V at
ss_cold (iref_v of the ac bench at its operating point in run A of section
4). A reference source from vdd must therefore hold its 100 uA with 0.46 V
across it at 1.62 V.

la_wake drives the analog part's pd (power-down, active high), fast (fast
settle, active high) and rate pins, the last from its own register of the
synchronised rate. The ports of perlim are, in order, inp inn vcm outp outn
iref pd fast rate vdd vss, and those of la_wake clk rst_n en rate pd fast
ready rate_out.

3. Operating conditions
=======================

Every figure of this datasheet holds over the conditions below, which are
the five corners of the sign-off (tt at 1.8 V and 27 C, ss at 1.62 V with
high resistors and capacitors at -40 C and 85 C, ff at 1.98 V with low
resistors and capacitors at -40 C and 85 C).

=============================  ==============================================
Condition                      Value
=============================  ==============================================
Supply vdd                     1.62 V to 1.98 V
Temperature                    -40 C to 85 C
Data rate                      1.25 Gb/s with rate low, 2.5 Gb/s with rate
                               high, NRZ
Input                          DC-coupled from 50 ohm a side, at the common
                               mode of vcm, with at most 27 mV of DC offset
                               at the pins
Output load                    100 ohm differential and 0.5 pF a side
Reference current iref         100 uA from a PMOS mirror
Clock clk                      125 MHz, 100 ps edges
=============================  ==============================================

The offset limit is the smallest correction range over the five corners in
the range record of commit 5e1ef7a on the schematic (design notes, section
1.2), 27.8 mV at ff_cold, rounded down. Section 6 says what a larger offset
does.

4. Electrical characteristics
=============================

The table below holds every row of the specification and the project's own
rows, each with its limit and its worst figure over the five corners in each
setting. Run A is the signoff run of signoff/perlim.toml at commit 783bb6c
(SIGNOFF PASS, 45 of 45 rows and 4 of 4 planted faults), which simulates the
extraction of every analog block (la_term, la_bias, la_core, la_buf and
la_dcoc) with la_wake co-simulated in Icarus. The rows of the 2.5 Gb/s
setting run the same benches with rate high, 400 ps bits and 75 ps edges,
and integrate the noise up to 2 GHz. Run B is the signoff run of
signoff/perlim_core.toml at the same commit (SIGNOFF PASS), on la_core
alone, and run C that of signoff/perlim_blocks.toml (SIGNOFF PASS), which
holds every analog block to DRC and LVS and runs the whole macro on their
extractions for the four rows of the drawn blocks. "Extracted" marks a
transistor figure of run A or C, "model" a figure of the chain model fitted
in run A from each setting's own block runs, and "logic" a figure of
la_wake's RTL in Icarus or of its routed layout. doc/corners.rst and
doc/corners_blocks.rst give every corner, and section 4.1 the schematic
beside the extraction.

==========================================  ==================  =================  =================  ==========  =====
Parameter                                   Limit               1.25 Gb/s, worst   2.5 Gb/s, worst    Source      Run
==========================================  ==================  =================  =================  ==========  =====
Gain at 100 MHz                             >= 40 dB            45.9 dB ff_hot     41.4 dB ff_hot     extracted   A
-3 dB bandwidth                             >= 625, 1250 MHz    1343 MHz ss_hot    1738 MHz ss_hot    extracted   A
-3 dB bandwidth, stretch                    >= 800, 1750 MHz    1343 MHz ss_hot    1738 MHz ss_hot,   extracted   A
                                                                                   missed
Input noise, to 1 GHz and to 2 GHz          <= 200 uVrms        102.4 uVrms        139.6 uVrms        extracted   A
                                                                ss_hot             ss_hot
Eye, PRBS7 at 5 mVpp                        >= 400 mVpp         549 mVpp ss_cold   532 mVpp ss_cold   extracted   A
DDJ, PRBS7 at 5 mVpp                        <= 0.15 UI          0.014 UI ss_hot    0.039 UI ss_hot    extracted   A
Eye, PRBS7 at 1.2 Vpp                       >= 400 mVpp         548 mVpp ss_cold   553 mVpp ss_cold   extracted   A
DDJ, PRBS7 at 1.2 Vpp                       <= 0.15 UI          0.013 UI ss_hot    0.137 UI ss_hot    extracted   A
Bit errors, PRBS7 at 5 mVpp                 0                   0                  0                  extracted   A
Wake, en to duty within 45 % to 55 %        <= 500 ns           200.7 ns ss_cold   218.4 ns ss_cold   extracted   A
DDJ with mismatch, 10 samples at tt         <= 0.15 UI          0.016 UI           0.035 UI           extracted   A
Wake with mismatch, 5 samples at tt         <= 500 ns           187.9 ns           .                  extracted   A
Wake, 20 mV at the pins (own row)           <= 500 ns           197.5 ns ss_cold   .                  extracted   A
DDJ of data after ready (own row)           <= 0.15 UI          0.052 UI ss_cold   0.066 UI ss_hot    extracted   A
Rate change to ready and duty held (own)    <= 500 ns           .                  440.1 ns ss_cold   extracted   A
Gain-cell peaking, x2 in la_core            <= 1 dB             0.49 dB ss_cold    0.98 dB ss_cold    extracted   A
Offset loop phase margin, normal            >= 60 deg           69.4 deg ff_cold   78.2 deg ff_cold   extracted   A
Offset loop phase margin, fast              >= 45 deg           53.3 deg ss_hot    65.9 deg ss_hot    extracted   A
Enabled power, tt                           <= 65 mW            55.0 mW            56.3 mW            extracted   A
Power-down current, vdd and iref, tt        <= 10 uA            7.12 uA            7.12 uA            extracted   A
Sensitivity at BER 1e-12                    <= 4 mVpp           1.97 mVpp ss_hot   2.29 mVpp ss_hot   model       A
Sensitivity, stretch                        <= 2 mVpp           1.97 mVpp ss_hot   2.29 mVpp ss_hot,  model       A
                                                                                   missed
Model bandwidth error                       <= 10 %             0.95 % ff_cold     1.93 % ff_cold     model       A
Sequencer testbench mismatches              0                   0                                     logic       A
Sequencer unknown outputs after reset       0                   0                                     logic       A
Sequencer setup slack, slow and fast        >= 0 ns             2.174 ns                              logic       A
Sequencer hold slack, slow and fast         >= 0 ns             0.156 ns                              logic       A
Sequencer routing and antenna violations    0                   0                                     logic       A
Bandwidth of la_core alone                  >= 625 MHz          1524 MHz ss_hot                       extracted   B
DRC (Magic, KLayout) and LVS of la_core     clean, match        clean, match                          layout      B
Eye at 5 mVpp, buffer drawn                 >= 400 mVpp         549 mVpp ss_cold                      extracted   C
Input impedance at 1.25 GHz, termination    80 to 120 ohm       83.4 ohm ff_cold,                     extracted   C
drawn                                                           114.3 ohm ss_hot
Gain at 100 MHz, bias drawn                 >= 40 dB            45.9 dB ff_hot                        extracted   C
Fast offset loop margin, la_dcoc drawn      >= 45 deg           53.3 deg ss_hot                       extracted   C
DRC (Magic, KLayout) and LVS of every       clean, match        clean, match                          layout      C
analog block
==========================================  ==================  =================  =================  ==========  =====

The input noise is the output noise of .noise over the pin gain at 100 MHz.
ngspice's devices make no noise in a transient, so the sensitivity takes the
noise from .noise and the eye from the model's PRBS7 run. The wake rows use a
1010 at 20 mVpp at the pins over a source offset of 10 mV (5 mV at the pins),
or 40 mV for the own row, in both signs, and the own DDJ rows measure PRBS7 at
5 mVpp from the eighth bit after ready rises, after a wake into a 1010
preamble at 20 mVpp with 20 mV at the pins. In the 2.5 Gb/s setting one such
burst run gives both the wake and the DDJ, with the preamble at 2.5 Gb/s.
The rate change starts settled at 1.25 Gb/s with a 1010 at 20 mVpp and
20 mV at the pins, raises rate and halves the 1010's bit on the same edge, and
is timed from that edge to ready high with the duty held within 45 % to 55 %.
Typical figures at tt in run A are 48.1 dB and 43.0 dB of gain, 1637 MHz and
2117 MHz of bandwidth, 85.7 uVrms and 120.0 uVrms of input noise, and 675 mVpp
and 615 mVpp of eye at 5 mVpp, in the 1.25 Gb/s and 2.5 Gb/s settings. The
differential input impedance at 1.25 GHz is 98.9 ohm at tt.

The 2.5 Gb/s setting meets every limit, but not the aims of its plan at the
slow corners. Its DDJ at 1.2 Vpp is 0.137 UI at ss_hot and 0.117 UI at
ss_cold against an aim of 0.06 UI, because x3's output recovers from overload
through the buffer's input capacitance (design notes, sections 1.8 and 1.9).
Its bandwidth misses the 1750 MHz stretch by 12 MHz at ss_hot, and its
sensitivity the 2 mVpp stretch at ss_hot. At the crossed corners of low
resistors at 1.62 V, which the sign-off's corners do not reach, its gain falls
to 36.1 dB to 37.7 dB and its eye at 5 mVpp to 282 mVpp to 329 mVpp, and with
high resistors at ff, 1.98 V and -40 C the gain cell peaks by 1.35 dB
(crossed-corner records, design notes section 4). With mismatch at ss_cold
two of ten burst samples pass 0.15 UI (section 3.11). These stand in
signoff/pending.

Every res_high_po of the macro is a set of parallel strips. Each layout
script prints the worst current density in its strips from the worst current
that the block can put through them (section 8), at most 229.8 uA/um in
la_buf's loads. Through a wake into a 1010 at 1.2 Vpp at the five corners the
highest current density in any strip is 219 uA/um with rate low and 217 uA/um
with rate high (density record of commit 1baa9be, ``make density``, with
la_core extracted), within the 500 uA/um over which the kit models the
resistor.

4.1 Schematic and extraction
----------------------------

Each row's minimum, typical and maximum over the corners, on the schematic
of every block and on the extraction of every block, are set side by side
below, so that the cost of the layout shows. The drawn blocks take 13 % to
15 % of the bandwidth, about 0.06 UI of the overload jitter at 2.5 Gb/s and
up to 29 ns of the wake at ss_cold, and move the other rows by a few percent.

.. include:: layout_cost.rst

5. Sequencer timing
===================

la_wake synchronises en with two flip-flops on clk. On the first gated edge
after the synchronised en rises it clears pd and asserts fast, holds fast for
N_FAST = 52 clock cycles (416 ns at 125 MHz) and then clears fast and asserts
ready on the same edge. When the synchronised en falls, the next edge sets pd
and clears fast and ready, also during the count. rst_n low sets pd and
clears fast, ready, the rate register and both synchronisers at once.

rate passes through two flip-flops of its own, and a register on the gated
clock takes it and drives the analog rate pin. The register takes the
synchronised rate on the edge that clears pd. While enabled, the edge that
takes a change of rate also clears ready and asserts fast, and the count runs
again from zero, so no bit is marked valid while the bias lines move. A
change on the edge where the count would end restarts it, so ready never
rises less than a full count after the setting last moved. In sleep the
register is cleared. The timing at 125 MHz is given below.

==================================  ======================  =====================
Interval                            Value                   Source
==================================  ======================  =====================
en rising to pd falling             2 to 3 periods          seq_bench
                                    (16 ns to 24 ns)
pd falling to fast falling          52 periods (416 ns)     seq_bench
fast falling to ready rising        0 (same edge)           seq_bench
en falling to pd rising             2 to 3 periods          seq_bench
rate edge to rate pin, ready        2 to 3 periods          seq_bench
falling and fast rising
rate edge to ready rising           54 to 55 periods        seq_bench
                                    (432 ns to 440 ns)
en to pd in the wake bench          24.2 ns                 run A, worst phase
en to fast falling, wake bench      440.3 ns                run A
rate edge to ready and the duty     440.1 ns                run A, ss_cold
held, rate_change bench
Bias settled after pd falls         10.8 ns to 13.5 ns      run A
==================================  ======================  =====================

Data that follow a wake or a change of rate must keep a balanced pattern,
such as the 1010 preamble of the wake row, until ready rises, because the
fast loop crosses over at 8 MHz to 19 MHz and would follow unbalanced data.
The counter and output registers are clocked through a latch-based clock
gate that closes once pd is set, so only the four synchroniser flip-flops of
en and rate see clk in sleep.

la_wake maps to 45 cells of sky130_fd_sc_hd in Yosys, the netlist that the
power bench simulates, and the flow routes it in a 50 um by 50 um die with
69 logic cells. The flow's timing at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) corners with a 5 % derate leaves 2.174 ns of setup slack
and 0.156 ns of hold slack.

6. Power-down
=============

With pd set every tail, mirror and reference of the analog part carries no
current, the iref path and the vcm feed are open, vbr is held at vss, and the
integrating capacitor is shorted, so every wake starts from zero correction.

A DC offset at the pins beyond the range of section 3 drives the loop's
integrator to a rail, where small data no longer toggle the output. Once the
offset is back within range the loop recovers only slowly, and a wake (en
low, then high) clears the integrator at once.

In run A the power bench simulates la_wake's synthesised netlist on the kit's
cell SPICE with clk running at 125 MHz while the macro sleeps, and reads the
figures below at tt over ten clock periods from 72 ns after pd rises, with the
host's rate pin held low and held high.

==================================  =========  =========
Figure                              rate low   rate high
==================================  =========  =========
vdd and iref together (ipd_ua)      7.09 uA    6.78 uA
la_wake's share                     6.18 uA    5.88 uA
Enabled power (pon_mw)              55.1 mW    56.5 mW
==================================  =========  =========

The synchroniser of rate adds two flip-flops on the free-running clock, and
with it la_wake's share rose from 3.45 uA to 6.18 uA. The analog part's own
current is still falling in that window, by about 0.5 uA to its final value.
The figure leaves out the current that the clock's driver spends on
la_wake's clock input and the drain junctions of la_wake's cells, which the
kit's cell netlists do not carry (design notes, section 3.8).

7. Curves
=========

The curves below come from run A and were drawn by perlim/plots.py (``make
plots``). The gain against frequency at the five corners, in each setting:

.. image:: gain_corners.png

The eyes of PRBS7 at 5 mVpp and 1.2 Vpp at 1.25 Gb/s at ss_cold, the corner
with the smallest eye, 127 bits each:

.. image:: eyes.png

The same at 2.5 Gb/s at ss_hot, the corner with the largest jitter at 1.2 Vpp:

.. image:: eyes_2g5.png

The wake at ss_cold with 5 mV of offset at the pins in both signs, with the
duty of every period of the 1010 at 20 mVpp and the window of the wake row:

.. image:: wake.png

8. Layout
=========

Every analog block is drawn by its own gdstk script in layout/ and passes DRC
in Magic and KLayout and netgen LVS (run C). The blocks are placed for the
assembly of the macro with the signal flowing left to right from la_term
through la_core to la_buf, la_dcoc under la_core with its correction pair
under x1 and its divider under x3, and la_bias under la_buf. Their outlines
take 355.6 um by 179.8 um, and the wiring between them is an estimate in
cells/perlim.spice until the macro is assembled. The picture below, drawn by
layout/plot.py from the layouts that ``make build`` writes, shows the five
blocks at their places, la_core at the top middle.

.. image:: floorplan.png
   :width: 100 %

The table below gives each block's size, its worst static drop from a device
to its rail's pin label and its worst resistor current density, as its
script prints them from its own shapes with the typical sheet resistances of
the kit. The densities take the worst current that the block can put through
a strip at any corner, with a cell or the buffer fully switched and the
termination at 1.2 Vpp.

=========  =================  ==========  ========  ========  ================================
Block      Size (um)          Area (um2)  vss drop  vdd drop  Worst resistor density
                                          (mV)      (mV)
=========  =================  ==========  ========  ========  ================================
la_term    61.24 x 58.00      3552        0         .         212.3 uA/um, inp strips, ff_cold
la_bias    97.19 x 35.00      3401        0.55      0.16      80.9 uA/um, xrv, ff_cold
la_core    193.20 x 69.70     13466       1.37      .         210.0 uA/um, x1 stage A, ff_hot
la_buf     89.60 x 69.70      6245        0.69      1.78      229.8 uA/um, loads, ff_hot
la_dcoc    193.20 x 110.10    21271       2.31      0.58      167.5 uA/um, correction, ff_hot
=========  =================  ==========  ========  ========  ================================

la_core's vss and la_buf's rails are joined at their middles, where their
labels are, and la_dcoc's vss at its left end. la_term's strips and MIMs pass
no DC current to vss. Magic extracts capacitance only, so the wiring
resistance of la_term's links (about 2.5 ohm across the pins, from the shapes)
is not in the input impedance below.

The four rows of the drawn blocks at every corner, from run C, are set out
below.

.. include:: corners_blocks.rst

The drawn gain-cell chain la_core alone, 193.2 um by 69.7 um, with x1 at the
left:

.. image:: la_core_layout.png

9. Open items
=============

Every row of the specification and every own row of both settings is met at
the five corners. The items below are budgets and aims of the design plan
that are not met, and they stand in signoff/pending with their analysis and
attempts.

=======================  ====================================================
Item                     State
=======================  ====================================================
Settling margin to the   At ss_cold with 20 mV at the pins the loop should
end of fast mode         hold a duty within 49 % to 51 % by 352 ns after en.
                         Without mismatch the positive offset takes 302 ns.
                         Over ten mismatch samples four settle in time in
                         both signs, and the duty when fast falls spreads
                         from 48.8 % to 51.6 %, because the fast loop
                         settles on its own mismatch offset. At 2.5 Gb/s
                         the same spread (48.8 % to 52.7 %) gives two of ten
                         burst samples over 0.15 UI at ss_cold.
Drift after fast mode    The duty of a 1010 moves by 0.7 % to 1.1 % over the
                         microsecond after fast falls, most likely because
                         the normal loop settles on another null than the
                         fast one when data are present.
Overload jitter at       0.137 UI at ss_hot and 0.117 UI at ss_cold at
2.5 Gb/s                 1.2 Vpp against an aim of 0.06 UI, set by x3's
                         recovery into the buffer's input.
2.5 Gb/s setting at      36.1 dB to 37.7 dB of gain and 282 mVpp to
crossed corners          329 mVpp of eye at 5 mVpp with low resistors at
                         1.62 V, and 1.35 dB of cell peaking with high
                         resistors at ff, 1.98 V, -40 C, corners that the
                         sign-off does not reach. The 1.25 Gb/s setting
                         keeps 40.1 dB at ss, 1.62 V, 85 C with low
                         resistors.
=======================  ====================================================

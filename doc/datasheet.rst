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
without closing the eye, and sleeps at a few microamps between bursts.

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
               ^ osp, osn   (la_core, drawn)           |
               |                                       |
               +-- la_dcoc: correction pair <-- OTAs <-+
                                                 ^ fast
    iref --> la_bias --> tail bias lines, pd gating, vcm and loop references
    en, clk, rst_n --> la_wake --> pd, fast, ready

The analog part is the subcircuit perlim in cells/perlim.spice, with the
three gain cells drawn as la_core (layout/la_core.py). la_wake is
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
clk          input      125 MHz clock of the sequencer
rst_n        input      Sequencer reset, asynchronous, active low
ready        output     Offset loop released and data valid
vdd, vss     supply     1.62 V to 1.98 V
===========  =========  ========================================================

The iref pin feeds la_bias's input diode through a switch that opens in
power-down. Enabled, it sits at 0.91 V at tt, 0.84 V at ff_hot and 1.16 V at
ss_cold (iref_v of the ac bench at its operating point in run A of section 4,
la_bias on its schematic). A reference source from vdd must therefore hold its 100 uA with
0.46 V across it at 1.62 V.

la_wake drives the analog part's pd (power-down, active high) and fast (fast
settle, active high) pins. The ports of perlim are, in order, inp inn vcm
outp outn iref pd fast vdd vss, and those of la_wake clk rst_n en pd fast
ready.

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
Data rate                      1.25 Gb/s, NRZ
Input                          DC-coupled from 50 ohm a side, at the common
                               mode of vcm
Output load                    100 ohm differential and 0.5 pF a side
Reference current iref         100 uA from a PMOS mirror
Clock clk                      125 MHz, 100 ps edges
=============================  ==============================================

4. Electrical characteristics
=============================

The table below holds every row of the specification and the project's own
rows, each with its limit and its worst figure over the five corners. Run A
is the signoff run of signoff/perlim.toml at commit 0260269 (SIGNOFF PASS),
which simulates the extraction of la_core with the schematics of the other
blocks and la_wake co-simulated in Icarus. Run B is the signoff run of
signoff/perlim_core.toml at the same commit (SIGNOFF PASS), on la_core alone.
"Extracted" marks a transistor figure of run A, "model" a figure of the chain
model fitted in run A, and "logic" a figure of la_wake's RTL in Icarus or of
its routed layout. doc/corners.rst gives every corner.

==========================================  =============  ==========  ===========  ==========  =====
Parameter                                   Limit          Worst       At           Source      Run
==========================================  =============  ==========  ===========  ==========  =====
Gain at 100 MHz                             >= 40 dB       47.5 dB     ff_hot       extracted   A
-3 dB bandwidth                             >= 625 MHz     1210 MHz    ss_hot       extracted   A
-3 dB bandwidth, stretch                    >= 800 MHz     1210 MHz    ss_hot       extracted   A
Input noise, 1 MHz to 1 GHz                 <= 200 uVrms   98.5 uVrms  ss_hot       extracted   A
Eye, PRBS7 at 5 mVpp                        >= 400 mVpp    553 mVpp    ss_cold      extracted   A
DDJ, PRBS7 at 5 mVpp                        <= 0.15 UI     0.020 UI    ss_hot       extracted   A
Eye, PRBS7 at 1.2 Vpp                       >= 400 mVpp    551 mVpp    ss_cold      extracted   A
DDJ, PRBS7 at 1.2 Vpp                       <= 0.15 UI     0.019 UI    ss_hot       extracted   A
Bit errors, PRBS7 at 5 mVpp                 0              0           all          extracted   A
Wake, en to duty within 45 % to 55 %        <= 500 ns      173.5 ns    ss_cold      extracted   A
DDJ with mismatch, 10 samples               <= 0.15 UI     0.023 UI    tt           extracted   A
Wake with mismatch, 5 samples               <= 500 ns      165.5 ns    tt           extracted   A
Wake, 20 mV at the pins (own row)           <= 500 ns      176.7 ns    ss_cold      extracted   A
DDJ of data after ready (own row)           <= 0.15 UI     0.052 UI    ss_cold      extracted   A
Gain-cell peaking, x2 in la_core            <= 1 dB        0.45 dB     ss_cold      extracted   A
Offset loop phase margin, normal            >= 60 deg      70.3 deg    ff_cold      extracted   A
Offset loop phase margin, fast              >= 45 deg      51.5 deg    ff_cold      extracted   A
Enabled power                               <= 65 mW       55.2 mW     tt           extracted   A
Power-down current, vdd and iref            <= 10 uA       4.35 uA     tt           extracted   A
Sensitivity at BER 1e-12                    <= 4 mVpp      1.91 mVpp   ss_hot       model       A
Sensitivity, stretch                        <= 2 mVpp      1.91 mVpp   ss_hot       model       A
Model bandwidth error                       <= 10 %        0.46 %      ss_cold      model       A
Sequencer testbench mismatches              0              0                        logic       A
Sequencer unknown outputs after reset       0              0                        logic       A
Sequencer setup slack, slow and fast        >= 0 ns        2.19 ns                  logic       A
Sequencer hold slack, slow and fast         >= 0 ns        0.155 ns                 logic       A
Sequencer routing and antenna violations    0              0                        logic       A
Bandwidth of la_core alone                  >= 625 MHz     1316 MHz    ss_hot       extracted   B
DRC (Magic, KLayout) and LVS of la_core     clean, match   clean       .            layout      B
==========================================  =============  ==========  ===========  ==========  =====

The input noise is the output noise of .noise over the pin gain at 100 MHz.
ngspice's devices make no noise in a transient, so the sensitivity takes the
noise from .noise and the eye from the model's PRBS7 run. The wake rows use a
1010 at 20 mVpp at the pins over a source offset of 10 mV (5 mV at the pins),
or 40 mV for the own row, in both signs, and the own DDJ row measures PRBS7 at
5 mVpp from the eighth bit after ready rises, after a wake into a 1010
preamble at 20 mVpp with 20 mV at the pins. Typical figures at tt in run A
are 49.6 dB of gain, 1471 MHz of bandwidth, 83.7 uVrms of input noise,
681 mVpp of eye at 5 mVpp and 152.7 ns of wake.

Every res_high_po of the macro is a set of parallel strips. Through a wake
into a 1010 at 1.2 Vpp at the five corners the highest current density in
any strip is 219 uA/um (density record of commit fe2e80f, ``make density``),
within the 500 uA/um over which the kit models the resistor.

5. Sequencer timing
===================

la_wake synchronises en with two flip-flops on clk. On the first gated edge
after the synchronised en rises it clears pd and asserts fast, holds fast for
N_FAST = 52 clock cycles (416 ns at 125 MHz) and then clears fast and asserts
ready on the same edge. When the synchronised en falls, the next edge sets pd
and clears fast and ready, also during the count. rst_n low sets pd and
clears fast, ready and the synchroniser at once. Its timing at 125 MHz is
given below.

==================================  ======================  =====================
Interval                            Value                   Source
==================================  ======================  =====================
en rising to pd falling             2 to 3 periods          seq_bench
                                    (16 ns to 24 ns)
pd falling to fast falling          52 periods (416 ns)     seq_bench
fast falling to ready rising        0 (same edge)           seq_bench
en falling to pd rising             2 to 3 periods          seq_bench
en to pd in the wake bench          24.2 ns                 run A, worst phase
en to fast falling, wake bench      440.3 ns                run A
Bias settled after pd falls         10.8 ns to 13.5 ns      run A
==================================  ======================  =====================

Data that follow a wake must keep a balanced pattern, such as the 1010
preamble of the wake row, until ready rises, because the fast loop crosses
over at 13 MHz to 19 MHz and would follow unbalanced data. The counter and
output registers are clocked through a latch-based clock gate that closes
once pd is set, so only the two synchroniser flip-flops see clk in sleep.

la_wake maps to 39 cells of sky130_fd_sc_hd in Yosys, the netlist that the
power bench simulates, and the flow routes it in a 50 um by 50 um die with 63
logic cells. The flow's timing at the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) corners with a 5 % derate leaves 2.19 ns of setup slack, on
the clock gate's enable, and 0.155 ns of hold slack, on the synchroniser.

6. Power-down
=============

With pd set every tail, mirror and reference of the analog part carries no
current, the iref path and the vcm feed are open, and the integrating
capacitor is shorted, so every wake starts from zero correction. In run A the
power bench simulates la_wake's synthesised netlist on the kit's cell SPICE
with clk running at 125 MHz while the macro sleeps, and reads the figures
below at tt over ten clock periods from 72 ns after pd rises.

==================================  =========
Figure                              tt
==================================  =========
vdd and iref together (ipd_ua)      4.35 uA
la_wake's share                     3.45 uA
Enabled power (pon_mw)              55.2 mW
==================================  =========

The analog part's own current is still falling in that window, by about
0.5 uA to its final value. The figure leaves out the current that the clock's
driver spends on la_wake's clock input (near 1.6 uA from that driver's own
supply) and the drain junctions of la_wake's cells, which the kit's cell
netlists do not carry (design notes, section 3.8).

7. Curves
=========

The curves below come from run A and were drawn by perlim/plots.py (``make
plots``). The gain against frequency at the five corners:

.. image:: gain_corners.png

The eyes of PRBS7 at 5 mVpp and 1.2 Vpp at ss_cold, the corner with the
smallest eye, 127 bits each:

.. image:: eyes.png

The wake at ss_cold with 5 mV of offset at the pins in both signs, with the
duty of every period of the 1010 at 20 mVpp and the window of the wake row:

.. image:: wake.png

The drawn gain-cell chain la_core, 193.2 um by 68.9 um, with x1 at the left,
drawn by layout/plot.py from the layout that ``make build`` writes:

.. image:: la_core_layout.png

8. Open items
=============

Every row of the specification is met at the five corners. The items below
are budgets of the design plan that are not met, and they stand in
signoff/pending with their analysis and attempts, beside the blocks not drawn
yet and the 2.5 Gb/s setting.

=======================  ====================================================
Item                     State
=======================  ====================================================
Settling margin to the   At ss_cold with 20 mV at the pins the loop should
end of fast mode         hold a duty within 49 % to 51 % by 352 ns after en.
                         Without mismatch the positive offset takes 302 ns.
                         Over ten mismatch samples four settle in time in
                         both signs, and the duty when fast falls spreads
                         from 48.8 % to 51.6 %, because the fast loop
                         settles on its own mismatch offset.
Drift after fast mode    The duty of a 1010 moves by 0.7 % to 1.1 % over the
                         microsecond after fast falls, most likely because
                         the normal loop settles on another null than the
                         fast one when data are present.
=======================  ====================================================

.. ==============================================================================
.. design_review.rst    Review findings of the perlim plan
.. ==============================================================================

====================
perlim design review
====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported only faults that they could
show. A second reading of the plan added cases R1 to R4, a second review of
the drawn core, the sequencer and the model added findings 11 to 17, a third
review of the 2.5 Gb/s setting and the drawn blocks added findings 18 to 24,
and the crossed corners added cases C1 to C3. The table below gives
each failing case, its severity, the fix and the run that covers it. A run
named as covering a case is a bench of signoff/perlim.toml unless it says
otherwise, and doc/design_notes.rst holds the recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_hot, 20 mV offset: a linear filter loop with the OTA pinned reaches
       20 mV of correction only after about 0.7 us, so the wake row fails.
     - serious
     - The loop integrates, and fast mode raises its slew to 0.15 mV/ns or
       more at the input.
     - wake at every corner, wake_mismatch, and a recorded tt wake run with a
       20 mV source offset.
   * - 2
     - ss_cold DC: the correction pair's gates sat on a PMOS diode level of
       0.45 V to 0.65 V, so the pair was off and the loop gain near zero.
     - serious
     - The correction pair's reference comes from la_bias, the pre-filter
       shifts the OTA input down, and the OTA mirror uses short PMOS devices.
     - The la_dcoc DC table at ss_cold and ff_hot, and dcoc_loop at every
       corner.
   * - 3
     - A 30 dB finite-gain loop with x3 limited leaves a 20 mV offset at 60 %
       duty.
     - serious
     - The integrator nulls the mean of x3's output. The OTA offset referred
       to x3 is held under 8 mV (3 sigma).
     - wake at every corner, wake_mismatch, ddj_small_mismatch.
   * - 4
     - pd high still sank the 100 uA reference, and the power-down row read vdd
       alone.
     - serious
     - pd opens the iref path, iref comes from a PMOS mirror, and ipd_ua counts
       vdd and iref together.
     - power at tt.
   * - 5
     - The gain cell's phase margin said nothing about its damping, and is
       undefined where the local loop gain stays under one.
     - serious
     - The cell is held to 1 dB of closed-loop peaking, driven and loaded by
       cells. The loop gain t0 is printed for the record.
     - gain_loop at every corner.
   * - 6
     - PRBS benches starting from the operating point measured a loop state
       that data never reaches.
     - serious
     - With an integrating loop the two equilibria differ by under 0.1 mV, so
       the benches keep the operating-point start. The recorded runs showed
       that this holds after a 1010 preamble in fast mode (0.013 UI against
       0.011 UI), but that data in fast mode leave up to 0.10 UI until the
       normal loop settles, so fast mode must end during a preamble.
     - The recorded tt runs of prbs_small after 0.5 us of data in fast mode
       and after a 1010 preamble, compared with the operating-point start.
   * - 7
     - Without mismatch the wake row never exercised the loop at the slow
       corners.
     - moderate
     - The wake sources carry a 10 mV differential DC offset at every corner.
     - wake at every corner.
   * - 8
     - A 30 dB loop left 0.32 mV of offset, and a 0.45 mA correction tail
       covered only 19 mV at -40 C.
     - moderate
     - The integrator removes the chain term, and the correction tail is
       0.6 mA for a range of 25 mV at every corner.
     - ddj_small_mismatch and wake_mismatch.
   * - 9
     - The fast crossover spread from 4.3 MHz to 24.6 MHz, with the pre-filter
       pole only 2.4 times above it at ff_cold.
     - moderate
     - The fast-mode crossover is held at 8.9 MHz to 14.7 MHz. The pre-filter
       pole lies 5.1 times above it at ss_cold and more elsewhere (55 MHz to
       93 MHz, measured at four corners on an earlier netlist with the same
       pre-filter, ff_hot not measured).
     - dcoc_loop fast_pm_deg at every corner (66.9 degrees or more).
   * - 10
     - At ss_cold the 100 uA diode alone charged about 10 pF of tail gates in
       90 ns, beyond the 50 ns allowed for the bias.
     - moderate
     - Each gate line has its own 200 uA diode, and the lines carry about
       2 pF each. The wake bench prints bias_settle_ns.
     - wake at ss_cold, with the bias settling time printed.
   * - R1
     - In power-down the vcm reference rose to vdd while a DC-coupled driver
       stayed near vdd - 0.4 V, so about 100 uA flowed from vdd into the
       driver. A bench source that followed vcm hid it.
     - serious
     - A PMOS switch opens the vcm feed in power-down. The power and wake
       benches hold the source common mode at its enabled level while pd is
       high.
     - powerdown_current at tt, whose power bench holds the source common
       mode.
   * - R2
     - The sequencer's 125 MHz clock alone can exceed 10 uA of power-down
       current, and a co-simulated sequencer draws no supply current.
     - serious
     - la_wake clocks its counter and output registers through a
       latch-based clock gate that the synchronised en opens and that closes
       after pd is set. The power bench simulates la_wake's Yosys netlist on
       the kit's cell SPICE with clk running, and ipd_ua counts it: 7.09 uA
       at tt, of which 6.18 uA is the sequencer's with its rate synchroniser
       (signoff run at commit d96cc07).
     - power at tt, and seq_bench, which fails on any gated clock edge in
       sleep.
   * - R3
     - An integrator tied to a reference that sits at a rail in power-down is
       released holding the rail, so every wake starts at full correction of
       one sign.
     - serious
     - The integrating capacitor sits between the integrator node and vref
       and is shorted in power-down, so the correction is zero at every wake
       wherever vref is while the bias settles.
     - wake, which runs both offset signs at every corner.
   * - R4
     - Once data limits x3 the loop slows about six times, so a fast mode
       tuned at 3 MHz to 8 MHz misses the 250 ns settling budget.
     - serious
     - A separate fast OTA, always running and steered onto the integrator by
       fast, gives a fast-mode crossover of 8.9 MHz to 14.7 MHz over the
       corners with 66.9 degrees of phase margin or more, and its bias starts
       within about 60 ns of wake. With 20 mV at the pins the wake takes
       293 ns at ss_cold.
     - wake at every corner, the own row wake_large_offset (20 mV at the pins
       at ss_cold and ss_hot), dcoc_loop fast_ugf_mhz and fast_pm_deg.
   * - 11
     - The sensitivity integrated an input-referred noise density to 10 GHz,
       where the cells have rolled off, and found no bracket.
     - serious
     - The output noise is integrated from 1 MHz to 10 GHz and referred to
       the pins by the gain at 100 MHz, and the eye by the same gain.
     - model at every corner, which prints sigma_uvrms, noise_fmin_hz and
       noise_fmax_hz beside sensitivity_mvpp.
   * - 12
     - A model fitted on the bare cell and a gain_loop bench on the bare cell
       would miss the wiring of the drawn core.
     - serious
     - The inter-cell nets are labelled in la_core, and gain_loop judges x2
       inside the extracted la_core, driven by x1 and loaded by x3. The model
       fits each cell between the labelled nets of the extracted la_core
       inside the macro.
     - gain_loop at every corner on the extraction, and model_agreement at
       every corner.
   * - 13
     - A capacitance-only extraction hides the vss drop under the tails.
     - moderate
     - Each tail row drops into its own part of a 7 um vss rail of met1 to
       met4, and layout/la_core.py prints the worst tail-source drop, 1.33 mV
       (1.37 mV with rate high) with vss taken at the middle of the bottom
       rail.
     - The figure printed by ``make build``.
   * - 14
     - A wake comparison in the model bench would take CI past 30 minutes.
     - moderate
     - The model bench runs .ac, .dc and .noise only, and ``make model-wake``
       compares the model's wake with a wake bench run.
     - The wall time of each sign-off run, in the README.
   * - 15
     - The OTA offset budget was taken at 400 mVpp instead of x3's limited
       swing.
     - moderate
     - The budget is 1 % of duty at x3's limited swing at the worst corner,
       recomputed in the design notes from the record of the swing.
     - dc_dcoc mismatch record and the wake settling record at ss_cold.
   * - 16
     - The loop's real margin is to the end of fast mode, not to the 500 ns
       row.
     - moderate
     - Settled means a duty within 49 % to 51 %. N_FAST went from 40 to 52,
       so fast falls 440 ns after en and ready still rises within 500 ns.
       Not met: without mismatch the positive offset settled at 404 ns at
       ss_cold with the first fast OTA and settles at 302 ns with the mended
       one (finding 20), but with mismatch six of ten samples still settle
       late. The budget stands in signoff/pending.
     - The wake_settle record at ss_cold with N_FAST = 52 (design notes,
       section 3.7).
   * - 17
     - Small data after a wake at ss_cold read 0.18 UI of DDJ, from the
       residual that the fast loop left and a step at the hand-over.
     - serious
     - The fast OTA runs at three times the current, so it slews 20 mV of
       correction in about a third of the time. Outside fast mode its output
       joins its own mirror diode instead of vref, because its current into
       vref moved the correction pair's reference and stepped the offset by
       about 1 mV within 50 ns of fast falling.
     - The own row burst_ddj at tt, ss_cold and ss_hot (0.105 UI or less).
       The handover record shows a slow drift of 0.7 % to 1.1 % of duty over
       the microsecond after fast falls, which stands in signoff/pending.
   * - 18
     - The buffer's loads carried 1.09 mA/um with a fully switched pair, a
       limiting cell's stage A load 0.58 mA/um and the termination 0.52 mA/um
       at 1.2 Vpp, past the 500 uA/um to which the kit models res_high_po.
     - serious
     - Every load is a set of parallel 5.73 um strips: four a side for stage
       A, two for stage B, twelve for the buffer, six for the termination,
       and one 5.73 um strip a side for the correction pair's
       degeneration. la_core was redrawn with the new loads and prints its worst
       density beside its rail drop.
     - The density record at the five corners (design notes, section 1.7),
       la_core.py's printed density at every build, and every row of the
       sign-off on the widened resistors.
   * - 19
     - Small data after a wake at 2.5 Gb/s have no row, and the residual,
       the drift and the data's own DDJ add past 0.15 UI.
     - serious
     - Own rows burst_ddj_2g5 and wake_2g5 in the faster setting at tt,
       ss_cold and ss_hot, both signs, from one burst run whose preamble and
       data run at 2.5 Gb/s. The burst deck takes the bit period, edges and
       start of the data as parameters, so the rows reuse it through `at`.
     - burst_ddj_2g5 and wake_2g5 (signoff run at commit d96cc07: 0.071 UI at ss_hot and 188.0 ns at ss_cold at worst), and the mismatch record of the
       burst at ss_cold (design notes, section 3.11).
   * - 20
     - The fast loop's three unmet budgets (settling within fast mode, drift
       after it, margin at sf, 1.62 V, -40 C) have three causes, which one
       remedy does not reach.
     - serious
     - The margin was lost in the fast OTA's output switch, whose PMOS near
       threshold passed fast mode through 0.2 Mohm (a pole near 6 MHz), and
       in its self-cascoded mirror, which left a cascode in triode. A
       low-threshold switch and a low-voltage cascode mirror give 48.9
       degrees or more at every crossing, and cut the fast OTA's own offset
       from 5.8 mV to 1.6 mV at x3 and its mismatch spread by half. Not met:
       six of ten samples still settle late at ss_cold, and the duty still
       drifts by 1.1 % at tt after fast falls, from the normal loop's own
       equilibrium with data. One input pair for both modes removed the
       drift but stepped the duty by 4 % at the hand-over. Both budgets stand
       in signoff/pending with their attempts.
     - The fast-loop analysis at sf, 1.62 V, -40 C (design notes, section
       3.9), the wake_settle mismatch record at ss_cold, the handover
       record at tt and ss_cold and dcoc_loop in the crossed-corner record.
   * - 21
     - If the analog rate pin followed the synchroniser, ready would stay high
       for a clock while vbr moves, and a change on the last edge of the count
       would pulse ready.
     - moderate
     - The rate pin comes from a register on the gated clock that takes the
       change on the edge that clears ready and raises fast, and a change at
       the end of the count restarts it. In sleep it is cleared, and only the
       synchronisers see the clock.
     - seq_bench, which moves rate while ready, during the count, on the
       count's last edge, in sleep and during reset, and checks that ready is
       low whenever the rate pin differs from its value when ready last rose
       and never rises less than a full count after fast; rate_change at
       ss_cold (440.1 ns at commit d96cc07) and at tt as a record.
   * - 22
     - The faster setting's runs would take the sign-off to 165 to 210
       CPU-minutes, twice the plan's estimate.
     - serious
     - The 2.5 Gb/s burst run gives that setting's wake figure, rate_change
       runs at ss_cold in CI and at tt as a record, the step limit of the
       faster runs was checked at half (design notes, section 3.10), and each
       landing records the wall and CPU time of its sign-off by bench.
     - The CPU table of design notes section 5.1 and the README: 76.7 CPU-minutes at commit d96cc07 beside 45.7 at commit 668b52d, run side by side.
   * - 23
     - A termination row on bandwidth cannot see the termination, and a
       buffer bench driven from a source in place of x3 would put an ideal
       source in place of an analog block.
     - moderate
     - The locked rows of the drawn blocks hold the termination to its input
       impedance at 1.25 GHz and the buffer to the eye of PRBS7 at 5 mVpp on
       the whole macro, with every analog block drawn and extracted. The ac
       bench prints the impedance from the current in the source's 50 ohm.
     - termination_impedance and buffer_swing in the signoff run of signoff/perlim_blocks.toml at commit 783bb6c (83.4 ohm to 114.3 ohm, and 549 mVpp at worst).
   * - 24
     - Model parameters fitted in the 1.25 Gb/s setting would miss the
       faster setting's bandwidth by 17 %.
     - moderate
     - The model bench runs its block .ac, .dc and .noise in both settings and
       fits each from its own runs, and refuses a parameter file fitted at the
       other setting.
     - model_agreement_2g5 and sensitivity_2g5 at every corner (at commit d96cc07 1.98 % and 2.26 mVpp at worst).
   * - S1
     - A plain transient of the macro with 75 ps data edges stopped with
       "timestep too small" at a data breakpoint.
     - moderate
     - No cause in the netlist. The same stop occurs at the same breakpoint
       with every block removed but la_term and la_bias, with amplitude zero,
       and on a deck of one inverter, so the decks give the transient a step
       limit of 3 ps.
     - The sharp_edges and breakpoint records.
   * - C1
     - ss with low resistors at 1.62 V and 85 C gave 39.3 dB, under the
       40 dB of the gain row.
     - serious
     - The buffer pair doubled in width (w=400), which adds about 2.4 dB of
       gain outside the offset loop and leaves its loop gain unchanged. It
       came back to w=300 for the 2.5 Gb/s setting, whose overload jitter
       its input capacitance set, which leaves 40.7 dB there on la_core's
       extraction.
     - ac in the crossed-corner record.
   * - C2
     - sf at 1.62 V and -40 C: the fast-mode phase margin fell to 22 degrees,
       because the PMOS mirror of the fast OTA leaves its diode-side cascode
       in triode.
     - moderate
     - A low-threshold mirror gave 57 degrees but cut the fast loop's DC
       gain to 49 dB and raised the burst DDJ at ss_cold to 0.33 UI, so it
       was not kept. The cause was the output switch (finding 20), and with
       a low-threshold switch and a low-voltage cascode mirror the margin
       there is 54.4 degrees.
     - dcoc_loop, wake and burst in the crossed-corner record.
   * - C3
     - sf at 1.62 V and -40 C: x3 keeps 0.32 mV at zero offset, over the
       0.3 mV that the range record counts as held, so the range reads under
       25 mV.
     - minor
     - None. 0.32 mV at x3 is about 2 uV at the pins, and a finer sweep held
       both sides to 27 mV.
     - range in the crossed-corner record.

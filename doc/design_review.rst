Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Each finding below gives the failing case, its severity, the fix taken in the design and the bench
that covers it. Findings 1 to 9 come from the first review round. Findings 10 and 11 come from a
second reading of the plan. Findings 12 to 14 were met while the first cut was simulated and are
kept here because they change what a reader of the plan would expect. The reset sequence then gained
a phase (finding 14), so the revised plan was read again by one reader who had only the
specification and the revised plan, which gave findings 15 to 19. That reader worked by hand and
with small decks of single devices and simplified stages, and did not simulate the whole OTA or
channel. Findings 20 to 23 come from one more reading, of the plan's sections on the drawn core,
the model, the logic flow, CPU time and planted faults, by a reader who had the specification, the
plan, the built netlists and the sign-off manual. Finding 24 was met in mismatch runs of the
powerup bench outside CI, while the core was drawn. Findings 25 to 28 were met while the model, the
sequencer's flow and the datasheet's runs were built. None of them changes the plan's blocks or
phases, so no further reading of the plan was made.

The plan then gained a DC servo loop, and its new section was read by one more reader who had the
specification, the plan, the earlier rounds and the built channel, and who worked by hand from the
built values. That reading gave findings 29 to 33. Findings 34 and 35 were met while the servo was
simulated. Findings 36 to 46 come from a reading of the drawn core, the model, the measurement code
and the flow of commit 5f904cc, from its GDS, its extraction and runs of its benches, and were
repaired with the servo.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - PMOS input pair on vcm at slow_cold (ss, 1.62 V, 0 C). A standard pfet_01v8 needs about
       1 V of VSG at 0.9 uA, which puts its source above VDD.
     - high
     - The PMOS pair is pfet_01v8_lvt, and no PMOS gate sits on vcm. The PMOS mirror unit is
       W = 2, L = 2, which runs near weak inversion and keeps the tail saturated with 0.15 V.
     - stab prints ``headroom_mv`` (least VDS - VDSAT in the OTA) at every corner.
   * - 2
     - Loop-gain error. At A0 = 70 dB and beta = 0.0095 the high range loses 0.28 dB, and the
       range step falls to 11.2 dB if A0 sags at fast_hot.
     - medium
     - Cascodes and both input pairs at L = 4. A0 is 85 dB at tt and 88 dB at slow_cold, but
       76 to 77 dB at fast_hot with the outputs at vcm +- 50 mV. The project row
       ``open_loop_gain`` (80 dB) stays pending at fast_hot with three recorded attempts.
     - stab prints ``a0_db``; channel ``step_db``.
   * - 3
     - Gain window. A boost spread of 4 to 10 dB alone fills the 6 dB gain window, and the MIM
       edge term moves a 100 fF Cfb against 10 pF by 0.21 dB.
     - high
     - Cgp is 0.51 of the varactor's oxide capacitance and vcm sits 0.22 to 0.25 V above the
       varactor threshold. Cin and Cfb are built from one 100 fF unit. The boost is 5.6 to
       6.3 dB over the corners.
     - dtpa prints ``boost_db`` (project row ``dtpa_boost``, 5 to 8 dB); channel ``gain_hi_db``.
   * - 4
     - CPU time. The plan counted 342 ms of simulated time where the benches need about 730 ms.
     - medium
     - Mismatch rows run at tt only, offset uses 4 ms a step, cmrr fits 20 ms. The measured
       cost is 27 CPU-s per simulated ms of the whole channel.
     - ``doc/runtime.md``; ``.ci/run`` prints its wall time.
   * - 5
     - RD_A and BST_A fell on the same edge through separate buffers, so the un-boost could
       reach the buffer.
     - medium
     - RD_A is 17..30 and RD_B is 1..14, one clock before each boost falls.
     - The sequencer testbench checks every phase edge; channel gain rows.
   * - 6
     - Follower corner at 5 nA is 2.2 to 2.6 kHz, which leaves about 1 mV of 5 kHz ripple.
     - low
     - The sink is 32 copies of the bias unit in series, 3.15 to 3.26 nA over corners, for a
       corner of 1.14 to 1.41 kHz.
     - channel ``ripple_hi_mv`` and ``flat_*`` at every corner.
   * - 7
     - Reset release with the tone running. If the chopper keeps running during reset, the
       summing node stores an input sample that drains only through the pseudo-resistor.
     - high
     - While RST is high the chopper is shut: all four input switches close, so both input
       plates sit at the inputs' common mode with no differential charge. The chopper reopens
       one clock after RST falls. A range change runs the same sequence for one chop period.
     - powerup (``function_tt``), supply ramp and reset with the tone running.
   * - 8
     - Overload. A tracked level far above vcm boosts past 1.98 V. The OTA alone reached 1.5 V
       in overload, and the varactor gate then 2.6 V.
     - high
     - Anti-parallel lvt diodes across the OTA outputs, and a CMFB whose two sense pairs share
       one tail. In overload the shared tail follows the higher output and holds it within
       50 mV of vcm, while the clamp lets the low side pull it down. The boosted gate peaks at
       1.16 V.
     - dtpa drives the OTA open loop into overload, tracks its highest output and prints
       ``vmax_v`` at 1.98 V (row ``boost_limit``).
   * - 9
     - Low-range noise is near the limit, and the source resistors fold in as much again.
     - low
     - The noise bench uses a noiseless source and prints both ranges.
     - noise prints ``vn_nv`` and ``vn_lo_nv`` at every corner.
   * - 10
     - Reset leaves the Cin input plates floating. At fast_hot the plates float to vcm during
       reset, and at release the chopper steps them to VDD/2, which pushes both summing nodes
       about 0.3 V up, out of the NMOS side's range, for the pseudo-resistor's time constant.
     - high
     - During reset the chopper is shut (all four switches on), not open, so the plates sit at
       the inputs' common mode. This is the fix of finding 7. The same charging at power-up
       kicks the summing nodes to about 1.2 V, so a weak switch (L = 20) also pulls each summing
       node toward vcm during reset.
     - startup (summing nodes within 2%), powerup at tt (row ``function_tt``) and at slow_cold
       and fast_hot (project row ``function_powerup_corners``), offset under mismatch.
   * - 11
     - Ripple measured without mismatch. The channel bench has no OTA offset, which is the main
       source of 5 kHz ripple, so ``ripple_hi_mv`` would read low.
     - medium
     - The offset bench also prints ``ripple_zero_mv``, the 5 kHz ripple of each zero-input
       mismatch sample, held to 1 mV by the project row ``ripple_mismatch`` (a stretch row,
       like the ripple row it backs).
     - offset, 10 samples.
   * - 12
     - The summing nodes' DC is set by leakage. An NMOS reset switch on the summing node leaked
       0.6 fA from its junction at tt, which the pseudo-resistor (140 TOhm) cannot carry, so
       the operating point left the OTA's input range.
     - high
     - The reset switch is a PMOS in the pseudo-resistor's own n-well, where its junctions see
       no bias.
     - stab and startup operating points at every corner.
   * - 13
     - CMFB authority against mirror mismatch. With 0.2 uA of the 1.8 uA NMOS tail under CMFB
       control, a mismatch sample whose fixed NMOS tail outweighed the PMOS tail held its common
       mode 0.1 V low, with the tail in triode, and its outputs collapsed after reset.
     - high
     - 12 fixed units and 0.6 uA under CMFB control, moderate-inversion sense pairs, and 1 pF of
       MIM on each output to keep the common-mode margin above 70 degrees.
     - offset (10 mismatch samples), stab ``pm_cm_deg`` at every corner.
   * - 14
     - Common-mode step stored at reset release. The weak pull from each summing node to vcm
       stayed on for the whole reset, and its current loaded vcm and the OTA outputs. At release
       the output common mode stepped by up to 35 mV, which the OTA's mismatch turned into 5.4 mV
       of differential output in the chopped domain, and 3.36 mV of 5 kHz ripple in one of ten
       mismatch samples.
     - medium
     - The pull has its own phase (PULL), on only in the first chop period of a power-on reset,
       so the Cfb short alone settles the OTA for the last period. The step at release is under
       0.3 mV, and the worst zero-input ripple of ten samples is 0.68 mV (offset at tt, ten
       samples, run with ``signoff sim`` on 2026-12-23).
     - offset (project row ``ripple_mismatch``); the sequencer testbench checks the PULL width.
   * - 15
     - The pull may not break the power-up latch. In a reduced stage without cascodes or CMFB, a
       node held high by the PMOS tail sits at 1.1 to 1.65 V against the two L = 20 pull devices,
       and drags vcm up by 0.2 to 0.5 V.
     - high
     - No change. In the whole channel the pull brings every run out of the high common mode:
       without it one of ten mismatch samples at tt stayed at 1.24 V. With it, ten samples at tt
       of the final netlist, the same ten samples of a trial netlist whose pull was driven from
       the bench, three samples at fast_hot and three at slow_cold, and the nominal channel at
       every corner all start normally. The mismatch samples give 48.2 to 52.3 dB of SINAD at
       fast_hot and 39.4 to 43.1 dB at slow_cold. The reduced stage leaves out the CMFB, which adds up to
       0.6 uA of NMOS tail current when the outputs are high.
     - offset (ten samples), startup and powerup at every corner (rows ``startup``,
       ``function_tt``, ``function_powerup_corners``); powerup with three mismatch samples at
       fast_hot and at slow_cold, run once outside CI.
   * - 16
     - The pull's gate kicks the pseudo-resistor's floating well. Its 70 fF gate lifts the well
       by about 0.45 V as PULLB rises, and the charge bleeds into the summing nodes through the
       pseudo-resistor for tens of milliseconds. A 5% side-to-side difference would leave about
       6 mV of differential output in the chopped domain.
     - medium
     - Fixed. The pull device sits in its own n-well on vcm, so its gate charge goes to vcm
       while the Cfb short still holds, and only the pseudo-resistor and the Cfb short remain in
       the floating well.
     - offset (ten samples, ``ripple_mismatch``).
   * - 17
     - The CMFB's sense pairs share one tail, so the loop follows the higher output rather than
       the mean. The output common mode falls by 17 mV at +-50 mV per side and by 59 mV at
       +-100 mV.
     - low
     - No change. The shared tail is what holds the overload level under the boost limit
       (finding 8), and the error is common to both outputs. At the high range's 1 mV input the
       OTA swings +-50 mV per side, and the gain, flatness and SINAD rows include the effect.
     - channel (``gain_hi_db``, ``sinad_hi_db``), dtpa (``vmax_v``).
   * - 18
     - PMOS tail headroom at slow_cold is 0.15 to 0.18 V, and the cmrr bench's 100 mV common mode
       reaches the summing nodes almost whole, so the tail may leave saturation at each peak.
       The cmrr row runs at tt only.
     - medium
     - No change. cmrr at slow_cold with two mismatch samples, run once outside CI, gives 83.0
       and 93.6 dB against the 70 dB stretch row.
     - cmrr at tt in CI (five samples); cmrr at slow_cold, two samples, run with ``signoff sim``
       on 2026-12-23.
   * - 19
     - A0 is 76 dB at fast_hot, under the plan's own 80 dB.
     - low
     - Already known. At 76 dB the high range loses 0.14 dB, inside the gain window. The project
       row ``open_loop_gain`` stays in the pending list with three recorded attempts.
     - stab ``a0_db`` at every corner.
   * - 20
     - A circuit fault in a drawn block goes unseen. Once the OTA has a layout, every bench
       simulates the extraction of its GDS, which a patch of ``ip/ota.spice`` alone leaves
       unchanged, so the inverted CMFB would still read a healthy ``pm_cm``. The varactor fault
       has the same trap unless its entry rebuilds the layout.
     - high
     - Fixed. The CMFB fault patches both ``ip/ota.spice`` and ``layout/core.py`` and rebuilds the
       layout (``build = "make layout"``), so LVS still matches and the extraction carries the
       slip. The varactor fault patches ``layout/core.py`` alone and rebuilds it too.
     - The faults of the sign-off run: ``cmfb_polarity`` fails ``pm_cm``,
       ``varactor_bank_swap`` fails the demodulator's LVS.
   * - 21
     - Device probes in a bench of the drawn core. The stab bench read its headroom from
       ``@m.xota.xmp1...`` and other devices, which the extraction renames and splits per finger,
       so ngspice would stop and void ``pm_hi``, ``pm_lo``, ``pm_cm`` and both A0 rows.
     - high
     - Fixed. No bench that holds a drawn block probes a device. The stab bench copies the OTA's
       inner node voltages onto one-finger replicas of the stacked devices, outside the OTA, and
       reads VDS - VDSAT there.
     - stab at every corner on the extracted core (``headroom_mv``).
   * - 22
     - CI time. Magic extracts a device per finger and per copy, about 1.4 times the schematic's
       instances, and a channel run of 41.5 ms would take 1,570 to 1,740 s. Today's 11,500 CPU-s of
       benches would take about 96 minutes on a machine with 2 cores, against the 120 minutes
       that a CI run may take.
     - high
     - CI is budgeted by its total CPU time, at most 9,000 CPU-s for ``make test``. The benches
       are made cheaper without weakening any condition, and each change is shown at tt to move
       no figure by more than a tenth of its margin.
     - ``.ci/run`` prints the CPU total beside its wall time; ``doc/runtime.md``.
   * - 23
     - The drawn blocks' own configurations could not hold their rows with the block alone. The
       demodulator's boost needs the OTA for vcm and the followers as its load, and an OTA deck
       with capacitors only leaves its inputs without a DC level, so the margin would be read with
       the NMOS pair off.
     - medium
     - Fixed. The demodulator's deck includes the schematic OTA and followers as plain netlists.
       The OTA's deck ties each input to vcm through two diode-connected PMOS in anti-series, as
       the pseudo-resistors do, and reads no margin unless the output common mode sits within
       50 mV of vcm.
     - ``signoff/ota.toml`` (``pm_cm_ota``) and ``signoff/demod.toml`` (``boost``) at every
       corner, with DRC and LVS.
   * - 24
     - 5 kHz ripple that grows with the signal under mismatch. At slow_cold, three mismatch
       samples of the powerup bench give 39.3 to 43.0 dB of SINAD, with 1.2 to 2.0 mV of 5 kHz at
       the output for a 1 mV tone. The CMFB's shared tail lowers the output common mode with the
       magnitude of the chopped signal, mismatch turns part of it into a differential error with
       the same sign in both chopper phases, and the demodulator moves that error to 5 kHz.
     - medium
     - No change in this round. The function row holds with 9 dB to spare, and the shared tail
       holds the overload level under the boost limit (entry 8). A sense stage that follows the
       mean of the outputs and still limits overload is the remedy. The stretch ripple row is
       missed in these samples; no CI bench applies a tone under mismatch except cmrr.
     - powerup with three mismatch samples at slow_cold, run once outside CI with ``signoff sim``
       (``doc/failures.md``).
   * - 25
     - Electrode offset. The chopper sits ahead of the input capacitors, so a differential DC
       input is amplified like the signal. The output leaves its straight line by 1% at a DC
       input of 1.30 to 1.46 mV in the high range and 5.25 to 5.58 mV in the low range, and it
       is compressed by 12% at 3.5 mV (high range). Electrode offsets of tens of millivolts
       saturate the channel.
     - high
     - No change in this round. The datasheet gives the limit and tells the user to keep the
       electrode offset plus the signal under it. A DC servo that feeds the output's mean back
       to the summing nodes is the remedy, and it changes the plan.
     - ``make dcrange`` (benches/dc_range.sp at the three corners), outside CI.
   * - 26
     - The pseudo-resistor's value in simulation is set by ngspice's gmin (1e-12 S across each
       junction), 0.99 TOhm at tt and 0.50 TOhm at fast_hot in the model bench of the sign-off
       run of commit 72dc2b8, where the device alone gives about 93 TOhm at tt (one run with
       gmin = 1e-15). The droop of the held charge is then 0.1% a half
       period instead of a thousandth of that.
     - low
     - No change. The droop moves no gain by more than 0.01 dB, and the model reads R_ps from
       the same simulator as the other benches, so it agrees with them.
     - the model bench prints ``r_ps`` at every corner.
   * - 27
     - The demodulator's held level carries a constant offset of about -0.6 mV, so its boost taken
       as a ratio at one level (5.71 dB in the dtpa bench at tt) differs from the slope between
       two levels (5.74 dB for G_b k_rd in the model bench at tt, sign-off run of commit 72dc2b8).
     - low
     - No change. Both figures lie within 5 to 8 dB, and the chopper's alternation removes a
       constant held offset from the output's mean.
     - dtpa ``boost_db`` and the model bench's ``g_b``, ``k_rd`` at every corner.
   * - 28
     - The sequencer's fast corner is timed at 1.95 V, the kit's fastest Liberty, where the
       channel's fast_hot runs at 1.98 V. Hold slack is the margin that can fail there.
     - low
     - The flow repairs hold with a 0.1 ns margin at both corners, and the routed design keeps
       0.117 ns of hold slack at the fast corner with a 5% derate (sign-off run of commit
       72dc2b8).
     - the flow bench's ``hold_fast_ns`` and ``hold_slow_ns``.
   * - 29
     - Servo chopper on the summing-node side of C_s. Both summing nodes sit at the same virtual
       ground, so swapping C_s between them moves almost no charge while 300 mV of offset brings
       3 pC an edge through C_in, and the shared PH1 and PH2 would close all four servo switches
       during reset and join the servo's outputs.
     - high
     - The servo chopper sits between the integrator's outputs and C_s, as the input chopper sits
       ahead of C_in, on phases of its own (SPH1, SPH2) that are open while the input chopper is
       shut. While shut, both C_s plates are parked on vcm, the servo's common mode, so that they
       step to the servo outputs when the input plates step to the inputs.
     - powerup's servo segment at every corner and at -300 mV at tt; stab with C_s and the servo
       chopper in place.
   * - 30
     - Leakage at the integrator's inputs becomes channel offset through the input pseudo-resistors,
       and a net leak above their saturation current drives the servo to a rail. A minimal
       junction reverse-biased by 0.5 V leaks 9 fA at tt and 80 fA at fast_hot in the kit's models,
       against 0.6 and 67 fA of saturation current in one pseudo-resistor element.
     - high
     - No junction on an integrator input or capacitor node sees a bias: the pseudo-resistors sit
       in wells of their own, and the FAST switches are lvt PMOS in floating wells whose far sides
       are parked on the channel outputs, the inputs' own DC level. The power-on clear joins the
       inputs to the outputs' mean through the same switches.
     - servo prints ``held_uv`` (10 fixed-seed samples at tt) and ``leak_mv`` (every corner), from
       an operating point with gmin at 1e-15 S.
   * - 31
     - Noise budget. C_s raises the channel's noise gain by about 1.25, and the servo's own output
       noise enters as (C_s / C_in) v_s, sampled by the track-and-hold with every alias of the
       10 kHz sample rate.
     - medium
     - The servo's noise is estimated from its own ``.noise`` run, summed over every multiple of
       10 kHz and referred by C_s / C_in = 0.3. The first stage's loads and the output devices are
       four W 4, L 20 devices in series, in strong inversion, to keep their flicker noise down
       (failure note "Servo noise of 472 nV/rtHz"). The servo adds 112 to 133 nV/rtHz, over the
       plan's 60, and the estimate is 158 to 172 nV/rtHz at the three corners (``signoff sim`` on
       2026-12-24), under the specification's 200.
     - noise prints ``vn_nv`` with the servo folded in, and ``vn_servo_nv``.
   * - 32
     - Fast settle as a shorter time constant of the same pseudo-resistor spreads with it, and a
       weak-inversion transconductance defined by its bias is linear over only about 35 mV: at a
       crossover near 300 Hz it slews a 1 V servo swing for about 0.4 s.
     - high
     - FAST adds a switched capacitor of 66 fF, moved once a chop period on the track windows, from
       each channel output to its integrator input. Its conductance (0.33 nS) is set by a capacitor
       and the clock, not by the pseudo-resistor or a bias, and it stays linear while the channel's
       output is clipped. This departs from a transconductance defined by the bias.
     - model prints ``fast_crossover_hz`` and ``fast_margin_deg`` at every corner; servo prints
       ``fast_residual_mv``; ``make acquire`` (outside CI).
   * - 33
     - CPU. A FAST window after every reset and range change would push every fit later.
     - high
     - FAST follows only the SETTLE pin, and the servo's test extends the powerup bench, fitted
       over half periods. The offset and cmrr benches hold SETTLE after power-up (finding 35).
     - ``.ci/run``'s CPU total.
   * - 34
     - 300 mV of electrode offset against the servo's sampled noise. Each chopper edge takes about
       3 pC from the servo outputs. To keep the OTA out of its clamp, the outputs must give it back
       within about 15 us, which needs a class-A current of about 300 nA a side and a bandwidth at
       which the servo's noise folds to about 300 nV/rtHz at the input. A servo quiet enough for the
       noise row gives the charge back over tens of microseconds, and the OTA's common mode falls
       with its clamped swing at each edge.
     - high
     - Not fixed in this round. The servo is built for the noise row, and its 300 mV rows stay in
       the pending list with their figures after four recorded designs (failure note "300 mV of
       electrode offset against the servo's noise"). A coarse capacitive DAC switched from the
       rails, with the analog servo taking up its last step, would deliver the charge from stiff
       sources; it changes the plan. The CMFB that follows the outputs' mean, planned with the
       core's repairs, removes the common-mode fall.
     - powerup's servo segment at every corner and at -300 mV at tt; ``make acquire``.
   * - 35
     - The servo's own offset reaches the input at power-up. When the power-on clear ends, the
       integrator restores its virtual ground and its outputs move by its input offset times
       (C_int + C_x) / C_int, C_x the capacitance at its inputs, which enters the summing
       nodes as 0.3 of that. With normal mode's
       time constant it stays for tens of seconds. Three fixed-seed samples of the offset bench
       read 12 to 287 uV.
     - high
     - The clear joins both integrator inputs to the channel outputs' mean, so the channel's own
       output during reset does not enter the integrator, and the datasheet's power-up holds SETTLE
       for 2 ms after reset, which the offset and cmrr benches follow.
     - offset (10 samples) and cmrr (5 samples) at tt.
   * - 36
     - The model's 0.5 Hz flatness could not fail: the pseudo-resistor across C_fb entered only as a
       constant droop, so ``flat_db`` read the follower's pole alone.
     - medium
     - The servo is a state of the model, with both modes' parameters from block simulations, so
       the 0.5 Hz gain reads the servo's corner. The feedback pseudo-resistor's droop is taken as
       its periodic steady state, about T / (4 tau) a half period.
     - model ``flat_db`` and ``corner_hz`` at every corner.
   * - 37
     - The model's tests accepted a ripple from 0.1 to 1.0 of the held level, so a factor of two
       passed.
     - low
     - The ripple is held within 5% of (4 / pi) x held x abs(H(5 kHz)); a 1 kHz gain test and a
       seeded noise test were added.
     - tests/test_model.py in the meas bench.
   * - 38
     - The model bench typed the sequencer's timing into its demodulator deck with ideal pulses.
     - low
     - That block simulation is driven by the sequencer in d_cosim and the switch drivers, and the
       track end and read delay are read from the run's own edges.
     - model ``t_track_end``, ``t_read`` in its parameter file.
   * - 39
     - The flow's timing script set the derates after the SDC that already set them.
     - low
     - The script times with the SDC's derates alone and fails unless early 0.95 and late 1.05 are
       in force exactly once. OpenSTA replaces a derate rather than compounding it, so the earlier
       slacks had been timed at 5%.
     - flow at its slow and fast corners.
   * - 40
     - The datasheet promised a settling time after a range change that no bench measured.
     - low
     - The channel bench prints ``range_settle_ms``, the time until the 100 Hz output stays within
       2% of its settled tone.
     - channel at every corner (printed, no row).
   * - 41
     - The performance table's netlist column printed signoff's label "schematic" for rows whose
       OTA and demodulator are extracted.
     - low
     - The column lists the blocks simulated, extracted and schematic, from each bench's deck or
       cells and the configuration's layout keys.
     - ``make datasheet``.
   * - 42
     - The demodulator's layout did not cancel its own clock charge: trkb coupled 88 aF to held_bp
       against 14 aF to held_bn, trkb and trkab coupled 75 and 99 aF to dp and dn against 5 aF, the
       held tracks ran unshielded (13.7 fF between held_ap and held_bp), and the output carried
       -0.79 mV of offset at tt where the schematic gives -0.001 mV. The boost at slow_cold was
       5.41 dB.
     - medium
     - Bank B's track and read lines mirror bank A's, vss shields run between the held tracks and
       past dp and dn, the Cgp and level-shift MIMs have a common centroid of their own, and Cgp is
       trimmed for the held node's whole capacitance. The couplings now match within 0.1 aF, the
       offset is -0.011 mV at tt, and the boost is 6.17 to 6.84 dB (extraction and ``signoff sim``
       on 2026-12-24).
     - demod.toml (DRC, LVS, boost at three corners); dtpa; offset.
   * - 43
     - The layout script placed rows at fixed coordinates, so a longer device shorted or merged
       diffusions and the run still wrote its GDS.
     - medium
     - Each row is placed from the one before with pitches derived from W and L, and the script
       stops without writing any GDS where two rows or devices overlap.
     - tests/test_layout.py.
   * - 44
     - A fresh clone could not run the README's main job after ``make setup``, and the job printed
       nothing for 14 minutes.
     - low
     - ``make setup`` draws the core, ``make channel`` depends on it, and the channel deck prints
       its simulated time every millisecond.
     - the README's commands on a fresh clone.
   * - 45
     - The raw-file reader accepted a transient whose binary data had 64 bytes inverted, with its
       time axis running backwards.
     - medium
     - The reader refuses a scale that does not increase; the test names the garbling it still
       cannot see.
     - tests/test_rawfile.py.
   * - 46
     - The noise estimate was right at tt by two errors that cancel: the white fold (1 + 2h) with
       h = 1 against 3.53 from the spectrum's own aliases, and the tracking gain at 5 kHz against
       the settled gain.
     - medium
     - The estimate sums the spectrum at every alias of the demodulated 10 kHz samples and refers
       the noise by the settled gain.
     - noise at every corner; tests/test_noise.py.
   * - 47
     - The noise row binds in both ranges, and the low range read 217 to 251 nV/rtHz.
     - high
     - 6 pF across the OTA outputs in the low range gives both ranges one tracking bandwidth.
     - noise (``noise_lo``) at every corner.
   * - 48
     - With the servo, a sign-off run did not finish within CI's 7,200 s, and ``make test`` took
       26,820 CPU-s on a host about two times slower than before.
     - high
     - The channel's tones are fitted over half a period, the offset's gain from one step and the
       start-up record ends at 2 ms; the run of bae96d5 took 22,559 CPU-s there, still over budget.
     - ``.ci/run``'s CPU total; ``doc/runtime.md``.

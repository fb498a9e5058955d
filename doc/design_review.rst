Design review
=============

The plan of lpf3 was reviewed before any circuit was drawn, by reading and by arithmetic on the
kit's model files. A second reading of the plan and the specification added one more case.
Findings 11 to 22 come from a second round, after the first whole circuit had run at the
corners, at the crossings and over mismatch with `signoff sim`. Findings 23 to 33 come from a
third round on the landed filter with node1 extracted, and findings 34 to 42 from a fourth round on the wider pairs, the power cut and the characterisation. Later findings come from testbenches added since. Each row gives the failing case, its severity, the fix (or the reason for none) and the testbench or
run that covers it. Where a row says a part is not built yet, it stands in the pending list of
the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A full temperature correction of the bias resistor spreads 1/(RC) by 1.653 at one
       temperature, leaving 0.4% of the 3 to 5 MHz window for every other drift.
     - critical
     - No correction in the first circuit. The res_high_po width (0.35 um) and a MIM unit near
       32 um are fixed. The crossings will decide between a +480 ppm/K correction and listing the
       two crossings as misses.
     - f3db row at tt, ss and ff. The crossings (ss at 85 C, ff at -40 C) have not been run yet.
   * - 2
     - The window held for one resistor width and MIM unit only. A 1.41 um resistor with 10 um
       units leaves 1.7%.
     - major
     - Resistor width fixed at 0.35 um. The MIM unit is 39.32 x 39.32 um, sized from the
       typical response, which keeps the width term of the kit's MIM model close to the plan's.
     - f3db row
   * - 3
     - In power-down node 3 keeps 0.9 V while the follower sources are pulled to vss, so the
       followers draw 100 uA or more at ff and 85 C.
     - critical
     - PMOS switch in each follower drain, every node output pulled to vss in power-down.
     - powerdown_current row at ff; wakeup row from discharged nodes
   * - 4
     - At wake-up from discharged nodes every body driver saturates, and a MOS or junction clamp
       lets the body forward-bias by 0.38 to 0.43 V at -40 C.
     - critical
     - Each body driver feeds its well through a follower whose range is bounded by the driver's
       own input stage, so the forward bias stays near one threshold difference (about 0.2 V)
       referenced to the cascode's own source. The wells are handed to the drivers only after a
       release timer, so the start-up kick of the core and the settling bias lines never reach
       them.
     - body_bias row, wake-up from discharged nodes and a supply ramp, at tt, ss and ff
   * - 5
     - A supply ramp with pd low leaves the wells undriven until the core starts, and the deep
       n-well couples a p-well up by about 0.5 V.
     - major
     - Wells held at the rails until release. Each p-well has 0.1 pF of MIM to vss and each
       cascode n-well 0.1 pF to vdd, so the coupling cannot lift them before the holds conduct.
     - body_bias and startup rows with a supply ramp
   * - 6
     - The beta multiplier's gm R moves about 2% over 1.62 to 1.98 V; ff would reach 5.1 MHz.
     - major
     - Cascoded core (both mirror sides).
     - bias core bench over supply at tt; f3db row at ss and ff
   * - 7
     - A parasitic pole at 30 w0 raises the -3 dB frequency by 5.6%.
     - major
     - MIM sized from the transistor-level typical response, so the absolute effect is absorbed.
       The drift of the poles and of the body-drive loops over corners is left to the model.
     - f3db row; aux_stability row; model_agreement row, whose fold poles are fitted from the
       node testbenches at each corner
   * - 8
     - Bias lines of 4 um sources give about 14 pF and a 1.3 us time constant chain, beyond the
       wake-up share.
     - major
     - Sources at L = 1 um (fold sources) and 2 um (core mirror).
     - wakeup row; noise row
   * - 9
     - Source degeneration costs about 1.2 mW and takes the ss tail below 0.15 V.
     - major
     - Dropped as a resistor in series with the tail. Each pair side now has its own tail and
       a res_high_po strip joins the two tails (finding 13). No DC current flows in the strip,
       so it costs neither headroom nor supply current.
     - supply_power row; thd row at ss
   * - 10
     - The start-up row could pass a core that never starts after a supply ramp, because its final
       current, read from the same run, is only settled leakage.
     - major
     - Both start-up cases are held to the running current of a separate core whose operating
       point is checked to conduct; the measurement fails when either case never comes within
       5% of it.
     - startup row; test_startup_core_that_never_starts
   * - 11
     - The first circuit's 1/(RC) factors were not the first plan's estimates. With tt devices,
       res and cap high read 0.789 and low 1.310 of typical, a spread of 1.66 against the window's
       1.667, and the cutoff reached 3.008 MHz at ss, 1.62 V, 85 C and 4.872 MHz at ff, 1.98 V,
       -40 C.
     - critical
     - Both crossings are locked corners (ss_hot, ff_cold). The resistor stays 0.35 um wide for
       the poly CD term, and the ladder MIM is set so that the geometric mean of the two extremes
       sits at 3.873 MHz.
     - f3db row at the five corners
   * - 12
     - Mismatch moved the cutoff by 3.4% sigma at ss_hot (30 fixed seeds), with 16 of 30 samples
       below 3.0 MHz there, and the 3 sigma band reached 5.59 MHz and the 12 MHz rejection
       20.1 dB at ff_cold.
     - critical
     - Bias core and mirrors sized for 0.40% sigma, group by group after a sensitivity breakdown.
       The attempts and their figures are in the notes on mismatch.
     - f3db_mismatch, dc_gain_mismatch and rejection_mismatch rows, 30 seeds at five corners
   * - 13
     - THD at ss was -43.9 dB, nearly all third harmonic. The harmonics node by node (design run
       of the thd testbench with the nodes saved) read -54.8 dB at node 1, -47.2 dB at node 2,
       -43.9 dB at node 3 and the same at the buffer output, so the buffer adds none. A single
       undegenerated pair at ss gives -45.5 dB for a 50 mV differential amplitude.
     - major
     - Each pair side has its own tail, and res_high_po strips of the bias resistor's width join
       the two tails, so the degeneration costs no headroom and still follows 1/R. Each side
       of a unit pair keeps one tail unit (pair_in two of 1.02 units), and the transconductance
       lost to the strip, about a quarter, is taken up by the ladder MIM.
     - thd row at five corners; the notes on the filter core
   * - 14
     - The ac testbench's operating point converged only through ngspice's transient fallback in
       34 of the 150 mismatch samples, so an AC run could start from a filter that is not
       running.
     - major
     - The ac testbench writes ready and release at its operating point, and its figures are
       refused unless both sit above 0.9 of vdd.
     - ac testbench at every corner and sample; test_small_signal_refused_when_a_flag_is_low
   * - 15
     - The wake-up waveform at ss overshot to 1.65 times its final value between 1.0 and 1.5 us.
       The nodes wake from vss while pair_in already sees its 0.9 V input, so node 1 integrated
       the input with its termination still off, to 529 mV differential.
     - major
     - A transmission gate across each node held its differential at zero until the wells were
       released. The preset of finding 29 now sets every node from the input during that hold
       instead, and the gates are gone.
     - wakeup row at five corners
   * - 16
     - No loop-gain testbench existed for the three common-mode loops and the twelve body-drive
       loops.
     - major
     - Each loop leaves its node cell at a drive port and returns at the port it drives, joined in
       lpf3, so the cmfb and auxloop testbenches break it with double injection and the real
       loads on both sides. The first runs gave the PMOS body drive 23 degrees, and aux_p got a
       compensation MIM.
     - cmfb_stability and aux_stability rows at five corners; node1_cmfb_stability on the
       extracted node
   * - 17
     - The planted gyrator patch named the nets of an older node1 and applied only with fuzz.
     - minor
     - Made again from the present node1.
     - the gyrator_sign fault of the lpf3 configuration
   * - 18
     - Passives against transistors fall outside the window: ff devices with res and cap high read
       2.857 MHz and ss devices with res and cap low 5.128 MHz, a spread of 1.795.
     - critical
     - None is possible for a cutoff that tracks 1/(RC). The cases are recorded with the crossings
       and stand in the pending list with this reason.
     - make crossings and its table
   * - 19
     - Raising I R through the overdrive leaves pair_in's tail 0.05 V at ss, 1.62 V, -40 C and
       raises the supply power to about 1.5 mW.
     - major
     - M1 against M2 is reached by K and area at the present overdrive.
     - thd and supply_power rows; the core testbench
   * - 20
     - Mirror devices large enough for their share put 10 to 40 pF on the gate lines, which lowers
       the core's second pole and adds to the wake-up.
     - major
     - The matched devices sit on their own lines, buffered from the copies, and the core's
       compensation is set again.
     - startup and wakeup rows at five corners; the core testbench
   * - 21
     - A 30-sample sigma scatters by about 13%, so a design exactly on a 0.47% budget fails the
       3 sigma row about one time in four.
     - minor
     - Budget of 0.40% sigma.
     - f3db_mismatch row
   * - 22
     - A samples key on the plain f3db, dc_gain and rejection rows would judge them at the typical
       corner only, so ss_hot could fall to 2.9 MHz with the sign-off green.
     - critical
     - The plain rows keep every corner, and separate mismatch rows list all five.
     - f3db and f3db_mismatch rows
   * - 23
     - The THD row holds only at zero DC level. The 100 mVpp tone at 500 kHz on a 100 mV
       differential level, the wake-up row's own input, reads -27.2 dB at ss, -35.3 dB at
       ff_cold and -39.6 dB at tt, nearly all second harmonic, which grows node by node.
     - critical
     - Partly fixed. At ss the signal takes 82% of a unit pair's 6.2 uA tail, because the
       constant-gm bias lets the current fall at -40 C with resistors high. The tails' headroom
       and deeper degeneration were tried and gain little. The pairs now run 1.25 tail units
       with a 5.5 um strip, which meets the row at tt (-45.9 dB), ff, ss_hot and ff_cold
       (-42.4 dB) and leaves -33.8 dB at ss. The 1.6 tail units that ss needs exceed the
       supply budget, the noise row and the cutoff window, so thd_dc_level stays in the
       pending list for ss.
     - thd_dc_level row on the thd_level testbench at five corners (release run of
       `signoff run signoff/lpf3.toml --release`); pair_transfer testbench of the attempts
       (`make crossings`); THD against level and amplitude in the characteristics
   * - 24
     - Supply power over mismatch. 30 fixed seeds at tt read 1.083 to 1.258 mW with a sigma of
       0.0387 mW, so the nominal plus 3 sigma is 1.278 mW against 1.2 mW.
     - major
     - Fixed. The buffer's sinks, the vcn, vcp and nmos replica lines and the CMFB tails were
       cut, which also pays for the wider pairs. 30 seeds at tt read 1.079 mW nominal with a
       sigma of 0.0368 mW, so nominal plus 3 sigma is 1.190 mW. The sigma stays 3.4% of the
       nominal, because every current copies the core unit, whose M1 against M2 holds about
       63% of its variance.
     - supply_power row at tt; power testbench over 30 seeds and the block current testbench
       (`make characterise`), in the characteristics
   * - 25
     - The NMOS body drive is below unity loop gain at ff, so the NMOS cascodes' output
       resistance is hardly raised there.
     - major
     - Fixed. aux_n is two stages with Miller compensation and a clamp on its output, so its
       input devices keep about 0.55 V of drain voltage at every corner, and the nmos replica
       cascode is 7/8 of the real cascode's width on an lvt diode load, so the p-wells keep off
       vss at ss and -40 C. The NMOS loops hold 24.5 dB (ff) to 45.8 dB of DC loop gain, and
       every body-drive loop keeps at least 63.1 degrees with node1 extracted.
     - bodydrive_dc_gain project row (the lowest NMOS DC loop gain of the auxloop testbench, at
       least 10 dB at every corner) and aux_stability row, release run
   * - 26
     - node1's loop row was judged on the schematic, because its testbench instantiated the pair
       cell, which has no layout, as the next stage's input.
     - major
     - The next stage's input pair is copied into the testbench as kit devices with the pair
       cell's sizes, tails and degeneration strip.
     - node1_cmfb_stability on the extracted node alone; `signoff run signoff/node1.toml` ends
       SIGNOFF PASS
   * - 27
     - The noise testbench never checked its operating point, so .noise could linearise the
       transient fallback with the release timer unsettled.
     - minor
     - The noise testbench has the ac testbench's optran preamble and writes ready and release at
       its operating point, and its figure is refused unless both sit above 0.9 of vdd. The
       buffer testbench checks its core's ready flag, and the bias sensitivity testbench both flags.
     - noise row at five corners; test_small_signal_refused_when_a_flag_is_low,
       test_small_signal_needs_running_flags
   * - 28
     - Excess Q. The response stands above the ideal Butterworth at the same -3 dB frequency by up
       to 0.24 dB at 0.8 fc, with 0.046 to 0.089 dB of peaking and a group delay peak 8.5 to 12.3%
       above the ideal's.
     - minor
     - Reduced, out of reach in full. A res_high_po strip of about 300 ohm in series with each
       ladder unit leads the fold-pole lag: peaking 0.002/0.035/0/0.001/0.008 dB and the group
       delay peak 4.3/9.4/3.1/3.5/6.1% above the ideal (tt/ss/ff/ss_hot/ff_cold, node1
       extracted). The 600 ohm that meets both at every corner drops the 12 MHz rejection over
       mismatch at ff_cold to 21.7 dB, because the excess Q carried it (three recorded attempts).
     - shape_peaking and shape_delay_excess rows at five corners (project rows, out of reach);
       rejection_mismatch row at ff_cold
   * - 29
     - Wake-up at ss is 1.17 us against the 1 us stretch row, and a pd pulse during the wake
       lengthens it further.
     - minor
     - Fixed at the locked corners. The ladder nodes are preset from the input between run and
       the release, the gates that held each node differential at zero are gone, and the release
       timer is 0.13 pF. The worst of three cases (pd released, pd pulsed high for 50 ns mid-wake,
       en raised after pd) is 0.56/0.79/0.47/0.71/0.51 us (tt/ss/ff/ss_hot/ff_cold, release run).
       The eight crossings read at most 0.86 us (make crossings).
     - wakeup and wakeup_fast rows at five corners, three cases each; body_bias row for the supply
       ramp; test_wakeup_counts_from_the_last_pin_edge_and_gives_the_worst_case
   * - 30
     - Noise at ss_hot is 268 uVrms against the 250 uVrms stretch row.
     - minor
     - Fixed. By the per-device spectra of .noise at ss_hot the fold-stage sinks gave 48% of
       the noise. They are 4/2 instead of 8/1, with the CMFB diode and the replica sink at the
       same length. The noise is now 243 uVrms at ss_hot and at most 248 uVrms at the crossings,
       where node 3's fold sources, sinks and pairs give the largest shares.
     - noise row at five corners; noise by device group in the characteristics, at the locked
       corners and ff with resistors and capacitors high at 85 C
   * - 31
     - The load was a fixed 1 pF, but an ADC samples through a switch, and a sampling capacitor
       precharged to a rail turns the follower off.
     - minor
     - Measured. The sampled differential settles to 0.1% in at most 137 ns and the common
       mode in 234 ns (ss, precharged to vdd), which the datasheet gives as the acquisition time.
     - sampling testbench at five corners, from both rails, in the characteristics
   * - 32
     - node1's tails were mirrored, not common-centroid, so a gradient went straight to offset
       and to the second harmonic.
     - minor
     - pair_in's two tails a side are drawn ABBA with its inputs. The unit pairs have one tail a
       side (now 10/1), which no arrangement can centre. Those tails stand on the axis, 1.34 um apart.
       Splitting them into two 4/1 fingers dropped the cutoff at ss to 2.83 MHz through the
       kit's width bins, so the split was not kept.
     - DRC, LVS and the merged n-well fault of node1's configuration. The offset row reads
       numerical zero before and after, because neither the extraction nor the kit's mismatch
       model holds a gradient, so no run covers the gradient itself.
   * - 33
     - Stale documents: the layout picture and its notes, two notes with 31 um MIM units, rows 9
       and 13 of this table, the buffer note's file names, node2's and node3's hold comment and
       two bias_core comments.
     - minor
     - Each corrected against the cells, and the picture redrawn from the present GDS.
     - read again against the cells when corrected
   * - 34
     - node1's common-mode amplifier had little range at the fast corners: 0.73 of its tails on
       the sum side at rest at ff_cold, 0.61 at tt and 0.51 at ss, and 0.57 to 0.96 over 12
       seeds at ff_cold, so it saturated at about 2.5 sigma.
     - critical
     - Centred. The sink diode is one 1/2 unit of the four-unit sinks, the mirror and loads are
       standard pfet 2/2 units, the tails lvt 2.9/2, and the fold sources copy a source line that
       is a replica of one pair side at the tails' drain voltage. The shares at rest run from
       0.470 to 0.585 over the three nodes and five corners, and moving any input device by 4.5
       of its threshold sigmas keeps them within 0.479 to 0.529 at ff_cold and 0.536 to 0.588 at
       ff. Over 30 seeds the largest share's mean plus 3 sigma is 0.740 at ff_cold (at most 0.75),
       but node 1's smallest share falls to 0.219 at ff_cold, mean less 3 sigma, against
       0.25. That spread is node 1's demand, its fold sources against its tails in weak
       inversion, not the amplifier; the row is out of reach after three recorded attempts and
       stands in the pending list.
     - share testbench; rows cmfb_share and cmfb_share_low at five corners, cmfb_share_mismatch
       and cmfb_share_mismatch_low over 30 seeds at ff and ff_cold (release run); the
       `--shift 4.5` run in the notes on the common-mode amplifiers
   * - 35
     - Several binding rows could pass on a filter that was not running: power, thd, thd_level,
       offset and function checked neither ready nor release.
     - major
     - Fixed. Every testbench whose figure comes from a transient saves ready and release, and
       its figure is refused unless both stay high over the measured window.
     - test_power_refused_when_release_is_low_in_the_window,
       test_thd_refused_when_release_falls_in_the_periods,
       test_thd_level_refused_when_release_falls_in_either_run,
       test_offset_refused_when_release_is_low_in_the_window,
       test_function_refused_when_release_falls_in_the_window,
       test_wakeup_refused_unless_running_from_settling_to_the_end,
       test_transient_figures_need_running_flags
   * - 36
     - The fold poles sat at 17 to 39 times the cutoff (52.3 MHz at ss at node 1), because node1's
       fold sources undershot their tails at ss; the cause of the excess Q of finding 28.
     - major
     - Fixed in part. The fold sources copy the replica source line; nodes 2 and 3 return their
       tails' current within 1% at every corner and node 1 within 2% (-1.95% at ss, +1.64% at
       ff), because pair_in's inputs sit at the input common mode and not at the node's. The
       model testbench's fold poles, which also carry the body-drive loops' lag, are 107 to
       273 MHz at nodes 2 and 3 (33 to 58 times the cutoff) and 50.0 to 158.7 MHz at node 1
       (16 to 34 times), whose drawn wiring takes about a quarter off its schematic figure
       (66 MHz at ss); before, 101 to 256 and 52.3 to 180.2 MHz. The passband
       peaking is 0.043 to 0.124 dB and the group delay peak 9.4 to 16.5% above the ideal
       Butterworth's (0.124 dB and 16.5% at ss), against 0.043 to 0.147 dB and 9.4 to 17.8% before,
       so the excess Q of finding 28 stays open.
     - fold poles from the model testbench at five corners (release run); shape testbench in the
       characteristics
   * - 37
     - The pmos body drive barely regulated at ss: aux_p's input device had 0.10 V of drain
       voltage and the pmos loops 6.0 dB of DC loop gain.
     - major
     - Fixed. aux_p's inputs are standard-threshold nfets of 1/2, whose larger vgs moves the tail
       down: 0.20 V of drain voltage at ss, and the lowest pmos DC loop gain is 15.0 dB at ss
       and 16.9 to 18.2 dB elsewhere. With more gain below their unity gain, loops that crossed
       near the cutoff lagged every integrator there, so x has a 2.8 um MIM instead of 4.5 um,
       which puts their unity gain at two to four times the cutoff; every body-drive loop keeps
       56.0 degrees or more.
     - project row pmos_dc_gain at five corners beside bodydrive_dc_gain, aux_stability row
       (release run)
   * - 38
     - The mismatch documents disagreed on the cutoff sigma, and the band's low end at ss was
       never budgeted.
     - minor
     - Every cutoff sigma in the notes on mismatch, the datasheet, the README and the pending list
       is now from the release run, at all five corners with ss.
     - read against the release run's report when written
   * - 39
     - The lock's out-of-reach records were sentences, which signoff reads as file names.
     - major
     - Three record files for each out-of-reach row, one an attempt, with what was changed, what it
       measured and the command of the run.
     - `signoff run signoff/lpf3.toml --release`, which reads them
   * - 40
     - The ac operating point fell to ngspice's transient fallback in 129 of the 155 ac runs,
       each given 50 us, about two thirds of the sign-off's wall time.
     - major
     - Fixed by a window sized from the wake-up. Newton and the stepping methods are skipped, and
       every operating point is a 5 us Gear transient from rest (about four worst wake-ups), with
       ready and release still checked; no run converges directly, by design. Nodesets did not
       converge at ss. The lpf3 sign-off took 11 min 9 s before and 4 min 45 s (43%) after on the same
       machine in one session, with the share testbench's 130 runs added.
     - sign-off wall time, two runs of `signoff run signoff/lpf3.toml`
   * - 41
     - The input common-mode range was swept at tt, ss and ff_cold only, not at ss_hot, where the
       cutoff's low end sits.
     - major
     - Swept at the five locked corners; every row holds at all five from 0.70 to at least
       1.20 V, which the datasheet states; at 0.65 V the cutoff at ss_hot falls to 2.964 MHz.
     - the input common-mode sweep at five corners in the characteristics
   * - 42
     - The datasheet gave the output common mode as about 0.39 V; it runs from 0.28 V at ss to
       0.51 V at ff.
     - minor
     - The datasheet's electrical table gives it per corner from the wake-up testbench's settled
       output (release run).
     - wake-up testbench, figure output_cm_v
   * - 43
     - Power-down entered from a running filter forward-biased the cascode bodies by up to 0.41 V.
     - major
     - Fold nodes pulled to vss and sink nodes joined to their p-wells while run_b is high.
     - bodybias testbench, pd cycle cases 3 to 5
   * - 44
     - With ss devices, resistors low, 1.62 V and 85 C node 1's CMFB stuck out of range; DC gain -3.0 dB.
     - major
     - node 1's input pair twice as wide with its degeneration doubled; lvt CMFB loads.
     - crossing ss_rc_low_hot of `make crossings`: ac, auxloop and cmfb

Design review
=============

The plan of lpf3 was reviewed before any circuit was drawn, by reading and by arithmetic on the
kit's model files. A second reading of the plan and the specification added one more case. Each
row gives the failing case, its severity, the fix (or the reason for none) and the testbench or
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
     - Resistor width fixed at 0.35 um. The MIM unit is 31 x 31 um, sized from the typical
       response, which keeps the width term of the kit's MIM model close to the plan's.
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
     - f3db row. The aux_stability and model_agreement rows are not built yet.
   * - 8
     - Bias lines of 4 um sources give about 14 pF and a 1.3 us time constant chain, beyond the
       wake-up share.
     - major
     - Sources at L = 1 um (fold sources) and 2 um (core mirror).
     - wakeup row; noise row
   * - 9
     - Source degeneration costs about 1.2 mW and takes the ss tail below 0.15 V.
     - major
     - Dropped. The pairs are undegenerated at about 0.18 V overdrive.
     - supply_power row; thd row at ss
   * - 10
     - The start-up row could pass a core that never starts after a supply ramp, because its final
       current, read from the same run, is only settled leakage.
     - major
     - Both start-up cases are held to the running current of a separate core whose operating
       point is checked to conduct; the measurement fails when either case never comes within
       5% of it.
     - startup row; test_startup_core_that_never_starts

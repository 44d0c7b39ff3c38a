Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it by hand. A second reading
of the plan added cases D1 to D4. The table keeps every fault found, how the
design answers it, and the test or run that covers it. Each command runs from
the project root. A cover marked *pending* comes with a part that is not built
yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - Nothing returned C2, C1, C0 and the LSB array to their acquisition
       states after a conversion, so each code carried the previous code's
       low bits (s = 0.1 V gave 492, 580 or 595 after different codes).
     - blocks the code rows
     - In the twelfth conversion cycle ``cs_ctrl`` copies the result into the
       output register, raises ``valid`` and closes the top-plate reset; the
       plate drivers return to their acquisition states on the falling edge
       of that cycle. Reset does the same.
     - ``make code`` (code bench): ``zero_sum`` follows full scale positive,
       ``one_group`` follows full scale negative, ``half_code_low_bits_12``
       follows mid-scale. The logic bench that checks the driver states after
       ``valid`` is *pending*.
   * - R2
     - The SAR truncated, so quantization reached 1 LSB and s = 0 was an
       exact comparator tie.
     - blocks ``code_typical``
     - The acquisition states add half a code step (see D1), so the SAR
       rounds.
     - Code bench windows ``zero_sum`` (512.0), ``half_code_low_bits_12``
       (572.48) and ``half_code_low_bits_15`` (527.46); Tcl tests
       ``ideal-rounds`` and ``sum-code`` (``make test``).
   * - R3
     - A gate kicked to -0.3 V returns to 0 V within microseconds, after which
       the held nodes leak.
     - blocks droop and code rows
     - ``cs_hold_rails`` keeps ``vneg`` at -0.30 V with a capacitive divider of
       VREF refreshed at a quarter of ``clk`` (the regulated pumps of the plan
       are not built, see R12). Every off gate of a top plate or bridge switch
       is at ``vneg``, and the inner devices of every stack on a held node.
     - Droop bench, code bench, startup bench (rows ``droop``,
       ``code_corners``, ``startup``, ``startup_vneg``).
   * - R4
     - A group's three nodes droop together on 385 fF, so each group side may
       leak 14.3 pA in total, while minimum lv NMOS at Vgs = 0 leak nanoamperes
       at 85 C.
     - blocks ``droop``
     - Every device on a held node is of minimum width and stacked, with the
       node-side gate at ground or VDD and the inner gate at ``vneg`` or
       ``vpos`` during hold.
     - Droop bench at ff_hot (``signoff sim signoff/cssar.toml droop --corner
       ff_hot``).
   * - R5
     - A driver PMOS with its gate at VDD is only 0.08 V above VREF at 1.08 V
       and leaks 50 to 85 pA into a held node at ff, 1.08 V, 85 C.
     - blocks the crossing
     - ``vpos`` (VREF + 0.35 V) from ``cs_hold_rails`` is the PMOS off level.
     - Droop bench at ff_hot; ``make crossing_channel`` runs the droop bench
       (0.76 LSB) and code part 1 (2.0 LSB) at ff, 1.08 V, 85 C, recorded in
       ``doc/runs_outside_ci.rst``.
   * - R6
     - With VCM = 0.40 V the reset switches were megohms at ss_cold, and at
       ff_hot the low top plate sat below ground while off switches leaked.
     - blocks ``code_corners``
     - VCM = 0.30 V, off gates at ``vneg``, and an input common-mode range of
       0.45 to 0.55 V.
     - Code bench at ss_cold and ff_hot with the full-scale windows; ``make
       common_mode_ends`` runs them at 0.45 V and 0.55 V (at most 2.2 LSB,
       the 0.55 V run at ff_hot only with reltol=1e-4), recorded in
       ``doc/runs_outside_ci.rst``.
   * - R7
     - The bridge node had no DC path and no reset, so the operating point was
       singular there.
     - can void every run
     - ``cs_top_reset`` resets each bridge node to VCM with the top plates.
     - Every whole-channel run; signoff notes a run whose operating point
       needed the transient fallback.
   * - R8
     - The sign selector stayed closed between strobes, so at ff_hot its
       boosted gate decayed and the bus kept a stale value.
     - breaks the product at 85 C
     - The selector closes half a cycle before a group tracks and opens half a
       cycle after its hold edge, so every strobe rebuilds its bootstrap.
     - Code bench window ``same_sign_changing``; ``make strobes_50us`` at
       ff_hot (1.6 LSB at most), recorded in ``doc/runs_outside_ci.rst``.
   * - R9
     - A strobe one cycle after another, or a ninth strobe, gave a wrong code
       without a flag.
     - wrong code, no flag
     - ``busy`` covers a strobe from acceptance through its hold edge and the
       whole conversion; a strobe while ``busy`` is ignored and sets the
       sticky ``overrun``.
     - Logic bench cases for back-to-back strobes and a ninth strobe are
       *pending*.
   * - R10
     - By the plan's figures CI took 35 to 41 minutes.
     - CI at risk
     - Code bench split into two parts of four windows, faults aimed at short
       single-corner benches.
     - Measured window time and CI wall time in ``doc/cpu_budget.rst``.
   * - R11
     - The rails add oxide stress: VDD - vneg must stay within 1.65 V, and a
       bootstrapped gate must never meet ``vneg`` across one device.
     - reliability
     - Level shifters swing from ``vneg`` to VDD or from ground to ``vpos``,
       and bootstrap turn-off paths are cascoded. ``vneg`` comes from a
       divider of VREF and is held within 30 mV of -0.30 V.
     - Rows ``startup_vneg``, ``startup_vpos`` and ``switch_gate_channel``
       (switch bench at ff_hot); ``make crossings`` prints the oxide figures
       at five crossed corners, and both oxide rows fail at every one of
       them (``doc/runs_outside_ci.rst``). The switch bench prints no
       drain-to-source voltage.
   * - D1
     - The N half's bridge node fell to -0.64 V when its LSB bits were set from
       VREF, which turned its own reset switch on (1.6 LSB for codes ending in
       12 to 15).
     - blocks ``code_corners``
     - During acquisition the N half holds C1 and l3 to l0 at ground and the P
       half holds C2, C0 and l1 at VREF; every other node waits in its start
       state. The offset is cancelled as before, half a step remains, and both
       bridge nodes stay between about 0.17 V and 1.25 V.
     - Code bench windows ``half_code_low_bits_12`` (572) and
       ``half_code_low_bits_15`` (527).
   * - D2
     - At 20 kS/s all eight groups droop in one direction for 1,400 us in
       total, so a channel that meets the droop row can lose several LSB on a
       full-scale, same-sign window.
     - breaks ``code_corners`` in the product
     - Droop design target of 0.2 LSB per group in 360 us.
     - ``make paced_window`` at ff_hot: 911 for 915.2, 4.2 LSB against 3 LSB,
       *pending* (``doc/runs_outside_ci.rst``). It simulates about 414 us of
       the whole channel, which does not fit in CI. The first droop measurement is in
       ``doc/design_notes.rst``.
   * - D3
     - The start-up row passed with a dead rail or with ``vneg`` at -0.45 V,
       which overstresses the pre-drivers.
     - reliability
     - ``vneg`` and ``vpos`` are set by capacitor ratios of VREF.
     - Rows ``startup_vneg`` and ``startup_vpos``: each rail within 30 mV of
       its target at every corner.
   * - D4
     - No bench reported the comparator offset under mismatch.
     - largest untrimmed error unknown
     - Comparator input pair sized for a small offset.
     - Comparator bench with 30 fixed-seed samples at 0.30 V common mode, rows
       ``comparator_offset_mean`` and ``comparator_offset_sigma``.

Review of the first build
-------------------------

The first build was read block by block and its benches and post scripts
were run on short cases. The table keeps each finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R12
     - The rails are dividers of VREF refreshed at 500 kHz and VCM a divider
       of VREF, so about 2.8 uW came from VREF, which the power row did not
       read.
     - hides a missed row
     - VCM now comes from VDD, under the power row. The regulated pump rails
       from VDD are not built: a first cut did not regulate at ss_cold (design
       notes, hold rails), so the rails still draw from VREF.
     - Rows ``power`` and ``power_vref`` (power bench, tt). ``power_vref`` is
       *pending*.
   * - R13
     - Long runs stop with "timestep too small" within a nanosecond of a
       clock edge, and CI took 106 minutes.
     - rows unmeasured, CI time
     - The drivers were rebuilt on shared level lines (about 850 MOSFETs
       instead of 1,120), the droop and weight benches place only the array
       side, and the droop bench tightens reltol to 1e-4 with trtol=1, which
       carries it to its end. The weight runs still stop, inside a flip of
       the top reset's level shifters; the stop is not tied to the well
       diode that ngspice names (design notes, simulation set-up).
     - Row ``droop`` (droop bench, ff_hot); CI wall time in
       ``doc/cpu_budget.rst``; ``make shifter_flip`` reproduces the weight
       stop. ``group_weight`` is *pending*.
   * - R14
     - Full-scale codes are 2 LSB short at tt and 3 LSB at ff_hot.
     - blocks code rows at the first slip
     - Not fixed. The gain bench puts the signal path within 0.04 % of the DAC,
       and a stepped SAR run with the comparator on the top plates traced the
       short codes to comparator decisions that miss by more than 1 LSB after a
       run of opposite decisions (design notes, open findings).
     - Row ``gain_error`` (gain bench, tt, -0.034 %); code windows
       ``near_full_positive`` and ``near_full_negative``.
   * - R15
     - ``ripple_post`` passed a dead channel, and the droop post passed a
       group that never sampled.
     - a broken channel passes
     - ``ripple_post`` fails when a clean code is more than 3 LSB from its
       ideal. The droop post fails when a held node starts more than 50 mV
       from the input it sampled.
     - ``make test``: ``ripple-dead`` and ``droop-unsampled`` must fail the
       post scripts, ``ripple-clean`` and ``droop-sampled`` pass them.
   * - R16
     - The stimulus tests compared the decks with files that make had just
       regenerated, and three mutations of the package survived.
     - tests that cannot fail
     - Known-answer tests of the stimulus timing (strobe across one rising
       edge, code read after ``valid``, first strobe 18 us after reset) and of
       the rail clock.
     - ``make test`` (``tests/timing.test``); faults
       ``tcl_shift_without_abs``, ``tcl_codes_without_range`` and
       ``tcl_windows_without_spacing``.
   * - R17
     - The bootstrap link node reached 1.96 V at the hold edge.
     - reliability
     - In the sampling switch a minimum PMOS clamp holds ``link`` at VDD from
       the hold edge, and the release device is shorter. A link clamp and a
       link follower in the selector each met the gate-channel row but
       stopped a code run at ss_cold, and bootstrap wells in the sampling
       switches stopped two long runs, so the selector keeps its first
       netlist (design notes, sampling switches).
     - Rows ``switch_gate_channel`` (1.91 V) and ``switch_oxide`` (2.21 V),
       switch bench at ff_hot, both *pending*.
   * - R18
     - At 20 kS/s the eight groups of a window droop together.
     - product misses at speed
     - Node-side devices stacked. One group moves 0.70 LSB in 360 us at ff_hot.
     - Row ``droop``; ``make paced_window`` at ff_hot misses by 1.2 LSB and
       is *pending*.
   * - R19
     - Rows met with no margin.
     - fragile
     - The README gives the margin of each row.
     - README, results.
   * - R20
     - The droop target of 0.25 LSB per group is below what lv devices give.
     - target unreachable as drawn
     - Stacked as planned. The leakage bench puts the floor from gate and
       junction current at about 0.36 LSB and the stack at 0.95 LSB per group.
     - Row ``hold_leakage`` (leakage bench, ff_hot) and the leakage table in
       the design notes.
   * - R21
     - Unstacked off devices on the rails leak over 100 nA at ff_hot.
     - rails off target
     - The level shifters' cross pairs are stacked, and the drivers no longer
       take current from the rails. The pumps that should carry the rest are
       not built.
     - Rows ``startup_vneg`` and ``startup_vpos``. The excursion row of the
       pumps is *pending* with them.
   * - R22
     - A regulated rail starts slowly or overshoots.
     - oxide overstress or a slow start
     - Not built with the pumps.
     - *pending* with the pumps.
   * - R23
     - The CPU count did not close.
     - CI time
     - Drivers on level lines; droop and weight benches without comparator and
       logic.
     - ``doc/cpu_budget.rst``.
   * - R24
     - The gain line of 0.2 LSB had no support.
     - budget unsupported
     - The signal path meets the line (0.15 LSB at full scale). The short
       full-scale codes come from the comparator, open with R14.
     - Row ``gain_error``.

Changes to the plan
-------------------

The plan changed in seven places while the blocks were built. Each change was
worked through with the same cases as the plan, and the table keeps what was
found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Change and the case it answers
     - Severity
     - What was checked
     - Covered by
   * - C1
     - The 62 plate drivers each shifted their own inputs to the hold rails
       (22 MOSFETs a driver), and the whole channel ran at 52 s of CPU per
       simulated microsecond, so no code bench could finish in CI. The group
       bits (three a half) and the eight group off controls are now shifted
       once, in 14 ``cs_level_shifter`` cells, and each driver is a NOR on
       ``vneg``..VDD, a NAND on ground..``vpos`` and its output pair.
     - blocks every channel row
     - The held node still carries only the two minimum output devices, with
       their gates at ``vneg`` and ``vpos`` while the group is off. No device
       sees ``vpos`` against ``vneg``. A driver and two shifters were run from
       power-up at ss_cold and ff_hot, through off, drive low and drive high.
     - Droop bench (row ``droop``) and every code bench.
   * - C2
     - VCM had no source in the first netlist. It is now 0.3 VREF from a rhigh
       divider in ``cs_top_reset`` (100 nA from VREF, 2 pF of MIM), so the
       block gained a ``vref`` port.
     - blocks every channel row
     - A group's P and N start states are complementary, so tracking moves
       almost no common-mode charge into VCM, and a slow VCM only shifts the
       common mode, which the differential array rejects.
     - Code bench. The VCM level at the first strobe is listed in
       ``doc/design_notes.rst``.
   * - C3
     - The start-up wait of 256 cycles cost 128 us of every channel run, and
       the first rails (regulated pumps with clocked comparators) made the
       channel four times slower to simulate. The rails are now capacitive
       dividers of VREF that settle within about 5 us, and ``busy`` stays high
       for 32 cycles after reset.
     - CI time
     - The startup bench holds the settling time and both final values at
       every corner, with about 100 nA of leakage and 250 fC packets on each
       rail.
     - Rows ``startup``, ``startup_vneg`` and ``startup_vpos``.
   * - C4
     - The droop bench holds group 0 at +FS only. The hold at -FS is the same
       case with the halves swapped, because each half already has one node
       at 1.0 V against a bus at 0 V and one at 0 V against a bus at 1.0 V.
     - coverage
     - Under nominal matching the halves differ only in the nodes that never
       hold.
     - Row ``droop``.
   * - C5
     - The rails are refreshed by ``rail_clk``, a quarter of ``clk`` made by
       the logic, with four times the divider capacitance. Each refresh then
       costs a quarter of the simulation time, and both edges of ``rail_clk``
       fall on rising edges of ``clk``, away from the comparator decisions.
     - CI time
     - The rails' output resistance is unchanged (about 170 kohm), and their
       charge from VREF is about 3 uA. The rails' 40 pF of MIM is the largest
       area of the macro.
     - Row ``startup`` and every channel bench.
   * - C6
     - The power bench ran a window paced at 20 kS/s, about 460 us of the whole
       channel. It now runs one window at bench pacing and the idle power after
       it, and spreads the window's energy above idle over a 400 us code
       period.
     - CI time
     - A window at bench pacing holds the same eight strobes and one
       conversion as a code period at 20 kS/s. Leakage during the longer holds
       is in the idle power.
     - Row ``power``.
   * - C7
     - A 100 us ramp in reset latched the selector's bootstraps on (633 for
       960, ff_hot). ``rail_rst`` now grounds ``vneg`` and each selector
       cascode in reset.
     - wrong codes after power-up
     - Gates and ``vneg`` stay grounded through the ramp.
     - Row ``powerup_code``.

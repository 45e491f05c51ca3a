Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and the plan. Each finding below was shown with a failing case. A second reading of the plan added the cases R1 to R5. The table gives the fix and the test or run that covers each finding. Where that test belongs to a part that is not built yet, the part is named, and the item stays on ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 60 MHz/V the chosen band could leave 6.0 GHz out of reach of the tuning range, so about one start in six never locked.
     - Serious
     - Kvco near 100 MHz/V, so each band spans at least 2.5 steps. The band search compares the candidate with its neighbour and keeps the nearer.
     - ``vco_bands`` prints each band's span in steps (``least_span_steps``) at every corner. The logic bench's case ``band_step`` puts 6.0 GHz at the worst point of a band step and must lock, and the model bench prints ``lock_time_us`` from the RTL against the model in both tail modes at every corner (row ``lock_time``).
   * - 2
     - A weak dead-zone pump and a short quiet exit handed over with up to 37 MHz of error and could hold a state off zero against the detector.
     - Serious
     - Acquire at 100 uA for a fixed 2 us, then guard with the whole pulse pumped beyond a dead zone of 2.5 oscillator periods.
     - The ``fll`` bench measures the dead zone and the guard charge, and the project's rows ``dead_zone_plus`` and ``dead_zone_minus`` hold the dead zone to 0.42 ns within 20% at every corner. The model's pytest cases ``test_acquire_pulls_a_slow_tank_up`` and ``test_guard_flags_only_outside_dead_zone`` check acquire and guard, and the logic bench's lock cases run the whole sequence against the model. The settling run of the ``loop`` bench holds the preset, runs the helper in acquire and hands over in guard on transistors.
   * - 3
     - A near-threshold switched tail might not start at ss and 125 C, and once running nothing limited its amplitude.
     - Serious
     - An amplitude loop sets the tail-gate bias and starts high. The oscillator can start on the constant tail.
     - The ``vco_startup`` bench starts the oscillator from zero swing in both tail modes at every corner and prints the start time, amplitude, power and the largest device voltages. The project's rows ``start_switched`` and ``start_constant`` hold the start within the 1.5 us start step. ``vco_bands`` prints the amplitude and the largest device voltage.
   * - 4
     - At ss devices with bcs passives and 125 C, a constant-gm tail current would put the oscillator at 6.1 to 6.6 mW.
     - Serious
     - The amplitude loop sets the tail current from the amplitude, not from the constant-gm current.
     - ``vco_bands`` and ``vco_startup`` print power, and the row ``vco_power`` (``vco_noise.power_mw``, at most 6 mW) is met at tt, ss and ff. At ss hot with bcs passives ``vco_startup`` gave 5.22 mW in the switched tail and 5.75 mW in the constant tail (``signoff sim bench/crossings.toml vco_startup`` at each crossing, commit 324bf8e), and at most 5.95 mW in the constant tail at ff hot and 1.14 V.
   * - 5
     - With the time error taken the other way round, the detector's sign was flipped and a loop built to it would lock on the falling crossing.
     - Serious
     - The time error is the sampling instant minus the nearest rising crossing, and a positive held voltage sinks current from vtune.
     - ``tests/test_timing.py`` checks the sign on a phase-modulated sine. The ``loop`` bench starts 20 ps late and must settle to the zero-charge phase. ``test_settles_from_either_side`` runs the model from +20 ps and −20 ps and requires it to settle at the zero-charge phase.
   * - 6
     - The trim scaled with band as if Kvco grew as the cube of frequency, and had no tail-mode term.
     - Serious
     - One trim register for each tail mode, and a model check that the gain after trim stays within 0.6 to 1.65 of nominal.
     - The model bench prints ``bandwidth_mhz`` and ``peaking_db`` after trim in both modes over vtune 0.36 to 0.84 V at every corner (rows ``bandwidth`` and ``peaking``).
   * - 7
     - The CI time left out the mismatch samples, the fault reruns and the repeated characterisation.
     - Minor
     - Lean benches, and the two-run fallback if the transistor loop passes 20 minutes at tt.
     - The CPU time of the ``loop`` bench is recorded in the datasheet.
   * - 8
     - The power table summed to 21.7 mW, not 21.5, and the area text disagreed with its table.
     - Minor
     - Corrected in the plan.
     - No test. The measured power is in the README.
   * - 9
     - The jitter shares were understated for the oscillator and the filter resistor.
     - Minor
     - Corrected in the plan, and the total still meets the target.
     - The model bench prints the jitter by source in both tail modes at every corner (rows ``jitter`` and ``jitter_fallback``).
   * - 10
     - In lock the counter's window edge can fall in the synchroniser's window and move the count by 2.
     - Minor
     - A tolerance of 2 counts, while a wrong lock is 17 counts away.
     - The logic bench's case ``lock_long`` keeps the loop locked for a long run with ±60 ps of jitter on every div edge that the logic sees, and must never lose lock.
   * - 11
     - The tank reaches 1.66 V at ff, so a bare 1.5 V limit per node would not hold.
     - Minor
     - The limit is stated between any two terminals of a device.
     - ``vco_bands`` prints ``max_device_v`` at every corner, and the project's row ``device_voltage`` holds it to 1.5 V. The pair's drain junctions sit on the tank, which the coil's centre tap holds at vdd, so they reach vdd plus half the amplitude (1.64 to 1.91 V), and the row stands on ``signoff/pending``. The pair and varactor gates, probed against the substrate while their channel is off, stay at 1.20 V at most.
   * - R1
     - The pump trim never adapts to the part. Lock can sit anywhere from 0.36 to 0.84 V, where Kvco can be 0.55 of nominal, and bandwidth was judged at one vtune per corner.
     - Serious
     - The logic will choose the trim from the final band count, which tells where vtune sits, through one table for all corners. The model will judge bandwidth and peaking over vtune from 0.36 to 0.84 V.
     - ``rtl/band_search.sv`` adds the step of the table in ``rtl/trim_table.svh`` to TRIM_SW or TRIM_CONST by the kept count's offset from 512, and the model reads the same file. The model bench judges ``bandwidth`` and ``peaking`` after that trim over vtune 0.36 to 0.84 V in both modes at every corner.
   * - R2
     - The spur bench drives the detector from a fixed sinusoid, so it cannot see the main and dummy samplers pulling the tank at 200 MHz.
     - Serious
     - The transistor oscillator with the real detector is run at fixed vtune, and the 200 MHz phase modulation of the tank is read from its zero crossings.
     - ``loop`` prints ``sampler_spur_dbc``, the spur that this modulation alone makes, from its open-loop run at the whole IP's start, and the project's row ``sampler_pulling`` holds it to -40 dBc. Met with -50.2, -48.0 and -54.8 dBc at tt, ss and ff (``signoff sim`` of commit 32e521d). The spur bench, not built yet, will add it to the spur from vtune ripple.
   * - R3
     - Counting both edges of div over a window synchronised to div gives only even counts, so the search can clear the right bit and end two bands off, with lock below the detector's compliance.
     - Serious
     - The search will keep a bit when the count is 512 or more, and count rising and falling edges in separate counters, each with its window synchronised to its own edge.
     - ``rtl/freq_counter.sv`` counts rising and falling edges in separate counters with their own synchronised windows, and ``rtl/band_search.sv`` keeps a bit at a count of 512 or more. The logic bench's cases ``band_step`` and ``lock_switched`` check the band it ends on.
   * - R4
     - After an unfinished helper lock the oscillator can enter the dead zone 5 MHz high and slip cycles for about 200 reference cycles while fll_flag stays clear for 64, so locked is set while the clock slips.
     - Serious
     - The logic will require fll_flag to stay clear for 1024 reference cycles before locked is set. The logic bench will hand over with a 5 MHz error.
     - ``rtl/lock_monitor.sv`` sets locked only after fll_flag has stayed clear for 512 clk_logic cycles, 1024 reference cycles. The logic bench's case ``handover_offset`` moves the oscillator 5 MHz high late in the hand-over, so the loop slips, and requires locked to be set only after the last slip and after the error settles. The planted fault ``lock_quiet_short`` shortens that wait to 32 cycles and is caught by the logic bench.
   * - R5
     - No figure read the converter clock, so a buffer giving 0.1 V into its load would pass every row.
     - Serious
     - The loop bench checks every period of clk_p minus clk_n with the 150 fF load.
     - ``loop`` prints ``clock_errors``, the number of the last 10 reference cycles, framed by the sampling instants, in which clk_p minus clk_n does not make exactly 30 periods that each cross +0.3 V and -0.3 V. The project's row ``clock_swing`` holds it to zero. Met with 0 at tt, ss and ff (``signoff sim`` of commit 32e521d).

Review of the first transistor landing
--------------------------------------

The first transistor landing was read as a design review (findings L1 to L10), and the changes that it asked for were read once more (A1 to A5). The table gives what was changed and the bench, row or test that covers each finding, with its state in the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - No.
     - Finding
     - Fix
     - Covered by
   * - L1
     - The switched tail did not switch: its current never fell under 2.5 mA.
     - The two tail devices have their gates AC-coupled to the tank and their sources on a node held by 5 pF, so each conducts only around its own side's peak and the sink sets only the average.
     - ``vco_noise`` prints ``tail_quiet_share``, the share of the period with the tail's channel current under 10% of its peak, and the project's row ``tail_quiet`` holds it to 0.25. Met at tt, ss and ff (0.31, 0.28, 0.315). ``vco_startup`` prints the same share.
   * - L2
     - Supply pushing was twice the tuning gain (−308 MHz/V).
     - The amplitude reference is held against vdd, the varactor is AC-coupled to the tank with its bias following a seventh of vdd, and the bank's open nodes are pulled up through NMOS devices from a follower.
     - ``vco_noise`` measures pushing from settled runs at vdd ± 10 mV with vtune on the filter's capacitors, and the project's row ``pushing`` holds it to 50 MHz/V. Missed: 62.1 MHz/V at tt and 69.8 at ff in the switched mode. The row stands on ``signoff/pending``.
   * - L3
     - vtune leaked 4.9 nA at ss, more than the detector can replace.
     - Both pumps steer their output devices to a dump that follows vtune, switches on vtune are NMOS or have their n-well on the dump, and the varactor hangs on a buffer.
     - The ``leakage`` bench and the project's row ``vtune_leakage`` (50 pA at vtune 0.36, 0.6 and 0.84 V with the tank swinging). Met at tt, ss, ff and the three crossings, with 49.4 pA at ff hot and 1.14 V the closest.
   * - L4
     - The prescaler could not clock its TSPC at ss.
     - The TSPC stage is clocked straight from the tank through 150 fF capacitors with separate NMOS and PMOS gate biases.
     - The ``divider`` bench drives the prescaler with the tank amplitude of its corner and the row ``divider_margin`` asks 7.3 GHz. Every band divides at every corner and crossing; 7.3 GHz is missed at ss and at two crossings, and the row stands on ``signoff/pending``.
   * - L5
     - CI could not grow: the loop bench alone took 85 CPU minutes.
     - The specification's two runs replace the whole-transistor settling, every transistor run starts from a saved state, and the settling run stops once it has settled.
     - The datasheet's table of CPU time per bench and corner. The settling run starts at the hand-over with vtune and the integrator at the model's steady state, steps finely only in short windows at the sampling instants and the pump's pulse end, and ends at the first instant where it has settled. fll_pump's redesign took it from 331 to 149 transistors, and the loop and model benches run their independent simulations side by side. A clean-clone ``.ci/run`` of commit 780d1f6 took 17 min 17 s and 88 CPU minutes on 8 cores and 46 min 13 s on two, with the loop bench at 9.4 to 10.1 CPU minutes a corner, so the item ``cpu`` left ``signoff/pending``. On the machine's pace of the run of commit 9438b3a it would take about 150 CPU minutes and 30 minutes.
   * - L6
     - clock_errors was framed by div.
     - ``clock_errors`` is framed by the sampling instants.
     - ``test_clock_errors_wrong_frequency`` (29, 31, 15 and 60 periods a cycle) and ``test_clock_errors_crossing_on_instant``.
   * - L7
     - Three mutations of the measurement code passed every test.
     - Cases with unequal swings, an open last period and a single missing crossing, and ``match=`` on every error test.
     - The tests themselves; the measurement code's design note lists 40 mutations, every one caught.
   * - L8
     - The amplitude loop had not settled after 100 ns.
     - An integrator with a zero and twice its current, so the loop settles within its start step.
     - ``vco_startup`` prints the frequency drift over the last 10 ns of each start step, and the project's row ``start_drift`` holds it to 0.1 MHz. Met at tt, ss and ff (at most 0.014 MHz) and at the crossings (at most 0.071 MHz).
   * - L9
     - Pending reasons and cell reasons said more than the benches showed.
     - Each reason gives the run and corner of the figures it quotes, and the benches exercise what the cells claim.
     - The loop bench runs the start sequence on its own before the settling run: the preset for one cycle and the helper pump in acquire for two, and logs vtune against vpreset before the release and the share of time that up and dn are high (11.3% each at tt). The transistor run prints ``clk_logic_errors``, 0 at tt, ss and ff (``signoff sim`` of commit 32e521d). The reasons on ``signoff/pending`` name the runs behind their figures.
   * - L10
     - A 10 GΩ shunt on every node hid a floating node.
     - No run uses the shunt. Every transient starts from held node voltages.
     - The ``loop`` bench runs the whole IP's operating point once without a shunt and logs the nodes it cannot solve. It converges at ss and fails at tt and ff (``signoff sim`` of commit 32e521d), where divider15's TSPC nodes are held only by off devices while its clock rests (the whole IP without divider15 converges). Every transient starts from held node voltages, and divider15's own initial conditions set those nodes.
   * - A1
     - The varactor tunnelled up to 7 nA into vtune.
     - The varactor hangs on a unity-gain buffer from vtune, whose input gate alone is on vtune.
     - The ``vtune_leakage`` row (met, above), the buffer as a named source in ``vco_noise``, and the current the buffer draws in the settling run's behavioural oscillator.
   * - A2
     - Pushing stayed above 50 MHz/V with vtune and vamp both against vdd.
     - Every vdd path to the tank capacitance was budgeted, and the varactor bias follows a share of vdd to cancel the pair's junctions.
     - The ``pushing`` row, measured with vtune on the filter's capacitors. Missed at tt and ff, as under L2.
   * - A3
     - 0.8 V within 10% clashed with power and with the peak detector.
     - vdd − vamp is fixed, and the amplitude is held at 0.8 V within 15%.
     - ``vco_startup`` and ``vco_noise`` print the amplitude and power in both modes: 0.743 to 0.854 V and at most 5.81 mW at tt, ss and ff. The ``vco_power`` row is met.
   * - A4
     - Separate clock biases alone did not clock the TSPC at ss.
     - A resistively loaded clock amplifier of about 1 mA gave 0.28 V at the TSPC gates at 7.3 GHz and ss, less than the 0.32 V that a coupling capacitor passes from the tank, so the tank drives the separately biased clock gates directly.
     - The ``divider`` bench at each corner's amplitude and at the crossings, as under L4.
   * - A5
     - The two runs could neither show agreement nor fit the budget.
     - A 20 ps reference step, and the model started with the drift that the transistor run measured before the step.
     - ``step_error_pct`` (row ``model_agreement``) and the datasheet's CPU table. Met at tt, ss and ff with 7.6, 11.4 and 14.2% (sign-off run of commit 780d1f6), after the whole IP's start solves the varactor buffer at the start's vtune and a two-cycle tune run sets vtune where the whole IP's tank runs at 6.0 GHz. The loop bench took 9.4 to 10.1 CPU minutes a corner in that run.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - No.
     - Finding
     - Fix
     - Covered by
   * - B1
     - Lowest band 5.858 GHz at ff with the real loads, where 130 fF read 5.812.
     - Fixed tank capacitors 21.7 um a side.
     - ``vco_bands`` reads band 31 at 1 ps on the measured load, 5.817 GHz at ff.
   * - B2
     - Switched tail 6.31 mW at ff, 1.26 V, 125 C: the amplitude loop's steal ran out of range.
     - Open: see B4.
     - ``start_power`` row at the ff_hot crossing, on ``signoff/pending``.
   * - B3
     - The datasheet gave a reset of 8 for TRIM_SW and TRIM_CONST.
     - Register table gives 3 and 4, as the logic resets them.
     - cocotb case ``registers`` reads both trims at reset.
   * - B4
     - The steal resistor that met B2 was rhigh, outside the device set.
     - rppd again; three attempts at the range are in the oscillator design note.
     - ``tests/test_devices.py`` reads every instance in ``ip/``.

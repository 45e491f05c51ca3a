# Closed-loop benches

The whole transistor loop costs several CPU seconds per simulated nanosecond, so a closed loop on transistors alone from a phase error until it settles does not fit a corner's budget. The `loop` bench therefore makes the specification's two runs at every corner, from its own characterisation at that corner, and `make loop` adds the 40-cycle run of the whole IP at tt. This note describes the runs and records what failed on the way. The loop model that the runs lean on is described in the design note on the loop model.

## Characterisation for the runs

Every run below is made by `bench/loop.py loop` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the blocks instantiated exactly as `ip/lorset.sp` connects them.

| Run | Blocks | Gives |
|---|---|---|
| tank_load | bias, sspd, prescaler, cml_buffer, AC at 6.0 GHz | the capacitance and resistance a side that the reading blocks load the tank with |
| vco_settle | bias, vco, coil, lumped loads, 40 ns | the amplitude loop's working point in band 16 at 0.6 V |
| vco_table | as vco_settle, one restart a point | band 16 at vtune 0.36 to 0.84 V, and bands 14 and 18 at 0.6 V |
| vco_lock, vco_near | as vco_settle | the band nearest 6.0 GHz at the preset, settled at its lock vtune (30 ns in band 16, 60 ns in another band), and three restarts there, the last one 8 ns long with every node saved |
| static | every block on vtune, DC and AC | the current each block puts into vtune with its pump off, the preset switch, and R, C1 and C2 |
| detector | bias, ref_buffer, sspd on a sinusoidal tank | the zero-charge phase and slope at the logic's trim, the pulse and the pfd_ref delay |
| divider | bias, prescaler, divider15, cml_buffer on a sinusoidal tank | the divider's delay modulo a tank period, and its state for the whole IP |

Every oscillator run uses the 3.33 ps step. The point restarts are those of the model bench, described in the design note on the loop model. The oscillator near its lock point is fitted as a cubic in vtune: the band-16 curve, moved into the lock band by the bank's measured step, is corrected by a straight line through the points measured in that band.

## The settling run

The settling run closes the loop with a behavioural oscillator and divider (`bench/behavioural.sp`) fitted to this corner, around the transistor ref_buffer, sspd, loop_filter, pfd, fll_pump and bias. The oscillator's frequency is the fitted cubic, its amplitude the tank's, and it draws from vtune the current that the static run measured into the oscillator. The divider divides the oscillator's phase by 30 with the measured delay.

Three simulations make the run. The first is the deck's operating point with vtune held at the preset and the oscillator's phase held, and it gives every node a voltage. The start run holds every node at that voltage through its own operating point and runs the start sequence. vtune is held at the preset for one cycle, and the helper pump then runs in acquire for two cycles. The tank starts at phase 0, with the divider's count that puts div on the first pfd_ref. The bench logs vtune against vpreset before the release, the share of the acquire cycles in which up and dn are high, and div against pfd_ref. The start run is saved 1 ns before the third sampling instant.

The settling run starts from that state. Every filter node at vtune or at the integrator, and the two pump dumps that follow vtune, move to the voltage that the plan gives vtune and the integrator. The oscillator's phase is set so that the error at the third sampling instant is 20 ps from the detector's zero-charge phase. There the detector pump comes on, with the helper in guard and fll_clear released. The tank's crossings lag the oscillator's phase node by about 1 ps behind its 25 Ω and the samplers' load, and the aim takes out the lag that the start run measures. Each run stops when phase, vtune or the integrator does not start at the voltage it was given, because ngspice's transient operating point, its last resort, drops the initial conditions.

vtune and the integrator start at the model's steady state, moved by up to 4 mV. With the architecture's zero at a tenth of the crossover, the closed loop has a slow real pole of about 100 reference cycles besides its fast pair, and the charge of the 20 ps transient leaves a tail on that pole. The plan runs the loop model from the hand-over for 160 cycles at offsets 0.2 mV apart. It takes the offset after which the model settles soonest while its error stays within 0.5 ps of the model's own lock point, which leaves room for the run's larger undershoot (see the design failures). The model has settled five cycles after its error last moves by 0.05 ps in a cycle, so that a turning point of the transient does not count. The model's time error is that of the phase node, so its detector takes the zero-charge phase plus the lag.

The run is planned to last as long as the model needs to settle, plus two cycles, and it counts as settled when the error has moved less than 0.05 ps in each of its last five cycles. It ends sooner when it settles sooner. ngspice pauses the run 0.1 ns after each sampling instant, measures the instant less the tank's last rising crossing, and once that has moved less than 0.05 ps in each of five cycles, lets the run go on for 1.5 ns and stops it there, as a run planned to end at that instant would stop. Cycles in the first half of the planned length do not end the run, so that a turning point of the transient cannot. A run that has not settled by its planned end is continued from its own state for four cycles at a time, four times at most. lock_error_ps is the largest distance of the error from the zero-charge phase over its last five cycles.

### Time step

In this deck only the samplers read the tank, since the dividers are behavioural and read the phase node. The run therefore steps at up to 20 ps, and two step guides in `bench/behavioural.sp` hold the step fine in two windows of each cycle. The sampling window runs from 0.2 ns before the sampling instant to 0.05 ns after it and opens and closes over 0.05 ns, and its 40 GHz guide holds the step near 3.1 ps. The pulse window runs within 0.1 ns of the end of the pump's pulse and opens and closes over 0.1 ns, and its 30 GHz guide holds the step near 4.2 ps. A guide is four phases of a sine, each on its own 1 pF, whose truncation error sets ngspice's step. The detector run, repeated with the same step control at the logic's trim, gives:

| Corner | Zero-charge phase on the 3.33 ps step | With the guides | Gain with the guides |
|---|---|---|---|
| tt | +8.964 ps | +8.912 ps | 0.996 |
| ss | +16.900 ps | +16.901 ps | 0.996 |
| ff | +7.970 ps | +8.102 ps | 0.999 |

The detector run then takes 6100 to 6500 points for its 14 cycles instead of 22400. The earlier windows (0.4 ns before the sampling instant to 0.1 ns after it, and both guides at 40 GHz with 0.1 ns ramps) gave +8.915, +16.911 and +8.058 ps in the same check. The start run keeps them. Its acquire cycles are read on the 20 ps step, and the hand-over does not reset every node they leave behind, so with the present windows in the start run the settling run's errors at ss moved by up to 0.052 ps over cycles 6 to 12 after the hand-over (see the results). The bench does not repeat this check, so repeat it when the sspd, the ref_buffer or the windows change. Without the window at the pulse's end the zero-charge phase at ff moved by 0.44 ps on a 15 ps limit, and a longer window before the sampling instant did not help.

## The transistor run

The transistor run simulates the whole IP (`ip/lorset.sp`) from a consistent state in lock. Each node takes its voltage from the run that holds its block, at one phase of the tank:

| Nodes | Taken from |
|---|---|
| the oscillator, tank_p, tank_n, vamp and the coil's current | the tune run below, at the time in its second cycle when its tank sits at the settling run's tank phase |
| bias, ref_buffer, sspd, loop_filter, pfd, fll_pump and their nets | the settling run, 1 ns before its last sampling instant |
| prescaler, divider15, cml_buffer, div and the clock | the divider run, at the settling run's tank phase and with div next rising as it does in the settling run |
| the oscillator's capacitor bank and vbank | vco_lock, at the time near its end when its tank sits at the settling run's tank phase, and then the tune run |
| the varactor buffer (bd, btail, vvar and the inner node of its capacitor) | the operating point, at the start's vtune |

ngspice cannot set an initial condition on the internal nodes of a compact model, and a start with `uic` leaves them at 0 V. The run therefore holds every named node at its saved voltage through the operating point, which solves the internal nodes, and releases them at the start. The coil's inductors take their saved current from `coil_restart` in `bench/coil.sp`, which holds each half's inductor voltage during the operating point only.

vco_near restarts the oscillator with the bank's nodes left to the operating point, which sets each open unit's nodes to their DC level. In oscillation the tank's swing pumps them about 0.1 V higher over more than 100 ns, and the tank's frequency drifts up as they rise. The bank is therefore taken from vco_lock, where it has charged for 60 ns in the lock band. The varactor buffer follows vtune, so its nodes are left to the operating point, which solves them at whatever vtune the start holds. Its other nodes hold the oscillator's state at one tank phase, and the AC-coupled varactor and tail gates among them must not be released.

The oscillator runs load the tank with lumped stand-ins for the blocks that read it, so in the whole IP the tank settles to another amplitude and runs off the fitted curve (see the design failures below). The tune run therefore starts the whole IP with both pumps off, first with the oscillator's nodes from vco_near, for two reference cycles. Most of the amplitude's change is over within the first, and the second gives the whole IP's frequency, and the oscillator's nodes are taken from it at the settling run's tank phase. The start state's vtune and integrator, with every node of the filter at either voltage, then move by the frequency error over Kvco, so that no current flows in the filter's resistor. The model keeps the oscillator's fitted curve, and the offset of the whole IP's tank from it shows as the drift that the model is matched to.

After three sampling instants in lock the reference moves 20 ps later, and ten more cycles follow. The run stops 1.5 ns after its last sampling instant, which takes in the div edge and the clock period that the last cycle needs. The run gives:

| Figure | Meaning |
|---|---|
| count_errors | cycles of the last 10 in which div does not span exactly 30 tank periods |
| clock_errors | cycles of the last 10, framed by the sampling instants, in which clk_p − clk_n does not make 30 periods that each cross ±0.3 V |
| power_mw | vdd times the average supply current of the whole IP over the last 10 cycles, the coil's current included |
| correction_sign | 1 when the error falls after the step and vtune's first move after it is down against its trend before the step |
| clk_logic_errors | periods of clk_logic more than 20 ps from 10 ns |
| step_error_pct | the largest difference between the run's and the model's time errors after the step, as a share of the step |

vtune is read at the sampling instants. The detector pumps after each instant, so its answer to the first late reference shows at the instant after it, and correction_sign compares the move into that instant with the move before the step.

The model for step_error_pct is the settling run's own, started at the run's first error, vtune and integrator voltage, with a frequency offset that reproduces the drift the run shows over its first three cycles, and with the run's measured sampling instants.

## Sampler pulling

The spur run starts the transistor oscillator, bias, reference buffer and samplers from the whole IP's start state, with the reference continuing from the settling run, and the pump off. The prescaler and the clock buffer are lumped loads, as in the oscillator runs, so vtune is held by a source where the settling run left it, before the tune moved it for the whole IP. It runs for four reference cycles from the sampling instant that follows the start, and sampler_spur_dbc is one sideband of the 200 MHz phase modulation of the tank's crossings over them, with a quadratic drift fitted out.

## Operating point without the shunt

The first cut's whole deck converged only with a 10 GΩ shunt on every node. No run of this bench uses the shunt: every transient starts from held node voltages. The bench also runs the whole IP's operating point at its preset once with no shunt, and logs whether it converges and every node that ngspice names if it does not.

That operating point fails because of divider15, not because of a node without any path. Its TSPC flip-flops hold their outputs (x1, x2, y1, y2 and y3, and ck5 and div behind them) only while div2 moves. With the clock at rest, each output has its pull-up and its clocked pull-down both off, so it is held by off devices alone, and Newton, gmin stepping and source stepping all fail. The decks below, each without a shunt at tt, show it:

| Deck | Operating point |
|---|---|
| bias, vco, cml_buffer, sspd and loop_filter | converges (gmin stepping) |
| the same with ref_buffer | converges (source stepping) |
| the same with pfd, with fll_pump, with both, with ref_halver or with the prescaler | converges |
| the whole IP without divider15, div held at 0 V | converges (gmin stepping) |
| divider15 with div2 held at 0 V, on the rest without pfd, fll_pump and ref_halver | fails |
| the whole IP | fails |

The runs do not depend on this operating point. Every transient of the bench holds each named node at a saved voltage through its operating point, divider15's own `.ic` lines start its dynamic nodes for a transient, and in operation the tank clocks the divider without pause. A keeper on each dynamic output, or `.nodeset` lines in divider15, would let the operating point converge.

## The 40-cycle run

`make loop` runs the loop bench at tt and then `bench/loop.py lock`, which starts the whole IP from the same state with the reference 20 ps late from the first cycle and runs 40 cycles. It writes the errors to `lock_time_error.csv` and plots them into `doc/lock_transient_tt.png`.

The plot in the tree comes from `bench/loop.py lock` at tt, started from the loop bench's state in the sign-off run of commit 939b46f. The error starts 17.5 ps from the zero-charge phase, falls to 4.2 ps at cycle 19 and 0.9 ps at cycle 29, and holds at 0.44 to 0.46 ps over the last five cycles (lock_error_ps 0.458, 11.4 CPU minutes).

## Run time

Nearly all of the bench's CPU time goes into the kit's PSP103 transistor model. In a profile of 10 ns of the settling deck at tt the model's evaluation took about 70% of the CPU time and ngspice's matrix load 88%, so each run costs in proportion to its time points and Newton iterations. The settling run and the transistor run take about two thirds of the bench. Their length is set by the architecture's 20 ps start, its 0.05 ps a cycle criterion and its ten cycles after the step, and their step near the sampling instants by its 3.33 ps.

| Run by hand at tt | Step | Accepted points | Rejected points | Newton iterations a point |
|---|---|---|---|---|
| settling deck, 10 ns after the hand-over | 20 ps, about 3.1 ps in the guides' windows | 1069 | 117 | 3.4 |
| the same deck without the guides | 20 ps | 550 | 6 | 4.0 |
| whole IP, first 2 ns of the tune deck | 3.33 ps | 692 | 51 | 3.3 |

With the earlier windows of the table's run, a settling cycle took about 535 points, of which about 350 lay in the two windows, and nearly all the rejected points were in the windows too. With the present windows a cycle takes about 415 points, of which about 220 lie in the windows, and about 5% of the points are rejected. The guides' truncation error wanders from point to point, so the step before the sampling instant runs between 2.7 and 4.6 ps and is often cut back. The transistor run at tt took 21303 points for 66.7 ns, 6% more than the 3.33 ps limit alone gives, so its cost follows its length.

The bench's transient decks (the start, settling, tune, transistor and spur runs) use KLU. The load takes as long as before within the machine's spread, and KLU's factorisation and solve took 0.79 s of a 2 ns whole-IP run against 2.35 s with ngspice's default solver, with the same points and iterations to within two in 740. In the settling deck the factorisation and solve are a tenth of the time, and KLU's gain there is within the machine's spread. The two operating points that the bench runs on their own (settling_op and the one without a shunt) keep the default solver, because their convergence is part of what they show.

KLU cannot add a matrix entry after its set-up, so ngspice stops at the `.ic` of a node that has no entry on the diagonal. The bias ladder's taps are such nodes, because only the kit's three-terminal resistors reach them, and so are tail_mode in the settling deck, which only its source drives, and vpreset in the spur deck, where the filter is missing. These nodes are not held, and the operating point solves them from their neighbours.

The settling run ends at the first sampling instant that meets the criterion, instead of at the model's planned length plus two cycles. At tt, ss and ff that came 4, 12 and 9 cycles sooner than before. lock_error_ps is then up to 0.08 ps smaller, because the error still moves by up to 0.05 ps a cycle over the last five. The pauses add about 1% of points and moved the errors of 12 cycles at tt by less than 0.002 ps. With the present windows and the earlier end, the settling run at tt took 21934 points against 29430.

fll_pump's redesign (helper loop design note) took its transistors from 331 to 149. It had been about 45% of every whole-IP and settling deck's load (a 6 ns tune deck at tt took 22.9 s of analysis with it and 12.7 s without it), and the loop bench at tt fell from 22.4 to 17.8 CPU minutes with it alone (settling 7.12 to 5.05, tune 1.33 to 0.96, transistor 7.90 to 5.46, loop bench at tt, commit ea23a61, against the CI run of commit 9438b3a).

The runs that nothing waits on at once go to a second worker of the bench: the operating point without the shunt and the static run beside the oscillator runs, the divider run beside the detector run, and the spur run beside the transistor run. The bench then keeps two simulations going at most, its CPU time is unchanged, and its wall time falls by about 1.5 minutes. Each run's CPU time is now the ngspice process's own, so runs side by side do not count each other's time. With fll_pump's redesign, the shorter guide windows and the settled end, the bench took 9.80 CPU minutes at tt and 10.27 at ss, with three loop benches on the machine and little else (loop bench at tt and ss, commit 52cb39e). CPU minutes on this machine move by up to half with its load, so the sign-off run's figures are in the datasheet.

A tank switched off in the hold phase, with a larger step there, would save about a tenth of the settling run, but it needs the detector check of the section on the time step at every corner first.

## Results

Every figure is from transistor schematics with estimated wire loads, in the run named beside it.

### With the first-cut oscillator

The last complete run of the bench used the first-cut oscillator on main's blocks of this session (steered fll_pump, tank-clocked prescaler), at tt (1.2 V, 27 °C), after the phase integrator's fix:

| Figure | tt | Limit | Run |
|---|---|---|---|
| lock_error_ps | 2.06 | at most 5 | settling run, last 5 cycles |
| count_errors | 0 | 0 | transistor run |
| clock_errors | 0 | 0 | transistor run |
| power_mw | 18.53 | at most 36 at tt | transistor run |
| step_error_pct | 7.9 | at most 20 | transistor run against the model |
| correction_sign | 1 | | transistor run |
| clk_logic_errors | 0 | | transistor run |
| sampler_spur_dbc | −53.1 | at most −40 | spur run |
| zero-charge phase at trim 8 | 7.94 ps | | detector run |
| lock point | band 16, 0.592 V | | vco_table and vco_near |

The settling run handed over at 18.6 ps from the zero-charge phase, crossed it 22 cycles later, reached −2.1 ps and was moving back by 0.049 ps a cycle 36 cycles after the hand-over. The model had expected the same shape with its end at −0.3 ps. In the transistor run div rose 14 ps after pfd_ref before the step and within 9 ps of it after, fll_flag stayed clear, and the detector pulled vtune down by 16.2 mV against its drift. The bench took 24.0 CPU minutes: settling run 12.4, transistor run 5.4, oscillator runs 2.4, detector 1.0, tune 0.9, static 0.6, spur run 0.5, divider 0.4, operating point 0.4.

### With the redesigned oscillator

The runs after the redesign, with the trim table of the design note on the loop model, reached these points before the settling run:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| lock point | band 17, 0.536 V | band 11, 0.488 V | band 24, 0.558 V | vco_table, vco_lock, vco_lock_near |
| count offset and trim | +1, trim 3 | +1, trim 3 | +1, trim 3 | the logic's table |
| zero-charge phase and slope at trim 3 | 8.70 ps, −0.152 fC/ps | 17.96 ps, −0.147 fC/ps | 7.76 ps, −0.129 fC/ps | detector |
| divider delay modulo a tank period | 35 ps | spans 31, 30, 29, 31, 29 tank periods | 104 ps | divider |
| cycles the model needs after the hand-over | 64 | 95 | 82 | settling plan |

At tt the settling run's operating point failed (gmin stepping, source stepping and the transient operating point), so the bench stopped there. The ss run was stopped before its settling run ended, because its 97 cycles would not have finished within the session, and its divider run already miscounts. At ff the preset held vtune at 0.6041 V against a vpreset of 0.6069 V, and in the two acquire cycles up and dn were high for 9.5% and 7.9% of the time while vtune moved from 0.601 to 0.593 V. The hand-over came at 13.2 ps from the zero-charge phase, 7 ps short of its aim. The circuit then corrected much faster than the model (+3.3 ps against the model's +16.8 ps 30 cycles after the start), crossed the zero, reached −3.1 ps and was moving back by 0.017 ps a cycle 85 cycles after the hand-over, where the model had expected to end at −0.2 ps. The settling run took 1922 CPU seconds for 88 cycles. The transistor run at ff then gave:

| Figure | ff | Limit | Run |
|---|---|---|---|
| lock_error_ps | 2.93 | at most 5 | settling run, last 5 cycles |
| count_errors | 0 | 0 | transistor run |
| clock_errors | 0 | 0 | transistor run |
| power_mw | 19.44 | at most 36 at tt | transistor run |
| step_error_pct | 107 | at most 20 | transistor run against the model |
| correction_sign | 0 | | transistor run |
| clk_logic_errors | 0 | | transistor run |
| sampler_spur_dbc | −55.3 | at most −40 | spur run |

The tune run found the whole IP's tank at 6.0111 GHz and moved vtune and the integrator by −61.0 mV. The transistor run's error then jumped by 4.2 ps in its first cycle and stayed flat for the next, the step took it to +23.6 ps, and it fell to +15.3 ps in ten cycles while div stayed 38 to 48 ps after pfd_ref and fll_flag clear. The model took the first cycle's jump as a drift of +13.8 MHz and ran away from the run, so step_error_pct is 107%. vtune's first move after the step was +0.6 mV against its trend, so correction_sign is 0 although the error fell. The operating point without a shunt failed as before. The bench took 47.5 CPU minutes at ff: settling run 32.0, transistor run 8.1, oscillator runs 2.7, detector 1.3, spur run 1.0, divider 0.7, tune 0.6, static 0.3.

The loop bench's divider run at ss seemed to miscount, but its div edges lie on tank crossings and every div period is 30 tank periods (see the design failures).

### The whole IP after the start's repair

These runs use the bench at commit b4715e0 on the saved states of the sign-off run of 2bf1084 at ff and ss. Its runs before the whole IP were not repeated, and the tune, transistor, spur and operating-point runs were. At tt that sign-off run's settling run failed (see the design failures), so the tt column comes from a scratch start that is not part of the bench: the settling run's state 1 ns before its second sampling instant, with the filter set to the fitted lock vtune of 0.5266 V, the helper pump and the PFD left to the operating point, and div next rising 40 ps after pfd_ref.

| Figure | tt (scratch start) | ss | ff | Limit |
|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 |
| clock_errors | 0 | 0 | 0 | 0 |
| power_mw | 18.63 | 17.45 | 19.39 | at most 36 at tt |
| step_error_pct | 8.3 | 18.2 | 5.7 | at most 20 |
| correction_sign | 1 | 1 | 1 | |
| clk_logic_errors | 1 | 0 | 0 | |
| sampler_spur_dbc | −50.5 | −48.0 | −53.5 | at most −40 |
| whole IP's tank in the tune run | 6.0071 GHz | 6.0082 GHz | 6.0104 GHz | |
| model's drift offset | +7.3 MHz | +9.0 MHz | +10.8 MHz | |

At ff the error moved by −0.36 and −0.21 ps in the two cycles before the step, the step took it from +7.4 to +27.1 ps from the zero, and it fell to +20.2 ps in ten cycles, while the model fell to +21.4 ps. div stayed 34 to 54 ps after pfd_ref and fll_flag clear. At ss the error moved by +0.13 ps a cycle before the step and fell from +18.2 to +15.7 ps after it, and the model fell faster, to +12.0 ps, because the bank was still charging (see the design failures). At tt the error moved by +1.1 and +0.7 ps in the two cycles before the step, and fell from +19.5 to +13.6 ps after it while the model fell to +15.3 ps. clk_logic's second period there was 10.021 ns, because ref_halver starts from whatever state the operating point gives it. The operating point without a shunt converged at ss, failed at ff, and failed at tt naming n.xip.xbias.xl5.nr1#i2.

| Run | tt | ss | ff |
|---|---|---|---|
| tune | 2.23 | 1.99 | 1.48 |
| transistor | 11.15 | 9.99 | 9.30 |
| spur, with its load run | 0.72 | 0.94 | 0.70 |
| operating point | 0.56 | 0.63 | 0.75 |

The table gives CPU minutes on a machine shared by six sessions. The tune, spur and operating-point runs together take 2.9 (ff) to 3.6 (ss) CPU minutes a corner.

### With the start sequence on its own

The settling runs below were made from the characterisation of the sign-off run of commit 2bf1084 (its oscillator, static, detector and divider runs at each corner), by the settling part of `bench/loop.py` at commit e3fc8d6. Errors are from the detector's zero-charge phase.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset, vtune against vpreset before the release | 0.6000 against 0.6000 V | 0.5699 against 0.5700 V | 0.6300 against 0.6300 V |
| acquire, up and dn high | 11.4% and 11.2% | 17.1% and 15.6% | 8.1% and 9.4% |
| vtune over the two acquire cycles | 0.5997 to 0.5984 V | 0.5697 to 0.5714 V | 0.6297 to 0.6209 V |
| tank lag behind the phase node | 0.99 ps | 0.95 ps | 0.49 ps |
| vtune and integrator at the start | 0.52797 V (+1.4 mV) | 0.66923 V (+1.8 mV) | 0.56764 V (+1.8 mV) |
| error at the hand-over | +20.09 ps | +19.79 ps | +19.47 ps |
| error 10 cycles later, run and model | +15.89 and +17.30 ps | +13.54 and +18.93 ps | +12.46 and +18.35 ps |
| error 30 cycles later, run and model | −0.48 and +2.28 ps | −1.25 and +3.57 ps | −0.93 and +6.22 ps |
| cycles after the hand-over, model and run | 54 and 57 | 58 and 61 | 67 and 61, stopped by the cap of 60 |
| last change | 0.027 ps a cycle | 0.006 ps a cycle | 0.006 ps a cycle |
| lock_error_ps, last 5 cycles | 2.99 | 2.96 | 3.50 |
| model's error at the run's end | −0.32 ps | −1.01 ps | +0.33 ps |
| CPU minutes, operating point and start run | 1.10 | 1.18 | 1.31 |
| CPU minutes, settling run | 10.19 | 10.77 | 10.67 |

The run's error falls faster than the model's at every corner and ends 2 to 4 ps below it, at a turning point of its slow tail at ss and ff. A cycle of the settling run costs about 0.18 CPU minutes, against 0.36 on the 3.33 ps step.

The whole loop bench at tt (`signoff sim`, commit e3fc8d6) repeated the tt column to the last digit and printed lock_error_ps = 2.99. It took 31.2 CPU minutes, of which the settling run with its operating point and start run took 12.0 and the transistor run 10.5.

At ff the whole bench (`signoff sim`, commit fda5eef) also repeated its column and printed lock_error_ps = 3.50, in 26.5 CPU minutes, of which the settling run took 12.2 and the transistor run 6.6. The bench has not been run at ss with the new settling run.

### Both repairs together

These figures come from `signoff sim signoff/lorset.toml loop --corner CORNER` on commit 32e521d, which holds the start sequence on its own and the repaired whole-IP start. The three corners ran side by side with a model bench on the machine.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lock_error_ps | 2.99 | 3.13 | 3.53 | at most 5 |
| cycles after the hand-over, last change a cycle | 57, 0.026 ps | 61, 0.007 ps | 61, 0.005 ps | |
| count_errors, clock_errors | 0, 0 | 0, 0 | 0, 0 | 0 |
| power_mw | 18.64 | 17.45 | 19.39 | at most 36 at tt |
| step_error_pct | 7.6 | 11.4 | 14.1 | at most 20 |
| correction_sign, clk_logic_errors | 1, 0 | 1, 0 | 1, 0 | |
| sampler_spur_dbc | −50.2 | −48.0 | −54.8 | at most −40 |
| operating point without a shunt | fails | converges | fails | |
| CPU minutes, settling run | 7.94 | 8.17 | 8.24 | |
| CPU minutes, transistor run | 8.83 | 8.94 | 8.66 | |
| CPU minutes, whole bench | 24.0 | 25.3 | 23.7 | 25 (architecture) |

At tt the settling run's error falls from +20.1 ps at the hand-over through +5.0 ps 24 cycles later to −2.9 ps, and the transistor run's error goes from −1.8 to +18.0 ps at the step and back to +10.1 ps ten cycles later, with vtune kicked 2.2 mV down against its trend and fll_flag clear throughout.

### With KLU and the shorter transistor run

These figures come from `signoff sim signoff/lorset.toml loop --corner CORNER` on commit bf8a813, which runs the transient decks with KLU and ends the transistor run 1.5 ns after its last sampling instant instead of one cycle later. The runs before are this session's runs of commit 324bf8e at tt and ss, which repeat the figures of commit 32e521d, and the run of 32e521d at ff. The tt and ss runs ran side by side, and every run had two or three other simulations beside it.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| lock_error_ps | 2.992 | 2.993 | 3.126 | 3.126 | 3.53 | 3.526 |
| count_errors, clock_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| power_mw | 18.636 | 18.636 | 17.448 | 17.448 | 19.39 | 19.391 |
| step_error_pct | 7.61 | 7.73 | 11.44 | 11.50 | 14.1 | 14.05 |
| correction_sign, clk_logic_errors | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| sampler_spur_dbc | −50.22 | −50.24 | −47.99 | −48.01 | −54.8 | −54.72 |

The figures were judged against 0.3 ps of lock_error, 3 points of step_error, 0.2 mW of power and 1 dB of spur, with every count 0 and correction_sign 1. The settling run's errors agree with the run before to 0.003 ps at every cycle at tt and to 0.012 ps at ss, and the transistor run's errors to 0.012 ps at both. Its div counts (twelve periods of 30), clk_logic periods (four judged) and div-to-pfd_ref skews are the same, and only the unused skew after the last reference edge is gone. At ff only the figures of the run of 32e521d are at hand, and they agree to 0.01 ps, 0.01 mW, 0.1 points and 0.1 dB. The start sequence's logged div-to-pfd_ref skews moved by up to 15 ps at tt while its errors moved by 0.06 ps at most, because div and pfd_ref are read there between points up to 20 ps apart.

| CPU minutes | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| start run | 0.84 | 0.61 | 0.82 | 0.54 | | 0.54 |
| settling run | 7.83 | 7.79 | 10.94 | 8.18 | 8.24 | 8.14 |
| tune | 1.69 | 1.21 | 2.17 | 1.23 | | 1.08 |
| transistor run | 9.03 | 6.61 | 8.71 | 6.70 | 8.66 | 5.19 |
| spur run | 1.06 | 0.52 | 0.76 | 0.60 | | 0.44 |
| whole bench | 25.35 | 22.48 | 30.22 | 23.56 | 23.7 | 20.07 |

The runs that the change leaves alone moved by −36% to +53% between these runs (the shunt-free operating point took 0.81 and 0.52 CPU minutes at tt, vco_settle 0.43 and 0.66), and the ss run before ran on a busier machine, so most of the drop at ss is the machine's. ngspice's own times by hand give the change itself. On 6 ns of the transistor deck at tt, run once in each order, KLU's factorisation and solve took 2.0 and 2.1 s against 4.3 and 6.2 s with the default solver, for 1942 and 1943 accepted points and 6851 and 6845 Newton iterations, while the load took 34 to 42 s in either. On 15 ns the two solvers took 97.1 and 97.2 s, with factorisation and solve at 4.7 and 11.0 s. KLU therefore saves about 7% of a whole-IP run, and the shorter transistor run another 6%. In the settling deck the solver's share is smaller and no gain could be told from the spread.

### With the shorter guide windows and the settled end

These figures come from `signoff sim signoff/lorset.toml loop --corner CORNER`, at tt and ss on commit b0b261c and at ff on commit 0f24264, whose start run took the present windows too. The runs before are the clean-clone CI run of commit 9438b3a, which had eight benches side by side. The figures were judged against 0.2 ps of lock_error, 2 points of step_error, 0.1 mW of power and 1 dB of spur, with every count 0 and correction_sign 1, and against 0.05 ps for each error of the settling run.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| lock_error_ps | 2.993 | 2.919 | 3.126 | 3.087 | 3.526 | 3.450 |
| cycles after the hand-over | 56 | 52 | 60 | 48 | 60 | 51 |
| count_errors, clock_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| power_mw | 18.636 | 18.636 | 17.448 | 17.448 | 19.391 | 19.391 |
| step_error_pct | 7.73 | 7.23 | 11.50 | 10.92 | 14.05 | 14.24 |
| correction_sign, clk_logic_errors | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| sampler_spur_dbc | −50.24 | −50.21 | −48.01 | −47.92 | −54.72 | −54.87 |
| largest change of a settling error | | 0.011 ps | | 0.021 ps | | 0.018 ps |

The oscillator, static, detector and divider runs repeated the run before to the last digit, and at tt and ss so did the start run. lock_error_ps is up to 0.08 ps smaller because the run now ends 4, 12 and 9 cycles sooner. The transistor run starts from the settling run's state 20 to 60 ns earlier, so its errors lie up to 0.37 ps (ff) from the run before, while div spans 30 tank periods in every cycle, div keeps its skew to pfd_ref within 2 ps of the run before, fll_flag stays clear and vtune is kicked down by 2.17 to 2.65 mV as before. The operating point without a shunt fails as before. On commit 0f24264 the start run's acquire took vtune to 0.6194 V against 0.6210 V at ff and to 0.5710 V against 0.5714 V at ss, because the PFD's pulses lie outside both windows and are read on the 20 ps step, and at ss the settling run's errors then moved by up to 0.052 ps over cycles 6 to 12 after the hand-over. That run gave the same figures as b0b261c to within 0.08 points and 0.01 dB.

| CPU minutes | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| settling_op | 0.30 | 0.24 | 0.25 | 0.29 | 0.43 | 0.36 |
| settling_start | 0.50 | 0.34 | 0.49 | 0.44 | 0.51 | 0.54 |
| settling | 7.12 | 3.50 | 7.90 | 4.02 | 8.28 | 5.52 |
| every other run | 14.45 | 9.57 | 15.09 | 11.23 | 13.97 | 13.44 |
| whole bench | 22.37 | 13.65 | 23.73 | 15.98 | 23.19 | 19.86 |

The tt run had the machine nearly to itself, so most of its drop in the other runs is the machine's (the transistor run took 4.24 CPU minutes against 7.90). ngspice's time points give the change itself. The settling run took 21934 points against 29430 at tt, 21287 against 32376 at ss and 21067 against 31239 at ff, 25% to 34% fewer, which at the CI run's rate is 1.8, 2.7 and 2.8 CPU minutes a corner. The start run took the same points as before at tt and ss (2112 and 2176).

### With the bank 0.7% lower

These figures come from the sign-off run (`signoff run signoff/lorset.toml`) of commit 939b46f, after the fixed tank capacitors went from 21.2 to 21.7 µm a side. The runs before are the clean-clone CI run of commit 780d1f6.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| lock_error_ps | 2.94 | 3.21 | 3.10 | 3.51 | 3.45 | 3.49 |
| cycles after the hand-over | | 51 | | 56 | | 59 |
| count_errors, clock_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| power_mw | 18.6 | 18.57 | 17.4 | 17.38 | 19.3 | 19.32 |
| step_error_pct | 7.6 | 0.88 | 11.4 | 14.47 | 14.2 | 7.91 |
| correction_sign | 1 | 1 | 1 | 0 | 1 | 1 |
| sampler_spur_dbc | −50.1 | −50.50 | −48.0 | −47.82 | −54.7 | −54.40 |
| drift that the model is started with (MHz) | | +8.1 | | +9.3 | | +11.3 |

Before the step the transistor run's error rises by 0.2 ps a cycle at tt, 0.45 at ff and 0.7 at ss. At ss the error goes on rising after the step, from +19.6 to +23.9 ps over ten cycles, while vtune is kicked 1.8 mV down against its trend and the rise slows from 0.90 to 0.16 ps a cycle. The loop's answer has the right sign, but the error does not fall within the ten cycles, so correction_sign is 0 and the item stands on `signoff/pending`. The tune run found the whole IP's tank 7.9 to 11.1 MHz above 6.0 GHz and still falling by 0.7 to 1.1 MHz within its second cycle.

## Design failures

**A restart with `uic` lost a third of the tank's amplitude.** An oscillator restarted from its saved node voltages with `uic` fell from 0.76 to 0.53 V differential peak within 4 ns at tt. Cause: ngspice cannot set the internal nodes of the kit's compact models (the gate, source and noise nodes), so they started at 0 V and their charge came out of the tail gates and the amplitude loop. Fix: no `uic`; the operating point holds every named node and solves the internal ones, and `coil_restart` gives the inductors their current. The restart then matched the original run to 0.4 mV of peak and 0.01 ps of period. Run: a 4 ns restart of the oscillator at tt against 40 to 44 ns of the original.

**The amplitude loop takes 300 ns from a cold start.** The oscillator's frequency rose from 5.906 to 5.994 GHz over 280 ns with a time constant of about 45 ns at tt, so a table read after 60 ns was 45 MHz low. Fix: 200 ns of settling on a 5 ps step, then every frequency on the 3.33 ps step from that state, with 0.6 V revisited to take out the remaining drift. The oscillator's own start-up is the oscillator's concern (design review finding L8). Run: vco_settle at tt.

**A band switch disturbs the amplitude loop.** After a switch from band 16 to 14 the frequency drifted by 0.6 MHz/ns for several nanoseconds, against under 0.06 MHz/ns after a vtune step. The band step is therefore measured on both sides of band 16 and averaged, and the lock band gets its own 200 ns of settling when it differs from band 16. Run: vco_table at tt.

**The time error's charge was wrong by a factor of 1000 in the first cut's notes.** The first cut's note on this bench said that the detector's 0.213 fC per ps of error in each 5 ns cycle is 43 pA per ps, and that a 1 GΩ shunt's 1.16 nA therefore needed 27 ps of standing error. 0.213 fC in 5 ns is 43 nA, so 1.16 nA needs 0.03 ps, and the shunt cannot explain the 30 ps that run showed. The same slip puts the lock-point shift of vtune leakage a thousand times too high: at tt the 190 pA into vtune at lock moves the lock point by 0.005 ps. Run: the model bench's detector at tt.

**The helper pump's characterisation failed to converge at ss.** With a 20 ps step and the trapezoidal method, the helper run stopped at ss with a time step too small at vtune's source, as a 0.66 ns skew turned the sink on. The run is digital, with no tank, so it now uses the gear method, which passed. Run: model bench at ss.

**The guard's dead zone lay outside the sweep at ss.** The sweep from 0.28 to 0.60 ns found no pumped skew at ss, where the dead zone is about 0.6 ns (the fll bench gives 0.61 ns). The sweep now runs from 0.12 to 0.92 ns in 80 ps steps, which places each edge within 40 ps. Run: model bench at ss.

**A continued settling run restarted the behavioural tank's phase.** The behavioural oscillator's sine is 2π f0 t plus its excess phase, and a run continued from a saved state restarts t at zero, so the tank jumped by 2π f0 times the start time and div stopped rising where the saved state put it. Both behavioural blocks now take the run's start time. Run: loop bench at tt, settling1.

**Moving the filter's nodes did not move its capacitors.** The first tune moved vtune and the integrator node by +12.6 mV at tt, but 5 ps into the transistor run the integrator was back at its old voltage and the drift before the step was unchanged. Cause: each cap_cmim holds its charge on an inner node behind 55 mΩ, and the saved state held those inner nodes at their old voltages. Fix: the tune moves every node of the filter that sits at vtune or at the integrator. Run: transistor run at tt, repeated from the loop bench's saved start state.

**The whole IP's tank ran 2.5 MHz below the fitted oscillator.** The first 40-cycle run at tt started 17.7 ps from the zero-charge phase and ended 31.1 ps on the other side, still moving 0.13 ps a cycle, and the first transistor run drifted by −1.5 ps a cycle before its step. Cause: the oscillator runs load the tank with the blocks' small-signal load at 6.0 GHz (108 fF and 1143 Ω a side at tt), which misses about 2.5 MHz of the large-signal pull of the samplers, prescaler and clock buffer, so the start state's integrator sat 12.6 mV below the whole IP's lock point and the loop spent the run moving it through the slow pole. Fix: the tune run above, which moved vtune and the integrator by +12.6 mV at tt. Run: `make loop` and the loop bench at tt, and the tune run at tt.

**The whole IP does not settle within 5 ps in 40 cycles.** From 18.1 ps at tt the error overshoots to −10.9 ps and returns only at the loop's slow pole, about 100 cycles, so the 40-cycle run ends 10.9 ps from the zero-charge phase. The settling run needs 52 cycles for the same reason, and its integrator starts where the model puts the slow pole's share at zero; a 40-cycle run from a plain 20 ps step cannot do that. The 40-cycle figure stays unmet; the architecture's zero at a tenth of the crossover, which makes the slow pole, is where a cure would lie. Run: `make loop` at tt, lock run.

**The settling run exceeds the loop bench's CPU budget.** At tt the first cut's settling run took 1306 CPU seconds for 44 reference cycles, about 30 s a cycle, of which the transistor pfd and fll_pump take about two thirds. The phase integrator's fix (below) brought it to 743 s for 39 cycles, and the whole bench to 24.0 CPU minutes at tt, still over its 20. A larger step away from the sampling instants, KLU and the gear method were tried and rejected (below, and KLU stopped at the `.ic` of a node it could not place in its matrix). Those nodes were later found to be the bias ladder's taps, and the bench now runs its transient decks with KLU (see the section on run time). With the redesigned oscillator the logic's table loads trim 3 at every corner, the loop is slower, and the model needs 64 (tt), 95 (ss) and 82 (ff) cycles after the hand-over, so the settling run alone would take 20 to 30 CPU minutes a corner. The 20 ps start, which the architecture fixes, and the 0.05 ps a cycle criterion set that length. Runs: loop bench at tt before the redesign, and the settling plans at tt, ss and ff after it.

**The settling run's operating point failed at tt after the redesign.** The deck with the `.ic` lines on the phase, the integrator, vtune, up, dn and fll_flag failed in gmin stepping, source stepping and the transient operating point, while the same deck at ff and the first cut's at tt converged. The bias block changed with the oscillator's redesign, and the failure was found too late in the session to be cured and rerun. Run: loop bench at tt after the redesign.

**The shunt-free operating point was blamed on the PFD.** The first bisection added blocks in an order that put the pfd after the prescaler and divider15, so the failure seemed to start at the pfd. Run one block at a time on the converging core, the pfd, fll_pump and ref_halver all converge, and the whole IP without divider15 converges, while divider15 with its clock held fails. The cause and the decks are in the section on the operating point. No change was made to the pfd. Run: operating points at tt by hand, after the merge of the steered fll_pump and the tank-clocked prescaler.

**The behavioural oscillator's phase integrator slowed Newton.** The excess phase was integrated on a 1 F capacitor from vss, so about 10 MA flowed through the vss source at the operating point and a few MA every step. Rounding in that node's sum held Newton at 7.3 iterations a step, against 3.0 once the integrator runs on 1 nF to ground. The 25 ns at the start of the settling run took 185 CPU seconds before and 68 after, with the same waveforms to within 0.02 mV on vtune and 0.3 mV on the held voltage. Run: the settling deck at tt by hand, with `rusage`.

**A larger time step away from the sampling instants moved the held voltage.** The settling run must keep the 3.33 ps step everywhere. With a 20 ps limit, and a fast sine on its own capacitor that held the step near 3 ps from 0.3 ns before each sampling instant to 0.05 ns after it, the run took 40% of the CPU time, but the held voltage differed by up to 9 mV and vtune by 1 mV after five cycles. Opening that window over the whole track phase still left 7 mV, because the coupled input nodes and the dummy samplers carry the large step's error into the next track phase. The gear method on the 3.33 ps step moved every sampling instant by 2 ps against the trapezoidal method. This was attempt 1 at a larger step, and attempts 2 and 3 follow below. Run: the settling deck at tt by hand, 25 ns, each against the 3.33 ps trapezoidal run.

**An 80-cycle plan left the settling run on a slow tail.** After the oscillator's redesign the logic's table loads trim 3 at every corner's lock point, and the loop's fast pair decays over about 15 cycles. The plan judged the slow tail over cycles 40 to 80 of the model, where the fast modes had not yet gone, so the integrator it chose left the model's error at −3.0 ps (tt), −12.2 ps (ss) and −6.3 ps (ff) from the zero once it moved less than 0.05 ps a cycle. The plan now runs 160 cycles and judges the tail over the last 80. On the model bench's ff parameters this moves the end from −3.6 to −0.1 ps, at the cost of 68 cycles to settle instead of 54. Run: settling plans of the loop bench at tt, ss and ff (stopped and repeated), and the plan by hand.

**The whole IP's start left the varactor's bias at the old vtune.** At ff the tune moved vtune and the integrator by −61 mV, but the start state still held the oscillator's varactor buffer at its vco_near voltages through the operating point. After the release the buffer moved to the new vtune within its time constant, so the tank's frequency jumped in the first cycle (+4.2 ps of error) and the model, fitted to that as a steady drift of +13.8 MHz, ran away from the run (step_error_pct 107%, and 118% in the sign-off run of 2bf1084). Fix: bd, btail, vvar and the inner node of the varactor's capacitor are left to the operating point, which solves them at the start's vtune. The AC-coupled varactor and tail gates stay held, because their bias comes from vg and vgt and not from vtune, and they carry the tank's swing at the start's phase. With this and the two-cycle tune below, the error at ff moved by −0.34 and −0.15 ps in the two cycles before the step, and step_error_pct came to 4.8%. Runs: loop bench at ff after the redesign, and the scratch runs from the saved states of the sign-off run of 2bf1084.

**The settling run outgrew the bench's CPU budget after the redesign.** With trim 3 at every lock point the loop is slower, and the model plans 64 to 95 cycles after the hand-over before the error moves less than 0.05 ps a cycle. At ff the settling run took 32.0 CPU minutes for 88 cycles and the bench 47.5, against the architecture's 25. Fix: the settling run now stops by count, 24 cycles after the hand-over, and the bench prints lock_error_ps only when the run has settled; the transistor run still starts from the run's last state. The lock rows stay open until the loop settles faster or a cycle costs less. Run: loop bench at ff. The step guides then halved the cost of a cycle, to about 0.18 CPU minutes, and the run now goes its full length again, 57 to 61 cycles after the hand-over, for 11 to 12 CPU minutes with its operating point and start run. That is still about twice the 6 CPU minutes that the bench's 20 leave it. Runs: the settling runs at tt, ss and ff from the sign-off run's characterisation.

**The whole IP's tank settles to another amplitude than in the oscillator runs.** At ss, with the buffer released and a one-cycle tune, the transistor run's amplitude fell from 0.877 to 0.852 V over about 15 ns while vtune stayed put, and the tank's frequency rose by 2.8 MHz with it. The tune had measured 6.0049 GHz during that fall, so the start came out about 2.5 MHz fast, and the error climbed by 2.5 ps a cycle after the step although the detector pulled vtune down by 15 mV. Cause: the lumped stand-ins of the oscillator runs load the tank less than the samplers, prescaler and clock buffer do at ss. Fix: the tune run lasts two reference cycles, measures the frequency over the second, and gives the oscillator's nodes for the start. At ss the tank then started at 0.853 V and 5.9999 GHz. Runs: scratch loop bench at ss from the saved states of the sign-off run of 2bf1084, one-cycle and two-cycle tune.

**correction_sign read vtune one sampling instant too early.** The detector pumps between 0.5 and 2.5 ns after each sampling instant, so vtune at the first late instant still carries the cycle before the step. At ff vtune rose by 0.15 mV into that instant, as it did before the step, and fell by 0.85 mV into the next, so the old index gave a wrong sign to a correction that the error showed. Fix: the move into the instant after the first late one is compared with the move before the step. Run: transistor run at ff in the sign-off run of 2bf1084, vtune read between the instants.

**At ss the divider's state came from an arbitrary time.** The loop bench's divider run at ss puts div within 0.02 ps of a tank crossing, so the crossings counted between div edges read 31, 30, 29, 31 and 29, although every div period is 5.000 ns. The run counts as not dividing, and the start then took the divider at the first time with the right tank phase. div rose 2.9 ns after pfd_ref in the transistor run, the helper pump set fll_flag at 3.4 ns and drove vtune from 0.625 to 0.15 V, and the error swung from +77 to −56 ps. Fix: the divider's time is matched to the settling run's next div edge among the edges that end a div period of 30 tank periods by time, whatever the crossing count says. The same count sets the settling run's behavioural divider to its nominal delay at ss. Runs: transistor run at ss in the sign-off run of 2bf1084, and the scratch run at ss.

**The spur run's operating point failed at ss.** With every oscillator node held from vco_near's last point and the bias, reference buffer and samplers free, the operating point failed in gmin and source stepping at ss, and ngspice named xvco.xcvp.1. It also failed with vtune at the oscillator's own voltage and with the state taken at a zero crossing, and it converged with the varactor's bias nodes released or with the bias, reference buffer and samplers held from the settling run. Fix: the spur run starts from the whole IP's start state, with the reference continuing from the settling run. vtune is held where it was before the tune, because the prescaler and the clock buffer are lumped loads there as in the oscillator runs. Runs: scratch operating points of the spur deck at ss.

**The whole IP's tank runs 10 MHz above the fitted curve at ff.** From the settling run's vtune of 0.562 V, where the fitted curve gives 5.9994 GHz, the whole IP's tank ran at 6.0103 GHz, and the tune moved vtune and the integrator by −54.3 mV. The held varactor buffer had no part in it, since the tune gave 6.0100 GHz with the buffer released as well. Cause: tank_load measures the reading blocks' small-signal admittance with the tank at rest at vdd, and the prescaler and clock buffer, which switch with the tank's swing, load it less on average. In scratch restarts of the oscillator at ff from vco_lock's state, the real prescaler with the other readers lumped ran 4.3 MHz above the all-lumped restart and the real clock buffer 5.3 MHz above it. The spur run, with the real samplers and reference buffer and the other two lumped, ran 1.0 MHz below the curve. At ss the whole IP ran 6.8 MHz above the curve. The tune takes the offset out of the start, and the model, which keeps the fitted curve, carries it as part of the drift it is matched to (+10.7 MHz at ff, +8.0 MHz at ss). A tank_load measured with the tank swinging at its amplitude would put the fitted curve where the whole IP runs. Runs: tune runs at ff and ss, and scratch oscillator restarts at ff with each reading block in turn.

**The bank's open units drifted the whole IP's tank at ss.** With the two-cycle tune, the transistor run at ss still drifted by +0.5 and +0.7 ps a cycle before the step, and its error kept rising after the step, from +19.8 to +25.4 ps from the zero, while the detector pulled vtune down by 15 mV (step_error_pct 39.0%, correction_sign 0). In the tune run the nodes of the bank's largest open unit rose by 7.7 mV in 2.5 ns at ss and by under 1.5 mV at ff. Cause: vco_near's restarts leave the bank to the operating point, which puts each open unit at its DC level, and the tank's swing then pumps it up over more than 100 ns. vco_lock itself, 60 ns in the lock band, still drifted by +0.33 MHz in its last 5 ns at ss against +0.007 MHz at ff. Fix: the bank and vbank come from vco_lock at the start's tank phase. At ss the error then moved by +0.13 ps a cycle before the step and fell from +18.2 to +15.7 ps after it, and step_error_pct came to 18.2%. The model still falls behind the run by about 0.35 ps a cycle, because the bank has not finished charging in vco_lock either. A longer settling in the lock band, and restarts in the same band that keep the bank held, would remove the rest. Runs: scratch loop bench at ss from the saved states of the sign-off run of 2bf1084, with the bank from vco_near and from vco_lock.

**The settling run at tt started from a state the operating point had dropped.** After the oscillator's redesign the settling deck's operating point failed at tt, and ngspice named the bias core's node nb. In the sign-off run of commit 2bf1084 it failed again in gmin and source stepping, and ngspice's transient operating point then finished, but it does not hold `.ic` nodes. The run started with the integrator at 0.599 V instead of 0.527 V and the phase node at 521 rad instead of 0.256 rad, so div came 1.2 ns after pfd_ref, acquire pulled vtune down to 0.1 V, fll_flag set at 19 ns, and the 24 cycles ran out of lock until the bench stopped for want of a div edge after the saved state. Fix: an operating point with vtune and the phase node held, which converges by source stepping in 23 CPU seconds at tt, every node of the start run held from it, and a check of each run's first point against the voltages it was given. Runs: the sign-off run of 2bf1084 at tt (settling.log and settling.raw), and scratch operating points of the settling deck at tt.

**The start sequence left vtune 28 mV above lock at the hand-over.** At ff in the sign-off run of 2bf1084, vtune started at the 0.63 V preset and acquire lasted two cycles, so the hand-over came with vtune at 0.594 V against a lock vtune of 0.566 V. The error then grew from +18 to +26 ps before it fell, and the run stopped at 24 cycles still moving 1.02 ps a cycle. Fix: the start sequence runs on its own, and the settling run starts from its state with vtune and the integrator where the plan puts them. Run: the sign-off run of 2bf1084 at ff.

**A gated tank moved the zero-charge phase.** Attempt 2 at a larger step switched the behavioural tank off outside a window around each sampling instant, so that a 20 ps step would see a flat input. With the tank on from 0.75 ns before the instant the zero-charge phase of the detector run moved by +2.4 ps and its slope there by −24% at tt, even on the 3.33 ps step, because the samplers' coupled inputs take their level from the tank over the whole track phase. With the tank on over the whole track phase and off in the hold phase it moved by +0.002 ps, which saves too little. Attempt 3, the step guides above with the tank running, is what the run uses. Runs: detector decks at tt, ss and ff by hand against the sign-off run's detector runs.

**The settling run's detector gives more charge than the model.** Over the first ten cycles after the hand-over the charge into the filter, from C1, C2 and the filter's voltages, was 8% more at tt and 25% more at ff than the model's charge at the same error. The sign-off run of 2bf1084 at ff, on the 3.33 ps step, shows the same 25%. The model is fitted to the detector run, whose tank walks by 15 ps a cycle. The run therefore corrects faster than the model and undershoots further. Attempt 1 chose the offset that settles soonest with up to 2 ps of tail, and the run settled at −5.16 ps at tt (model −3.68 ps, 51 cycles after the hand-over) and at −6.14 ps at ff (model −3.05 ps, 60 cycles). Attempt 2 kept the model within 1 ps of the zero, with the model's detector at the tank's zero-charge phase, and the runs settled at −2.30 ps at tt (integrator 2.0 mV above the steady state, 59 cycles) and −3.50 ps at ff (1.8 mV, 61 cycles), while at ss the model never came within 1 ps of the zero, because leakage puts its lock point 0.7 ps off. The plan now keeps the model within 0.5 ps of its own lock point, with its detector at the phase node's zero-charge phase. The cause of the extra charge is not found. A detector run that holds each error for a few cycles would show whether the walk itself lowers the gain. Runs: the settling runs at tt and ff by hand from the sign-off run's characterisation, and the sign-off run's ff settling run.

**Eight phases in the step guides did not cut the rejected steps.** About a tenth of the settling run's time points are rejected, nearly all in the guides' windows, where the step before the sampling instant wanders between 2.7 and 4.6 ps. A guide of eight phases, 22.5° apart, gave 1081 accepted and 101 rejected points and 4010 Newton iterations for 10 ns of the settling deck at tt, against 1069, 117 and 4012 with four phases, so it saved nothing and was not kept. Run: the settling deck at tt by hand, 10 ns from the hand-over state of the loop bench's run of commit 324bf8e.

**Coarser guides and shorter windows moved the settling run's errors.** Each change below was run for the first 60 ns (12 sampling instants) of the CI run's settling deck of commit 9438b3a at tt and compared with that deck, which gave 6261 accepted and 689 rejected points and 23518 Newton iterations. A change was kept only when its errors stayed within a few thousandths of a picosecond without a trend over the 12 cycles.

| Change | Accepted and rejected points | Newton iterations | Largest error change, and its trend |
|---|---|---|---|
| window from 0.25 ns before the instant | 5818, 490 | 21642 | 0.003 ps, none |
| the same, pulse guide at 30 GHz | 5534, 465 | 20789 | 0.003 ps, none |
| the same, sampling window to 0.05 ns after the instant with 0.05 ns ramps | 5093, 357 | 19194 | 0.004 ps, none |
| window from 0.2 ns, to 0.05 ns after, 0.05 ns ramps, pulse guide at 30 GHz (kept) | 4975, 275 | 18627 | 0.003 ps, none |
| as kept, pulse guide at 40 GHz | 5281, 324 | 19617 | 0.003 ps, none |
| as kept, window from 0.15 ns | 4966, 243 | 18485 | +0.005 ps, rising |
| as kept, window to 0.03 ns after with 0.03 ns ramps | 4850, 260 | 18183 | +0.006 ps, rising |
| sampling guide at 30 GHz | 5669, 551 | 21393 | −0.031 ps, falling by 0.003 ps a cycle |
| pulse window within 0.05 ns of the pulse's end | 5443, 432 | 20365 | +0.010 ps, rising |
| pulse window ramps of 0.05 ns | 4981, 302 | 18674 | +0.015 ps, rising |
| pulse guide at 20 GHz | 5236, 436 | 19978 | +0.007 ps, rising |
| step limit of 40 ps outside the windows | 5131, 1482 | 23539 | +0.040 ps, rising |

The sampling guide's step and the pulse window's width and ramps set the detector's charge, so those were left alone, and outside the windows a 40 ps limit only moved the work into rejected steps. At ff the kept windows, with the pulse guide at 30 or at 40 GHz alike, moved the errors of the first 12 cycles by up to +0.009 ps, and those of the whole run on the same deck by up to +0.028 ps. In the detector check the kept windows moved the zero-charge phase at ff by +0.044 ps against the earlier windows, the sampling window alone by +0.022 ps and the pulse guide alone by +0.011 ps, while at tt and ss they moved it by less than 0.011 ps. Runs: the settling decks of the CI run at tt and ff by hand, and the detector checks of the section on the time step at tt, ss and ff.

**Replaying the end of the oscillator's settling moved the settling run too far.** vco_settle (40 ns) and vco_lock (60 ns) were replayed over their last 15 ns from the state that an earlier run of the loop bench passed 15 ns before its end, much as the model bench starts vco_settle from `bench/model_start.json`, under a key of the oscillator's cells, the corner, the band, vtune and the length. A restart does not join its run seamlessly. At tt the replayed vco_settle read 6.02938 GHz against 6.02935 GHz, the points of vco_table moved by up to 60 kHz and the lock vtune moved from 0.55203 to 0.55209 V. At ff the points measured near the lock vtune moved by up to 100 kHz, and by as much with vco_settle replayed and vco_lock run in full, because 60 ns in the lock band do not finish the bank's charging and vco_lock's end still depends on its start. The fitted cubic's slope moved by 0.2% and the plan's steady state by 0.05 mV. The settling run's errors then moved by up to +0.067 ps at ff with the earlier guides and +0.091 ps with the present ones, against 0.015 ps at tt, while the other figures held (lock_error_ps 3.449 against 3.526 ps at ff, step_error_pct 13.92 against 14.05). The replays saved 0.28 and 0.69 CPU minutes at tt. They were not kept, because the settling run's errors must stay within 0.05 ps of the run before. Runs: loop bench at tt and ff with both replays and the present guides (working tree, not committed), the ff oscillator chain with only vco_settle replayed, and that bench's ff settling deck with the earlier guides.

**The settling operating point failed at ff after fll_pump's redesign.** The hold deck, which gives the start run its state, failed in gmin stepping, source stepping and the transient operating point at ff (ngspice named xbias.nb), while tt and ss converged (loop bench at ff, commit 52cb39e). Cause: the redesigned pump's guard sampler is dynamic, and with no clock in an operating point its nodes have no defined state. Fix: the hold deck sets guard_n to vdd and fll_flag to 0 with a nodeset, as the fll testbench does, and the same deck then converged in dynamic gmin stepping (settling_op deck at ff, run by hand).

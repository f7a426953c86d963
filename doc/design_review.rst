Design review
=============

The plan was read against the requirements by reviewers who had no part in it. They worked
concrete cases by hand and reported only faults they could show. The first reading gave DR-1 to
DR-11, the second reading gave SR-1 to SR-5. The plan and the first-cut circuits carry the fixes
below. Figures in the table come from the schematics (no block is drawn yet), in the runs that the
last column names. A case whose covering part is not built yet stays open in signoff/pending under the name of
that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - DR-1
     - The band search can end a step and a count (about 2 %) from the target while the trim
       bracket reaches only 1.5 %, so trim retries and reset to lock takes 25.4 µs at 196.9 MHz.
     - blocker
     - Both reference edges are counted, and one more window on the neighbour code keeps the
       nearer code (target within 1.1 % of the centre). No retry, 17.0 µs.
     - lock_time row over nine references, logic_sim band-boundary case
     - built in the logic (search at vpre_mid, then both window ends, LR-14); lock_time row, see the README
   * - DR-2
     - The bandwidth after trim spreads about ±28 %. The 5-bit pump rounds coarsely, the count
       measures period, and an NMOS-only V to I is dead below 0.5 V.
     - blocker
     - Complementary degenerated V to I, 6-bit pump with a 6.25 µA step, K = 160 on both edges,
       period scaled to frequency.
     - vco_bands prints the worst local gain over the secant; bandwidth and phase margin rows
     - built; bandwidth rows from loop_model, see the README
   * - DR-3
     - The kit flip-flop's reset gives 0.26 to 0.55 ns of UP and DN overlap, so 60 ps allows only
       about 11 % pump mismatch. The reference buffer sat in one path only.
     - blocker
     - Replica loop matches source to sink at vc, rail-to-rail amplifiers, fbbuf in the feedback
       path.
     - static_phase_error (20 samples) and static_phase_error_corners
     - built; see the rows
   * - DR-4
     - About 100 flip-flops at 200 MHz draw about 0.6 mW before the clock tree, over the 0.5 mW
       logic line.
     - major
     - Calibration registers gated after lock; 35.0 mW analog and 1.0 mW logic.
     - power row on transistors, logic_power row from the flow
     - power met; the calibration blocks' clock gates close in lock (logic_sim checks it); logic_power pending (flow)
   * - DR-5
     - Each locked cycle leaves 2 to 12 mV of ripple on C2, so a bound of 2 mV on vc fails a
       healthy lock.
     - major
     - vc is sampled once a cycle, 1 ns before the reference edge with the pump idle, and the
       bound applies to the drift of those samples.
     - lock_tt and lock_corners; unit tests of the lock criterion on a rippled and a drifting
       waveform
     - covered
   * - DR-6
     - With slow passives, the PFD's half-period lag and 1 ns of loop delay, the margin at 5 MHz is
       54.1°.
     - major
     - C2 from 0.8 to 0.6 pF.
     - phase_margin and reference_spur rows
     - the filter was rescaled for LR-1; phase_margin from loop_model with the tuning input's lag, see the README
   * - DR-7
     - With the primary core off, the passive primary damps the coupled modes, so a secondary with a
       loop gain of 1.3 still decays. A lost reference drives vc to about 1.05 V, outside the swept
       window.
     - major
     - The kick runs with k = 0.6 and k = 0, the worse taken, and vc sweeps from 0 V to vdd.
     - secondary_stable row at every corner
     - built on the schematic; extracted block pending
   * - DR-8
     - MODE, BANK and TRIM crossed bit by bit can be read half old and half new.
     - major
     - Each register crosses as one word under a toggle handshake.
     - logic_sim case with register writes during calibration and lock
     - covered: logic_sim register_writes case passes
   * - DR-9
     - The output ÷2's clock pair changes the tank's load with the mode, a 50 MHz step that loses
       lock. Gating a CML tail makes runt pulses.
     - major
     - cmlbuf, always on, is the only output load on the tank. outbuf's tail stays on. outmux has a
       parked state and retimed enables.
     - output_runts row, logic_sim mode-change case
     - covered: logic_sim mode_changes case passes with lock held; output_runts see LR-9
   * - DR-10
     - loop_tran repeated the whole band sweep before the loop run, over 30 minutes a corner.
     - minor
     - loop_tran measures only the gain at the lock point and the pump current, then runs the loop.
     - loop_tran prints its CPU time
     - covered
   * - DR-11
     - Eight bands of 1.6 % steps and 4 % width give 15.1 to 16.2 % of cover against 15.1 %
       needed.
     - minor
     - 1.8 % step, 4.5 % width, about 150 % overlap.
     - band rows at every corner and the crossing runs
     - built; the crossing runs on the extracted core meet the band rows at three of the four
       corners; at slow_cold band_high_end fails, since no code reaches 6400 MHz where the core
       runs, and band_low_end and band_overlap are not measured
   * - SR-1
     - A code chosen at −40 °C may not hold lock after the die warms to 125 °C. The 1.1 % search
       error leaves 0.4 % of the window for 165 K of drift.
     - major
     - Measure each code's drift from −40 to 125 °C and widen the bands to cover it, then run the
       loop at each extreme with the code and trim found at the other.
     - oscillator drift run; loop at one temperature extreme with the other's code
     - missed at typical devices on the extracted core (model, make drift): every code moves 0.46
       to 0.66 % from −40 to 125 °C, and calibrated at 125 °C for 200 MHz the loop locks at −40 °C
       16 mV above the window; the other three crossed runs meet (3.16 to 4.30 MHz, at least
       59.6 °); with fast devices the codes move 1.34 to 1.61 % and all four crossed runs end
       outside the window; slow devices not fitted at −40 °C (the core does not oscillate at
       vc_min there); see the drift record
   * - SR-2
     - The secondary bench turned the primary tail off, which moves p and n to a rail, starves the
       transconductors and the secondary pair, and passes whatever the sizes.
     - major
     - The bench holds p and n at their running common mode while the primary does not oscillate,
       and prints the secondary's bias currents against normal operation.
     - secondary bench (secondary_bias_ratio, 0.96 to 1.43 over the corners, the held currents
       being the larger)
     - fixed in the bench
   * - SR-3
     - A two-bit mux select can pass a wrong clock for a cycle when both bits change together.
     - major
     - outmux takes one enable per clock input (all low parks it), so each step changes one bit.
       out_modes drives the enables with logic edges and skew.
     - output_runts row
     - fixed in outmux and out_modes
   * - SR-4
     - After vc collapses to 0 V the replica loop copies a collapsed sink current into the
       source, and the loop never relocks.
     - major
     - The voltage the replica loop senses is clamped just below vc_min.
     - pump development bench at vc = 0 V and vdd; recovery run from each rail
     - clamp built (at vc = 0 V the source still gives 115 to 187 µA); make recovery relocks from
       0 V and vdd with ±10 mV of replica offset at tt, slow and fast, in 0.25 to 0.40 µs (settling run
       with the fitted oscillator), see the drift record
   * - SR-5
     - phase_offset took the skew at the PFD pins, after both buffers, so buffer mismatch could
       never fail the row.
     - major
     - The skew is taken between the inputs of refbuf and fbbuf, each driven by its real source.
     - static_phase_error row
     - fixed in the bench

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it, from the netlists, the benches and the
sign-off run of its commit. Its findings are LR-1 to LR-14. The states name the runs of this
change, all on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - LR-1
     - The measured oscillator gain (148 to 401 MHz/V) needs 167 to 450 µA with R1 at 12 kΩ, while
       trim stops at code 31 and the dump stage holds vc only up to about code 31.
     - blocker
     - R1, C1 and C2 scaled by 2.5 (30 kΩ, 5.2 pF, 50 fF drawn, 0.24 to 0.28 pF with the load on
       vc), so trim needs codes 10 to 31, where the pump is linear and matched. Trim target and
       code limits in the logic follow.
     - loop_model bandwidth and phase margin rows; pump development bench at codes 10 to 31 at
       every corner, fed by the bias cell
     - fixed in the filter: the pump development bench (benches/dev/corners.sh cp, schematic, runs named in the pump note) gives 1.2 to 1.5 % linearity, 0.3 % sink to source and the dump within 8 mV at codes 10 to 31 at every corner; loop_model in the clean-clone run of ddf2d45 (model) picks codes 14 to 18 at typical for crossovers of 3.6 to 4.2 MHz; the rows at the other corners are in the README
   * - LR-2
     - The V to I's NMOS half has 0.10 V across it at vc_max at slow, so the local gain runs 0.64
       to 1.17 of the secant.
     - major
     - The NMOS half drains into its own PMOS diode and is mirrored into the tuning diode (0.27 V
       across it at vc_max at slow).
     - vco_bands local-gain figure; bandwidth rows
     - fixed: local gain 0.85 to 1.11 of the secant over the three corners (vco_bands)
   * - LR-3
     - The primary's Q alone is 13.5 at 6.4 GHz, and no bench shows the gain A.
     - major
     - 1.1 Ω on each side of the primary, 5 Ω on each side of the secondary: Q 11.7 alone and
       10.4 coupled on the primary, 10.4 and 10.2 on the secondary, stated beside the model.
       vco_bands prints A at the window ends.
     - vco_bands, out_modes, the phase-noise estimate
     - fixed: A is 1.64 to 1.99 at the window ends over the corners
   * - LR-4
     - loop_tran's settling run starts at the answer and never releases the presets.
     - major
     - The settling run starts at the preset that calibration releases, through the filter's own
       switch, and acquires frequency and phase.
     - lock_tt, lock_corners, lock_settling_run
     - built; lock rows in the README
   * - LR-5
     - The behavioural oscillator is a secant to one window end, and the divider has no delay.
     - major
     - f(vc) fitted at the chosen code from settled transistor runs across the window and around
       the lock point, with the divider's measured delay.
     - model_agreement
     - built; model_agreement in the README
   * - LR-6
     - The ten transistor cycles start late only, any fall of C1 counts, and nine counts of 32
       pass.
     - major
     - Late and early runs, each cycle's charge into C1 and C2 within ±30 % of Icp·e, ten counts
       of 32.
     - lock_transistor_count, lock_transistor_correction
     - met at tt, slow and fast in the CI run of 860261b, after dummy switches on vc took away the
       pump's fixed charge a cycle (README)
   * - LR-7
     - phase_offset and ref_spur run pump code 21 while the loop runs another.
     - major
     - Both benches run the least and greatest code that trim can choose (10 and 31), ref_spur at
       the lock points of both ends of the range.
     - static_phase_error, reference_spur
     - fixed in the benches; static_phase_error and reference_spur, see the README
   * - LR-8
     - secondary damped the coupled modes through a 25 Ω hold and ran codes 0 and 7 only.
     - major
     - Only the DC level is held (vdd through 5 kΩ a side, the core's real off state), every bank
       code, coupled and alone printed apart.
     - secondary_stable
     - the repaired bench shows the secondary_stable row missed (0.81 at tt, 3.09 at fast); attempt 1 of a design fix recorded, the row is open
   * - LR-9
     - At slow cmlbuf has almost no gain, the first output ÷2 does not lock, and the retiming
       latches pass an enable while transparent.
     - major
     - Two-stage cmlbuf, buffered outmux inputs, front, master and slave latches (third attempt).
     - output_swing, output_duty, output_runts
     - third attempt recorded: swing met at every corner; duty and runts missed at slow, where the
       second output ÷2 does not divide, and runts missed at tt and fast by the retiming latency
   * - LR-10
     - Floating drains on the bank's off switches, a 1 fF start-up seed in div_cml2, no wire load
       between tank and dividers, the transformer's substrate on node 0, the pump benched with an
       ideal bias.
     - minor
     - Off drains biased through rppd, seed removed, 20 fF and 3 Ω a side on the tank-to-divider
       nets, substrate to vss, the pump benched from the bias cell.
     - vco_bands, out_modes, the pump development bench
     - fixed
   * - LR-11
     - The output swing was a median, two lock measurements lacked tests, and two benches ran
       ngspice without the shared log scan.
     - minor
     - Minimum over cycles, tests for a one-sided spread and a zero C1 step, one runner.
     - unit tests
     - fixed
   * - LR-12
     - CI took 44 minutes, loop_tran 29 to 36 minutes of CPU a corner.
     - minor
     - loop_tran runs its independent decks side by side and starts each oscillator point once.
     - CI wall and CPU time in the README
     - met in the clean-clone CI run of 2b7d293: 43 minutes on 8 cores with the extracted core, the logic flow and four faults (33 minutes in that of ad442cd); the summed CPU is LR-29's
   * - LR-13
     - The schematics have no wires, and some comments are untrue.
     - major
     - Each changed cell is redrawn with wires, comments cut to labels and hazards.
     - read at review
     - every cell redrawn; refbuf, pfd, bias, cml2cmos, div_tspc2 and outbuf with netlists unchanged (Netgen), and cp with its connections compared before and after the redraw and its dummy switches added; pfd, cmlbuf, div_cml2, bias and outmux then drawn with wires inside each block, each new netlist matched uniquely against the old one with every property compared (note on the schematics drawn with wires); vco_core's schematic carries the drawn finger counts of its V to I
   * - LR-14
     - The search's nearer-code rule assumed bands 4.5 % wide, so the target can lie outside the
       chosen code's window.
     - major
     - The search counts code c at vpre_hi and c+1 at vpre_lo after the SAR and keeps the code with
       more margin.
     - logic_sim band-edge and boundary cases; lock_time row at nine references
     - logic_sim passes its band-edge and boundary cases; lock_time row, see the README

Review of the model and logic landing
-------------------------------------

The landing of the calibration logic, the loop model and the corners was read from the netlists,
the model, the RTL and a clean-clone CI run of dc2ec07. Its findings are LR-15 to LR-24.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - LR-15
     - With the core off, the coupled kick on the secondary grows at fast and decays too slowly at
       tt, code 7 at vc_max, and the first narrower pair stopped the core at slow.
     - blocker
     - R5 in rsil (about 432 Ω at tt, 296 Ω at fast, 641 Ω at slow) with a 10 µm pair, so the
       secondary's loss follows the pair's gm over the corners. The bench times the ring by its own
       period, since the ring that grows is the operating mode near 6 GHz and not an upper mode. A
       mode check of the running core is added as a row of the project's own.
     - secondary_stable and upper_mode at every corner
     - secondary_stable met at tt, slow and fast (0.102, 0.051 and 0.291 in the clean-clone CI run of 0d6cb3a, schematic); upper_mode met at tt and fast (-88.4 and -84.1 dB) and open at slow, where the running core at code 0 and vc = vdd sinks under the check's floor (signoff/pending)
   * - LR-16
     - loop_model's tuning table came from stepped points held 5.5 ns and one step response's
       shape, before the tank's bias settled: at tt, code 3, it read vpre_mid 0.144 % high against
       a 60 ns hold and bent the curve, and the trim's gain-ratio table was built on it.
     - blocker
     - Every control point is a run of its own, started with the tank at its settled common mode,
       fitted freely and run again for 22 ns where it still moves. A 20 ns hold at code 3 and
       vpre_mid guards the table within 0.02 %. Only the codes that the band search can settle on
       are measured at every point. The gain-ratio table is generated by benches/gain_ratio.py
       from the three corners' settled tables.
     - guard_error_pct in loop_model at every corner; bandwidth and phase-margin rows
     - met in the clean-clone CI run of 751d80c: guard 0.005, 0.008 and 0.002 % at tt, slow and fast; bandwidth 3.14 to 4.10 MHz and least margin 58.24° at slow (model)
   * - LR-17
     - The phase margin delayed the loop by the divider alone, up to the PFD's fb pin.
     - major
     - The delay from the fb pin to the half-value of the pump current (509, 722 and 366 ps at tt,
       slow and fast in hand runs) is measured by loop_model and loop_tran and added to the
       divider's in the sampled loop gain and the event loop.
     - pump_delay_ps in loop_model and loop_tran; the unit test that the margin falls by
       360·fc·delay
     - unit test passes; pump delay 509, 722 and 366 ps in the CI run of 751d80c, phase_margin met (58.24° at slow, model)
   * - LR-18
     - loop_tran's settling run judged a loop without the tuning lag and with a secant-only pump
       code, so model_agreement compared loops of about 63° while the row reported 56°.
     - major
     - The fitted oscillator follows vc through the lag fitted at the chosen code (a 20 ns hold and
       a step there), the pump code comes from the logic's trim rule (model/trim.py reads the
       package), and the peak phase error is compared as well as the settling time.
     - model_agreement; model_peak_error, a row of the project's own
     - met in the CI run of 751d80c: settling 3.72, 0.33 and 1.62 %, peak 0.37, 0.17 and 5.09 % at tt, slow and fast
   * - LR-19
     - The jitter estimate has no tuning-path noise: every noise deck holds vc on an ideal source,
       so the V to I, the vt diode node and R3 and R4 are absent.
     - major
     - ``.noise`` at the secondary's gate common mode with vc as the input, referred to vc by the
       path's gain at 1 kHz, carried to the output through the oscillator's gain and 1/(1+L), and
       drawn on the phase-noise plot. It is the largest source at every corner.
     - jitter row; jitter_tuning_ps in loop_model; the phase-noise plot
     - met in the clean-clone CI run of 2bd2318: 0.994, 1.403 and 0.672 ps at tt, slow and fast (estimate), the tuning path 0.861, 1.193 and 0.562 ps of it; the plot draws it
   * - LR-20
     - The lock pin stays high while the reference is missing, since lock is a ref_clk register
       and only STATUS masks it.
     - minor
     - The pin is masked from fb_clk until lock has dropped after the reference returns.
     - logic_sim reference_loss case, which asserts the pin and counts its falls
     - passes in the CI run of 2bd2318 (17 cases)
   * - LR-21
     - lock_time holds each preset at once, while the presets settle through the ladder in 0.65 to
       1.0 µs, and the bias timer is not shown to cover the start-up.
     - minor
     - loop_model measures each preset's time constant and vc's start-up, the model holds the
       presets with them, and the ladder runs at 50 µA (about 6 kΩ at a tap) so that trim's counts
       are settled; an own row compares the start-up with the logic's timers.
     - lock_time; preset_ready, a row of the project's own
     - met in the CI run of 2bd2318: lock time 16.28, 16.38 and 16.14 µs, vc ready 0.99 to 1.11 µs before the first search window (model and schematic)
   * - LR-22
     - CI runs every configuration in signoff/, and crossing.toml and drift.toml there are runs
       outside CI.
     - minor
     - Both live in corners/ with their make targets.
     - read at review
     - done; signoff/ holds enklo.toml and the copied limits files only
   * - LR-23
     - A note cites a commit that never landed as the source of a figure.
     - minor
     - Notes cite landed commits or say that a run cannot be repeated from main.
     - read at review
     - done; every commit named in doc/ and signoff/pending is on main
   * - LR-24
     - doc/plot.py imports matplotlib, which requirements.txt does not list, and the phase-noise
       plot is drawn by hand with struct and zlib.
     - minor
     - Every plot is drawn by doc/plot.py with matplotlib, which requirements.txt lists.
     - read at review
     - done

   * - LR-25
     - The RF device form counts gate and body resistance once per instance, while the extraction
       writes every finger as its own instance; those lumped losses damped the secondary, so on
       plain devices the coupled kick grows (1.81 and 2.04 at tt).
     - blocker
     - vco_core, div_cml2 and cml2cmos use the plain lv devices, which merge and split alike,
       with the second cut's extracted wire loads; the secondary is damped by a drawn gate lag and
       a loss of its own.
     - secondary_stable at every corner; the note on the device form with its three-form table
     - met in the clean-clone CI run of 614497b: secondary_stable 0.0040, 0.0003 and 0.0078 at tt, slow and fast (schematic); the three-form table is in the note on the device form
   * - LR-26
     - Band, gain and swing rest on the same lumped terms: on plain devices the bands move up
       about 6.5 % and the gain halves.
     - blocker
     - The tuning path, the bank and a fixed capacitor are resized on the new form, so that the
       bands keep 1 % at each end of the range and overlap by at least 30 % of a step.
     - band rows at every corner; upper_mode at slow; out_modes at slow
     - met in the clean-clone CI run of 614497b on the schematic; on the extracted core, with vco_bands on settled band ends and C20 and C21 at 12.3 µm, the CI run of 2b7d293 gives bands 5913.7 to 6615.2, 5800.7 to 6488.3 and 6052.6 to 6830.5 MHz, 1.38 % over the high end's row at slow and 1.49 % under the low end's at fast, and at least 31.5 % overlap (notes on vco_bands from settled band ends and on the band margin); upper_mode -87.4 to -90.2 dB; out_modes at slow still misses duty and runts (listed)
   * - LR-27
     - With the gain at about half, pump code 31 gives about 1.8 MHz of bandwidth.
     - major
     - The redesigned tuning path keeps the gain (142 to 361 MHz/V at tt), so the pump's range
       and the filter stand; trim's gain-ratio table is regenerated from the new settled tables.
     - bandwidth, phase-margin, spur, jitter and lock rows at every corner
     - met in the clean-clone CI run of 614497b on the schematic; on the extracted core, with C1 at 11.7 pF and trim's table from the corners that can lock at each position, the CI run of 2b7d293 gives bandwidth 3.318 to 4.319 MHz, margin at least 59.02° at slow (note on the loop margin on the extracted core), spur -62.1 dBc, jitter at most 0.64 ps (estimate), lock rows met at every corner
   * - LR-28
     - The extraction is capacitance only, and the drawn gate rows are fed once by Metal1.
     - major
     - The third cut straps every pair's gate row on Metal3 with a tap every fourth finger, and the
       gate resistance of each row is worked by hand beside the script and in the layout note.
     - vco_secondary at fast with the computed gate resistance; secondary_alone at every corner
     - met: DRC, LVS and secondary_alone pass in the clean-clone CI run of ad442cd (0.0116, 0.0006 and 0.0194 at tt, slow and fast, extracted); with the hand gate resistance in series, vco_secondary at fast read 0.0042 against 0.0179 (one run on a scratch copy of the extracted netlist of 762a91e)
   * - LR-29
     - CI sums 219 minutes of CPU, and the same run on two cores takes 133 minutes of wall time.
     - blocker
     - Cheaper oscillator runs on plain devices and the extraction's fingers grouped.
     - ci_cpu
     - open: 232.5 minutes of summed CPU in the clean-clone CI run of 2b7d293, made with finished runs reused (since withdrawn), which adds the logic flow and vco_bands' settled ends to the 189.1 minutes of ad442cd; three attempts in the note on CI CPU with the extracted core, listed in signoff/pending
   * - LR-30
     - The secondary's stability is set by the phase of its voltage against the primary's, and
       the RF form's lumped terms were as large as the whole margin.
     - major
     - vco_bands prints the phase beside A at the window ends; a drawn gate resistor of about
       75 Ω gives the transconductors a lag of their own.
     - vco_bands' theta figures; secondary_stable
     - met in the clean-clone CI run of 614497b: the secondary lags by 4.8 to 16.8° at the window ends, A 1.67 to 1.92

Design review
=============

The detector recovers path gain and phase from DC readings alone, so the plan
stands on the square law holding up to 2 A2, on HBT headroom at every corner
and in power-down, and on the CI budget. Before any design work the plan was
read by three readers who had no part in it, and every fault they could show
with a concrete case is listed below with its fix.

So far the mixer core (mixer_core), the active splitter (splitter), the
bias generator (bias), the filter (filter), the output buffer (buffer), the
input termination (termination) and the coupling network (coupling) exist,
sized by fog-gauge and laid out whole in the detector's top cell
(detector). The chain bench (benches/chain.sp) and the noise bench
(benches/noise.sp) run the blocks wired together, and the dc, match, flat,
law and startup benches run the detector. The mixer
core bench prints vce_max_v and law_deviation_pct, and the splitter benches
print the two copy gains, their phase difference, their product across the
band and vce_max_v. Where a
covering test does not exist yet, the table names the part of the work that
will bring it.

Rows 10 to 13 come from a second reading of the plan and the specification,
in which nothing was simulated. Each was worked through again here, by the
shortest simulation where one could show it, and holds as the row states.
Rows 14 and 15 come from the review of the first two extracted cells, and
rows 16 to 20 from one more reading of the plan after it took in rows 10 to
15. Row 15 was worked here with the splitter, and rows 14, 17, 18 and 19
with the filter, the buffer and the chain bench. The others stand as the plan states them, with
the part that will bring their test.

Rows 21 to 25 come from a reading of the plan after the first whole
detector, which missed the noise rows by four times at slow_hot, the law
row at fast_cold and the start-up row on the 1 us ramp, and took 215 CPU
minutes of CI without any recovery row. The reader worked the cases with
short calculations, and row 22 was then measured here on the schematic
buffer. Rows 21 and 25 are taken up by the rsil mixer loads and the
smaller A1 (issue 17), and the others name the issue that will bring their
test.

.. list-table::
   :header-rows: 1
   :widths: 3 32 10 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - With an LO copy gain of 0.3 at -40 C the quad is driven to 0.30 of
       2VT at 2 A2. The output then falls 2.2 to 2.6 % short of the square
       law and the 45 degree step comes out 2.0 to 2.6 degrees off, against
       a 1.5 degree row. The law budget had been taken from the gain row,
       but the phase row binds harder.
     - Blocks phase_recovery.
     - The LO copy gain drops to about 0.15 and the lower pair is
       degenerated to a linear range of five times the RF amplitude. The
       law must then deviate by at most 1 % at 2 A2 and -40 C.
     - The mixer core bench prints law_deviation_pct (2 A2, that is 40 mV,
       against a 5 mV reference), and project rows hold it at typical,
       slow_hot and fast_cold after extraction by the sign-off command.
       That covers the core alone, with ideal loads, tail and drive at
       4 GHz. The real splitter, the fitted law and the phase error are not
       in it. The law.law_deviation_pct row (at most 1 %) comes with the law
       bench, and recover.phase_error_deg at fast_cold and 2, 4 and 6 GHz
       comes with the recovery bench.
   * - 2
     - With EN low at fast_cold no current flows, so every collector rises
       to 3.63 V while the base lines fall to VSS. Each HBT then sees about
       3.6 V collector-emitter, against the 1.5 V row and the model's
       vce_max of 1.6 V.
     - Blocks vce_dc.
     - PMOS switches pull VCM and both base lines to VDD in power-down, and
       the emitters follow, which leaves about 0.5 V on the worst HBT. The
       plan now carries an EN-low column (the plan, section Level plan).
     - The bias generator has the switches. Its bench holds the power-down
       current under 1 uA with EN low, and the startup bench lowers and
       raises EN with the splitter and mixer core attached and holds every
       HBT to 1.5 V at all three corners after extraction (1.387 V at
       worst, sign-off run of 2026-12-22). The dc bench on the whole
       detector lowers EN after its operating point and holds the supply and
       EN current to 1 uA 10 us later. It found the buffer's stage-4 mirror
       gates floating with EN low, holding 72 uA, so switches now pull them
       and the level shift's input to VSS.
   * - 3
     - The kit's .spiceinit follows $PDK, which is sky130A on these
       machines. A deck with a single HBT then fails to load psp103.osdi
       and sg13g2_hbt_mod.lib, and ngspice exits with status 1.
     - Blocks the tool flow and CI.
     - The ngspice layer writes a .spiceinit of its own, names the OSDI
       files itself and sets PDK=ihp-sg13g2 for every run.
     - A unit test that runs the layer with PDK=sky130A in its environment.
       It comes with the ngspice layer of fog-gauge.
   * - 4
     - A short across the mixer outputs makes every step read the same, so
       ``M2 - M1`` is noise of either sign. tclsh then stops on pow of a
       negative number or on acos above 1, and a crash does not count as a
       caught fault. Under the same layout fault the vce probes on inner
       nets fail as well.
     - Blocks a required fault.
     - lib/dsp.tcl prints nan with its reason wherever recovery is
       undefined. Every probed net is labelled in the top cell, and the
       case G = 1 gets two steps of its own.
     - Unit tests for each undefined case come with lib/dsp.tcl. The fault
       entry, run by signoff run and shown as caught, comes with the
       detector layout and the recovery bench.
   * - 5
     - The gain entry of the output short reruns recover at three corners
       and three frequencies (13.5 CPU minutes) before its own rebuild and
       extraction. All faults together come to about 28 CPU minutes, twice
       their line in the budget, and CI to about 105.
     - Erodes the 60 minute CI limit.
     - The filter poles move to 200 MHz, the step averages shrink to 5 ns,
       the extracted recover run is held to 60 s and every fault is counted
       per corner and frequency. The total is 77 CPU minutes (the plan,
       section CI and budgets).
     - make budget prints the CPU time of every run, and the CI wall time
       is to be recorded in each closing note. make budget comes with the
       full sign-off flow, and the 60 s of the extracted recover run can
       only be timed once the recovery bench exists.
   * - 6
     - At fast_cold the quad sits at 1.30 V collector-emitter. Bias drift
       (0.07 V), 2f ripple (0.05 V) and the DC swing (0.05 V) take it to
       1.47 V. A law sweep to 80 mV reaches about 1.7 V, and the law bench
       printed no vce at all, although every bench must.
     - Degrades the vce rows and breaks the rule that every bench prints
       vce_max_v.
     - The load drops are set as ratios of rppd resistors, with tail and
       bleed currents as V/R in the same material. The law sweep ends at
       48 mV and the law bench prints vce_max_v.
     - The mixer core bench prints vce_max_v over its run up to 40 mV, and
       project rows hold it at all three corners after extraction, fast_cold
       included. That covers the quad and lower pair of the core alone, with
       ideal loads, tail and drive. Bias drift, the rppd load ratios and the
       splitter are not in it. The law.vce_max_v row comes with the law
       bench, and the vce rows of the other benches at fast_cold come with
       the detector top and its benches.
   * - 7
     - The kit gives every npn13G2 instance an area sigma of 10 % whatever
       its Nx (2.6 mV of VBE). A quad of single devices has an offset sigma
       of 40 uA against an 18 uA full-scale signal, and the buffer clips in
       several of the 40 samples.
     - Blocks gain_recovery_mc.
     - The quad and the lower pair are built from k repeated instances, and
       the mixer swing and the buffer range are sized for the signal plus a
       4 sigma offset.
     - fog-gauge size sets the counts from this budget (two instances for
       each quad device, four for each lower-pair device, see the sizing
       report), but no mismatch run exists yet. recover_mc over 40 samples comes with the
       recover_mc bench and the output buffer, and make mc with more
       samples comes after it.
   * - 8
     - At typical the reference step spans 4.7 LSB while the noise of the
       bench is 0.03 LSB, so averaging removes nothing. The 45 degree phase
       reads 4.8 degrees off (median) after 6-bit quantisation.
     - Misses a stretch row.
     - The buffer offset places zero amplitude near -0.45 V. The ADC model
       states 0.5 LSB rms of input noise as dither and averages 1000
       samples with a fixed seed.
     - recover.phase_error_6bit_deg printed at every corner. It comes with
       the recovery bench and the output buffer.
   * - 9
     - The flat bench ran at 20 mV only, so the supply row saw half of the
       largest amplitude (2 A2 is 40 mV).
     - Minor.
     - flat gets one 40 mV segment, and supply_ma is taken as the largest
       100 ns average.
     - benches/flat.sp takes supply_ma as the largest 100 ns average over
       the 20 mV segments and one 40 mV segment at 4 GHz, and the locked
       supply_current_signal row holds it at every corner after extraction.

   * - 10
     - No bench covers start-up or an EN edge. The dc bench solves
       operating points only, so a beta-multiplier stuck at zero current
       still shows the wanted state. On an EN edge the quad base line moves
       0.6 V and the lower base line 2.0 V, and if the quad line arrives
       first at 3.63 V the lower pair sees about 2.0 V collector-emitter.
     - Blocks vce_dc and supply_current in silicon, although every row
       passes in simulation.
     - A transient bench ramps VDD from zero and toggles EN at every
       corner, and prints the final supply current (bound from both sides)
       and vce_max_v over the whole run. The base lines are sequenced to
       meet it.
     - benches/startup.sp on the bias generator, splitter and mixer core,
       with a 1 us and a 100 us ramp at all three corners after extraction:
       vce_max_v at most 1.5 V and the final supply current within 20 % of
       typical. The lower line carries 1 pF against the quad line's
       0.2 pF, so it never leads the quad line down, and its pull-up is
       the stronger one. doc/crossings.md has the runs at slow, -40 C and
       fast, 125 C at 2.97 V, where the reference starts but the current
       leaves its window. On the whole detector (benches/startup.sp, now
       with the termination and the 100 pF coupling caps of the source) the
       1 us ramp takes the splitter HBTs to 3.1 to 3.4 V collector-emitter
       on the schematic: VCM charges the source's coupling caps through the
       divider and is still near 0.9 V when VDD reaches 3.3 V. The 100 us
       ramp holds 1.44 V. The startup_vce row stays open in
       signoff/pending until VCM is driven harder during start-up.
   * - 11
     - The 200 MHz filter passes enough circuit noise to spoil gain
       recovery, and the transient benches carry no noise. The study deck
       benches/mixer_core_noise.sp (``fog-gauge sim mixer_core_noise`` on the
       sized core, ideal loads and tail, two noiseless 200 MHz poles) gives
       270 to 280 nA rms of differential output current, of which 91 nA is
       the thermal noise of the loads, above the 200 nA of the shot-noise
       estimate. The core delivers 5.5 uA at 2 A2 at typical, so
       M4 - M3 at a true gain of 0.5 is about 0.26 uA, less than the noise of
       a single reading.
     - Blocks gain_recovery and gain_recovery_mc.
     - A noise bench with a binding limit on output noise, set so that the
       recovered gain and phase stay inside their rows at the stated
       averaging. The filter poles are set from that limit (a 1 MHz pole
       still settles to 1 % in 1.1 us).
     - The noise bench (benches/noise.sp) runs .noise on the trimmed chain
       at the ADC inputs, and its post step turns the density into the
       sigma of a difference of two readings (1000 samples at 10 MS/s,
       102 us apart, aliasing and flicker noise included). Rows hold
       noise.gain_sigma_pct to 0.5 % and noise.phase_sigma_deg to 0.375
       degree at the three corners after extraction. Both are missed: flicker
       noise from 1 to 10 kHz, which the white-noise estimate left out,
       dominates the difference (see row 16).
   * - 12
     - The settling figure cannot fail, because a step lasts about 13 ns
       (7.5 ns to settle to 0.1 % and a 5 ns average). A bias line that
       drifts with amplitude over 5 us moves the output by 0.01 % within a
       step, while the housekeeping ADC, averaging 1000 samples, reads the
       drifted value.
     - Hides a miss of settling and of the recovery rows.
     - One step at 2 A2 is held for well over 2 us, settle_us is measured
       against its end value, and the short-step reading must agree with
       that value.
     - Not built. It comes with the recover bench, listed as
       fog-gauge:case:long_settling_step.
   * - 13
     - flatness_db has no formula, and the two usual readings differ by a
       factor of two. With 0.225 V at 2 GHz and 0.180 V at 6 GHz the
       response drops by 20 %, which is 1.94 dB as a voltage ratio and
       0.97 dB as 10 log10.
     - Decides whether the flatness row is met.
     - flatness_db is 20 log10 of the largest over the smallest
       offset-corrected DC output voltage across the five frequencies.
     - benches/flat.sp prints the five offset-corrected readings, and its
       post step calls dsp::flatness_db, whose test turns 0.225 and 0.180 V
       into 1.94 dB.

   * - 14
     - Eight mismatch samples of the mixer core at typical put the
       zero-amplitude output between -13.7 and +21.3 mV (sigma 12.2 mV),
       while the whole signal from zero to 2 A2 is 3.4 mV. A buffer sized
       for a 4 sigma offset has a gain near 8, and the signal then spans
       1.8 LSB of a 6-bit ADC.
     - Blocks the 6-bit row and a usable ADC range. The repeated instances
       of row 7 are not enough.
     - An 8-bit offset trim DAC (TRIM<7:0>, a sign and seven bits), set by a
       successive-approximation search at zero amplitude, places the zero
       reading at -0.45 +- 0.05 V. The buffer gain is set at slow_hot,
       where the conversion is lowest.
     - chain.zero_v within -0.45 +- 0.05 V and chain.span_v at least 0.3 V
       at the three corners after extraction and in 40 mismatch samples at
       typical. On the schematic the chain's offset at the buffer input has
       a sigma of 17.0 mV over 40 samples, more than the 12.2 mV of the
       eight core samples. recover.span_v and recover_mc.span_v come with
       the recover benches.
   * - 15
     - The extracted splitter at typical has an LO copy gain of 0.154 at
       2 GHz and 0.142 at 6 GHz, and an RF copy gain of 1.073 and 0.928.
       Their product falls by 1.96 dB across the band, twice the 1 dB of the
       whole detector, before the mixer adds anything. Each copy rolls off
       at its collector pole, which the 50 fF load and 13.5 fF of RF
       collector wiring put near 13 GHz.
     - Blocks flatness.
     - A cap_cmim across each degeneration resistor puts a zero in the
       emitter of each copy (rule 9, see doc/sizing.md). The RF zero sits
       at 0.77 of its collector pole and the LO zero at 1.35, which keeps
       the product flat and the two copies within 8 degrees of each other.
       The RF DC gain drops from 1.15 to 1.10, because the RF copy no
       longer loses gain towards 6 GHz. The zeros assume the 50 fF bench
       load. The extracted mixer core's bases measure 28 to 33 fF a side
       at the LO copy and 9 to 11 fF at the RF copy, so the RF copy of the
       whole detector may see a lighter load than its bench.
     - splitter_band.copy_flatness_db, at most 0.5 dB at all three corners
       after extraction (0.07 to 0.16 dB in the sign-off run of
       2026-12-22), with the splitter's gain and phase rows. The rows on
       mixer_core_input keep each side of the core's bases under 40 fF.
       The detector's flat bench, which sees the real coupling network,
       comes with the top cell.
   * - 16
     - Through a 1 MHz output pole and a mean of 1000 samples, 22 pA per
       root hertz of output noise leaves 1.58 nA on a reading. That is a
       gain sigma of 0.45 % at typical and about 0.56 % at slow_hot, where
       the conversion is 0.75 of typical while the shot noise stays. A
       lower pole gains about 2 %.
     - Misses noise.gain_sigma_pct at slow_hot.
     - The mixer tail is sized from the noise rows at slow_hot with every
       noise source counted (about 1.2 mA), and the degeneration is scaled
       with it.
     - The noise bench and its two rows, with the tail rule in
       doc/sizing.md. The rule fails: at slow_hot the mixer core's shot
       noise alone leaves 0.80 % of gain at 1.3 mA, the largest tail that
       rule 2 and the LO input row allow, and a 1.3 or 2.0 mA tail read no
       lower noise on the schematic because the filter's rppd flicker does
       not fall with the tail. After the buffer was resized for flicker
       noise, the chain reads 2.20 % and 1.44 degree at slow_hot on the
       schematic (make noise-split of 2026-12-22). Both rows stay open in
       signoff/pending until the plan gives the quad more signal for its
       shot noise or the buffer a front end without MOS flicker.
   * - 17
     - Six magnitude bits with a 40 mV step and a chain gain of 176 cover
       only 1.17 sigma of a 2.15 V output offset, so about 10 of 40 samples
       cannot be trimmed.
     - Fails the span row in a quarter of the samples.
     - A sign and seven bits, a -0.45 +- 0.05 V window, and a monotonic DAC
       with thermometer upper bits where a binary MSB would break the
       window.
     - The chain bench's zero-reading and span rows over 40 samples. The
       range covers about 4.2 sigma of the chain offset, not 4.5, because a
       step wider than 90 mV would break the window (listed as
       fog-gauge:case:trim_range). The thermometer decoding of TRIM<6:4> is
       checked by a unit test over all eight codes.
   * - 18
     - The quad's conversion goes with 1/VT and varies 1.71 times from
       slow_hot to fast_cold. A gain that gives 0.6 V at slow_hot puts 2 A2
       at +0.58 V at fast_cold, so M4 at a true gain of 2 clips and the
       gain reads 5 % off.
     - Breaks gain_recovery at -40 C and the 6-bit row.
     - The span of at least 0.3 V is set at slow_hot, recover prints span_v
       and max_output_v at every corner, and one buffer stage has a gain
       that rises with absolute temperature.
     - With rppd loads the chain's conversion varied 2.2 times from
       slow_hot to fast_cold, and stage 2 of the buffer, whose gain rises
       with temperature, made up part of it. The mixer loads are now rsil,
       whose temperature coefficient nearly cancels the quad's 1/VT (row
       25), so the chain's span after extraction is 0.393, 0.419 and
       0.368 V at typical, slow_hot and fast_cold (signoff sim of the
       chain bench, 2026-12-23), against 0.419, 0.343 and 0.510 V with
       rppd loads.
       chain.span_v (at least 0.3 V) and chain.max_output_v (at most
       0.5 V) hold at all three corners after extraction.
       recover.span_v and recover.max_output_v come with the recover
       bench.
   * - 19
     - A follower of about 400 ohm that drives 32 kohm and 4 pF reads 1.24 %
       of an unsettled step low. 13 ns into the short 2 A2 step about 90 %
       is unsettled, so short_step_error_pct reads 0.2 to 1.1 % on a
       correct circuit, against 0.1 %.
     - Fails a correct circuit and hides a real drift.
     - The output stage is a follower with local feedback whose charging
       error stays under 0.05 % of a step. The short and long readings are
       taken at the same node, ahead of the output pole, and
       output_agreement_pct compares that node with the outputs.
     - Each output follower is a flipped voltage follower with a level
       shift, and the output pole uses 127 kohm with 0.25 pF and the ADC's
       1 pF, so its resistor is large against the follower. The output
       impedance is 13, 42 and 15 ohm at typical, slow_hot and fast_cold
       (schematic), so the pole's charging current moves the reading by
       0.01 to 0.03 % of a step. recover.short_step_error_pct and
       recover.output_agreement_pct come with the recover bench.
   * - 20
     - A 2.72 us long step in every recover run is 12.3 times the simulated
       time at every frequency and corner, about 74 CPU minutes for recover
       and as much again for the gain entry of the output short.
     - Breaks the 60 minute CI limit.
     - The long step runs only at 2 GHz, the deck's default frequency,
       which is the run that the settling row reads.
     - Not built. make budget and the CI wall time in each closing note
       come with the recover bench.
   * - 21
     - The law row reads the deviation at 40 mV from a square law fitted
       over 5 to 40 mV, and a fitted residual does not bound the phase
       error. At -40 C a tanh quad at x_quad = 0.15 with a lower pair of
       F = 5 deviates 0.67 % from n = 2 at 40 mV but only 0.20 % from the
       fitted law. Driving the quad twice as hard gives 2.30 % from n = 2
       and 1.93 degrees at the 45 degree step, while a fitted row still
       passes. The signal therefore cannot simply be doubled for the noise
       rows.
     - Breaks phase_recovery at fast_cold and leaves the noise rows short.
     - law_deviation_pct becomes the deviation from n = 2 at 40 mV with
       the scale from the smallest amplitudes. x_quad and F are chosen at
       fast_cold and slow_hot, for about 1.5 times the signal under a 1 %
       deviation. A1 becomes A2 / 4, which the method allows because the
       ratio of the two amplitudes need not be known, so every difference
       of two readings grows by 1.25 times. The mixer tail takes what the
       current reserve allows, and if the noise rows are still missed the
       datasheet gives the number of reading pairs to average.
     - A1 is 5 mV in the design table (issue 17), and every bench takes it
       from there. The law bench still reads against a fitted square law,
       and x_quad and F are not chosen anew yet, both listed in
       signoff/pending as fog-gauge:case:law_reading.
       recover.phase_error_deg at fast_cold and slow_hot comes with the
       recover bench (issue 20).
   * - 22
     - The instance caps first planned (160 MOS fingers and 80 resistor
       segments) cannot reach 3 ms a time step. The first whole detector
       took 12.7 ms a step with 538 MOS fingers and 126 rppd segments,
       about 19 to 24 us for each, so the caps alone still cost 3.8 to
       4.8 ms a step and the bench lines grow to 111 to 135 CPU minutes.
     - Breaks the 60 minute CI limit on two cores.
     - Measured before the fix: merging the 127 trim units of the
       schematic buffer into 11 devices of the summed widths cut a chain
       run at typical from 56.0 to 33.9 CPU seconds, about 19 us a step
       for each MOS instance removed, while merging the output pole's 50
       rppd segments into two changed nothing that could be measured. The
       cap is 140 MOS fingers in the whole detector, and a whole-detector
       transient on the R and C extraction may cost at most 3.5 ms a step.
     - Not built. The netlists hold 515 MOS fingers today. The buffer
       redraw (issue 18) and the finger-count test, the R and C
       extraction of every cell and make budget (issue 19) will bring it.
   * - 23
     - The output short's gain entry reruns recover at three corners and
       three frequencies, about 1350 CPU seconds with the long step at
       2 GHz, against a faults line of 15 CPU minutes.
     - Breaks the 60 minute CI limit.
     - The gain entry names a project row, gain_recovery_point, on
       recover.gain_error_pct at typical and 4 GHz with the locked row's
       2 %, which is one run of about 80 s. The locked row still runs at
       every point in the spec check.
     - Not built. It comes with the recover bench (issue 20), and
       fog-gauge:fault:short_gain_recovery stays in signoff/pending until
       then.
   * - 24
     - The pull-ups are released when the reference starts, which on a
       1 us ramp to 3.63 V is near 1.5 to 2.5 V. VCM must then follow the
       source's 200 pF at up to 3.6 V/us, 0.3 to 0.7 mA, and a 0.1 mA
       driver leaves the splitter at 1.8 to 3.2 V collector-emitter.
     - Breaks the 1.5 V row in the startup bench.
     - The pull-ups are held until VDD has been above 2.8 V for about
       5 us, a class-AB VCM driver sources at least 0.7 mA, the guarantee
       is stated for 2 x 100 pF, and a 10 us ramp joins the startup bench.
     - Not built (issue 21). The startup bench on the extracted detector
       reads 2.87 to 3.35 V on the 1 us ramp (signoff run of 2026-12-23),
       listed as detector:spec:startup_vce.
   * - 25
     - Neither material keeps the plan's premises for the mixer tail once
       the loads are rsil. An rsil tail runs 1.33 times typical at
       fast_cold (6.43 mA of supply once the tail takes the reserve) and
       0.73 times at slow_hot, where the lower pair keeps only 0.565 of its
       fast_cold range. An rppd tail leaves the load drop swinging from
       0.198 to 0.326 V, which puts the fast_cold quad near 1.45 V in
       benches.
     - Breaks supply_current, or the law at slow_hot, or the VCE margin.
     - The mixer tail's R is rppd, and the level plan takes the 0.20 to
       0.33 V swing of the drop. x_quad and F are sized at both extreme
       corners, and the current budget gives each tail its own spread.
     - The mixer loads are rsil (issue 17). fog-gauge size writes the drop
       with a constant tail, 198, 250 and 326 mV at -40, 27 and 125 C,
       into doc/sizing.md, and the dc bench prints the mixer outputs'
       common mode. With today's beta-multiplier tail the drop on the
       schematic is 0.165, 0.242 and 0.397 V at fast_cold, typical and
       slow_hot, and the quads stay at 1.31 V collector-emitter at
       fast_cold and 1.00 V at slow_hot, under the lower pair's 1.38 V.
       The supply_current and VCE rows at fast_cold hold after extraction.
       The V/R tails with an rppd R come with issue 21.

The readers found the arithmetic of the EN-high level plan sound and
conservative, because the real VBE near 0.17 mA per emitter is 0.72, 0.82 and
0.88 V. The filter ripple and settling, the range of the fT sweep (the peaks
fall at 2.1 to 2.6 mA) and the input capacitance against the match row (about
30 fF per side against 354 fF allowed at 6 GHz) were also found sound. No
reader worked a flatness budget from the collector poles of the splitter, or
start-up on an EN edge in simulation. The first is now row 15, and the
second is row 10.

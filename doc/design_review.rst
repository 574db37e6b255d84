Design review
=============

The detector recovers path gain and phase from DC readings alone, so the plan
stands on the square law holding up to 2 A2, on HBT headroom at every corner
and in power-down, and on the CI budget. Before any design work the plan was
read by three readers who had no part in it, and every fault they could show
with a concrete case is listed below with its fix.

So far the mixer core (mixer_core) and the active splitter (splitter)
exist, sized by fog-gauge and each with a testbench of its own. The mixer
core bench prints vce_max_v and law_deviation_pct, and the splitter bench
prints the two copy gains, their phase difference and vce_max_v. Where a
covering test does not exist yet, the table names the part of the work that
will bring it.

Rows 10 to 13 come from a second reading of the plan and the specification,
in which nothing was simulated. Each was worked through again here, by the
shortest simulation where one could show it, and holds as the row states.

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
     - The dc bench with EN low at every corner and an EN toggle run in the
       crossings study. Both come with the bias generator and its
       power-down switches, and the dc bench also needs the detector top.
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
     - flat.supply_ma at every corner. It comes with the flatness bench.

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
     - Not built. It comes with the bias generator, and stands in
       signoff/pending as fog-gauge:case:startup_enable.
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
     - The study deck shows the case. The noise bench and its row come with
       the filter and buffer, listed as fog-gauge:case:output_noise.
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
     - Not built. The flat bench must print it that way, listed as
       fog-gauge:case:flatness_definition.

The readers found the arithmetic of the EN-high level plan sound and
conservative, because the real VBE near 0.17 mA per emitter is 0.72, 0.82 and
0.88 V. The filter ripple and settling, the range of the fT sweep (the peaks
fall at 2.1 to 2.6 mA) and the input capacitance against the match row (about
30 fF per side against 354 fF allowed at 6 GHz) were also found sound. No
reader worked a flatness budget from the collector poles of the splitter, or
start-up on an EN edge in simulation, and both stay open.

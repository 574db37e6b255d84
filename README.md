# fog-gauge

fog-gauge sizes, lays out and signs off the self-mixing power detector that sits behind the DC-only self-test of a phased-array receiver on IHP SG13G2. The detector squares a 2 to 6 GHz test signal of 5 to 40 mV differential peak at the pins (RFINP less RFINN) in a Gilbert mixer whose two ports are fed from the same input, so its DC output follows the input power. Path gain and phase are then recovered from a handful of DC readings of the housekeeping ADC.

The detector is built from an input termination, an active splitter (LO copy gain about 0.15, RF copy about 1), the npn13G2 Gilbert mixer, a two-section RC filter, a MOS output buffer and a bias generator with enable. The tool is written in Tcl and runs under tclsh with tcllib.

## Status

Every block of the detector is sized by fog-gauge and drawn, each in a layout of its own and all together in the top cell. Their sizes and the equations behind them are in doc/sizing.md.

The mixer core (mixer_core) holds the Gilbert quad and the degenerated lower pair. Its tail is 1.2 mA, the figure that the plan's noise estimate asks for. Each quad device is made of two repeated npn13G2 instances (Nx = 1) and each lower-pair device of four, so that every instance runs at 150 uA. The two rppd degeneration resistors are about 184 ohm and the bench loads 417 ohm, both scaled with the tail so that the law and the load drop stay where they were at 0.8 mA.

| Port | Description |
|---|---|
| outp, outn | quad collectors, the mixer outputs |
| lop, lon | quad bases (LO copy) |
| rfp, rfn | lower-pair bases (RF copy) |
| tail | common end of the degeneration resistors |
| vss | substrate and guard rings |

Its testbench (benches/mixer_core.sp) drives the core with ideal loads, tail and splitter copies at 4 GHz. The project's own rows hold the square-law deviation at 40 mV to at most 1 % and the largest HBT collector-emitter voltage to at most 1.5 V, at all three corners on the extracted netlist.

The active splitter (splitter) makes the two copies of the detector input. It holds two npn13G2 pairs on the same input with 200 ohm rppd loads. Each LO-pair device is made of two repeated instances and each RF-pair device of four. The LO pair is degenerated to a gain of about 0.15 and the RF pair to about 1.10 at DC. A cap_cmim across each degeneration resistor puts a zero in the emitter of each copy, which cancels the roll-off of the collector pole, so the product of the two copy gains stays flat over the band. The tail currents come from outside the cell.

| Port | Description |
|---|---|
| inp, inn | input, common mode about VDD - 0.5 V |
| lop, lon | LO copy (collectors of the LO pair) |
| rfp, rfn | RF copy (collectors of the RF pair) |
| tail_lo, tail_rf | tail currents, 0.6 mA for the LO pair and 1.0 mA for the RF pair |
| vdd | supply of the loads |
| vss | substrate and guard rings |

Two testbenches load each output with 50 fF, which stands for the coupling network and the mixer bases. benches/splitter.sp runs at one frequency, and its rows hold the LO gain between 0.10 and 0.20, the RF gain between 0.8 and 1.2, the phase difference of the two copies to at most 10 degrees and the largest HBT collector-emitter voltage to at most 1.5 V, at 2, 4 and 6 GHz at all three corners on the extracted netlist. Both benches take gain and phase from the fundamental of a transient run, because ngspice in batch mode drops the AC measures of a deck that also runs a transient. benches/splitter_band.sp steps through 2, 3, 4, 5 and 6 GHz in a control loop and prints the copy product (LO gain times RF gain times the cosine of their phase difference) at each. Its post step (benches/flatness.tcl) prints copy_flatness_db, which is 20 log10 of the largest over the smallest product, and a row holds it to at most 0.5 dB at every corner after extraction.

The emitter zeros are sized from the collector pole of each copy. The pole counts the 50 fF bench load and the wiring that extraction adds to each collector, 5.3 fF on the LO copy and 13.5 fF on the RF copy (summed from the extracted splitter of the signoff runs of 2026-12-22, before and after the zeros were drawn). The RF zero sits at 0.77 of its pole, so that it also makes up the slower roll-off of the RF pair itself. The LO zero sits at 1.35 of its pole and takes the smallest cap_cmim that Magic draws (2 um square), because a larger one makes the LO copy lead the RF copy. Without the zeros the extracted splitter lost 1.96 dB of copy product from 2 to 6 GHz at typical (its gains in the sign-off run before this change).

The 50 fF load is the mixer core's input plus an allowance of 10 fF for the coupling network. The mixer_core_input bench measures one side of the core's LO and RF bases at 4 GHz under a differential drive, and two rows keep each under 40 fF on the extracted core at all three corners.

We also tried four instances in the LO pair, at a 0.8 mA tail so that each instance keeps its fT. The phase difference between the copies then grew to 23 degrees at typical and 6 GHz on the extracted netlist, against 8.7 degrees with two (signoff runs of 2026-12-22), so the LO pair keeps two.

The bias generator (bias) makes the three tail currents and the three bias lines, and puts the block to sleep when EN is low. Its reference is a beta multiplier of sg13_hv_nmos and sg13_hv_pmos (K = 4, 25 uA a branch) with an rppd resistor that fog-gauge finds by simulating the reference at typical. Four PMOS copies feed one NMOS diode, and every tail is built from repeated units of that diode's size (100 uA each): 6 units for the splitter's LO tail, 10 for its RF tail, 12 for the mixer and 2 for the buffer. The unit width is one entry of the design table.

| Port | Description |
|---|---|
| vdd, vss | supply |
| en | enable, 3.3 V CMOS, low powers the cell down |
| tail_lo, tail_rf, tail_mix, tail_buf | tail sinks for the splitter's LO and RF pairs, the mixer and the buffer's bias |
| vcm | splitter base line, VDD - 0.5 V |
| vquad | quad base line, VDD - 0.6 V |
| vlower | lower-pair base line, 0.45 VDD |

The lower line is a plain rppd divider. VCM and the quad line are dividers of VDD that a copy of the reference pulls down through their Thevenin resistance, because the reference's I R rises at slow_hot where VDD is lowest. fog-gauge chooses the divider's slope and the copy's drop so that the largest error over the three corners is as small as it can be (6.6 and 8.0 mV on the reference's own figures). The divider switches are wide, because their on-resistance adds to the bottom resistor.

With EN low an inverter turns the reference, the tail gate and the divider switches off, and PMOS switches pull VCM and both base lines to VDD. The start-up device is fed from EN and driven by the lower line, so it conducts only while EN is high and the reference is still off, and it draws nothing in power-down. On both EN edges the lower line must move no faster than the quad line, so it carries 1 pF against the quad line's 0.2 pF and its stronger pull-up. VCM carries 2 pF, which keeps the reference's start-up overshoot off the splitter bases.

Its testbench (benches/bias.sp) holds the tails at the voltages that the HBT blocks give them and leaves the lines unloaded. Its rows hold each tail within 25 % of its sized current (0.6, 1.0 and 1.2 mA), each line within 50 mV of the level plan and the power-down current under 1 uA, at all three corners on the extracted netlist. The start-up bench now runs on the whole detector (see below). The runs at the two crossings that can stop a start-up, made on bias, splitter and mixer core alone, are in doc/crossings.md.

The filter (filter) turns the mixer's collector currents into voltages and removes the 2f ripple. Its first section is the mixer load itself, an rsil from VDD to each mixer output with a cap_cmim to VSS, so the load and the first pole share one resistor. The second section is an rppd of twice the load's resistance and a cap_cmim. Both sections have a time constant of 0.8 ns (200 MHz) at typical, and because the second loads the first, the poles split to 100 and 400 MHz. The 2f ripple at 4 GHz is then 52 dB down.

The loads are rsil (2 um by 118.35 um, 416.7 ohm) because the mixer's DC output goes as R_L / (R_E V_T). The kit's rsil rises by 3100 ppm/K, which nearly cancels the quad's 1 / V_T, while the degeneration R_E stays in rppd (170 ppm/K). With rppd loads the core's conversion at 2 A2 was 2.64, 1.96 and 3.51 mV at typical, slow_hot and fast_cold on the schematic, and with rsil loads it is 2.63, 2.58 and 2.69 mV (law bench, 4 GHz, conversion_40mv_mv). The drop across a load moves with the resistor instead, 0.165, 0.242 and 0.397 V at fast_cold, typical and slow_hot on the schematic with the present tails, and the dc bench prints it as mixer_drop_v with the mixer outputs' common mode. An rsil also has far less flicker noise than an rppd at the same current. The series rppd of the second section carries no DC current, so it adds thermal noise only.

| Port | Description |
|---|---|
| vdd, vss | supply of the loads, caps |
| inp, inn | mixer outputs, loaded by the mixer load |
| outp, outn | filtered outputs to the buffer |

The input termination (termination) is an rppd of 50 ohm from each input to VCM, 10 um wide for matching, since no DC current flows in it. Three cap_cmim (4 pF) from VCM to VSS hold the common mode of the inputs at RF as well (20 ohm at 2 GHz).

| Port | Description |
|---|---|
| inp, inn | detector inputs (RFINP, RFINN) |
| vcm | common mode from the bias generator |
| vss | caps and guard ring |

The coupling network (coupling) takes each splitter copy into its mixer port through a cap_cmim and feeds each mixer base from its bias line through an rppd. The cap is sized against the mixer's input capacitance, 40 fF at most by its row, so that it loses 8 % of the copy (460 fF), and the resistor puts the high-pass corner at 40 MHz (8.6 kohm). The top plates face the mixer, so the bottom plates' parasitic loads the splitter.

| Port | Description |
|---|---|
| lop, lon, rfp, rfn | splitter copies |
| mlop, mlon, mrfp, mrfn | mixer ports |
| vquad, vlower | quad and lower-pair base lines |
| vss | guard ring |

The output buffer (buffer) takes the filtered mixer output, a few millivolts on a common mode of VDD - 0.25 V, to the ADC's +-0.5 V differential range, on a common mode that falls below the 1.2 V of the design table's ADC at slow_hot. It inverts, because the mixer's DC output falls as the signal grows, so a larger signal gives a larger reading. Stage 1 is a degenerated NMOS pair (1200 um by 2 um a side) whose loads also take the trim current, and stage 2 a smaller degenerated pair. Stage 4 is a linear transconductor: two flipped voltage followers hold stage 2's outputs across R_x, and cascoded NMOS mirrors copy that current into the loads, so its gain is 2 R_4 / R_x. Every resistor that carries the signal's DC current (loads, degenerations, R_x) is rsil, whose flicker noise stays near its thermal floor and whose ratios hold over temperature, so no stage tracks temperature. Each side ends in a flipped voltage follower with a level shift, which drives the output pole (127 kohm of rppd and a 0.25 pF cap_cmim, with the ADC's 1 pF about 1 MHz). Stages 1 and 2 take their currents from a 200 uA unit of the bias generator (port tail_buf). The stage-4 and level-shift currents come from a PMOS diode and an rppd across the supply, so they grow with VDD, because the stage-2 and stage-4 loads hang from it and the followers need more room at 3.63 V. The level shifts are bypassed with a cap_cmim, so they add no pole inside the followers' loops.

| Port | Description |
|---|---|
| vdd, vss | supply |
| en | enable, low powers the cell down and pulls every output to VSS |
| tail_buf | bias current sink from the bias generator, 200 uA |
| inp, inn | filter outputs |
| drvp, drvn | follower outputs, ahead of the output poles, where the step benches read |
| outp, outn | outputs to the ADC |
| trim0 to trim7 | TRIM<7:0>, 3.3 V CMOS |

The offset trim DAC sinks a current from one load of stage 1. TRIM<7> chooses the side (high lowers the reading) and TRIM<6:0> the number of unit currents: TRIM<4:0> switch binary groups of 1, 2, 4, 8 and 16 units, and TRIM<6:5> switch three segments of 32 units through NMOS switch networks, so that the upper bits count as a thermometer. Each group and segment is one sg13_hv_nmos of l = 40 um, mirrored from a reference of (VDD - V_SG - V_GS) / R. A device loses about 0.285 um of width at the edges of each finger in the kit's model, so a group of n units in f fingers is drawn n (4 - 0.285) + 0.285 f um wide, and without that a segment ran 7.5 % strong and its carry step was 1.34 times the mean. In DC runs of 2026-12-25 a segment in four fingers carried 31.90 to 32.01 times the current of the one-unit group (tt, ss and ff, V_GS of 0.8 and 1.0 V).

The buffer's gain sets two margins at once. The span at 2 A2 must stay at least 0.3 V, and the zero reading, which the trim search leaves within about half a unit step of -0.45 V, must stay inside -0.45 +- 0.05 V, which also keeps max_output_v under 0.5 V. A higher gain widens the span and the step together. The redrawn buffer's gain is 146, 165 and 115 at typical, slow_hot and fast_cold (buffer bench). On the recover bench after extraction (sign-off run of 2026-12-24) the span reads 0.357 to 0.385 V at typical, 0.410 to 0.440 V at slow_hot and 0.295 to 0.317 V at fast_cold, so fast_cold at 2 GHz misses the 0.3 V by 4.5 mV (open in signoff/pending). In the 40 mismatch samples of recover_mc it read 0.338 V at least, with zero readings from -0.489 to -0.413 V, and in those of the sign-off run of 2026-12-25, after the trim DAC took short fingers, 0.327 V at least, with zero readings from -0.487 to -0.414 V (doc/recovery.md).

The trim search (benches/trim_search.inc) is an ngspice control script that a bench includes before its own .control block. It finds the code by successive approximation on operating points at zero amplitude, setting the trim sources with alter, so the run keeps its mismatch sample. The sign comes first, then the seven magnitude bits, and a last comparison with the next code up keeps whichever reading is nearer -0.45 V. It prints trim_code and zero_v, and prints zero_v as failed when the search ends at the end of the range. Its operating points run on the sparse solver, straight into gmin stepping (noopiter), and it leaves KLU set for the bench's transients, which run about four times as fast on it. KLU alone failed the operating point of some extracted mismatch samples, and a gmin of 1e-10 S rather than 1e-12 brought all 40 samples and the three corners of the chain bench through (signoff sim of 2026-12-24: 43 runs, 3109 CPU s in all, every chain row met). Its tests run it on an ideal buffer with offsets just inside and outside the range on both signs and on a code boundary.

benches/buffer.sp and benches/trim.sp run the buffer alone as xdut, with a 200 uA sink on tail_buf, its inputs fed through the filter from two sinks of half the mixer tail each, which put the mixer loads near VDD - 0.25 V, and the ADC's 1 pF on the outputs (benches/buffer.inc). A differential current between the two loads drives the input. The buffer bench sweeps it at trim code 0 and fits a least-squares line to v(drvp) - v(drvn) against v(inp) - v(inn) over the points within +-0.5 V. It prints buffer_gain, the slope, which is negative because the buffer inverts, and buffer_linearity_pct, the largest residual as a share of the line's span over those points, and it prints both as failed when the output does not reach +0.5 and -0.5 V. The output clips long before the ends of the trim range, so the trim bench reads four windows of 16 codes, around the segment carries at +32, +64 and +96 and around -64, each with the input offset that puts its centre at -0.45 V. It prints the largest step between adjacent codes and the code above it, whether every step rises, the mean step and 254 mean steps as the full scale. Rows hold the linearity to 0.1 %, the largest step to 0.1 V (the width of the zero window) and the steps to rising, at every corner. Both benches do their arithmetic in the control script, and tests run them on an ideal filter and buffer against hand calculations. On the schematic the linearity reads 0.020, 0.019 and 0.033 % at typical, slow_hot and fast_cold, and the largest trim step 0.080, 0.087 and 0.069 V against mean steps of 0.076, 0.085 and 0.064 V.

benches/recover.sp and benches/recover_mc.sp run the self-test itself on the extracted detector (doc/recovery.md). After the trim search, recover steps the drive through the sixteen amplitude steps of the measurement at 2, 4 or 6 GHz, and at 2 GHz it then holds 2 A2 for 2.5 us. Its post step recovers the path gains and phases from the step readings and prints their errors, plainly and through the 6-bit ADC model, and the deck prints zero_v, span_v, max_output_v and vce_max_v, and at 2 GHz the settling figures. recover_mc runs the eight gain steps at 4 GHz in 40 mismatch samples. Rows hold the zero reading within -0.45 +- 0.05 V, the span to at least 0.3 V and the largest reading to 0.5 V at every corner, frequency and sample. `make mc` runs recover_mc on the schematic over 200 samples with a fixed seed and writes the spread of the offset, the codes used and every sample that misses a deck row (`fog-gauge mc`) to char/mc.md, which doc/sizing.md takes in. The summary committed there is still the chain bench's run of 2026-12-24 (200 samples, 6579 CPU s), which found an offset sigma of 18.0 mV at the buffer input and signed trim steps with a sigma of 34.9, so the range of 127 steps covers 3.64 sigma rather than the 4.5 of rule 8 (open in signoff/pending). make mc has not been run on recover_mc.

benches/noise.sp runs the chain of bias, splitter, mixer core, filter and buffer (benches/chain.inc) after the trim search. It runs .noise across the ADC inputs at the operating point with no signal, from 10 Hz to 10 GHz, and then a transient at 0.5 A1, 0.5 A2, A1 and A2 for the signal levels. Its post step (benches/noise.tcl, with lib/noise.tcl) turns the density into the noise of one reading and of a difference of two, as the test takes them: each reading is the mean of 1000 samples at 10 MS/s, the readings start 102 us apart, and every band above 5 MHz aliases into the samples. It works on the autocorrelation of the noise, so aliasing and flicker noise need no special case. With the signal levels it prints gain_sigma_pct, the 1 sigma error of the recovered gain at a true gain of 0.5, and phase_sigma_deg, that of the phase at the 45 degree step between paths of gain 1.0 and 0.8. Rows hold them to 0.5 % and 0.375 degree, a quarter of the recovery rows. Both are missed by far (see Noise below).

The detector (detector) holds every block above in one layout, wired as netlist/detector.spice, which fog-gauge size writes.

| Port | Description |
|---|---|
| vdd, vss | supply, 2.97 to 3.63 V |
| rfinp, rfinn | test signal, 100 ohm differential, AC-coupled at the source |
| outp, outn | outputs to the housekeeping ADC |
| en | enable, 3.3 V CMOS, low powers the block down |
| trim7 to trim0 | TRIM<7:0>, the offset trim code |

Its testbenches instantiate it as xdut, feed it from {vdd}, drive it from a 100 ohm source through 100 pF coupling caps and load each output with the ADC's 1 pF (benches/detector.inc). benches/dc.sp prints the supply current, the output common mode and the mixer outputs' common mode and drop at the operating point, then lowers EN and prints the power-down current 10 us later. benches/match.sp prints s11_db, the worst differential reflection to 100 ohm from 2 to 6 GHz. benches/flat.sp runs the trim search and then one transient at each of 2, 3, 4, 5 and 6 GHz, zero and 20 mV, with a 40 mV segment at 4 GHz. It prints the offset-corrected reading at each frequency and the largest 60 ns average of the supply current, and its post step (benches/flatness.tcl) gives flatness_db as 20 log10 of the largest over the smallest reading. benches/law.sp steps eight amplitudes from 2.5 to 48 mV at 4 GHz after the trim search, and its post step (benches/law.tcl) fits the exponent n over 5 to 40 mV and gives the deviation at 40 mV from n = 2, with the scale of k A^2 fitted through the origin to the readings at 2.5 and 5 mV. The bench also prints the core's conversion (the mixer outputs at 2.5, 5 and 40 mV less the zero reading, as conversion_2500uv_mv, conversion_5mv_mv and conversion_40mv_mv), so the law of the core can be told apart from that of the buffer. benches/startup.sp ramps VDD from zero in 1 us and in 100 us, then lowers and raises EN. Every one of them prints vce_max_v.

After extraction (signoff runs of 2026-12-23, with the rsil mixer loads and the three-stage buffer) the detector drew at most 5.15 mA without input and 5.16 mA with 40 mV, matched 100 ohm to -22.4 dB, was flat to 0.63 dB from 2 to 6 GHz, drew 0.11 uA with EN low, and kept every HBT at or under 1.41 V in the dc, match, flat and law benches. With the redrawn buffer the dc bench after extraction reads 5.23, 5.41 and 5.68 mA at typical, slow_hot and fast_cold (the buffer takes about 0.5 mA more). The mixer outputs sit at 3.058, 2.573 and 3.465 V at typical, slow_hot and fast_cold (drops of 0.242, 0.397 and 0.165 V). The three-stage buffer expanded by about 5 % at its swing at fast_cold, so the law deviated from n = 2 (scale from the 2.5 and 5 mV readings) by -0.75, -1.01 and +4.32 % at typical, slow_hot and fast_cold. The redrawn buffer is linear to 0.02 to 0.03 % of its range, and after extraction the detector deviates by -0.67, -0.10 and -0.81 % (CI run of 2026-12-24 on two cores), on the schematic (fog-gauge sim law of 2026-12-23) by -0.45, +0.09 and -0.65 %, while the core alone deviates by -0.66, -0.42 and -0.92 % on the conversion figures, so the core now sets the law and the buffer adds +0.15 to +0.5 %. The 1 us ramp of the startup bench takes the splitter HBTs to 3.35 V, because VCM charges the source's coupling caps slowly. Every start-up run reaches its end with gmin at 1e-9 S, where at 1e-10 S both slow_hot runs stop at the rising EN edge (benches/startup.sp). The benches see the detector's capacitance only, because they took about 45 times longer on its rc extraction. The splitter's RF zero was tuned for the 50 fF load of its own benches, and the real mixer load is lighter.

Every item of the specification that is not built or met yet is listed in signoff/pending, which CI prints.

## Sizing

fog-gauge sweeps fT of one npn13G2 emitter at every HBT corner and temperature of the specification (`fog-gauge ft`, written to char/npn13g2_ft.csv). `fog-gauge size` then reads the curves, the corners and the design table (spec/detector.toml) and writes the netlists, the bench values (benches/sizes.inc) and the sizing report. Finally it runs the mixer core bench on the new netlist at every corner, and it stops if the law deviates by more than 1 % at the coldest one.

| Command | What it does |
|---|---|
| `fog-gauge ft [OUTPUT]` | fT sweep from 10 uA to 3 mA at VCE = 1 V, fT = f \|h21\| at 10 GHz |
| `fog-gauge size [CURVES] [FOLDER]` | sizing, netlists, bench values and doc/sizing.md |
| `fog-gauge sim BENCH [CORNER]` | runs benches/BENCH.sp on the schematic and prints its figures |
| `fog-gauge devices NETLIST CELL` | lists the devices of a cell, repeated instances grouped |
| `fog-gauge mc FOLDER SEED` | summarises the recover_mc bench's mismatch samples in a signoff sim folder |
| `fog-gauge noise FOLDER` | splits the noise_sources bench's difference noise into the mixer core's part and the rest |
| `fog-gauge shares FOLDER` | every device's share of the noise_sources bench's difference noise at typical and at the noise corner |

Every ngspice run gets a folder of its own under build/, with its own .spiceinit that names the kit's OSDI files in full, and runs single-threaded with PDK=ihp-sg13g2. The runs of one command share the cores. `make sizes` renews the committed curves, netlists, bench values and report. `make` rebuilds them under build/size, and sign-off checks that they equal the committed ones.

## Sign-off

The project needs the `signoff` command on PATH. It runs DRC, LVS, extraction, the specification's rows at every corner and the planted faults, from signoff/detector.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Every bench ends its log with ngspice's statistics (`.option acct`, or `rusage all` at the end of its control script), and `make budget` reads them from the last sign-off run: the CPU time of every run, each bench's total and slowest run, and the CPU time per accepted time step of every transient. ngspice prints them cumulated over the run's analyses, so a run's figure holds its trim search too. For one run, the chain deck at typical cut to 10 ns on KLU, ngspice's 7.7 s of analysis stood against 9.9 s of user time from /usr/bin/time, the rest being the netlist's loading (2026-12-24).

Magic extracts no resistance in the wires to an npn13G2, so the extracted mixer core and splitter carry the capacitance of that wiring and the resistance of the other wires only. This is open in signoff/pending. As a stand-in, `make wire-study` puts 20.6 ohm in series with every collector and emitter of the schematic (200 squares of metal4 at its highest sheet resistance, longer than any track of either cell) and runs both cells' benches at every corner.

The drc check runs the kit's KLayout deck, whose latch-up rule LU.b passes an N+Activ shape when any part of it lies within 20 um of a pSD-PWell tie, so the rest of the shape is not measured. `make tie-check` stands in: layout/rules/tie_reach.py measures every part of the N+Activ in PWell of each cell against the kit's LU_b value and fails on any part farther away, or on a GDS, cell or rule value that it cannot read. .ci/run runs it after the unit tests, and the row stays open in signoff/pending because sign-off itself does not judge it.

## Use

On a fresh Debian machine with the EDA tools and the kit, these two commands do all the set-up: each first installs the packages it uses that are missing (tcl, tcllib, patch and git, through apt-get, with sudo when not root).

    make          # sizes from the sweep, builds the layouts and runs signoff run signoff/detector.toml
    make test     # unit tests, ending with "N passed, N failed"
    make budget   # CPU time of every bench run of the last sign-off run, and per time step
    make tie-check  # kit rule LU.b on every part of each cell's N+Activ (layout/rules/tie_reach.py)
    make mc       # recover_mc over 200 mismatch samples (MC_SAMPLES, MC_SEED), summary in char/mc.md and doc/sizing.md
    make noise-split  # the noise split that sizes the mixer tail and each device's share, in char/noise_split.csv, char/noise_shares.csv and doc/sizing.md
    make settling # the settling study, summary in char/settling.md and doc/settling.md
    make settle-check # the outputs over recover's long step at typical, for reading settle_us by hand

`bin/fog-gauge --help` lists the tool's commands. A test that fails on the committed design and is open in signoff/pending is named in tests/misses with its reason; make test prints it as a listed miss and does not count it, and fails once it passes, so that the list stays true.

The flow needs tclsh 8.6 with tcllib, GNU make, patch, Magic 8.3, KLayout 0.30 with its Python module (as $PYTHON_EXE), netgen, ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2. Every IHP run sets PDK=ihp-sg13g2 itself, because these machines set PDK=sky130A.

## Noise

The readings are limited by flicker noise, not by the white noise that the plan counted. The difference of two readings 102 us apart passes noise from about 1 to 10 kHz, where the MOS devices of the buffer and the rppd resistors of the filter are far above their white floors. In the first buffer the stage-2 diode loads, the stage-3 pair and the input pair made 93 % of the variance, and the recovered gain was 9.6 % off (1 sigma) at slow_hot on the schematic. The buffer was then resized for noise: stage 1 carries more of the gain, stage 2 runs at eight times its current with larger devices, stage 3 has devices of its own, and the filter and buffer resistors are wider. After extraction (sign-off run of 2026-12-22) that leaves 2.23 % at slow_hot, 1.30 % at typical and 0.80 % at fast_cold, and 1.44, 0.85 and 0.51 degree of phase, against 7.41, 5.18 and 3.30 % and 4.78, 3.38 and 2.11 degree with the first buffer.

The mixer loads then became rsil and A1 became 5 mV, a quarter of A2. The method needs two different amplitudes but not their ratio, so this makes every difference of two readings 1.25 times larger, and the rsil loads keep the conversion from falling at 125 C. After extraction (signoff sim of 2026-12-23) the gain sigma is 1.41 % at slow_hot, 1.02 % at typical and 0.80 % at fast_cold, and the phase sigma 0.91, 0.66 and 0.51 degree.

`make noise-split` also writes each device's share of the difference noise at typical and at slow_hot to char/noise_shares.csv (`fog-gauge shares`), and doc/sizing.md lists the ten largest at slow_hot. A device there is a set of repeated instances of one model, size and nodes, as `fog-gauge devices` groups them, and a kit model's inner elements (an HBT's substrate and thermal resistors) count with it. A part that ngspice also prints under its own name, such as a MOS device's flicker noise, is counted once, in its device's total. On the schematic at slow_hot (make noise-split of 2026-12-23, redrawn buffer) the quad's four devices make 48.7 % of the variance, the buffer 45.3 % (the input pair 12.3 % a side, stage 2 5.4 % a side) and the mixer loads 4.5 %. With the three-stage buffer the buffer made 70.4 %. The buffer's share stays above the 25 % that the redraw aimed at, because its input pair's capacitance loads the mixer load and the pair cannot grow without slowing every step (signoff/pending gives the numbers).

The mixer tail is sized from these rows in doc/sizing.md. The quad's shot noise falls against the signal as the square root of the tail, but even a noiseless buffer and filter would leave about 0.67 % of gain at slow_hot at 1.3 mA, the largest tail that rule 2 and the LO input row allow (at 1.4 mA the quad needs four instances a side, which fall under the fT floor and put the LO input over 40 fF). The tail therefore stays at 1.2 mA. The redrawn buffer leaves 0.66, 1.03 and 0.48 % of gain and 0.427, 0.672 and 0.310 degree of phase at typical, slow_hot and fast_cold after extraction (CI run of 2026-12-24 on two cores), and 0.63, 0.97 and 0.45 % and 0.407, 0.630 and 0.296 degree on the schematic (make noise-split of 2026-12-23), against 0.98, 1.39 and 0.76 % and 0.638, 0.909 and 0.486 degree with the three-stage buffer. The next step of the plan is x_quad and F chosen anew for more signal at the same shot noise, and both rows stay open in signoff/pending.

## Studies

Some decks are run by hand and not by sign-off. `make wire-study` is the stand-in for the wire resistance that extraction leaves out (see Sign-off), and runs the mixer core, splitter and splitter band benches. `fog-gauge sim mixer_core_noise` prints the output noise of the mixer core through an ideal, noiseless two-pole 200 MHz filter, referred to a differential current, and shows that the filter of the plan passes more noise than gain recovery can take (see the design review).

`make settling` runs benches/settling.sp on the extracted detector at the three corners and again at half the time step at typical, and writes the length of step after which each node stays within 0.05 % of its end value, and how far each bias line moves, to char/settling.md (`fog-gauge settling`). benches/buffer_step.sp steps the buffer bench's input and prints the same grid for the buffer's input and stages (`fog-gauge sim buffer_step`). doc/settling.md gives their runs of 2026-12-24: the reading settles in 80 to 115 ns, against the 30 ns of the plan, mostly because the input pair loads the filter, and halving the 20 ps time step moves it by 0.087 %.

`make settle-check` runs benches/recover_wave.sp, the recover deck at 2 GHz and typical, and writes the outputs over its long step to recover_wave.txt in its run folder, from which doc/recovery.md reads the settling time by hand. benches/adc_seeds.tcl reruns the 6-bit recovery of one recover run over many seeds of the ADC model and a chosen number of samples a reading.

## Layout

The layout is written in Magic Tcl and built by make into build/gds. The npn13G2 cell is read from the kit's GDS with `gds readonly true`. Magic's rppd generator leaves out EXTBlock, so layout/rppd_extblock.py adds it over each resistor's pSD outline after the GDS is written. Magic runs in a folder of its own under build/layout, because it reopens any .mag file it finds where it runs.

| Rule | mixer_core |
|---|---|
| quad | common centroid over two rows, each pair laid AB in one row and BA in the other (ABBA and BAAB within a row from four instances a device), one dummy at each row end |
| lower pair | interdigitated and mirrored (ABAB BABA) in the widest row, with the quad rows centred over it, a dummy at each end |
| outputs | outp and outn swap tracks between the two channels, so both see the same stubs |
| guard ring | closed p+ ring around every HBT row, tied to vss |
| labels | every port and every net that a bench probes (quad_ep, quad_en, rf_ep, rf_en) |

The splitter puts each pair in a row of its own, interdigitated ABAB with a dummy at each end and a closed p+ ring around it, and the two rows face each other across the input channel. The cell is mirror-symmetric about its centre line, where the two tracks of every differential net swap places (one bridges over on metal5, the other under on metal3), so both sides of a pair see the same wiring. Its loads are only 200 ohm and a single via adds about 9 ohm, so every via on the path of a load, a degeneration resistor or an emitter is an array of cuts. The labels are the ports and the emitter nets that the bench probes (lo_e1, lo_e2, rf_e1, rf_e2).

Each emitter zero is a cap_cmim from Magic's generator, drawn over its degeneration resistor beyond the outer channel. The metal5 bottom plate takes the emitter from the resistor's near head through a metal4 jumper that lands in the plate's margin, never under the MIM. The metal6 top plates of a pair are joined and taken down to the tail bar on the centre line, so both sides of the pair are wired alike.

The bias generator stacks three MOS rows and a resistor row, each between two routing channels. Every gate leaves on a metal2 stub to a metal3 track in the channel above its row, and every source and drain to a track in the channel below. Metal4 spines at the left edge join the tracks of one net across channels, and the vss and vdd tracks and spines are wide, because 2.8 mA of tail current runs along the tail row. The reference's M1 sits between the four M2 units, the PMOS mirror between its copies, and the tail units of the three kinds are spread evenly and mirrored about the diode, with a dummy at each end of every group. The NMOS rows sit in p+ rings and the PMOS row in an n-well with an n+ ring. The divider chains are serpentines of rppd segments of at most 40 um, and the line capacitors are a row of cap_cmim under them, the VCM one split in two because Magic draws none wider than 30 um.

The filter is mirror-symmetric about its centre line. Its two rsil loads and two rppd series resistors sit in one p+ ring, each load standing on its series resistor with the two load heads meeting on a vdd bar across the centre, and each side's caps form a column beyond a routing channel.

The buffer stacks its MOS devices in rows, tallest fingers first, with the rsil and the rppd resistors in rows of their own and the caps below. The p and n halves of the signal path are mirror images about the centre line, and the devices that both sides share (bias, tails, R_x and the trim reference) sit on it. The trim DAC's units and reference are 40 um long, and kit rule LU.b, which puts every part of the N+Activ within 20 um of a pSD tie, allows a finger at most 36 um wide, because a DAC row's tap ring stands 2.4 um above and 1.6 um below its widest fingers, so the design table holds their fingers to 32 um: each 32-unit segment takes four fingers and the 16-unit group and the reference two. The DAC's devices are ordered with the reference diode in the middle and the groups and segments out from it, widest nearest, and that order folds into rows no wider than 340 um, three today. The script finds the p and n twins from the nets and places what the netlist holds, so a change of sizing needs a rebuild but no edit. The input pair's 400 um fingers make the cell tall, 334 um by 1161 um.

The detector's top cell reads the other cells from their GDS and stacks the RF path in one column on the centre line. The termination sits at the top edge, where rfinp and rfinn come in, and below it follow the splitter, the coupling network, the mixer core, the filter and the buffer, whose outputs leave at the bottom edge. The termination is turned over and the splitter flipped, so every cell has its p side left of the line and the n side is wired as the mirror image of the p side. The bias generator stands right of the column. Its lines drop to metal4 lanes in the channel between and cross the gaps between cells on metal3 or metal5. The vdd and vss trunks are 6 um TopMetal2 over the bias spines, with wide straps into the buffer.

Wires that pass over a cell use TopMetal2 (TopMetal1 only in the gaps). At build time layout/ports.py reads the port labels of every cell and picks, for each connection, the nearest place on the port's own metal where the via stack, and the wire out to the cell's edge where there is one, clear the cell's other nets. A resized cell therefore needs a rebuild but no edit. The coupling and filter nodes are taken up from inside their caps' top plates, because a TopVia2 pad on the narrow TopMetal1 tabs leaves notches and comes too near the MIM. Besides the ports, the top cell labels the nets that the benches probe (lop, lon, rfp, rfn, mixp, mixn, drvp and drvn).

The helpers that the cell scripts use (device checks, shapes, stubs, guard rings and the rppd placement) are in layout/common.tcl.

## Faults

Each fault is a patch in tests/faults/ that the sign-off command applies to a copy of the project before it rebuilds the layout.

| Patch | Must fail |
|---|---|
| mixer_outputs_short.patch | lvs, and spec:gain_recovery_point, the gain row at typical and 4 GHz, which reads nan because the reference difference falls under its floor |
| trimmed_track_spacing.patch | drc |
| doubled_tail_width.patch | spec:supply_current (rebuilt with fog-gauge size) |

# Settling study

Every transient bench reads the detector ahead of its output pole (drvp less drvn) at the end of a step of RF amplitude. A step must be long enough that a longer one would not move the reading by more than 0.05 % of the step (plan rule 11), and the time step short enough that halving it would not either.

## Method

benches/settling.sp runs on the extracted detector at each corner. After the trim search it holds zero amplitude for 20 ns and then 2 A2 at 4 GHz for 300 ns. Every 5 ns of the step it prints a 5 ns average of the reading, of the filter outputs, of the mixer outputs and of the bias lines vcm, vquad, vlower and tail_mix. benches/settling.tcl (with lib/settling.tcl) takes, for the reading, the filter and the mixer, the shortest length from which every later average stays within 0.05 % of the step of the 300 ns value. The bias lines move by microvolts, far inside ngspice's tolerances, so for them it gives the largest move instead. benches/settling_fine.sp repeats the typical run at 10 ps rather than the benches' 20 ps. `make settling` runs both and writes char/settling.md with `fog-gauge settling`.

## Results

The run of 2026-12-24 (make settling on the redrawn buffer, capacitance-only extraction of the buffer and top cell) gave:

| node | typical | slow_hot | fast_cold |
|---|---|---|---|
| reading | 85 ns | 115 ns | 80 ns |
| filter outputs | 65 ns | 65 ns | 70 ns |
| mixer outputs | 65 ns | 65 ns | 70 ns |

The bias lines set nothing. Over the step vcm moves by at most 3 uV, vquad and vlower by at most 17 uV and the mixer tail line by at most 126 uV, at any corner.

The mixer outputs have a slow tail after their two 0.8 ns poles. At typical they are still 0.39 % short of the end value at 40 ns and 0.06 % at 60 ns. The buffer adds more, and at slow_hot it rings: the reading is within 0.03 % at 50 ns, 1.6 % low at 60 ns and 1.2 % low at 70 ns, and settles at 115 ns. At typical it reads +0.013 % at 60 ns and -0.15 % at 70 ns. So the reading settles to 0.05 % in 80 to 115 ns, against the 40 ns of the plan, and the buffer's step response at slow_hot sets the longest length.

The recover benches take these lengths: 85 ns a step, or 115 ns below a supply of 3.1 V (doc/recovery.md). The law, flat and noise benches keep their 60 ns steps, because 115 ns would take them to about 1.8 times their time points, which the CI budget does not hold (signoff/pending gives the numbers). The zero segment of the flat and law benches is 10 ns rather than 20 ns, because the transient starts from the operating point at zero amplitude and nothing moves before the step.

## Where the tail comes from

benches/buffer_step.sp steps the mixer current of the buffer bench by 2 uA from the code-0 point at -0.45 V, with the mixer as ideal current sinks, and prints the same 5 ns grid for the buffer's input (filtp less filtn), its stage outputs and the reading. On the schematic (fog-gauge sim buffer_step of 2026-12-24) the buffer's input, which is the output of the filter's second section, falls back by a time constant of about 6.6 ns at typical (0.40 % short at 30 ns, 0.09 % at 40 ns), about 9 ns at slow_hot and 5 ns at fast_cold. The filter's sections were sized for 0.8 ns each with 5 pF of buffer input (buffer_input_f in spec/detector.toml), so the 1200 um by 2 um input pair loads the filter well beyond that. Stage 2 adds its own lag at slow_hot (its output 14 % short at 30 ns against 1.2 % at the input), and the reading alone settles to 0.05 % in about 75 ns at slow_hot, 55 ns at typical and 45 ns at fast_cold. The input node sets the mixer outputs' tail too, since the second section's resistor is smaller than the load.

The npn13G2 model also heats itself (selft = 1). On the schematic at typical (fog-gauge sim settling of 2026-12-24) the mixer outputs settle in 65 ns and the reading in 80 ns, and with selft = 0 on every npn13G2 of the mixer and the splitter, in a copy of the netlists that is not committed, in 45 and 60 ns, with a 2 A2 step 4 % smaller. A further copy with the coupling network's base bias at 2 kohm rather than 10 kohm read the same tail, so the bias network does not set it.

So 40 ns needs the buffer's input capacitance brought back to what the filter was sized for, which at the same noise needs the npn13G2 input pair of the plan, and a faster stage 2 at slow_hot. The HBTs' heating takes about 20 ns of that length, which is why the rule is 40 ns and not 30.

## Time step

At 10 ps the reading's 2 A2 step is 0.087 % smaller than at 20 ps from 100 ns on (0.099 % at 60 ns, 0.089 % at 85 ns), and the zero reading is the same to 0.1 uV. The difference is a gain error of the rectified 4 GHz signal at 12.5 points a period, and it is steady, so it cancels in ratios of readings. It is still more than the 0.05 % asked. If the error falls as the square of the step, as the trapezoidal rule's does, a step of about 14 ps would meet it, at 1.4 times the time points. That step has not been run.

## Cost of a time step

The typical run took 139.4 CPU s of transient for 16,016 accepted time steps, 8.7 ms a step, on KLU with about two Newton iterations a step, while eight runs shared the machine. The law bench at typical on the R and C extraction of every cell (signoff sim of 2026-12-24) took 971 CPU s for 25,072 steps, 38.7 ms a step, with 3.2 iterations a step and 85,163 fill-in entries in KLU's factors against 18,798, so the factorisation sets its cost.

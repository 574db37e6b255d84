# Recovery

The recover bench is the self-test as the detector will see it. After the trim search it drives the extracted detector through sixteen amplitude steps at one frequency, and its post step recovers path gains and phase differences from the step readings exactly as the self-test controller would. The rows hold the errors of those recovered values against the true ones. recover_mc repeats the eight gain steps in 40 mismatch samples.

## Steps

Each step holds its drive for one segment, and the reading is the 5 ns average of drvp less drvn at the segment's end. Path 1 is driven at node amp and path 2 at node second, ahead of path 1 by the phase at node shift (benches/recover_drive.inc), so a combined step is the sum of two sines with the true phase between them and never a precomputed amplitude.

| Steps | Path 1 | Path 2 | Case |
|---|---|---|---|
| 1, 2 | A1, A2 | off | reference |
| 3, 4 | 0.5 A1, 0.5 A2 | off | true gain 0.5 |
| 5, 6 | 2 A1, 2 A2 | off | true gain 2 |
| 7, 8 | off | 0.8 A1, 0.8 A2 | second path alone |
| 9, 10 | A1, A2 | 0.8 A1, 0.8 A2 at 45 degrees | combined |
| 11, 12 | A1, A2 | 0.8 A1, 0.8 A2 at 90 degrees | combined |
| 13, 14 | A1, A2 | 0.8 A1, 0.8 A2 at 135 degrees | combined |
| 15, 16 | A1, A2 | off | path of gain 1 |
| long step | 2 A2 for 2.5 us | off | settling, at 2 GHz only |

A1 is 5 mV and A2 20 mV differential peak at the pins (RFINP less RFINN). The gains and phases come from the design table (spec/detector.toml), and fog-gauge size writes them into benches/sizes.inc.

A segment is 85 ns, or 115 ns when the supply is below 3.1 V. These are the lengths after which the settling study found the reading within 0.05 % of a 2 A2 step (85, 115 and 80 ns at typical, slow_hot and fast_cold, doc/settling.md), and the deck can tell the corner only by its supply. The time step is 20 ps at 4 and 6 GHz and 40 ps at 2 GHz, which gives 2 GHz the same points a period as 4 GHz. recover_mc runs steps 1 to 6 and 15 and 16 at 4 GHz.

## Figures

For a law of exponent n, a path's gain is the ratio of its difference of readings to the reference difference, to the power 1/n. The design table gives n = 2. The phase comes from the law of cosines on the gains of path 1 (steps 15 and 16), path 2 (steps 7 and 8) and the combined step. The post step (benches/recover.tcl, with lib/recover.tcl and lib/dsp.tcl) prints:

| Figure | Meaning |
|---|---|
| gain_error_pct | recovered gain against the true one, in percent, for 0.5, 1 and 2 (three lines) |
| phase_error_deg | recovered phase against the true one, for 45, 90 and 135 degrees (three lines) |
| phase_error_6bit_deg | the same, each reading taken through the ADC model |
| gain_sq_error_pct2 | mean of the three squared gain errors (recover_mc only) |

The deck prints zero_v (the trim search's last reading), span_v (the 2 A2 reading of step 6 less the zero reading) and max_output_v (the largest magnitude at the drivers and at the outputs over the run), and the detector's collector-emitter voltages.

A recovery with no meaning prints nan with its reason on the line above, so its row is missed and the run still ends. That happens when the reference difference is under 1 mV (reference_floor_v in the design table, about 1 % of the detector's), when a ratio of differences is not positive, or when the cosine falls outside -1 to 1. The output short of the fault list takes the first route.

The ADC model takes each reading as the self-test does. An ideal 6-bit quantiser covers -0.5 to +0.5 V in steps of 15.625 mV (mid-rise, held at the end codes beyond the range), a Gaussian noise of 0.5 LSB rms at its input dithers it, and a reading is the mean of 1000 samples. One generator seeded from the design table serves every reading of a run in a fixed order, so a run's 6-bit figures repeat. The post step prints each 6-bit reading with its input and its samples counted by code.

## Long step

At 2 GHz the run ends with 2 A2 held for 2.5 us. The step readings are taken ahead of the output poles, which settle in nanoseconds, so three more figures check that nothing slower hides behind them. The end value is the 5 ns average at the end of the long step.

| Figure | Meaning |
|---|---|
| short_step_error_pct | step 6 (2 A2 after one segment) against the end value at the drivers, in percent of the 2 A2 signal |
| output_agreement_pct | the outputs (outp less outn) against the drivers at the end, in percent of the 2 A2 signal |
| settle_us | time from the start of the long step after which the outputs stay within 1 % of the 2 A2 signal around their end value |

A bias line that drifts slowly shows in the first, and a DC path out of an output in the second. The long step runs only at 2 GHz, so the settling row has no value at 4 and 6 GHz.

## Results

The sign-off run of 2026-12-24 (make signoff on eight cores, the detector extracted with its capacitance only) gave the worst figure of each row below. The gain and phase columns are the worst of their three cases.

| Corner | Frequency | gain_error_pct | phase_error_deg | phase_error_6bit_deg | span_v | zero_v | vce_max_v |
|---|---|---|---|---|---|---|---|
| typical | 2 GHz | 0.254 | 0.389 | 1.291 | 0.357 | -0.460 | 1.274 |
| typical | 4 GHz | 0.326 | 0.548 | 1.059 | 0.369 | -0.460 | 1.274 |
| typical | 6 GHz | 0.226 | 0.340 | 0.305 | 0.385 | -0.460 | 1.274 |
| slow_hot | 2 GHz | 0.125 | 0.073 | 0.440 | 0.410 | -0.440 | 1.230 |
| slow_hot | 4 GHz | 0.186 | 0.125 | 0.589 | 0.425 | -0.440 | 1.230 |
| slow_hot | 6 GHz | 0.010 | 0.585 | 1.017 | 0.440 | -0.440 | 1.230 |
| fast_cold | 2 GHz | 0.290 | 0.539 | 0.614 | 0.295 | -0.455 | 1.398 |
| fast_cold | 4 GHz | 0.391 | 0.791 | 1.241 | 0.303 | -0.455 | 1.398 |
| fast_cold | 6 GHz | 0.430 | 0.663 | 1.199 | 0.317 | -0.455 | 1.399 |

The gain row (2 %) and the phase row (1.5 degrees) are met everywhere, at worst 0.430 % (fast_cold, 6 GHz, true gain 0.5) and 0.791 degree (fast_cold, 4 GHz, 45 degrees). The span misses its 0.3 V at fast_cold and 2 GHz by 4.5 mV, which stays open in signoff/pending. max_output_v equals the magnitude of the zero reading at every point, because the 2 A2 reading lies nearer zero than the zero reading itself.

In that run the 6-bit phase missed its 1 degree stretch row at five of the nine points. The phase error of the detector alone is at most 0.79 degree, and the dither leaves each reading about 0.29 mV rms from its mean after 1000 samples. On the typical run at 4 GHz, 50 seeds of the ADC model (benches/adc_seeds.tcl) gave 0.956 degree rms at the 45 degree step and 15 seeds past 1 degree. With 16,000 samples a reading, every seed stayed under 1 degree (0.952 at worst).

The long step at 2 GHz read:

| Corner | settle_us | short_step_error_pct | output_agreement_pct |
|---|---|---|---|
| typical | 0.798 | 0.027 | 0.0001 |
| slow_hot | 0.915 | 0.047 | 0.0004 |
| fast_cold | 0.698 | 0.039 | 0.0000 |

The 0.1 % rows on both comparisons are met, and the outputs settle well inside the 2 us before the self-test's first sample.

The 40 mismatch samples of recover_mc (typical, 4 GHz, same run) met every row:

| Figure | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| gain_error_pct at 0.5 | 0.002 | 0.028 | 0.013 | 0.006 |
| gain_error_pct at 1 | 0.037 | 0.049 | 0.042 | 0.003 |
| gain_error_pct at 2 | 0.273 | 0.354 | 0.307 | 0.017 |
| gain_sq_error_pct2 | 0.026 | 0.043 | 0.032 | 0.004 |
| zero_v | -0.4886 | -0.4133 | -0.4502 | 0.0233 |
| span_v | 0.338 | 0.399 | 0.368 | 0.015 |
| max_output_v | 0.413 | 0.489 | 0.450 | 0.023 |
| vce_max_v | 1.264 | 1.287 | 1.274 | 0.006 |

The sign-off run of 2026-12-25 (make signoff on eight cores), with the trim DAC's units and reference in fingers of at most 32 um, read every figure of the first table within 0.004 of the values above but the 6-bit phase, which read 1.192, 1.260 and 0.568 degree at typical and 2, 4 and 6 GHz, 0.480, 0.646 and 0.890 at slow_hot and 0.705, 1.429 and 1.204 at fast_cold, a miss at four points (signoff/pending). On the long step it read settle_us 0.797, 0.915 and 0.697 us and short_step_error_pct 0.025, 0.044 and 0.038. Each finger of the DAC is a device of its own in the extraction, so that run's 40 mismatch samples are others; they met every row, with span_v from 0.327 to 0.393 V, zero_v from -0.4874 to -0.4141 V and max_output_v from 0.414 to 0.487 V.

These are the transient errors of a noiseless simulation. The circuit noise of the readings is computed apart by the noise bench, and it is the larger error (the Noise section of the README).

## Hand checks

Gain at a true gain of 0.5, typical, 4 GHz, from the step averages that the sign-off run printed:

| Step | Reading |
|---|---|
| step_ref_a1 | -0.4544954 V |
| step_ref_a2 | -0.3675395 V |
| step_half_a1 | -0.4588226 V |
| step_half_a2 | -0.4370894 V |

The reference difference is 0.0869559 V and the half-gain difference 0.0217332 V, a ratio of 0.2499336. Its square root is 0.4999336, which is 0.01328 % short of 0.5. The post step printed 0.0132835.

Phase at the 45 degree step, same run. For n = 2 each ratio of differences is the square of its gain. The path of gain 1 (steps 15 and 16, 0.0869429 V) gives 0.9998505, the second path (steps 7 and 8, 0.0555972 V) 0.6393723 and the combined step (steps 9 and 10, 0.2399190 V) 2.7590882. The cosine is (2.7590882 - 0.9998505 - 0.6393723) / (2 x sqrt(0.9998505 x 0.6393723)) = 1.1198654 / 1.5990959 = 0.7003116, against 0.7071068 for 45 degrees, and its arc cosine is 45.548 degrees. The post step printed 0.547987.

One 6-bit reading, adc_ref_a1_v of the same run. Its input is -0.4544954 V, which lies 2.912 LSB above the bottom of the range, so without dither every sample falls in code 2. The post step counted 46 samples in code 1, 543 in code 2, 401 in code 3 and 10 in code 4. Taking each code at its middle, the mean is (46 x 1.5 + 543 x 2.5 + 401 x 3.5 + 10 x 4.5) / 1000 = 2.875 LSB, or -0.5 + 2.875 x 15.625 mV = -0.4550781 V, which is the -0.455078 that it printed. A Gaussian of 0.5 LSB about 2.912 LSB puts 3.4 %, 53.6 %, 41.6 % and 1.5 % of the samples in codes 1 to 4, and the counts agree with that. A dither of twice that width would put about 18 % of the samples in code 1 or below, and a reading of the wrong sign would land near the top of the range.

The settling time at typical, from a second simulation. make settle-check (2026-12-24) runs benches/recover_wave.sp, which repeats the recover deck at 2 GHz and typical and writes the outputs over the long step. The zero reading is -0.460297 V and the end value -0.103074 V, so the band is 1 % of 0.357223 V, 3.572 mV. Every 50 ns the waveform reads -0.107777 V at 2.110 us (4.703 mV from the end value) and -0.106608 V at 2.160 us (3.534 mV). Between them the outputs enter the band at about 2.110 + 50 x (4.703 - 3.572) / (4.703 - 3.534) ns = 2.158 us, 0.798 us after the long step starts at 1.360 us. The bench printed 0.797812 us.

The short-step and output figures at the same corner follow from the readings that the run printed. The 2 A2 step reads -0.1031687 V, the drivers at the end of the long step -0.1030738 V, the outputs there -0.1030740 V and the zero reading -0.4602971 V. The short-step error is 0.0000949 / 0.3572233 = 0.0266 % (printed 0.026566), the outputs stand 0.0000002 / 0.3572233 = 0.00006 % from the drivers (printed 0.0000560), and the span is 0.3571284 V (printed 0.357128).

In recover_mc, sample 1 of the same run printed gain errors of 0.0253062, 0.0485936 and 0.293215 %. Their squares sum to 0.0889767, whose third is the 0.029659 printed as gain_sq_error_pct2.

## Cost

At 20 ps a recover run at 4 or 6 GHz takes 68,133 time steps at 85 ns a step (92,133 at 115 ns), and a run at 2 GHz at 40 ps takes 96,666 (108,661) with the long step. In the sign-off run the nine runs took 3538 CPU s (301 to 508 s each) and the 40 samples of recover_mc 5374 CPU s (126 to 163 s each), about 4 ms a time step with eight runs sharing the machine. signoff/pending gives the CI budget.

# Crossings

The three corners of the specification pair slow process with 125 C and
fast process with -40 C, so some effects cancel there. The shortest bench
of each block is run once more, outside CI, at the crossings that the ranges
allow. The runs below are on the extracted cells.

## Bias generator

The startup bench (bias generator, splitter and mixer core from a cold
supply, then both EN edges) was run at slow process, -40 C and 2.97 V, and
at fast process, 125 C and 2.97 V, with both supply ramps:

    signoff sim signoff/detector.toml startup --corner slow_hot --at temp=-40 --at ramp=1e-6,1e-4 -j 2 --out build/crossing_slow_cold
    signoff sim signoff/detector.toml startup --corner fast_cold --at temp=125 --at vdd=2.97 --at ramp=1e-6,1e-4 -j 2 --out build/crossing_fast_hot

| Crossing | Ramp | Start (us) | Restart after EN (ns) | vce_max_v (V) | supply_ma |
|---|---|---|---|---|---|
| slow, -40 C, 2.97 V | 1 us | 2.46 | 78 | 1.367 | 2.331 |
| slow, -40 C, 2.97 V | 100 us | 95.3 | 78 | 1.311 | 2.331 |
| fast, 125 C, 2.97 V | 1 us | 0.82 | 45 | 1.233 | 4.646 |
| fast, 125 C, 2.97 V | 100 us | 41.8 | 45 | 1.218 | 4.646 |

The reference starts from zero at both crossings and on both ramps, and no
HBT comes near 1.5 V. The start time is when the supply current first passes
1 mA, counted from the start of the ramp.

The supply current misses the startup_supply row (2.56 to 3.84 mA) at both
crossings, by -27 % and +45 % on the typical 3.20 mA. The bias bench at the
same crossings shows why:

    signoff sim signoff/detector.toml bias --corner slow_hot --at temp=-40 --out build/crossing_slow_cold_bias
    signoff sim signoff/detector.toml bias --corner fast_cold --at temp=125 --at vdd=2.97 --out build/crossing_fast_hot_bias

| Crossing | tail_lo_ma | tail_rf_ma | tail_mix_ma | vcm_error_mv | quad_error_mv | lower_error_mv |
|---|---|---|---|---|---|---|
| slow, -40 C, 2.97 V | 0.448 | 0.764 | 0.842 | 66.3 | 80.4 | 5.8 |
| fast, 125 C, 2.97 V | 0.921 | 1.558 | 1.731 | -30.3 | -35.2 | 8.4 |

The beta-multiplier current goes as 1 / (mu R^2). Mobility falls with
temperature and the rppd corner moves R, and at the three corners the two
pull against each other, while at the crossings they add. The tails then
leave their 25 % window and the VCM and quad lines, which take part of
their drop from a copy of the reference, leave their 50 mV window at the
cold crossing. The tails run highest at the hot crossing, and the whole
detector fails the 6 mA supply row there. The circuit is not mended yet,
and the case is listed in signoff/pending as
fog-gauge:crossing:bias_reference.
The expected mend is a reference whose current is the sum of the present
one and a VGS / R current, which falls with temperature.

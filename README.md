# fog-gauge

fog-gauge sizes, lays out and signs off the self-mixing power detector that sits behind the DC-only self-test of a phased-array receiver on IHP SG13G2. The detector squares a 2 to 6 GHz test signal of 5 to 40 mV in a Gilbert mixer whose two ports are fed from the same input, so its DC output follows the input power. Path gain and phase are then recovered from a handful of DC readings of the housekeeping ADC.

The detector is built from an input termination, an active splitter (LO copy gain about 0.15, RF copy about 1), the npn13G2 Gilbert mixer, a two-section RC filter, a MOS output buffer and a bias generator with enable. The tool is written in Tcl and runs under tclsh with tcllib.

## Status

Only the mixer core (mixer_core) is drawn so far. It holds the Gilbert quad and the degenerated lower pair, each device made of k = 4 repeated npn13G2 instances (Nx = 1), with two rppd degeneration resistors of about 200 ohm.

| Port | Description |
|---|---|
| outp, outn | quad collectors, the mixer outputs |
| lop, lon | quad bases (LO copy) |
| rfp, rfn | lower-pair bases (RF copy) |
| tail | common end of the degeneration resistors |
| vss | substrate and guard rings |

Its testbench (benches/mixer_core.sp) drives the core with ideal loads, tail and splitter copies at 4 GHz. The project's own rows hold the square-law deviation at 40 mV to at most 1 % and the largest HBT collector-emitter voltage to at most 1.5 V, at all three corners on the extracted netlist. Every item of the specification that is not built or met yet is listed in signoff/pending, which CI prints.

## Sign-off

The project needs the `signoff` command on PATH. It runs DRC, LVS, extraction, the specification's rows at every corner and the planted faults, from signoff/detector.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Magic extracts no resistance in the wires to an npn13G2, so the extracted mixer core carries the capacitance of its wiring and the resistance of the other wires only. This is open in signoff/pending. As a stand-in, `make wire-study` puts 15.5 ohm in series with every collector and emitter of the schematic (150 squares of metal4 at its highest sheet resistance, longer than any wire of the cell) and runs the mixer core bench at each corner.

## Use

    make          # builds the layouts and runs signoff run signoff/detector.toml
    make test     # unit tests, ending with "N passed, N failed"

`bin/fog-gauge --help` lists the tool's commands.

The flow needs tclsh 8.6 with tcllib, GNU make, patch, Magic 8.3, KLayout 0.30 with its Python module (as $PYTHON_EXE), netgen, ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT/ihp-sg13g2. Every IHP run sets PDK=ihp-sg13g2 itself, because these machines set PDK=sky130A.

## Layout

The layout is written in Magic Tcl and built by make into build/gds. The npn13G2 cell is read from the kit's GDS with `gds readonly true`. Magic's rppd generator leaves out EXTBlock, so layout/rppd_extblock.py adds it over each resistor's pSD outline after the GDS is written. Magic runs in a folder of its own under build/layout, because it reopens any .mag file it finds where it runs.

| Rule | mixer_core |
|---|---|
| quad | common centroid, rows ABBA and BAAB, one dummy at each row end |
| lower pair | interdigitated, a dummy at each end |
| outputs | outp and outn swap tracks between the two channels, so both see the same stubs |
| guard ring | closed p+ ring around every HBT row, tied to vss |
| labels | every port and every net that a bench probes (quad_ep, quad_en, rf_ep, rf_en) |

## Faults

Each fault is a patch in tests/faults/ that the sign-off command applies to a copy of the project before it rebuilds the layout.

| Patch | Must fail |
|---|---|
| mixer_outputs_short.patch | lvs |
| trimmed_track_spacing.patch | drc |

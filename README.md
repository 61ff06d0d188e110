# Piloop

Piloop sizes the charge-pump loop of an integer-N synthesizer for a 400 to 600 MHz FSK transmitter on SKY130, and proves the sizing on a laid-out block, `chargepump` (differential pump, continuous-time CMFB, 3-bit Ip trim and loop filter). It is a Tcl package with a command line, `bin/piloop`.

## Set-up and use

Two commands do all the set-up on a fresh machine:

    make        # sizes the default design, rebuilds the tables and netlists, runs sign-off
    make test   # runs the tcltest and pytest suites, last line "N passed, N failed"

Both install the Python packages they need (numpy, scipy, sympy, pytest) where they are missing, into python3 where pip may install there and otherwise into a virtual environment in build/venv. They need tclsh with tcllib, python3, ngspice, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`, and stop with a message that names whichever is missing. `make layout` alone builds the GDS of every cell into build/layout/.

    bin/piloop size [SPEC]

sizes the loop of a SPEC, a Tcl file of `set` lines in SI units, and prints one table of the sized and the device-mapped figures. Without an argument it sizes examples/fsk_transmitter.tcl. A SPEC that fails an input check or gives an unstable or poorly damped discrete-time loop is refused with a message that names the input, exit status 1 and nothing on stdout. doc/loop.rst describes the equations, the inputs and the refusals.

    bin/piloop tables [--out DIR] [--jobs N] [--mismatch]
    bin/piloop netlist [SPEC] [--out DIR] [--tables DIR]

`tables` writes the device tables of nfet_01v8 and pfet_01v8 per process into tables/, and with --mismatch the mismatch table at tt. `netlist` sizes the pump from them and writes the netlists and the sizes file into netlists/. `make` writes both into build/, and sign-off compares them with the committed copies.

## The block

`chargepump` is drawn from the SPICE netlists in netlists/ (cp_core, cp_bias, the common-mode feedback cp_cmfb and the top cell), written by `bin/piloop netlist` from templates/, and Magic Tcl generators in layout/, which take every device's size from netlists/sizes.txt. The benches in benches/ are ngspice decks with Python post scripts. `python3 checks/cm_loop.py [--ringing]` gives the common-mode loop's crossover and phase margin at every corner of the specification, on the schematic. doc/sizing.rst is the sizing manual and doc/design_review.rst the project's review table.

## Characterisation

    make characterise

runs the long form of each bench (benches/long/, listed in signoff/characterise.toml) and the short form from signoff/chargepump.toml with `signoff sim` on the extracted block at the five corners, outside CI. It holds the short form's worst of each row against the long form's with `checks/short_long.py`, within a tenth of the row's limit, and writes doc/characterisation.rst. Every bench includes the initial guesses of benches/nodesets.sp and prints its Newton iteration counts. doc/ci.rst gives the reasons and the bench times.

## Sign-off

Sign-off is the `signoff` command, configured in signoff/chargepump.toml, which includes the locked specification signoff/chargepump.limits.toml. The specification is a copy of the locked file and is never edited here. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, the list of rows, cells, faults and views not yet met or built, which CI prints on every run.

CI runs `bash .ci/run`, which runs `make test` and then `make`.

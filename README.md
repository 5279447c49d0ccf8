# abicheb

abicheb is a hard macro for IHP SG13G2 that synthesises the varactor control
voltage VCTRL of a temperature-compensated crystal oscillator. A PTAT sensor
and two translinear Gilbert cells give the Chebyshev-shaped terms T1, T2 and
T3 of temperature as differential current pairs. Four 8-bit coefficient words
weight the constant and the three terms through rhigh R-2R ladders into one
summing amplifier, and a sample-and-hold buffer drives the varactor and holds
VCTRL on a cap_cmim capacitor while a duty-cycled radio powers the macro down.
A SystemVerilog sequencer enables the bias, waits for the buffer to settle and
then releases the hold.

```
            +-------------+  T1 pair   +-------------+
 VREF ----->| ptat_sensor |----------->| t2_squarer  |
            |  (1:8 npn)  |--+         +-------------+
            +-------------+  |  T1, T2 pairs  |
                 | T1 pair   +------->+---------------+
                 |                    | t3_multiplier |
                 |                    +---------------+
                 v  T1      T2 pair        | T3 pair
            +--------------------------------------------+
 C0..C3 --->| summer: 7 coef_ladder, sum_amp, ref_buffer |
            +--------------------------------------------+
                                 | VSUM
                           +-----------+  hold switch  +----------+
                           | sh_buffer |---------------| 20 pF    |--> VCTRL
                           +-----------+               | cap_cmim |
 wake, clk --> abicheb_seq --> level_shifter (EN, HOLD)    +----------+
```

## Results

The table gives the figures of the first cut. Every figure comes from
ngspice on the schematic netlists (no layout is extracted yet) and names the
bench that made it; the signoff runs in CI judge the same benches at every
corner. doc/datasheet.rst gives the corners, and signoff/pending lists every
row that is not met or not built.

RESULTS_TABLE

## Tools

The project needs the `signoff` command of this machine, which judges every
row of the specification from the project's own benches. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in signoff/pending. It also needs ngspice 45 with the kit's OSDI
models, xschem, Icarus Verilog and Verilator, with PDK_ROOT pointing at the
IHP SG13G2 kit, and Python 3.11 with numpy and pytest.

On a fresh machine:

```
make typ     # the whole macro at typical, trimmed, against the target cubic
make test    # the fit and measure tests, then signoff on every configuration
```

Other targets: `make fit CURVE=table1` fits the target cubic of a curve in
tests/fixtures and the four words for the typical response in
fit/response_typ.csv, `make corners` runs each bench at each corner,
`make mc` runs the trim over ten mismatch samples, and `make words` and
`make responses` regenerate the committed typical words and response.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | tgen_core, summer and abicheb levels |
| benches/ | ngspice decks and command benches, with their tests |
| rtl/ | the wake-up sequencer |
| fit/ | Chebyshev exchange fit and word trim, with tests |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design notes and design review |
| tests/ | test inputs written here (cases) and typed in from elsewhere (fixtures) |

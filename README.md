# yellowladder

yellowladder is a 10-bit segmented R-2R voltage DAC for SKY130. It updates at
1 MS/s into an on-chip 10 pF load and spans 1.4 V at code 0 to 0.4 V at code
1023 (0.977 mV a code) from a 1.0 V reference, for the excitation waveform of a
wearable bioimpedance chip.

The top four bits drive 15 equal segment legs through a thermometer decoder, and
the lower six bits drive a binary R-2R ladder. Every leg is 2R of res_high_po,
switched between VREF and ground by an inverter supplied from VREF, and all 16
branches sum into the virtual ground of a two-stage Miller OTA. Its feedback
resistor equals the network's Thevenin resistance, so the gain is −1 about
0.7 VREF.

```
code[9:0] ─► decoder ─► register ─21─► leg drivers ─► ladder ─► s ─┬─► ota(−) ─┬─► out ─► 10 pF
clk, rst_n    (4 to 15)  (sky130_fd_sc_hd)  (vref)     (res_high_po) │   ota(+) ◄── vcm (0.7 vref divider)
                                                                  └──── Rf ────┘     bias ─► ota
             └──────── drawn core (layout/ladder.tcl): drivers, array, Rf, divider ────────┘
```

The drivers, the resistor array with Rf and the divider, and the divider's
decoupling capacitors are drawn as one core and simulated from its extraction
with wire resistance. The OTA, the bias and the decoder are simulated from
their schematic and gate netlists.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vref | input | 1.0 V reference, supplies the leg drivers, the ladder and the divider |
| clk | input | update clock, 1 MHz, code is registered on the rising edge |
| rst_n | input | asynchronous reset, active low, sets code 512 (0.9 V) |
| code[9:0] | input | input code, VDD levels, changed on the falling edge of clk |
| out | output | 1.4 V − code · VREF/1024, into 10 pF |

## Blocks

| file | subcircuit | content |
|---|---|---|
| circuits/leg_driver.spice | leg_driver | pre-driver and output inverter on vref, low-threshold output pfet, about 400 Ω each side at tt, drawn by layout/leg_driver.tcl |
| circuits/vcm_divider.spice | vcm_divider | 7 units over 3 units, 3.6 pF MIM decoupling |
| circuits/ladder.spice | ladder | 22 drivers, 15 segment legs, 6-bit R-2R with its 2R termination, Rf of 8 units, divider, 2 dummies, drawn by layout/ladder.tcl |
| circuits/ota.spice | ota | lvt pair 128/3.2 µm near weak inversion, pfet mirror, pfet common source, class-A sink, 3 pF Miller capacitor with a 4.5 kΩ nulling resistor |
| circuits/bias.spice | bias | res_high_po from vdd into a diode nfet, mirrored to about 12 µA |
| circuits/dac.spice | dac | decoder netlist, ladder, ota and bias |
| rtl/decoder.sv | decoder | thermometer decoder of code[9:6] and the 21-flop output register |
| model/dac_model.sv | dac_model | real-number model of the register lines to out, with its parameters from block simulations |

The Makefile synthesises rtl/decoder.sv with Yosys onto sky130_fd_sc_hd, and
flow/spice_netlist.py writes the gate netlist as a SPICE subcircuit of the kit's
cells (build/decoder.spice), which the transistor benches include.

## Layout

![ladder layout](doc/ladder_layout.png)

The core is one row of 70 res_high_po stripes (W = 0.69 µm, L = 168 µm) at a
2 µm pitch, with a dummy at each end and one substrate ring. The two units of
every 2R leg sit at mirror positions q and 69 − q, so each leg's centroid and
Rf's lie at the centre of the row, and the binary section's single units are
within ±15 µm of it. Each leg's driver sits under the unit it drives, in one
row of 22 abutted 6 µm cells on met1 rails strapped with 4 µm of met3. The
mid-point of every leg is a met3 track above the row. Every segment leg joins
the 3 µm met3 s bus below the row by the same stub, and Rf's units join it
through a collector of their own at the centre, where the port s is
labelled. The two 30 µm MIM capacitors of vcm sit beside the row. The block is
185.9 by 254.6 µm (47 320 µm²).

`make layout` draws it with batch Magic from the kit's device generators into
build/layout/ladder.gds. The script prints each leg's centroid. signoff's
ladder configuration checks it with Magic's and KLayout's DRC decks and
with LVS, and extracts it with wire resistance (parasitics = "rc") for every
bench of both configurations. `make layout-png` draws doc/ladder_layout.png.

## Results

The ladder is drawn and every bench simulates its extraction with wire
resistance, with the OTA, the bias and the decoder from their schematic and
gate netlists. The linearity rows are from the CI run of 25 December 2026 on a
clean clone of commit ebb5825 (`.ci/run` with an empty HOME, which calls
`make test` and so `signoff run` on both configurations): 20 fixed seeds at
each of the five corners of the locked limits (tt, ss_cold, ss_hot, ff_cold,
sf_cold), 100 sweeps. The same run gave every other row below: SIGNOFF OPEN
for signoff/dac.toml (11 of 17 items met, the six open ones the model and
decoder rows in signoff/pending, the planted OTA fault caught) and SIGNOFF
PASS for signoff/ladder.toml (DRC, LVS, extraction, the dnl row at five
corners, the planted layout fault caught), in 44 minutes on 8 cores.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| DNL | ±0.8 LSB | −0.512 / +0.194 LSB | sf_cold / ss_hot, mismatch | extracted ladder, CI run | met |
| end-point INL | ±1.5 LSB | −0.327 / +0.515 LSB | sf_cold / ff_cold, mismatch | extracted ladder, CI run | met |
| end-point INL, stretch | ±0.75 LSB | −0.327 / +0.515 LSB | sf_cold / ff_cold, mismatch | extracted ladder, CI run | met |
| midscale offset | ±8 mV | −4.15 / +3.05 mV | ss_hot / sf_cold, mismatch | extracted ladder, CI run | met |
| ladder DNL magnitude, nominal devices | ≤ 0.8 LSB | 0.189 LSB | sf_cold | extracted ladder, CI run (signoff/ladder.toml) | met |
| full-scale settling to 0.5 LSB | ≤ 800 ns | 497 ns (falling) | ss_hot | extracted ladder, CI run | met |
| phase margin, codes 0, 512, 1023 | ≥ 55° | 66.3° | ff_cold, code 1023 | extracted ladder, CI run | met |
| start-up after the supply ramp | ≤ 20 µs | 0.208 µs | ss_hot | extracted ladder, CI run | met |
| function at typical | 0 codes wrong | 0 (worst 0.234 LSB) | tt | extracted ladder, CI run | met |
| function at every corner | 0 codes wrong | 0 (worst 0.251 LSB) | all five | extracted ladder, CI run | met |
| power, VDD plus VREF, 1 MHz | ≤ 0.8 mW | 0.452 mW | tt | extracted ladder, CI run | met |
| model against transistors | ≤ 1 LSB | not built | | | pending |
| SFDR, stretch | ≥ 66 dBc | not built | | | pending |
| decoder bench, reset, slack, routing | 0 failures, slack ≥ 0 | not built | | | pending |

Per corner, from the same run:

| corner | settling rise / fall (ns) | phase margin at 0 / 512 / 1023 (°) | unity gain (MHz) | start-up (µs) | power (mW) |
|---|---|---|---|---|---|
| tt | 315 / 350 | 75.0 / 72.6 / 68.4 | 5.5 to 5.7 | 0.139 | 0.452 |
| ss_cold | 438 / 477 | 77.5 / 74.9 / 69.7 | 3.9 to 4.1 | 0.192 | 0.318 |
| ss_hot | 462 / 497 | 77.0 / 74.4 / 69.4 | 3.4 to 3.6 | 0.208 | 0.316 |
| ff_cold | 217 / 249 | 71.8 / 69.8 / 66.3 | 8.3 to 8.6 | 0.095 | 0.648 |
| sf_cold | 340 / 371 | 74.2 / 71.7 / 66.8 | 5.0 to 5.2 | 0.140 | 0.367 |

Power is a row at typical only. The other corners' power is printed by the
same function bench.

The leg driver's resistance at the leg's working point (about 1.9 µA sourced
and 4.4 µA sunk), from `make drivers` on the schematic driver with its drawn
finger geometry, run of 25 December 2026:

| corner | pull-up (Ω) | pull-down (Ω) | ratio |
|---|---|---|---|
| tt | 397.2 | 397.3 | 1.00 |
| ss_cold | 709.3 | 458.7 | 1.55 |
| ss_hot | 352.8 | 505.9 | 0.70 |
| ff_cold | 379.7 | 319.0 | 1.19 |
| sf_cold | 911.1 | 326.1 | 2.79 |

The two are matched at tt only. The standard-threshold output pfet has
1.0 V of gate drive, so its threshold's spread dominates the pull-up. This is
listed in signoff/pending, and the design notes give the low-threshold pfet
that would narrow it.

Rows that are not met yet, and parts that are not built yet, are listed in
signoff/pending, which `signoff run` prints.

## Usage

On a fresh machine with the tools below, the main job builds the decoder
netlist and the ladder's layout, runs the function bench (64 spread codes at
1 MS/s through the whole DAC and its decoder, on the extracted ladder) at
typical, about 12 minutes on an idle core, and plots it to
build/function_tt.png:

    make main

The tests build the decoder netlist and the layout, run the measurement
scripts' tests and run `signoff run` on every configuration in signoff/ (about
an hour on 8 cores, most of it the 100 linearity sweeps and the five function
runs):

    make test

`make layout` draws the core, `make layout-png` redraws its picture, and
`make drivers` prints the leg driver's pull-up and pull-down resistance at the
five corners of the lock (the bench has no row, so `signoff run` leaves it
out).

`make crossings` runs the loop, step, startup, linearity and function benches
once at the corners that the supply and temperature ranges allow beyond the
five of the lock (crossings/crossings.toml). It is not part of CI, and its
results are kept in doc/design_notes.rst.

## Tools

The project needs `signoff`, the project's sign-off command, which judges the
benches' figures against the specification's limits. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

It also needs ngspice 45, Yosys with read_slang, Magic, KLayout with its Python
module (in the Python that PYTHON_EXE names), Icarus Verilog 13, OpenROAD with
the OpenROAD flow scripts in FLOW_HOME, the SKY130 kit under PDK_ROOT
(default /opt/pdk) and Python 3 with NumPy and matplotlib. .ci/run installs the
Python packages and make and patch where they are missing, and stops when one
of the other tools is missing.

## Documents

| file | content |
|---|---|
| doc/design_review.rst | faults found in the plan, with their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix, and the crossings |
| doc/function_tt.png | the function bench at typical |
| doc/ladder_layout.png | the drawn core, from `make layout-png` |

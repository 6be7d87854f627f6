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
0.7 VREF. A feedback capacitor across Rf makes every update a first-order step
of about Rf·Cf, so the OTA's pair stays within its linear range on the steps of
a full-scale 100 kHz sine.

A power-down input, pd, stops the bias and the OTA, holds every register line
low so that every leg sits at ground, and cuts the vcm divider with a switch
in its lower arm. Out then falls to 0 V through Rf and the branches and rests
there. The DAC draws about a nanoampere in power-down, and its output is
within 0.5 LSB of the code's within 1.3 µs of pd falling at every corner.

```
code[9:0] ─► decoder ─► register ─21─► leg drivers ─► ladder ─► s ─┬─► ota(−) ─┬─► out ─► 10 pF
clk, rst_n,   (4 to 15)  (sky130_fd_sc_hd)  (vref, vdd) (res_high_po)│   ota(+) ◄── vcm (0.7 vref divider)
pd                       (pd: every line low)                        └── Rf ∥ Cf ──┘     bias ─► ota
                                                         pd ─► bias ─► pd_n ─► ota, divider switch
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
| vref | input | 1.0 V reference with at most 10 Ω of source resistance, supplies the leg drivers, the ladder and the divider |
| clk | input | update clock, 1 MHz, code is registered on the rising edge |
| rst_n | input | asynchronous reset, active low, sets code 512 (0.9 V) |
| pd | input | asynchronous power-down, active high, VDD level, over rst_n; out rests at 0 V |
| code[9:0] | input | input code, VDD levels, changed on the falling edge of clk |
| out | output | 1.4 V − code · VREF/1024, into 10 pF |

## Blocks

| file | subcircuit | content |
|---|---|---|
| circuits/leg_driver.spice | leg_driver | output inverter on vref with a low-threshold pfet, about 400 Ω each side at tt; the pull-down's pre-driver on vref and the pull-up's on vdd, so the pull-up is held hard off; drawn by layout/leg_driver.tcl |
| circuits/vcm_divider.spice | vcm_divider | 7 units over 3 units, 3.6 pF MIM decoupling, a 120 µm nfet in the lower arm that cuts the divider in power-down |
| circuits/ladder.spice | ladder | 22 drivers, 15 segment legs, 6-bit R-2R with its 2R termination, Rf of 8 units, divider with its switch, 2 dummies, drawn by layout/ladder.tcl |
| circuits/ota.spice | ota | lvt pair 128/3.2 µm near weak inversion with 3.7 kΩ of degeneration a side and a 36 µA tail, pfet mirror with 5.3 kΩ of degeneration a side and two resistors that level the drains, pfet common source, class-A sink, 1.8 pF Miller capacitor with a 4.5 kΩ nulling resistor, 5.5 pF feedback capacitor Cf from the summing node to its own port fb, a clamp that holds the output stage off in power-down |
| circuits/bias.spice | bias | res_high_po from vdd into a diode nfet, mirrored to about 12 µA, with the power-down inverter (pd to pd_n), a switch in the resistor string and clamps on every mirror |
| circuits/dac.spice | dac, dac_core | dac is the decoder netlist beside dac_core, which holds the ladder, ota and bias with the register's 21 lines and pd as ports |
| rtl/decoder.sv | decoder | thermometer decoder of code[9:6], the 21-flop output register, and pd gating of every line |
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
row of 22 abutted cells of 6 by 18.55 µm, whose pull-up pre-driver sits in a
VDD well of its own under a 3 µm met3 VDD strap. The mid-point of every leg is a met3 track
above the row. Every segment leg joins the 3 µm met3 s bus below the row by the same stub, and Rf's units join it
through a collector of their own at the centre, where the port s is
labelled. The two 30 µm MIM capacitors of vcm sit beside the row, and the
divider's power-down switch, a 120 µm nfet in twenty fingers with a
substrate tap of its own, sits above the row's left end beside the top routing
channel, where the lower arm's three units meet it on a track of their own.
The block is 185.9 by 254.6 µm
(47 320 µm²).

The supply wiring is drawn so that the rc extraction sees vss and vref as few
pieces, because every contact of a long strip extracts as a branch of its
own. Each driver's substrate tap and well tap have a single contact. Its met1
rails stop 0.1 µm inside the cell, and each rail reaches its 4 µm met3 strap
through a via stack of four cuts, so abutted drivers meet only through the
straps. The substrate ring keeps its tap and met1 all round and is contacted
about every 35 µm. Every transistor is within the kit's 15 µm tap
distance.

`make layout` draws it with batch Magic from the kit's device generators into
build/layout/ladder.gds. The script prints each leg's centroid. signoff's
ladder configuration checks it with Magic's and KLayout's DRC decks and
with LVS, and extracts it with wire resistance (parasitics = "rc") for every
bench of both configurations. `make layout-png` draws doc/ladder_layout.png.

## Results

The ladder is drawn and every bench simulates its extraction with wire
resistance, with the OTA, the bias and the decoder from their schematic and
gate netlists. The figures below are from the CI run of 26 December 2026 on a
clean clone of commit e962ca0 (`taskset -c 0,1 bash .ci/run` with an empty
HOME, which calls `make test` and so `signoff run` on both configurations).
The linearity rows ran 20 fixed seeds at each of the five corners of the
locked limits (tt, ss_cold, ss_hot, ff_cold, sf_cold), 100 sweeps, and the
midscale offset row offset_midscale 40 seeds at each corner, 200 operating
points at code 512. The model
rows come from the real-number model with its parameters from block
simulations at the same corner, compared with a clocked transistor run of
dac_core (the ladder, OTA and bias) driven by the register's 21 lines over the
function bench's 64 codes. The run ended with SIGNOFF PASS for
signoff/dac.toml (20 of 20 rows met, the four planted faults caught) and for
signoff/ladder.toml (DRC, LVS, extraction, the dnl row at five corners, the
planted layout fault caught), in 63.0 minutes on two cores and 115.1
core-minutes, while `make sine`, `make crossings` and `make datasheet-plots`
ran on the other six cores. Four more CI runs on the same circuits and
benches, of commits 6a72081, 6ae0835, 984b9d2 and 267ade8, alone on the
machine, ended with the same verdicts in 58.4 minutes (106.7 core-minutes),
63.2 minutes (115.6), 61.8 minutes (113.5) and 69.5 minutes (126.5), so the
project's budget of 60 minutes on two cores is
not held, which signoff/pending lists. The run of 6ae0835 printed every
figure as the first run did. That of 6a72081 differs in 100 of 2101 printed
figures, within the solver's tolerance (for example the wake at ss_hot,
1.342 against 1.344 µs, and the model's SFDR at tt, 73.24 against
73.18 dBc); in that run alone Magic named the extracted ladder's net pieces
differently. The stretch rows (end-point INL
within ±0.75 LSB, and SFDR) are printed and gate nothing. Both are met. The
power-down rows and offset_midscale are the project's own.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| DNL | ±0.8 LSB | −0.431 / +0.143 LSB | ss_cold / sf_cold, mismatch | extracted ladder, CI run | met |
| end-point INL | ±1.5 LSB | −0.375 / +0.688 LSB | ss_hot / ff_cold, mismatch | extracted ladder, CI run | met |
| end-point INL, stretch | ±0.75 LSB | −0.375 / +0.688 LSB | ss_hot / ff_cold, mismatch | extracted ladder, CI run | met |
| midscale offset, the linearity sweeps' 20 seeds a corner | ±8 mV | −4.56 / +3.07 mV | ff_cold / sf_cold, mismatch | extracted ladder, CI run | met |
| midscale offset, 40 seeds a corner (offset_midscale) | ±8 mV | −4.55 / +4.52 mV | ff_cold / sf_cold, mismatch | extracted ladder, CI run | met |
| ladder DNL magnitude, nominal devices | ≤ 0.8 LSB | 0.172 LSB | ff_cold | extracted ladder, CI run (signoff/ladder.toml) | met |
| full-scale settling to 0.5 LSB | ≤ 800 ns | 703 ns (rising) | ss_hot | extracted ladder, CI run | met |
| phase margin, codes 0, 512, 1023 | ≥ 55° | 69.6° | sf_cold, code 1023 | extracted ladder, CI run | met |
| start-up after the supply ramp | ≤ 20 µs | 0.317 µs | ss_hot | extracted ladder, CI run | met |
| function at typical | 0 codes wrong | 0 (worst 0.225 LSB) | tt | extracted ladder, CI run | met |
| function at every corner | 0 codes wrong | 0 (worst 0.246 LSB) | all five | extracted ladder, CI run | met |
| power, VDD plus VREF, 1 MHz, mean over the function bench's 64 codes | ≤ 0.8 mW | 0.550 mW | tt | extracted ladder, CI run | met |
| model against transistors, 64 codes | ≤ 1 LSB | 0.143 LSB | ss_hot | model against extracted ladder, CI run | met |
| SFDR, 100 kHz full-scale sine, stretch | ≥ 66 dBc | 71.4 dBc | ss_cold | model, CI run | met |
| decoder testbench, 1424 codes, 40 pd episodes | 0 failures | 0 (2627 checks a view) | | RTL and gate netlist with the model, Icarus, CI run | met |
| decoder outputs unknown after reset, pd low and high | 0 | 0 | | RTL and gate netlist, Icarus, CI run | met |
| decoder setup slack, 5 % derate | ≥ 0 ns | 7.14 ns | slow Liberty | routed decoder, stock flow, CI run | met |
| decoder hold slack, 5 % derate | ≥ 0 ns | 0.75 ns | fast Liberty | routed decoder, stock flow, CI run | met |
| decoder routing and antenna violations | 0 | 0 | | routed decoder (101 cells), CI run | met |
| power-down current, VDD plus VREF | ≤ 1 µA | 1.3 nA | tt | extracted ladder, CI run | met |
| wake time to 0.5 LSB of code 0 | ≤ 5 µs | 1.354 µs | ss_cold | extracted ladder, CI run | met |

Per corner, from the same run (the power-down current is a row at tt, and the
same bench prints it at the other corners):

| corner | settling rise / fall (ns) | phase margin at 0 / 512 / 1023 (°) | unity gain (MHz) | start-up (µs) | power (mW) | model error (LSB) | model SFDR (dBc) | power-down (nA) | wake (µs) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 528 / 518 | 82.5 / 79.9 / 76.3 | 7.8 to 8.3 | 0.215 | 0.550 | 0.091 | 73.2 | 1.3 | 1.040 |
| ss_cold | 667 / 645 | 84.0 / 80.8 / 76.3 | 5.8 to 6.2 | 0.291 | 0.383 | 0.092 | 71.4 | 0.9 | 1.354 |
| ss_hot | 703 / 679 | 83.9 / 80.4 / 76.1 | 5.2 to 5.6 | 0.317 | 0.383 | 0.143 | 74.2 | 2.1 | 1.344 |
| ff_cold | 393 / 388 | 80.0 / 77.9 / 75.0 | 11.0 to 11.7 | 0.147 | 0.792 | 0.113 | 72.4 | 2.0 | 0.771 |
| sf_cold | 518 / 507 | 76.6 / 73.6 / 69.6 | 6.9 to 7.2 | 0.214 | 0.443 | 0.081 | 74.7 | 1.0 | 1.120 |

The offset bench solves the whole DAC at code 512 alone, one operating point
a seed, so that its row takes twice the linearity sweeps' seeds. Over its 40
seeds a corner the offset's σ is 1.58 to 1.66 mV and its mean lies within
0.5 mV of zero (+0.48 mV at sf_cold, −0.01 mV at tt). The OTA's input
offset, v(s) − v(vcm), has σ of 0.82 to 0.86 mV, which the loop's noise gain
of 2 about vcm doubles at out.

The stretch SFDR row is judged on the model. The transistor sine bench
(`make sine`, run of 26 December 2026 on a clean clone of commit e962ca0)
drives dac_core and the model with the same 51 cycles in 512 updates and
counts spurs up to 500 kHz:

| corner | SFDR, transistors / model (dBc) | h2, transistors / model (dBc) | h3, transistors / model (dBc) | summing node's swing (mV) |
|---|---|---|---|---|
| tt | 73.2 / 73.0 | −73.2 / −73.0 | −87.7 / −90.3 | 54.3 |
| ss_cold | 74.0 / 71.2 | −74.0 / −71.2 | −81.8 / −83.9 | 56.5 |
| ss_hot | 74.7 / 74.0 | −75.9 / −74.0 | −79.1 / −81.9 | 59.1 |
| ff_cold | 73.4 / 72.2 | −73.4 / −72.2 | −92.0 / −97.1 | 52.4 |
| sf_cold | 74.8 / 74.5 | −88.5 / −74.5 | −86.3 / −98.6 | 61.4 |

With the first OTA, runs outside the project put the transistors' SFDR at
the slow corners at 55.8 to 59.4 dBc, set by the third harmonic: the summing
node took about half of each update's step, beyond the input pair's linear
range, and the first stage slewed. The model, whose rising and falling time
constants were then fitted on full-scale steps, missed the row through its
second harmonic instead. Cf across Rf now makes each update a first-order
step of about Rf·Cf, and the degenerated pair holds the summing node's swing
to about a quarter of its linear range (design notes, "Sine purity"). The
transistors' SFDR is now set by the second harmonic at tt, ss_cold and
ff_cold, from rising steps whose time constant is 0.5 to 1.3 ns longer than
falling ones (the model bench's fits in the CI run), and at ss_hot and
sf_cold by the codes' own spur at 232 kHz (−74.3 dBc for the ideal codes).
The model's SFDR follows the transistors' within 2.8 dB at every corner and
its second harmonic within 3 dB at four; at sf_cold the transistors' second
harmonic is −88.5 dBc and the model's −74.5 dBc. The model's third harmonic
lies 2.1 to 2.8 dB below the transistors' at tt, ss_cold and ss_hot, and 5.1
and 12.3 dB below at ff_cold and sf_cold. signoff/pending lists both.

Power is a row at typical only. The other corners' power is printed by the
same function bench. A held code 0 draws more than the 64 codes' mean, because
the OTA's output stage then sources the most current, into Rf at 1.4 V.

The powerdown bench runs the whole DAC with its decoder. pd is high from the
start with the clock held and code 0 applied, and the current from VDD and
VREF is averaged over the 2 µs before pd falls at 4 µs. The clock then runs at
1 MHz, and the wake time is taken from pd's falling edge to the output's last
exit from 0.5 LSB about its final value, 1.4 V, the largest move from 0 V.
In power-down the decoder's leakage from VDD is most of the current (1.1 of
1.3 nA at tt). At ff, 1.98 V and 85 °C, printed by `make crossings`, the DAC
draws 13.4 nA, 12.2 nA of it from VDD. The model bench measures the output's
fall to 0 V after pd rises from code 0: its time constant is 349 ns at tt,
437 and 451 ns at ss_cold and ss_hot, 266 ns at ff_cold and 354 ns at sf_cold,
set by Rf and the branches against the load, Cf and the OTA's output. The
divider's switch has 6.3 Ω at tt and at most 8.8 Ω over the five corners and
the crossings, and moves vcm by at most 0.091 mV on the extraction (short
decks outside the project).

The datasheet, doc/datasheet.rst, gathers these figures with the curves, the
noise estimate and the pins.

The leg driver's resistance at the leg's working point (about 1.9 µA sourced
and 4.4 µA sunk), and the leakage from VREF of its pull-up when off, from
`make drivers` on the schematic driver with its drawn finger geometry, run of
26 December 2026 on a clean clone of commit 1955734:

| corner | pull-up (Ω) | pull-down (Ω) | ratio | off pull-up leakage (pA) |
|---|---|---|---|---|
| tt | 403.7 | 397.3 | 1.02 | 2.1 |
| ss_cold | 478.7 | 458.7 | 1.04 | 2.0 |
| ss_hot | 483.6 | 505.9 | 0.96 | 3.2 |
| ff_cold | 342.2 | 319.0 | 1.07 | 2.1 |
| sf_cold | 511.1 | 326.1 | 1.57 | 2.1 |

The output pfet is a low-threshold device, because it has only 1.0 V of gate
drive. Its gate is driven from an inverter on VDD, so when off it sits at
VGS = VDD − VREF, 0.62 to 0.98 V. With its gate at VREF, as first built, each
off pull-up leaked 15 nA at tt and 5.9 µA at fs, 1.62 V and 85 °C, which set
the power-down current and bowed the INL at that corner through the
reference's 10 Ω (design notes, "Pull-up leakage"). The two sides match within 7 % at four corners. At sf_cold, which slows
the pfet and speeds the nfet, the pull-up is 1.57 times the pull-down (185 Ω,
0.12 % of a 2R leg). This is listed in signoff/pending.

Rows that are not met yet, and parts that are not built yet, are listed in
signoff/pending, which `signoff run` prints.

## Usage

On a fresh machine with the tools below, install the Python packages that the
scripts import, NumPy and matplotlib, as `.ci/run` does. The main job then
builds the decoder netlist and the ladder's layout, runs the function bench
(64 spread codes at 1 MS/s through the whole DAC and its decoder, on the
extracted ladder) at typical, about 5 minutes on an idle core, and plots it
to build/function_tt.png:

    python3 -m pip install -r requirements.txt
    make main

The tests build the decoder netlist and the layout, run the measurement
scripts' tests and run `signoff run` on every configuration in signoff/, with
JOBS set to the machine's core count (58.4 to 69.5 minutes on two cores
alone on the machine, in the runs named under Results). `.ci/run` prints the
user plus system CPU of `make test` in core-minutes at its end, shared out by
bench. The project's budget is 60
minutes on two cores:

    make test

`make layout` draws the core, `make layout-png` redraws its picture, and
`make drivers` prints the leg driver's pull-up and pull-down resistance and its
off pull-up's leakage at the five corners of the lock (the bench has no row, so `signoff run` leaves it
out).

`make sine` drives dac_core on the extracted ladder and the model with the same
full-scale sine of about 100 kHz (51 cycles in 512 updates) at the five
corners of the lock, and writes the SFDR, the second to fifth harmonics and
the summing node's peak swing of the transistors, with the model's SFDR and
second and third harmonics beside them, to build/sine/table.md. This bench
has no row either.

`make flow` runs the decoder through the kit's stock OpenROAD flow, as the
decoder_flow bench does. `make datasheet-plots` runs the linearity, step, loop,
noise and model benches at tt with nominal devices and redraws the datasheet's
curves in doc/.

`make crossings` runs the loop, step, startup, powerdown, linearity and
function benches once with nominal devices at the corners that the supply and
temperature ranges allow beyond the five of the lock (crossings/crossings.toml),
ff at 1.98 V and 85 °C among them, where the power-down current is largest.
It also runs the inl_bow bench there, which repeats the nominal linearity
sweep with the OTA made ideal, the drivers matched, the pull-ups' leakage cut
and the reference's 10 Ω removed, one at a time. It is not part of CI, and
its results are kept in doc/design_notes.rst.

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
| doc/datasheet.rst | the datasheet: pins, electrical table per corner, curves, noise, drivers, adaptation to a 1.8 V process |
| doc/design_review.rst | faults found in the plan, with their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix, and the crossings |
| doc/function_tt.png | the function bench at typical, from `make main` on a clean clone of commit e962ca0 |
| doc/ladder_layout.png | the drawn core, from `make layout-png` |
| doc/linearity_tt.png, doc/step_tt.png, doc/loop_tt.png, doc/spectrum_tt.png | the datasheet's curves at tt, from `make datasheet-plots` |

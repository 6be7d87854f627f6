Datasheet
=========

yellowladder is a 10-bit voltage-output DAC for SKY130 that updates at 1 MS/s
into an on-chip load of 10 pF. Its output falls from 1.4 V at code 0 to 0.4 V at
code 1023, 0.977 mV a code with a 1.0 V reference, and sits at 0.9 V at code
512. The top four bits are decoded into 15 equal segment legs and the lower six
drive a binary R-2R ladder. Every leg is 2R of res_high_po, switched between
VREF and ground by an inverter supplied from VREF, and all 16 branches sum into
the virtual ground of a two-stage Miller OTA. The OTA's feedback resistor equals
the Thevenin resistance of the network, so the gain is −1 about 0.7 VREF. A
5.5 pF capacitor Cf across the feedback resistor makes every update a
first-order step of about Rf·Cf (80 ns at tt), so the OTA's input pair stays
within its linear range on the steps of a full-scale 100 kHz sine. A
register of sky130_fd_sc_hd flip-flops retimes the 21 decoded lines, so every
leg switches on the same clock edge.
A power-down input stops the bias, the OTA and the divider, grounds every leg
and holds the output at 0 V, at about a nanoampere.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - vref
     - input
     - 1.0 V reference with at most 10 Ω of source resistance, supplies the
       leg drivers, the ladder and the divider
   * - clk
     - input
     - update clock, 1 MHz, the code is registered on the rising edge
   * - rst_n
     - input
     - asynchronous reset, active low, sets code 512 (0.9 V)
   * - pd
     - input
     - asynchronous power-down at VDD level, active high, over rst_n (see
       "Power-down")
   * - code[9:0]
     - input
     - input code at VDD levels, changed on the falling edge of clk
   * - out
     - output
     - VREF · (1.4 − code/1024), into 10 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - parameter
     - min
     - typical
     - max
     - unit
   * - supply, vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - 0
     - 27
     - 85
     - °C
   * - reference, vref
     -
     - 1.0
     -
     - V
   * - reference source resistance
     -
     -
     - 10
     - Ω
   * - update clock, clk
     -
     - 1
     -
     - MHz
   * - load on out
     -
     - 10
     -
     - pF

The code must change on the falling edge of clk, half a period away from the
register's sampling edge. Every bench feeds VREF through 10 Ω and every digital
input through 1 kΩ. The current that the legs draw from VREF changes with the
code, so the drop across the reference's source resistance bows the transfer
and adds to the INL. At the seven corners of ``make crossings`` with nominal
devices (extracted, inl_bow bench, run on a clean clone of commit e962ca0), the
largest INL is 0.19 to 0.28 LSB with the benches' 10 Ω and 0.08 to 0.15 LSB
with 1 mΩ, so about half of it comes from that drop. The load in the step,
loop, startup, function and noise benches is a 75.5 by 75.5 µm MIM capacitor
(sky130_fd_pr__cap_mim_m3_1), which follows the capacitance corner, so that it
is at least 10 pF at every corner: 10.2 pF at low capacitance, 11.4 pF at
nominal and 12.8 pF at high.

Electrical characteristics
--------------------------

Every figure below is from the CI run of 26 December 2026 on a clean clone of
commit e962ca0 (``.ci/run`` pinned to two cores, which runs ``signoff run`` on
both configurations). In that run the ladder, with its drivers, Rf and divider, is
simulated from its layout extraction with wire resistance, and the OTA, the bias
and the decoder from their schematic and gate netlists. This is marked
"extracted" below. The five corners are those of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 16 28 16 40

   * - corner
     - process
     - vdd, temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.8 V, 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.62 V, 0 °C
     - high
   * - ss_hot
     - ss
     - 1.62 V, 85 °C
     - high
   * - ff_cold
     - ff
     - 1.98 V, 0 °C
     - low
   * - sf_cold
     - sf (slow pfet)
     - 1.62 V, 0 °C
     - typical

The linearity rows run 20 fixed seeds at each corner, 100 sweeps in all, and
the offset bench 40 seeds at each corner, one operating point at code 512 a
seed. Each cell gives the extremes over the seeds of its corner. An empty cell
marks a corner where the row does not run. The model rows compare the
real-number model, with its parameters from block simulations of the same
corner, with a clocked transistor run of dac_core (the ladder, OTA and bias)
driven by the register's 21 lines over the function bench's 64 codes.

.. list-table::
   :header-rows: 1
   :widths: 22 10 9 9 9 9 9 13

   * - parameter
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - sf_cold
     - from
   * - DNL, every code transition, under mismatch, min / max (LSB)
     - ±0.8
     - −0.428 / +0.133
     - −0.431 / +0.129
     - −0.431 / +0.128
     - −0.426 / +0.133
     - −0.422 / +0.143
     - extracted
   * - end-point INL, under mismatch, min / max (LSB)
     - ±1.5
     - −0.363 / +0.668
     - −0.371 / +0.656
     - −0.375 / +0.653
     - −0.350 / +0.688
     - −0.372 / +0.641
     - extracted
   * - end-point INL, stretch, min / max (LSB)
     - ±0.75
     - −0.363 / +0.668
     - −0.371 / +0.656
     - −0.375 / +0.653
     - −0.350 / +0.688
     - −0.372 / +0.641
     - extracted
   * - midscale offset from 0.9 V, before trim, the linearity sweeps' 20 seeds, min / max (mV)
     - ±8
     - −4.21 / +2.49
     - −3.93 / +2.48
     - −3.82 / +2.59
     - −4.56 / +2.44
     - −3.48 / +3.07
     - extracted
   * - midscale offset from 0.9 V, before trim, 40 seeds, min / max (mV)
     - ±8
     - −4.21 / +3.99
     - −3.93 / +3.93
     - −3.82 / +4.06
     - −4.55 / +3.99
     - −3.47 / +4.52
     - extracted
   * - σ of that offset over its 40 seeds (mV)
     -
     - 1.62
     - 1.59
     - 1.58
     - 1.66
     - 1.62
     - extracted
   * - largest DNL magnitude, nominal devices, ladder configuration (LSB)
     - ≤ 0.8
     - 0.167
     - 0.169
     - 0.169
     - 0.172
     - 0.161
     - extracted
   * - full-scale settling to 0.5 LSB, slower of rise and fall (ns)
     - ≤ 800
     - 528
     - 667
     - 703
     - 393
     - 518
     - extracted
   * - settling, rising / falling output (ns)
     -
     - 528 / 518
     - 667 / 645
     - 703 / 679
     - 393 / 388
     - 518 / 507
     - extracted
   * - phase margin, worst of codes 0, 512, 1023 (°)
     - ≥ 55
     - 76.3
     - 76.3
     - 76.1
     - 75.0
     - 69.6
     - extracted
   * - loop crossover, codes 0 to 1023 (MHz)
     -
     - 7.8 to 8.3
     - 5.8 to 6.2
     - 5.2 to 5.6
     - 11.0 to 11.7
     - 6.9 to 7.2
     - extracted
   * - start-up from the end of the supply ramp to 0.5 LSB (µs)
     - ≤ 20
     - 0.215
     - 0.291
     - 0.317
     - 0.147
     - 0.214
     - extracted
   * - function at typical, codes over 1.5 LSB from the end-point line
     - 0
     - 0
     -
     -
     -
     -
     - extracted
   * - function at every corner, codes over 1.5 LSB from the end-point line
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - power, VDD and VREF, 1 MHz clock, mean over the function bench's 64
       codes (mW)
     - ≤ 0.8 at tt
     - 0.550
     - (0.383)
     - (0.383)
     - (0.792)
     - (0.443)
     - extracted
   * - model's settled output against the transistors, 64 codes (LSB)
     - ≤ 1
     - 0.091
     - 0.092
     - 0.143
     - 0.113
     - 0.081
     - model and extracted
   * - SFDR, 100 kHz full-scale sine at 1 MS/s, stretch (dBc)
     - ≥ 66
     - 73.2
     - 71.4
     - 74.2
     - 72.4
     - 74.7
     - model
   * - SFDR of the transistor sine bench, no row (dBc)
     -
     - 73.2
     - 74.0
     - 74.7
     - 73.4
     - 74.8
     - extracted, make sine
   * - decoder testbench failures
     - 0
     - 0 (2627 checks a view)
     -
     -
     -
     -
     - RTL and gates, Icarus
   * - decoder outputs unknown after reset, pd low and pd high
     - 0
     - 0
     -
     -
     -
     -
     - RTL and gates, Icarus
   * - decoder setup slack, slow and fast Liberty, 5 % derate (ns)
     - ≥ 0
     - 7.14 (slow)
     -
     -
     -
     -
     - routed decoder
   * - decoder hold slack, slow and fast Liberty, 5 % derate (ns)
     - ≥ 0
     - 0.75 (fast)
     -
     -
     -
     -
     - routed decoder
   * - decoder routing and antenna violations
     - 0
     - 0
     -
     -
     -
     -
     - routed decoder
   * - power-down current, VDD and VREF, clock held (nA)
     - ≤ 1000 at tt
     - 1.3
     - (0.9)
     - (2.1)
     - (2.0)
     - (1.0)
     - extracted
   * - wake time, pd falling to 0.5 LSB of code 0's output (µs)
     - ≤ 5
     - 1.040
     - 1.354
     - 1.344
     - 0.771
     - 1.120
     - extracted

The largest deviation from the end-point line in the function bench was 0.225
LSB at tt and 0.246 LSB over all five corners. The transistor sine bench has no
row and runs outside CI; its figures are from ``make sine``, run of 26 December
2026 on a clean clone of commit e962ca0 (see "Spectrum of a full-scale sine").
The power-down rows and the 40-seed offset row are the project's own, beyond
the specification. Power is a row at tt only, and the figures in parentheses
are printed by the same function bench at the other corners, as the power-down
current is by the powerdown bench. A held code 0 draws more than the 64 codes'
mean, because the OTA's output stage then sources the most current, into Rf at
1.4 V. The decoder rows run once, because logic simulation has no analog corner
and the flow times its own slow and fast corners.

Curves
------

The curves below are from ``signoff sim`` runs of 26 December 2026 at tt with
nominal devices, the runs of ``make datasheet-plots`` on a clean clone of
commit e962ca0. Like the CI run, they simulate the extracted ladder with the
schematic OTA and bias.

.. figure:: linearity_tt.png

   DNL and end-point INL against code, extracted, tt, nominal devices
   (``signoff sim signoff/dac.toml linearity --corner tt --samples 0``). DNL is
   −0.167 to +0.068 LSB, INL −0.096 to +0.228 LSB, the midscale offset
   +0.23 mV and the gain error −0.32 %. The deepest DNL steps fall at the
   segment boundaries, every 64 codes.

.. figure:: step_tt.png

   Full-scale step into the MIM load, code 0 to 1023 at 200 ns and back at 2.2
   µs, extracted, tt (``signoff sim signoff/dac.toml step --corner tt``). The
   output settles to 0.5 LSB in 518 ns falling and 528 ns rising, and its mean
   rate from 10 to 90 % of the swing is 5.6 V/µs falling and 5.4 V/µs rising.
   With Cf across Rf the step is close to first order, with a time constant of
   about 86 ns.

.. figure:: loop_tt.png

   Loop gain at the OTA output in the closed DAC loop at code 1023, extracted,
   tt (``signoff sim signoff/dac.toml loop --corner tt --at code=1023``). The
   loop gain is 65.8 dB at 10 Hz and crosses 0 dB at 7.76 MHz with a phase
   margin of 76.3°. The loaded open-loop gain is 71.8 dB.

.. figure:: spectrum_tt.png

   Spectrum of the model's continuous output for a full-scale sine of 409
   cycles in 4096 updates at 1 MS/s (99.85 kHz), sampled 16 times an update,
   model, tt, parameters from the block simulations of the same run
   (``signoff sim signoff/dac.toml model --corner tt``). The largest spur is
   the second harmonic at −73.2 dBc, the third is at −82.0 dBc, so the SFDR
   is 73.2 dBc against the stretch row's 66 dBc. The model's time constant
   at tt is 86.0 ns rising and 85.3 ns falling at midscale and changes by
   about 0.55 ns a volt across the swing, and the bits
   reach the output 1.7 ns after the segment lines (the run's parameter
   file).

.. figure:: ladder_layout.png

   The drawn core, from ``make layout-png`` on the layout of commit 1955734.
   It is one row of 70 res_high_po units (W = 0.69 µm, L = 168 µm) at a 2 µm
   pitch with a dummy at each end, the 22 leg drivers below it, the s bus,
   the two MIM capacitors of vcm, and the divider's power-down switch above
   the row's left end, 185.9 by 254.6 µm in all.

Spectrum of a full-scale sine
-----------------------------

The transistor sine bench drives dac_core (the extracted ladder with the
schematic OTA and bias) by the register's 21 lines with a full-scale sine of
51 cycles in 512 updates at 1 MS/s (99.6 kHz), and the model with the same
lines, and counts spurs up to 500 kHz. The figures are from ``make sine``,
run of 26 December 2026 on a clean clone of commit e962ca0, nominal devices.
The record's ideal codes alone put the third harmonic at −87.8 dBc and the
largest spur at −74.3 dBc, at 232 kHz. The summing node's swing is its
largest distance from vcm over the record.

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR, transistors / model (dBc)
     - h2, transistors / model (dBc)
     - h3, transistors / model (dBc)
     - h4 / h5, transistors (dBc)
     - summing node's swing (mV)
   * - tt
     - 73.2 / 73.0
     - −73.2 / −73.0
     - −87.7 / −90.3
     - −91.6 / −101.2
     - 54.3
   * - ss_cold
     - 74.0 / 71.2
     - −74.0 / −71.2
     - −81.8 / −83.9
     - −86.0 / −89.6
     - 56.5
   * - ss_hot
     - 74.7 / 74.0
     - −75.9 / −74.0
     - −79.1 / −81.9
     - −87.8 / −87.0
     - 59.1
   * - ff_cold
     - 73.4 / 72.2
     - −73.4 / −72.2
     - −92.0 / −97.1
     - −91.6 / −110.5
     - 52.4
   * - sf_cold
     - 74.8 / 74.5
     - −88.5 / −74.5
     - −86.3 / −98.6
     - −83.0 / −93.6
     - 61.4

The second harmonic sets the transistors' SFDR at tt, ss_cold and ff_cold.
At ss_hot and sf_cold the largest spur is the codes' own at 232 kHz (−74.7
and −74.8 dBc). The second harmonic comes from rising steps whose time
constant is 0.5 to 1.3 ns longer than falling ones (the model bench's fits
in the CI run; design notes, "Model's harmonics from the wrong mechanism").
Before the feedback capacitor, runs outside the project put the transistors'
SFDR at the slow corners at 55.8 to 59.4 dBc, set by the third harmonic from
slewing of the OTA's first stage. That harmonic is now at −79.1 to
−92.0 dBc. The model's SFDR agrees with the transistors' within 2.8 dB at
every corner, and the stretch row is judged on the model. Its second
harmonic agrees within 3 dB at four corners, but at sf_cold the transistors'
is −88.5 dBc and the model's −74.5 dBc. Its third harmonic is 2.1 to 2.8 dB
below the transistors' at tt, ss_cold and ss_hot, and 5.1 and 12.3 dB below
at ff_cold and sf_cold. signoff/pending lists both.

Power-down
----------

pd stops the DAC for a wearable's sleep. While pd is high every register
line is held low, so every leg sits at ground and draws nothing from VREF,
the bias and the OTA stop, the OTA's output stage is held off, and a switch
in the lower arm of the vcm divider cuts its 26 µA. Out falls to 0 V through
Rf and the 16 branches and rests there, pulled down through about 20 kΩ.
pd is asynchronous and wins over rst_n. It gates the register's outputs,
not its content: while pd is high the register keeps loading the code on
each clock edge, or holds its reset code while rst_n is low, and when pd
falls the lines carry that content at once, with no clock edge needed. The
current below is taken with the clock and code held.

The figures are from the powerdown bench of the CI run named under
"Electrical characteristics" (the whole DAC with its decoder, extracted
ladder), except the time constant, which the model bench of the same run
measures on dac_core from code 0, and ff at 1.98 V and 85 °C, which is from
``make crossings`` on a clean clone of the same commit (nominal devices).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - corner
     - VDD (nA)
     - VREF (nA)
     - total (nA)
     - fall's time constant (ns)
     - wake time (µs)
   * - tt
     - 1.1
     - 0.1
     - 1.3
     - 349
     - 1.040
   * - ss_cold
     - 0.8
     - 0.1
     - 0.9
     - 437
     - 1.354
   * - ss_hot
     - 1.6
     - 0.5
     - 2.1
     - 451
     - 1.344
   * - ff_cold
     - 1.9
     - 0.1
     - 2.0
     - 266
     - 0.771
   * - sf_cold
     - 0.8
     - 0.1
     - 1.0
     - 354
     - 1.120
   * - ff, 1.98 V, 85 °C
     - 12.2
     - 1.2
     - 13.4
     -
     - 0.763

Most of the current is the decoder's leakage from VDD. The leg drivers'
pull-ups are held at a gate-source voltage of VDD − VREF when off, so they
leak a few picoamperes each (see "Leg drivers"). The time constant of the
fall is set by Rf and the branches against the load, Cf and the OTA's output,
and a single exponential of that time constant lies within 74 mV of the
transistors' fall at tt (the model bench's decay record in the CI run). The wake time runs from pd's falling edge to the
output's last exit from 0.5 LSB about its final value with code 0 applied,
1.4 V, the largest move from 0 V. About half of it is the bias charging the
OTA's mirror gates, and the output then slews and settles.

The divider's switch is a 120 µm nfet at L = 0.15 µm with its gate at VDD.
Its on-resistance is 6.3 Ω at tt and at most 8.8 Ω over the five corners and
the crossings (ss at 1.62 V and 85 °C), and on the extracted ladder it moves
vcm by 0.059 mV at tt and at most 0.091 mV (ss_res_low). These figures are
from short decks outside the project, and the linearity and function rows
include the switch.

Output noise
------------

The output noise at midscale is an estimate from a small-signal ``.noise``
analysis at code 512, because ngspice has no periodic noise analysis and its
devices are silent in transient. It leaves out the noise that the 1 MHz update
folds into the band and the drivers' switching. The noise bench holds the
circuit of the linearity bench (ladder with its drivers and divider, OTA and
bias, code lines through 1 kΩ, VREF through 10 Ω) with the MIM load on out. The
figures are from ``signoff sim signoff/dac.toml noise --corner tt``, run of
26 December 2026 by ``make datasheet-plots`` on a clean clone of commit
e962ca0, extracted, nominal devices.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - quantity
     - figure at tt
   * - output noise density at 1 kHz
     - 104.9 nV/√Hz
   * - output noise density at 10 kHz
     - 60.3 nV/√Hz
   * - output noise density at 100 kHz
     - 54.2 nV/√Hz
   * - output noise, 10 Hz to 500 kHz
     - 38.8 µV rms (0.040 LSB rms)
   * - res_high_po units together, at 10 kHz
     - 45.9 nV/√Hz (58.0 % of the noise power)
   * - MOSFETs together, at 10 kHz
     - 39.0 nV/√Hz

The OTA's mirror load and input pair give nearly all of the MOSFET share, and
their flicker noise sets the density below about 10 kHz. The pair's
degeneration halves its transconductance, so every device after it reaches
the output with twice the gain; the mirror load's own degeneration cuts its
noise current. At 10 kHz the two halves of the mirror give 21.0 and
21.2 nV/√Hz at out and each half of the pair 17.8 nV/√Hz (the noise sources
of the same run). The reference is an
ideal source in the bench. Its own noise reaches out with the gain of the
transfer function, 0.9 at midscale, and adds to these figures.

The poly resistors make noise in this analysis, as a check by hand shows. With
a unit R of 79.7 kΩ, the network seen from s (2R/16, 9.96 kΩ) and Rf (R/8,
9.96 kΩ) reach out with a noise gain of 1, and the divider's R/10 (7.97 kΩ) at
vcm with a gain of 2. Their thermal noise at 27 °C is then
√(4kT · 51.8 kΩ) = 29.3 nV/√Hz. The pair's two degeneration resistors, the
loudest units, give 18.8 nV/√Hz each in the analysis, the mirror load's two
16.4 nV/√Hz each, and the two drain levellers, in series with drains whose
current is set elsewhere, 0.1 nV/√Hz or less. √(29.3² + 2 · 18.8² + 2 · 16.4²)
= 45.9 nV/√Hz, the figure that the analysis gives for its 84 res_high_po
units (the ladder's 70, the bias's 7, and the OTA's nulling resistor, pair
degeneration, load degeneration and drain levellers).

Leg drivers
-----------

The resistance of the leg driver's output inverter at the leg's working point
(about 1.9 µA sourced and 4.4 µA sunk), and the leakage from VREF of the
pull-up when off, are given below, from ``make drivers`` on the schematic
driver with its drawn finger geometry, run of 26 December 2026 on a clean
clone of commit 1955734.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - pull-up (Ω)
     - pull-down (Ω)
     - ratio
     - off pull-up leakage (pA)
   * - tt
     - 403.7
     - 397.3
     - 1.02
     - 2.1
   * - ss_cold
     - 478.7
     - 458.7
     - 1.04
     - 2.0
   * - ss_hot
     - 483.6
     - 505.9
     - 0.96
     - 3.2
   * - ff_cold
     - 342.2
     - 319.0
     - 1.07
     - 2.1
   * - sf_cold
     - 511.1
     - 326.1
     - 1.57
     - 2.1

The output pfet is a low-threshold device (sky130_fd_pr__pfet_01v8_lvt,
23.4/0.35 µm in four fingers), because it has only 1.0 V of gate drive. The two
sides match within 7 % at four corners. At sf_cold, the corner that slows the
pfet and speeds the nfet, the pull-up is 1.57 times the pull-down, a difference
of 185 Ω or 0.12 % of a 2R leg. This is listed as open in signoff/pending.
With nominal devices on the extraction it costs 0.013 LSB of DNL, 0.012 LSB
of INL and 0.034 % of gain at sf_cold, against the same driver matched at
that corner. The pull-down's gate is driven from an inverter on VREF and the
pull-up's from an inverter on VDD, so the off pull-up sits at
VGS = VDD − VREF, 0.62 to 0.98 V, while the on pull-up still sees exactly
−VREF. With its gate at VREF when off, as first built, each pull-up leaked
15 nA at tt and 5.9 µA at fs, 1.62 V and 85 °C.

Adaptation to a 1.8 V process
-----------------------------

The architecture follows 12-bit Digital to Analog Converter (Beaulieu), a
segmented R-2R DAC whose network sums into the virtual ground of an inverting
amplifier, so that the amplifier's inputs sit at a fixed common mode while the
output swings (section I-B, Design Methodology). That design runs from 5 V in a
0.5 µm process. The table compares the two, with the section of the report for
each figure of the reference design.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - item
     - 12-bit Digital to Analog Converter (Beaulieu)
     - this design
   * - supply
     - 5 V (section I-A, Table I)
     - 1.62 to 1.98 V
   * - resolution and segmentation
     - 12 bits, 4-bit thermometer over an 8-bit R-2R ladder (sections I-B
       and II-A.1)
     - 10 bits, 4-bit thermometer over a 6-bit R-2R ladder
   * - unit resistor
     - R = 40 kΩ (section II-A.1)
     - res_high_po, W = 0.69 µm, L = 168 µm, about 79.7 kΩ
   * - leg drive
     - inputs inverted and buffered by 4x digital buffers from the supply
       (sections II-A.2 and II-A.4)
     - one two-inverter driver a leg, supplied from VREF = 1.0 V
   * - non-inverting input
     - resistor divider near half the supply, about 2.2 V (sections I-B and
       II-A.4)
     - 0.7 VREF from a divider of ladder units
   * - output
     - 1.6 V peak to peak about 2.2 V (Abstract)
     - 1.0 V peak to peak about 0.9 V
   * - amplifier
     - three stages with a push-pull output buffer, 384 µA of bias
       (section II-A.3), 82 dB and 71° (section II-C.1)
     - two-stage Miller OTA with a class-A output and a degenerated
       nfet_01v8_lvt pair, about 12 µA of bias, 69.6° worst margin
   * - load and rate
     - 50 pF in parallel with 500 Ω off chip, 4 MHz clock (section I-A,
       Table I)
     - 10 pF on chip, 1 MS/s
   * - power
     - 73.4 mW for one DAC running, simulated (section II-C.5, Power
       Dissipation)
     - 0.550 mW at tt, mean over 64 codes
   * - resistor layout
     - each R-2R pair in common centroid, the thermometer resistors matched
       together (section II-B.1, Resistor Network)
     - one row of 70 units, the two units of every 2R leg at mirror positions
       about the centre of the row

Reference and midpoint
   In the reference design the legs are driven from the logic supply and the
   amplifier's non-inverting input sits near half of it, so the full scale and
   the output's centre follow VDD. With a supply of 1.62 to 1.98 V that would
   move the full scale by ±10 %. Here every leg driver is supplied from VREF,
   so the full scale is VREF whatever VDD is, and the divider that sets vcm is
   made of the ladder's own units between VREF and ground. With a gain of −1
   the output is 2 vcm less the network's Thevenin voltage, which runs from 0
   to VREF·1023/1024. A vcm of 0.7 VREF therefore puts the output between
   1.4 V and 0.4 V, centred on 0.9 V, the middle of a 1.8 V supply. At
   VREF = 1.0 V the top of the swing, 1.4 VREF, leaves the OTA's output pfet
   0.22 V at a supply of 1.62 V, so a larger reference would not fit the
   lowest supply.

Inverters on VREF
   The reference inverts each input and drives the network through 4x digital
   buffers (section II-A.4). Here the register's outputs swing to VDD and each
   leg has its own pre-driver and output inverter, both supplied from VREF. A
   high input above VREF holds the pre-driver's pfet off. The output inverter
   is about 400 Ω each side at tt, 0.25 % of a 2R leg. All 22 drivers are
   equal, the one that holds the ladder's termination low included, because
   every leg is 2R.

Thermometer segmentation of 4 bits
   Both designs decode the top four bits into 15 equal segments, so that the
   largest binary-weighted step is 32 LSB and the segment boundaries depend on
   the match of equal legs. The reference keeps 8 binary bits under the
   segments to reach 12 bits (section I-B), and this design keeps 6 for 10
   bits. Its worst DNL under mismatch is −0.431 LSB (ss_cold, CI run).

res_high_po units
   The reference builds its network from 40 kΩ resistors (section II-A.1). Its
   isolated 20 kΩ test segment measured 16.97 kΩ on silicon (section III-A.2,
   Test 2: Resistance Verification), which a ratio-defined transfer tolerates.
   Here the unit is res_high_po, W = 0.69 µm and L = 168 µm, about 79.7 kΩ with
   σ(R)/R of about 0.195 % in the kit's mismatch model. Rf (8 units in
   parallel) and the divider (7 units over 3) are units of the same row, so the
   gain and vcm are ratios of matched units and follow neither the sheet
   resistance nor its temperature coefficient to first order.

lvt input pair
   The reference's opamp has 5 V of supply around its input pair. Here the
   pair's gates sit at 0.7 V, and a standard-threshold nfet in the ss corner at
   1.62 V and 0 °C would take most of that as VGS and starve its tail. The pair
   is nfet_01v8_lvt, 128/3.2 µm, near weak inversion, with 3.7 kΩ of
   res_high_po in each source, so that its linear range (236 mV at ss_hot)
   holds the summing node's swing on a full-scale sine below a third of it.
   The degeneration's drop leaves the tail 0.136 V at tt, 0.128 V at ss_cold
   and 0.119 V at ff_cold, the least of the five corners (loop bench, CI run),
   and the settling and phase margin rows are met at all five. The
   degeneration halves the pair's gm, so the mirror load's threshold
   mismatch would reach the input 1.7 times over. Each load pfet therefore
   has 5.3 kΩ of res_high_po in its source, which divides that share by 2.4,
   and two more resistors of that size give both halves of the pair and of
   the load equal drain voltages. Over 40 seeds a corner the OTA's input
   offset has σ of 0.82 to 0.86 mV and the midscale offset at out 1.58 to
   1.66 mV (offset bench, CI run).

Amplifier and load
   The reference drives 50 pF in parallel with 500 Ω off chip through a
   push-pull buffer. The load here is 10 pF on chip with no resistive part, so
   a class-A nfet sink serves as the output stage, and the whole DAC draws
   0.550 mW at tt over the function bench's codes. The sink, 17.5 times the
   bias, is sized for the falling slew into the load, Cc and Cf, and for the
   30 µA that Rf feeds into the output at code 1023.

Retimed decoder
   The reference's decoder is static logic, and its measured ramp shows small
   glitches at the major transitions, which the report puts down to
   propagation delay (section III-A.4, Test 4: DAC Operation). Here the 21
   decoded lines are registered together on the rising edge of clk, so every
   leg switches within one clock-to-output delay of the others.
